UNAWIN preamp: gain, pole, headroom and VX load of one preamplifier
* ------------------------------------------------------------------------------------------------
* preamp.sp                    preamplifier gain, pole, headroom and VX load
* ------------------------------------------------------------------------------------------------
* The outputs drive an unawin_latch held in reset (CLK low), its state while the preamplifier
* settles between decisions.

* ---- supplies and bias -------------------------------------------------------------------------
Vavdd     avdd    0 {vdd}
Vbsup     bsup    0 {vdd}
Ibias     bsup    ibias {ibias}
Xbias     ibias   nbias avdd 0 unawin_bias

* ---- ladder taps T1, T8 and T15 ----------------------------------------------------------------
Vtap1     tap1    0 {vrefb + 0.5  * (vreft - vrefb) / 16}
Vtap8     tap8    0 {vrefb + 7.5  * (vreft - vrefb) / 16}
Vtap15    tap15   0 {vrefb + 14.5 * (vreft - vrefb) / 16}

* ---- inputs through the mux and ladder source resistances --------------------------------------
Vvx       vxsrc   0 dc 0.9 ac 0.5 pulse(0.9 0.9 2n 100p 100p 10n 20n)
Rvx       vxsrc   vx 1k
Vtap      tapsrc  0 dc 0.9 ac 0.5 180
Rtap      tapsrc  tap 2k

* ---- preamplifier and its load -----------------------------------------------------------------
Xpreamp   vx      tap   outp  outn  nbias avdd 0 unawin_preamp
Cwirep    outp    0     3f
Cwiren    outn    0     3f
Vclk      clk     0     0
Xlatch    outp    outn  clk   q     qb    avdd 0 unawin_latch

.control
set num_threads=1
save v(outp) v(outn) v(vx) v(tap) v(xpreamp.tail) i(vvx) v(tap1) v(tap8) v(tap15)
+ @m.xpreamp.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xpreamp.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set failed = 0

* ---- tap voltages ------------------------------------------------------------------------------
op
set taps = ( $&v(tap1) $&v(tap8) $&v(tap15) )

* ---- tail headroom at the bottom tap -----------------------------------------------------------
alter vvx dc = $taps[1]
alter vtap dc = $taps[1]
op
let tail_margin = v(xpreamp.tail) - @m.xpreamp.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_current = @m.xpreamp.xmtail.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
set tail_margin = $&tail_margin
set tail_current = $&tail_current

* ---- gain, pole and output common mode at T1, T8 and T15 ---------------------------------------
set gain_min = 1e9
set pole_min = 1e12
foreach vcm $taps
  alter vvx dc = $vcm
  alter vtap dc = $vcm
  op
  let vcm_out = (v(outp) + v(outn)) / 2
  if $vcm = $taps[2]
    set vcm_out = $&vcm_out
  end
  ac dec 40 1e4 1e10
  let vdiff = db(v(outp) - v(outn))
  let threshold = vdiff[0] - 3
  let fpole = -1
  meas ac fpole when vdiff=$&threshold fall=1
  if fpole < 0
    set failed = 1
  end
  let gain = 10^(vdiff[0] / 20)
  if gain < $gain_min
    set gain_min = $&gain
  end
  if fpole < $pole_min
    set pole_min = $&fpole
  end
end

* ---- steered swing against VX with the tap at T1, T8 and T15 -----------------------------------
* Either side can take the whole tail, so the worst of both over the sweep counts. The swing at
* VX = 1.1 V against T8 must come out positive, which checks the output polarity.
set steered_min = 1e9
foreach vt $taps
  alter vtap dc = $vt
  dc vvx 0.7 1.1 0.005
  let margin_p = v(outn) - v(xpreamp.tail) - @m.xpreamp.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin_n = v(outp) - v(xpreamp.tail) - @m.xpreamp.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let worst = vecmin(margin_p)
  if vecmin(margin_n) < worst
    let worst = vecmin(margin_n)
  end
  if worst < $steered_min
    set steered_min = $&worst
  end
  if $vt = $taps[2]
    let swing = v(outp)[length(vx) - 1] - v(outn)[length(vx) - 1]
    set swing = $&swing
    if swing <= 0
      echo "Error: preamp: OUTP - OUTN is not positive with VX above the tap"
    end
  end
end

