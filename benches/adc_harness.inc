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
* clocked on the falling edge, as the encoder captures
Xload1  clk_n q1  0 0 dvdd dvdd load_q1  sky130_fd_sc_hd__dfxtp_1
Xload2  clk_n q2  0 0 dvdd dvdd load_q2  sky130_fd_sc_hd__dfxtp_1
Xload3  clk_n q3  0 0 dvdd dvdd load_q3  sky130_fd_sc_hd__dfxtp_1
Xload4  clk_n q4  0 0 dvdd dvdd load_q4  sky130_fd_sc_hd__dfxtp_1
Xload5  clk_n q5  0 0 dvdd dvdd load_q5  sky130_fd_sc_hd__dfxtp_1
Xload6  clk_n q6  0 0 dvdd dvdd load_q6  sky130_fd_sc_hd__dfxtp_1
Xload7  clk_n q7  0 0 dvdd dvdd load_q7  sky130_fd_sc_hd__dfxtp_1
Xload8  clk_n q8  0 0 dvdd dvdd load_q8  sky130_fd_sc_hd__dfxtp_1
Xload9  clk_n q9  0 0 dvdd dvdd load_q9  sky130_fd_sc_hd__dfxtp_1
Xload10 clk_n q10 0 0 dvdd dvdd load_q10 sky130_fd_sc_hd__dfxtp_1
Xload11 clk_n q11 0 0 dvdd dvdd load_q11 sky130_fd_sc_hd__dfxtp_1
Xload12 clk_n q12 0 0 dvdd dvdd load_q12 sky130_fd_sc_hd__dfxtp_1
Xload13 clk_n q13 0 0 dvdd dvdd load_q13 sky130_fd_sc_hd__dfxtp_1
Xload14 clk_n q14 0 0 dvdd dvdd load_q14 sky130_fd_sc_hd__dfxtp_1
Xload15 clk_n q15 0 0 dvdd dvdd load_q15 sky130_fd_sc_hd__dfxtp_1
