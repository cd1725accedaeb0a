UNAWIN kickback: tap and VX error left at the sampling edge by the latches' kick
* ------------------------------------------------------------------------------------------------
* kickback.sp                  kickback residual with the inputs held
* ------------------------------------------------------------------------------------------------
* VIN, then VTEST, holds three levels for four cycles each. The same circuit runs again with its
* clock stopped, and kickback_residual.py compares VX and every tap just before each rising edge
* with the stopped run, skipping the two cycles after each change of level or of TEST. The
* residual is largest at the first edge kept and falls after it, so two edges a level serve.

.param thold = 40n
.param tstop = {6 * thold - 5n}
.csparam tstop = {tstop}

.include benches/adc_harness.inc

* ---- stimulus ----------------------------------------------------------------------------------
Vvin   vin_src   0 pwl(0 0.72 {thold} 0.72 {thold + 1n} 0.90 {2 * thold} 0.90 {2 * thold + 1n} 1.08
+                      {3 * thold} 1.08 {3 * thold + 1n} 0.90)
Vvtest vtest_src 0 pwl(0 0.90 {3 * thold} 0.90 {3 * thold + 1n} 0.72 {4 * thold} 0.72
+                      {4 * thold + 1n} 0.90 {5 * thold} 0.90 {5 * thold + 1n} 1.08)
Vtest  test_src  0 pwl(0 0 {3 * thold} 0 {3 * thold + 0.1n} {dvdd})
Vrst   rst_src   0 0

* The print step sets the largest time step. With 200 ps steps the residual is within 0.0002 LSB
* of that with 100 ps steps, at tt_027C_1v80 and ss_125C_1v62.
.tran 200p {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(clk_src) v(vin_src) v(vtest_src) v(test_src) v(vreft) v(vrefb) v(xadc.vx)
+ v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8)
+ v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15)
run
wrdata kick_clocked.txt v(clk_src) v(vin_src) v(vtest_src) v(test_src) v(vreft) v(vrefb)
+ v(xadc.vx) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7)
+ v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15)

* clock stopped
* The stopped circuit only settles after each step of the inputs, so 1 ns steps serve.
alterparam clock_run = 0
reset
tran 1n $&tstop
wrdata kick_stopped.txt v(clk_src) v(vin_src) v(vtest_src) v(test_src) v(vreft) v(vrefb)
+ v(xadc.vx) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7)
+ v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15)
.include benches/cpu.inc
.endc
.end