* ---- overrange, VX 100 mV outside the window ---------------------------------------------------
* VX at 1.20 V steers the whole tail into the VX-side device and lifts its source with VX, and VX
* at 0.60 V does the same to the tap-side device. The margin is vds - vdsat, and a negative margin
* is the depth into triode.
alter vtap dc = $taps[3]
alter vvx dc = 1.2
op
let margin = v(outn) - v(xpreamp.tail) - @m.xpreamp.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set margin_high = $&margin
alter vtap dc = $taps[1]
alter vvx dc = 0.6
op
let margin = v(outp) - v(xpreamp.tail) - @m.xpreamp.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set margin_low = $&margin
let margin = $margin_high * 1e3
if $margin_low < $margin_high
  let margin = $margin_low * 1e3
end
set overrange_margin_mv = $&margin

* ---- recovery, step to 0.1 LSB on the far side of T15 and of T1 -------------------------------
* Each step starts either at the overrange level or 1 LSB from the tap, and the output must reach
* its new sign. The difference of the two times is what the full steer adds.
setplot const
let lsb = ($taps[3] - $taps[1]) / 14
let tap_level = vector(4)
let start_level = vector(4)
let final_level = vector(4)
let tap_level[0] = $taps[3]
let tap_level[1] = $taps[3]
let tap_level[2] = $taps[1]
let tap_level[3] = $taps[1]
let start_level[0] = 1.2
let start_level[1] = $taps[3] + lsb
let start_level[2] = 0.6
let start_level[3] = $taps[1] - lsb
let final_level[0] = $taps[3] - 0.1 * lsb
let final_level[1] = final_level[0]
let final_level[2] = $taps[1] + 0.1 * lsb
let final_level[3] = final_level[2]
let recovery = vector(4)
let case = 0
while case < 4
  let level = tap_level[case]
  alter vtap dc = $&level
  let from = start_level[case]
  let to = final_level[case]
  alter @vvx[pulse] = [ $&from $&to 2n 100p 100p 10n 20n ]
  tran 5p 8n
  set step_plot = $curplot
  let vdiff = v(outp) - v(outn)
  let crossing = -1
  meas tran crossing when vdiff=0 cross=1 from=2n
  set crossing = $&crossing
  setplot const
  if $crossing < 0
    echo "Error: preamp: the output did not reach its new sign after the step of case $&case"
    set failed = 1
  end
  let recovery[case] = ($crossing - 2e-9) * 1e9
  destroy $step_plot
  let case = case + 1
end
let overrange_ns = recovery[0]
if recovery[2] > overrange_ns
  let overrange_ns = recovery[2]
end
let step_ns = recovery[1]
if recovery[3] > step_ns
  let step_ns = recovery[3]
end
set recovery_ns = $&overrange_ns
set step_ns = $&step_ns
alter @vvx[pulse] = [ 0.9 0.9 2n 100p 100p 10n 20n ]

* ---- input offset at T8 ------------------------------------------------------------------------
alter vtap dc = $taps[2]
let sweep_low = $taps[2] - 0.02
let sweep_high = $taps[2] + 0.02
dc vvx $&sweep_low $&sweep_high 1e-4
let vdiff = v(outp) - v(outn)
let vtrip = -1
meas dc vtrip when vdiff=0 cross=1
if vtrip < 0
  set failed = 1
end
let offset = (vtrip - $taps[2]) * 1e3
set offset = $&offset

* ---- VX input capacitance against VX, tap at T8 ------------------------------------------------
alter vtap acmag = 0
alter vvx acmag = 1
set cin = ( )
foreach vxdc 0.7 0.8 0.9 1.0 1.1
  alter vvx dc = $vxdc
  ac lin 1 1e7 1e7
  let cin_ff = imag(-i(vvx) / v(vx)) / (2 * pi * 1e7) * 1e15
  set cin = ( $cin $&cin_ff )
end

* ---- figures -----------------------------------------------------------------------------------
if $failed = 0
  let pole_mhz = $pole_min / 1e6
  echo "gain = $gain_min"
  echo "pole_mhz = $&pole_mhz"
  echo "offset_mv = $offset"
end
echo "vcm_out_v = $vcm_out"
echo "tail_current_ua = $tail_current"
echo "tail_margin_v = $tail_margin"
echo "steered_margin_v = $steered_min"
echo "swing_v = $swing"
echo "cin_vx0p7_ff = $cin[1]"
echo "cin_vx0p8_ff = $cin[2]"
echo "cin_vx0p9_ff = $cin[3]"
echo "cin_vx1p0_ff = $cin[4]"
echo "cin_vx1p1_ff = $cin[5]"
echo "overrange_margin_mv = $overrange_margin_mv"
if $failed = 0
  echo "overrange_recovery_ns = $recovery_ns"
  echo "step_recovery_ns = $step_ns"
end
.include benches/cpu.inc
.endc
.end
