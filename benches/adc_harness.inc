* ------------------------------------------------------------------------------------------------
* adc_harness.inc              supplies, clock and loads around unawin_adc
* ------------------------------------------------------------------------------------------------
* The deck drives vin_src, vtest_src, test_src and rst_src and sets the parameter tstop.

.include analog/unawin_slice.spice
.include analog/unawin_adc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU factors the array's matrix in half the time of the default solver.
.option klu

* ---- supplies and references -------------------------------------------------------------------
* AVDD feeds the array alone, so its source current is the converter's analog power.
Vavdd   avdd      0 {vdd}
Vdvdd   dvdd      0 {dvdd}
Vreft   vreft_src 0 {vreft}
Vrefb   vrefb_src 0 {vrefb}
Rreft   vreft_src vreft 20
Rrefb   vrefb_src vrefb 20
Vbsup   bias_supply 0 {vdd}
Ibias   bias_supply ibias {ibias}

* ---- sampling clock through kit inverters ------------------------------------------------------
* clock_run = 0 holds CLK low, for the clock-stopped reference of the kickback bench.
.param clock_run = 1
Vclk    clk_src 0 pulse(0 {dvdd * clock_run} 2n 100p 100p 4.9n 10n)
Xclk1   clk_src 0 0 dvdd dvdd clk_b sky130_fd_sc_hd__inv_2
Xclk2   clk_b   0 0 dvdd dvdd clk   sky130_fd_sc_hd__inv_8
Xclk3   clk     0 0 dvdd dvdd clk_n sky130_fd_sc_hd__inv_2

* ---- input sources with their source resistance ------------------------------------------------
Rvin    vin_src   vin   100
Rvtest  vtest_src vtest 50
Xtest1  test_src 0 0 dvdd dvdd test_b sky130_fd_sc_hd__inv_2
Xtest2  test_b   0 0 dvdd dvdd test   sky130_fd_sc_hd__inv_2

* ---- converter ---------------------------------------------------------------------------------
Xadc vin vtest test vreft vrefb ibias clk
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 avdd 0 unawin_adc

* ---- thermometer loads: capture flop inputs ----------------------------------------------------
* Each capture flop is the load that the kit's Liberty gives its pins (sky130_fd_sc_hd__dfxtp_1 at
* tt_025C_1v80: D 1.678 fF, CLK 1.794 fF, fifteen of them on clk_n). The flops' own transistors
* toggled at every clock edge and took about a third of the converter's CPU, while the encoder's
* capture is co-simulated.
Cflop1   q1   0 1.678f
Cflop2   q2   0 1.678f
Cflop3   q3   0 1.678f
Cflop4   q4   0 1.678f
Cflop5   q5   0 1.678f
Cflop6   q6   0 1.678f
Cflop7   q7   0 1.678f
Cflop8   q8   0 1.678f
Cflop9   q9   0 1.678f
Cflop10  q10  0 1.678f
Cflop11  q11  0 1.678f
Cflop12  q12  0 1.678f
Cflop13  q13  0 1.678f
Cflop14  q14  0 1.678f
Cflop15  q15  0 1.678f
Cflop_clk clk_n 0 26.91f
