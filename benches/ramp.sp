UNAWIN ramp: whole converter at 100 MS/s with the encoder in Icarus
* ------------------------------------------------------------------------------------------------
* ramp.sp                      whole-converter ramp through both inputs
* ------------------------------------------------------------------------------------------------
* VIN ramps through the window with TEST low while VTEST moves the other way, then VTEST ramps
* with TEST high while VIN moves. Each ramp takes 52 samples, about three a code. VTEST holds
* still between the ramps, so the samples taken while VX slews after TEST rises are not ramp samples.

.param tramp = 520n
.param ta0   = 40n
.param ta1   = {ta0 + tramp}
.param tb0   = {ta1 + 40n}
.param tb1   = {tb0 + tramp}
.param tstop = {tb1 + 40n}

.include benches/adc_harness.inc

* ---- stimulus ----------------------------------------------------------------------------------
Vvin   vin_src   0 pwl(0 0.69 {ta0} 0.69 {ta1} 1.11 {tb0} 1.11 {tb1} 0.69)
Vvtest vtest_src 0 pwl(0 1.12 {ta0} 1.12 {ta1} 0.69 {tb0} 0.69 {tb1} 1.11)
Vtest  test_src  0 pwl(0 0 {ta1 + 10n} 0 {ta1 + 10.1n} {dvdd})
Vrst   rst_src   0 pwl(0 0 30n 0 30.1n {dvdd})

* ---- encoder by co-simulation ------------------------------------------------------------------
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
.model to_level dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
.model encoder  d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/unawin_encoder_cosim.vvp"]
Abridge [clk rst_src q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [dclk drst_n dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1] to_logic
Aencoder [dclk drst_n dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1]
+ [dd3 dd2 dd1 dd0] encoder
Alevel [dd3 dd2 dd1 dd0] [d3 d2 d1 d0] to_level

* The print step sets the largest time step; 1 ns lets the solver stride between edges, where
* the circuit only settles. The codes are those of 200 ps steps, sample for sample.
.tran 1n {tstop}

.control
save v(clk) v(vin_src) v(vtest_src) v(test) v(d3) v(d2) v(d1) v(d0)
run
let code = 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)
wrdata ramp_waves.txt v(clk) code v(test) v(vin_src) v(vtest_src)
.include benches/cpu.inc
.endc
.end
