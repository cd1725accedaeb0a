UNAWIN VX load against VX
* ------------------------------------------------------------------------------------------------
* vx_load.sp                   VX load of the whole converter against VX
* ------------------------------------------------------------------------------------------------
* The converter is unawin_adc with VX brought out as a port (unawin_adc_vx, written by the bench
* from unawin_adc), so VX carries the mux, the fifteen slices on the real ladder and the 121 fF
* wire. CLK is held low, the latches' state between decisions.
*
* VIN ramps up through the window and back down, and C = I(VIN) / (dV(VX)/dt), the load that the
* sine meets with the preamplifiers' Miller gain, once for a rising VX and once for a falling one.
* One transient serves, because every DC or AC point of this circuit falls back to gmin stepping
* (about 1.5 s each at ss_n40C_1v62).

.include analog/unawin_slice.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supplies, references and bias -------------------------------------------------------------
Vavdd     avdd        0  {vdd}
Vdvdd     dvdd        0  {dvdd}
Vreft     vreft_src   0  {vreft}
Vrefb     vrefb_src   0  {vrefb}
Rreft     vreft_src   vreft  20
Rrefb     vrefb_src   vrefb  20
Vbsup     bias_supply 0  {vdd}
Ibias     bias_supply ibias  {ibias}
Vclk      clk         0  0
Vtest     test_src    0  0
Xtest1    test_src 0 0 dvdd dvdd test_b sky130_fd_sc_hd__inv_2
Xtest2    test_b   0 0 dvdd dvdd test   sky130_fd_sc_hd__inv_2

* ---- VIN ramps through the harness source resistance -------------------------------------------
* 57.8 mV/ns, the dynamic bench's record near fs/2 at its steepest, where the delay matters. The
* load that a falling VX meets is up to an eighth under the rising one at the top of the window
* (ss_n40C_1v62), so each direction has its own table. With the mux a quarter of its width, ramps
* at 10 mV/ns read up to 2 % more rising and 8 % more falling mid-window.
* The ramp turns 40 mV beyond the outer levels. The falling loads at the top depend on how far VX
* went past them (1.18 V reads 5 % more at ss_n40C_1v62 with the turn 40 mV higher), while from
* 0.62 to 1.06 V the turn moves no load by more than 1 %.
Vvin      vin_src     0  pwl(0 0.54 5n 0.54 17.457n 1.26 27.457n 1.26 39.914n 0.54)
Vvtest    vtest_src   0  0.9
Rvin      vin_src     vin    {rsource_vin}
Rvtest    vtest_src   vtest  {rsource_vtest}

* ---- converter with VX brought out -------------------------------------------------------------
Xadc vin vtest test vreft vrefb ibias clk
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 avdd 0 vx unawin_adc_vx

.control
set num_threads=1
save v(vx) i(vvin)
tran 200p 41.5n
* VX can stand exactly still on the flats, where ngspice refuses the whole division. The flats
* get a slope of 1 V/s, far under the ramps' 5.8e7 V/s, and no level is read there.
let slope = deriv(v(vx))
let load_ff = -i(vvin) / (slope + (slope eq 0)) * 1e15
set count = 0
foreach level 0.58 0.62 0.66 0.70 0.74 0.78 0.82 0.86 0.90 0.94 0.98 1.02 1.06 1.10 1.14 1.18 1.22
  let next = $count + 1
  set count = $&next
  meas tran at_rise when v(vx)=$level rise=1
  meas tran load_rise find load_ff at=$&at_rise
  meas tran at_fall when v(vx)=$level fall=1
  meas tran load_fall find load_ff at=$&at_fall
  echo "load_v_$count = $level"
  echo "load_rise_ff_$count = $&load_rise"
  echo "load_fall_ff_$count = $&load_fall"
end
.endc
.end
