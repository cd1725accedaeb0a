UNAWIN offset: slice trip point against its tap
* ------------------------------------------------------------------------------------------------
* offset.sp                    slice input offset by trip-point bisection
* ------------------------------------------------------------------------------------------------
* The circuit and the search are those of the decision bench, at the middle tap T8, with seven
* steps of bisection (0.31 mV) and shorter probes to keep a sample near 20 s. Every probe decides
* a full-scale VX at VREFB first, so the offset includes any hysteresis in that direction.

.param tap_index = 8
.include benches/slice_harness.inc

.control
set num_threads=1
save v(clk) v(q) v(avdd) v(tap_src)

* ---- trip point -------------------------------------------------------------------------------
set search_steps = 7
set probe_stop = 14.5n
.include benches/trip_search.inc

* ---- figures -----------------------------------------------------------------------------------
let offset_mv = trip * 1000
echo "offset_mv = $&offset_mv"
.include benches/cpu.inc
.endc
.end
