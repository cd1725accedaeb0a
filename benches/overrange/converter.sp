UNAWIN overrange: whole converter, each threshold approached after an overrange sample
* ------------------------------------------------------------------------------------------------
* converter.sp                 whole converter through the overrange cases
* ------------------------------------------------------------------------------------------------
* The record.inc of the run folder holds the VIN source, tstop and the time step. VIN takes one
* level a clock and moves on the falling edge, as in the thresholds bench. Reset ends at 10 ns,
* so the encoder keeps every sample from the edge at 12 ns on.

.include benches/adc_harness.inc
.include $SIGNOFF_DIR/record.inc

* ---- stimulus ----------------------------------------------------------------------------------
Vvtest vtest_src 0 0.9
Vtest  test_src  0 0
Vrst   rst_src   0 pwl(0 0 10n 0 10.1n {dvdd})

* ---- encoder by co-simulation ------------------------------------------------------------------
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
.model to_level dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
.model encoder  d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/unawin_encoder_cosim.vvp"]
Abridge [clk rst_src q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [dclk drst_n dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1] to_logic
Aencoder [dclk drst_n dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1]
+ [dd3 dd2 dd1 dd0] encoder
Alevel [dd3 dd2 dd1 dd0] [d3 d2 d1 d0] to_level

.tran {tran_step} {tstop}

.control
save v(clk) v(d3) v(d2) v(d1) v(d0)
run
let code = 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)
wrdata converter_codes.txt v(clk) code
.include benches/cpu.inc
.endc
.end
