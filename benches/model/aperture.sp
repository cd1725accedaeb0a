UNAWIN aperture: slice decision against a VX ramp through its trip point
* ------------------------------------------------------------------------------------------------
* aperture.sp                  slice aperture delay from a VX ramp
* ------------------------------------------------------------------------------------------------
* One slice on the middle tap with its neighbours, the slice harness's clock and capture flops, and
* VX and the taps driven ideally. The mux pole and the ladder's drag on the taps are measured
* apart (vx_load.sp, tap_drag.sp), so both stay out here.
*
* An AC run at the trip point, with CLK low, gives the preamplifier's own pole with its latch
* load, and a DC sweep of VX about it the preamplifier's limiting. A ramp then crosses the trip
* point at the time crossing, which is bisected against the decision at the second clock edge,
* rising from VREFB and then falling from VREFT. Each is printed as the crossing less CLK's edge at
* half its swing, and the bench turns the gentle ramp's pair into the aperture delay. The steep
* ramp's pair checks that the model's limited preamplifier gives the same aperture there.

.include analog/unawin_slice.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- tap under test ----------------------------------------------------------------------------
.param tap_index = 8
.param lsb       = {(vreft - vrefb) / 16}
.param tap       = {vrefb + (tap_index - 0.5) * lsb}

* The preamplifier is linear only within some 40 mV of its trip point, so on a steep ramp less of
* its pole's memory lies in that range and the slice lags less: the crossing comes 41 ps earlier
* at 60 mV/ns than at 15 mV/ns, at tt_027C_1v80. The aperture delay is taken on the gentle ramp,
* and the steep one is the dynamic bench's record near fs/2 at its steepest. Each ramp runs from
* span below the trip point to span above it, or back.
.param slope     = 15e6
.param span      = 60m

* history -1 starts from VREFB, +1 from VREFT, and 0 holds VX at tap + delta for the AC run. VX
* steps at 4.7 ns to tap + delta (ramp = 0, the trip search), or to the start of its ramp
* (ramp = 1), which runs through tap + delta at crossing.
.param history   = -1
.param delta     = 0
.param ramp      = 0
.param crossing  = 12n

* ---- supplies and bias -------------------------------------------------------------------------
Vavdd     avdd        0  {vdd}
Vdvdd     dvdd        0  {dvdd}
Vbsup     bias_supply 0  {vdd}
Ibias     bias_supply ibias {ibias}
Xbias     ibias nbias avdd 0                                unawin_bias
Cwire_nb  nbias 0        30f

* ---- clock through kit inverters, as in the slice harness --------------------------------------
Vclk      clk_src 0  pulse(0 {dvdd} 2n 100p 100p 4.9n 10n)
Xclk1     clk_src 0 0 dvdd dvdd clk_b    sky130_fd_sc_hd__inv_2
Xclk2     clk_b   0 0 dvdd dvdd clk      sky130_fd_sc_hd__inv_8
Xclk3     clk     0 0 dvdd dvdd clk_n    sky130_fd_sc_hd__inv_2
Cwire_clk clk     0  40f
Cclk_rest clk     0  25f

* ---- VX, ideal ---------------------------------------------------------------------------------
Vvx       vx      0  ac 1 pwl(0 {history > 0 ? vreft : history < 0 ? vrefb : tap + delta}
+   4.5n {history > 0 ? vreft : history < 0 ? vrefb : tap + delta}
+   4.7n {tap + delta + (ramp ? (history > 0 ? span : 0 - span) : 0)}
+   {ramp ? crossing - span / slope : 5n}
+   {tap + delta + (ramp ? (history > 0 ? span : 0 - span) : 0)}
+   {ramp ? crossing + span / slope : 5.1n}
+   {tap + delta + (ramp ? (history > 0 ? 0 - span : span) : 0)})

* ---- taps --------------------------------------------------------------------------------------
Vtap      tap     0        {tap}
Vtap_lo   tap_lo  0        {tap - lsb}
Vtap_hi   tap_hi  0        {tap + lsb}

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
set wr_singlescale
save v(clk) v(q) v(avdd) v(tap) v(vx) v(xslice.outp) v(xslice.outn)

* ---- trip point --------------------------------------------------------------------------------
* nine halvings leave the trip within 0.08 mV and the crossing within 5 ps
set search_steps = 9
set probe_stop = 16.5n
.include benches/trip_search.inc
alterparam delta = $&trip

* ---- preamplifier pole at the trip point -------------------------------------------------------
alterparam history = 0
reset
ac dec 100 1e6 1e10
let preamp_ac = mag(v(xslice.outp) - v(xslice.outn))
let corner = preamp_ac[0] / sqrt(2)
meas ac preamp_pole when preamp_ac=$&corner fall=1
echo "preamp_pole_hz = $&preamp_pole"
destroy all
alterparam history = -1
alterparam ramp = 1

* ---- second clock edge at half its swing -------------------------------------------------------
reset
tran 50p 16.5n
let half = v(avdd)[0] / 2
meas tran clock_edge when v(clk)=$&half rise=2
let trip_v = v(tap)[0] + trip
set trip_v = "$&trip_v"
set clock_edge = "$&clock_edge"
let sweep_low = trip_v - 0.15
let sweep_high = trip_v + 0.15
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
destroy all

* ---- preamplifier transfer about the trip point, CLK low ---------------------------------------
dc Vvx $sweep_low $sweep_high 2.5m
wrdata preamp_transfer.txt v(vx)-v(tap) v(xslice.outp)-v(xslice.outn)
destroy all

* ---- crossing against the edge, rising from VREFB then falling from VREFT ----------------------
* Q at the end of the probe is high when VX was above the trip point at the instant sampled, so
* an early rising ramp or a late falling one reads high. The gentle ramp runs first, then the
* steep one.
foreach run 1 2 3 4
  if $run < 3
    alterparam slope = 15e6
  else
    alterparam slope = 57.8e6
  end
  set direction = 1
  if $run = 1
    set direction = -1
  end
  if $run = 3
    set direction = -1
  end
  alterparam history = $direction
  let low = $clock_edge - 1.5e-9
  let high = $clock_edge + 1e-9
  let step = 0
  while step < $search_steps
    let middle = (low + high) / 2
    alterparam crossing = $&middle
    reset
    tran 50p $probe_stop
    let half = v(avdd)[0] / 2
    let q_after = v(q)[length(v(q)) - 1]
    if abs(q_after - half) < 0.3 * half
      echo "Error: aperture: Q unresolved at the end of the probe"
    end
    let early = (q_after gt half) * ($direction lt 0) + (q_after lt half) * ($direction gt 0)
    if early
      let low = middle
    else
      let high = middle
    end
    destroy all
    let step = step + 1
  end
  let offset_ns = ((low + high) / 2 - $clock_edge) * 1e9
  if $run = 1
    echo "crossing_rise_ns = $&offset_ns"
  end
  if $run = 2
    echo "crossing_fall_ns = $&offset_ns"
  end
  if $run = 3
    echo "crossing_steep_rise_ns = $&offset_ns"
  end
  if $run = 4
    echo "crossing_steep_fall_ns = $&offset_ns"
  end
end

echo "crossing_trip_v = $trip_v"
let edge_ns = $clock_edge * 1e9
echo "crossing_edge_ns = $&edge_ns"
.endc
.end
