UNAWIN decision: slice decision time at 1 mV beyond its own trip point
* ------------------------------------------------------------------------------------------------
* decision.sp                  slice decision time at 1 mV overdrive
* ------------------------------------------------------------------------------------------------
* The trip point is bisected with VX coming from below, then the decision time is taken at
* trip + 1 mV after a decision at VREFB and at trip - 1 mV after a decision at VREFT.

* T14 is the highest tap with a neighbour on each side. The tail current rises with VX, so the
* latch common mode there is within 3 mV of its lowest (T15).
.param tap_index = 14
.include benches/slice_harness.inc

.control
set num_threads=1
save v(clk) v(q) v(avdd) v(tap_src)

* ---- trip point -------------------------------------------------------------------------------
set search_steps = 10
set probe_stop = 16.5n
.include benches/trip_search.inc

* ---- trip + 1 mV after a decision at VREFB -----------------------------------------------------
let probe = trip + 1m
alterparam delta = $&probe
alterparam history = -1
reset
tran 50p 16.5n
let half = v(avdd)[0] / 2
meas tran clk_edge when v(clk)=$&half rise=2
meas tran q_rise when v(q)=$&half rise=1 td=11n
let rise_ns = (q_rise - clk_edge) * 1e9
let tap_v = v(tap_src)[0]
set rise_ns = "$&rise_ns"
set tap_v = "$&tap_v"
destroy all

* ---- trip - 1 mV after a decision at VREFT -----------------------------------------------------
let probe = trip - 1m
alterparam delta = $&probe
alterparam history = 1
reset
tran 50p 16.5n
let half = v(avdd)[0] / 2
meas tran clk_edge when v(clk)=$&half rise=2
meas tran q_fall when v(q)=$&half fall=1 td=11n
let fall_ns = (q_fall - clk_edge) * 1e9
set fall_ns = "$&fall_ns"
destroy all

* ---- figures -----------------------------------------------------------------------------------
if $rise_ns <= 0 | $fall_ns <= 0
  echo "Error: decision: Q moved before the clock edge"
end
let tdec = $rise_ns
if $fall_ns > $rise_ns
  let tdec = $fall_ns
end
let trip_v = $tap_v + trip
echo "tdec_rise_ns = $rise_ns"
echo "tdec_fall_ns = $fall_ns"
echo "tdec_ns = $&tdec"
echo "trip_v = $&trip_v"
.include benches/cpu.inc
.endc
.end
