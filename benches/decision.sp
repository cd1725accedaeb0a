UNAWIN decision: slice decision time at 1 mV beyond its own trip point
* ------------------------------------------------------------------------------------------------
* decision.sp                  slice decision time at 1 mV overdrive
* ------------------------------------------------------------------------------------------------
* Every probe is two clock cycles. The first decides a full-scale VX at the opposite end of the
* window and the second decides the probe, so the set-reset latch must toggle. The trip point is
* bisected with VX coming from below, then the decision time is taken at trip + 1 mV after a
* decision at VREFB and at trip - 1 mV after a decision at VREFT.

.include analog/unawin_slice.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- tap under test ----------------------------------------------------------------------------
* T14 is the highest tap with a neighbour on each side. The tail current rises with VX, so the
* latch common mode there is within 3 mV of its lowest (T15). The tap resistances are those of
* the 32-unit ladder of 250 Ohm units, tap k being (2k - 1) units from VREFB.
.param tap_index = 14
.param lsb       = {(vreft - vrefb) / 16}
.param tap       = {vrefb + (tap_index - 0.5) * lsb}
.param rtap      = {250 * (2 * tap_index - 1) * (33 - 2 * tap_index) / 32}
.param rtap_lo   = {250 * (2 * tap_index - 3) * (35 - 2 * tap_index) / 32}
.param rtap_hi   = {250 * (2 * tap_index + 1) * (31 - 2 * tap_index) / 32}

* history -1 starts from VREFB, +1 from VREFT; delta is the probe's VX against the tap
.param history   = -1
.param delta     = 0

* ---- supplies and bias -------------------------------------------------------------------------
Vavdd     avdd        0  {vdd}
Vdvdd     dvdd        0  {dvdd}
Vbsup     bias_supply 0  {vdd}
Ibias     bias_supply ibias {ibias}
Xbias     ibias nbias avdd 0                                unawin_bias
Cwire_nb  nbias 0        30f

* ---- clock through kit inverters ---------------------------------------------------------------
* The 40 fF wire and 25 fF stand for the rail and the clock inputs of the twelve other slices.
Vclk      clk_src 0  pulse(0 {dvdd} 2n 100p 100p 4.9n 10n)
Xclk1     clk_src 0 0 dvdd dvdd clk_b    sky130_fd_sc_hd__inv_2
Xclk2     clk_b   0 0 dvdd dvdd clk      sky130_fd_sc_hd__inv_8
Xclk3     clk     0 0 dvdd dvdd clk_n    sky130_fd_sc_hd__inv_2
Cwire_clk clk     0  40f
Cclk_rest clk     0  25f

* ---- VX and taps through their source resistances ----------------------------------------------
* VX moves 2.5 ns after the first edge, once the full-scale decision is made.
Vvx       vx_src  0  pwl(0 {history > 0 ? vreft : vrefb} 4.5n {history > 0 ? vreft : vrefb}
+                        4.7n {tap + delta})
Rvx       vx_src  vx       1k
Cwire_vx  vx      0        40f
Vtap      tap_src 0        {tap}
Rtap      tap_src tap      {rtap}
Vtap_lo   lo_src  0        {tap - lsb}
Rtap_lo   lo_src  tap_lo   {rtap_lo}
Vtap_hi   hi_src  0        {tap + lsb}
Rtap_hi   hi_src  tap_hi   {rtap_hi}

* ---- slice under test and its neighbours -------------------------------------------------------
Xslice    vx tap    clk nbias q    qb    avdd 0             unawin_slice
Xbelow    vx tap_lo clk nbias q_lo qb_lo avdd 0             unawin_slice
Xabove    vx tap_hi clk nbias q_hi qb_hi avdd 0             unawin_slice

* ---- capture flops on the falling edge ---------------------------------------------------------
Xcap      clk_n q    0 0 dvdd dvdd cap_q    sky130_fd_sc_hd__dfxtp_1
Xcap_lo   clk_n q_lo 0 0 dvdd dvdd cap_q_lo sky130_fd_sc_hd__dfxtp_1
Xcap_hi   clk_n q_hi 0 0 dvdd dvdd cap_q_hi sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(clk) v(q) v(avdd) v(tap_src)

* ---- trip point by bisection, VX from below ----------------------------------------------------
set low = -0.02
set high = 0.02
let step = 0
while step < 10
  let middle = ($low + $high) / 2
  alterparam delta = $&middle
  alterparam history = -1
  reset
  tran 50p 16.5n
  let half = v(avdd)[0] / 2
  meas tran q_before find v(q) at=11.5n
  let q_after = v(q)[length(v(q)) - 1]
  if q_before > half
    echo "Error: decision: the full-scale decision at VREFB left Q high"
  end
  if abs(q_after - half) < 0.3 * half
    echo "Error: decision: Q unresolved 4.4 ns after the edge"
  end
  if q_after > half
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
  let step = step + 1
end
let trip = ($low + $high) / 2
if abs(trip) > 0.0195
  echo "Error: decision: trip point outside the 20 mV search window"
end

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
.endc
.end
