UNAWIN core trip points: both slices of the core against the ideal ladder
* ------------------------------------------------------------------------------------------------
* core_trip.sp                 trip points of the core's two slices
* ------------------------------------------------------------------------------------------------
* The core sits at taps 7 and 8, the middle of the window, with the other 28 ladder units drawn
* from the kit around its segment. Each slice's trip point is bisected in turn with VX coming from
* VREFB, and judged against VREFB + (k - 0.5) LSB of the reference pins. The offset that the
* drawn core adds (clock and segment coupling, any difference between the mirrored slices) shows
* here, because the leaf cells' own extractions cannot see it.

.include analog/unawin_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param centre = 0.9
.param delta  = 0

* ---- supplies, references and bias -------------------------------------------------------------
Vavdd     avdd        0  {vdd}
Vdvdd     dvdd        0  {dvdd}
Vreft     vreft_src   0  {vreft}
Vrefb     vrefb_src   0  {vrefb}
Rreft     vreft_src   vreft  20
Rrefb     vrefb_src   vrefb  20
Vbsup     bias_supply 0  {vdd}
Ibias     bias_supply ibias {ibias}
Xbias     ibias nbias avdd 0                                unawin_bias

* ---- ladder below and above the core's segment -------------------------------------------------
* each half-LSB unit as in unawin_ladder, four 5.73 um units in parallel
.subckt half_lsb a b body
XRa       a  b  body  sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRb       a  b  body  sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRc       a  b  body  sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRd       a  b  body  sky130_fd_pr__res_high_po  w=5.73 l=3.13
.ends half_lsb

XRlo1    vrefb  lo1    0  half_lsb
XRlo2    lo1    lo2    0  half_lsb
XRlo3    lo2    lo3    0  half_lsb
XRlo4    lo3    lo4    0  half_lsb
XRlo5    lo4    lo5    0  half_lsb
XRlo6    lo5    lo6    0  half_lsb
XRlo7    lo6    lo7    0  half_lsb
XRlo8    lo7    lo8    0  half_lsb
XRlo9    lo8    lo9    0  half_lsb
XRlo10   lo9    lo10   0  half_lsb
XRlo11   lo10   lo11   0  half_lsb
XRlo12   lo11   ladlo  0  half_lsb

XRhi1    ladhi  hi1    0  half_lsb
XRhi2    hi1    hi2    0  half_lsb
XRhi3    hi2    hi3    0  half_lsb
XRhi4    hi3    hi4    0  half_lsb
XRhi5    hi4    hi5    0  half_lsb
XRhi6    hi5    hi6    0  half_lsb
XRhi7    hi6    hi7    0  half_lsb
XRhi8    hi7    hi8    0  half_lsb
XRhi9    hi8    hi9    0  half_lsb
XRhi10   hi9    hi10   0  half_lsb
XRhi11   hi10   hi11   0  half_lsb
XRhi12   hi11   hi12   0  half_lsb
XRhi13   hi12   hi13   0  half_lsb
XRhi14   hi13   hi14   0  half_lsb
XRhi15   hi14   hi15   0  half_lsb
XRhi16   hi15   vreft  0  half_lsb

* ---- clock through kit inverters ---------------------------------------------------------------
Vclk      clk_src 0  pulse(0 {dvdd} 2n 100p 100p 4.9n 10n)
Xclk1     clk_src 0 0 dvdd dvdd clk_b    sky130_fd_sc_hd__inv_2
Xclk2     clk_b   0 0 dvdd dvdd clk      sky130_fd_sc_hd__inv_8
Xclk3     clk     0 0 dvdd dvdd clk_n    sky130_fd_sc_hd__inv_2

* ---- VX: a decision at VREFB, then centre + delta ----------------------------------------------
Vvx       vx_src  0  pwl(0 {vrefb} 4.5n {vrefb} 4.7n {centre + delta})
Rvx       vx_src  vx  1k

* ---- core and its capture flops ----------------------------------------------------------------
Xcore     vx clk nbias ladlo taplo taphi ladhi qlo qblo qhi qbhi avdd 0  unawin_core
Xcaplo    clk_n qlo 0 0 dvdd dvdd caplo sky130_fd_sc_hd__dfxtp_1
Xcaphi    clk_n qhi 0 0 dvdd dvdd caphi sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(avdd) v(qlo) v(qhi) v(taplo) v(taphi) v(vrefb) v(vreft)

* ---- taps with the clock low -------------------------------------------------------------------
op
set dc = $curplot
setplot const
let tap_lo_v = {$dc}.v(taplo)
let tap_hi_v = {$dc}.v(taphi)
let vrefb_pin = {$dc}.v(vrefb)
let vreft_pin = {$dc}.v(vreft)
destroy $dc

* ---- bisection of each slice over +-20 mV around its tap ---------------------------------------
let faults = 0
let trips = vector(2)
let side = 0
while side < 2
  if side eq 0
    let tap_v = tap_lo_v
  else
    let tap_v = tap_hi_v
  end
  alterparam centre = $&tap_v
  let low = -0.02
  let high = 0.02
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    alterparam delta = $&middle
    reset
    tran 50p 14.5n
    set probe = $curplot
    setplot const
    let half = {$probe}.v(avdd)[0] / 2
    let last = length({$probe}.v(avdd)) - 1
    if side eq 0
      let q_end = {$probe}.v(qlo)[last]
    else
      let q_end = {$probe}.v(qhi)[last]
    end
    if abs(q_end - half) < 0.3 * half
      echo "Error: core_trip: slice unresolved at the end of the probe"
      let faults = faults + 1
    end
    if q_end > half
      let high = middle
    else
      let low = middle
    end
    destroy $probe
    let step = step + 1
  end
  let trip = (low + high) / 2
  if abs(trip) > 0.0195
    echo "Error: core_trip: a slice trips outside the 20 mV window around its tap"
    let faults = faults + 1
  end
  let trips[side] = tap_v + trip
  let side = side + 1
end

* ---- figures -----------------------------------------------------------------------------------
* the low slice sits at tap 7
let k_lo = 7
let lsb = (vreft_pin - vrefb_pin) / 16
let ideal_lo = vrefb_pin + (k_lo - 0.5) * lsb
let ideal_hi = vrefb_pin + (k_lo + 0.5) * lsb
let error_lo = (trips[0] - ideal_lo) / lsb
let error_hi = (trips[1] - ideal_hi) / lsb
let worst = abs(error_lo)
if abs(error_hi) > worst
  let worst = abs(error_hi)
end
let threshold_lo = trips[0]
let threshold_hi = trips[1]
echo "threshold_lo = $&threshold_lo"
echo "threshold_hi = $&threshold_hi"
echo "error_lo_lsb = $&error_lo"
echo "error_hi_lsb = $&error_hi"
echo "trip_error_lsb = $&worst"
echo "search_faults = $&faults"
if faults > 0
  echo "Error: core_trip: $&faults search faults"
end
.include benches/cpu.inc
.endc
.end
