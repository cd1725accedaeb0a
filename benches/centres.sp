UNAWIN centres: whole converter at the centre of every code
* ------------------------------------------------------------------------------------------------
* centres.sp                   whole-converter code at each code's centre
* ------------------------------------------------------------------------------------------------
* VIN steps up through the centres of the sixteen codes, one a clock, with TEST low. Each level
* is applied at a falling edge and sampled at the next rising edge (42 ns, 52 ns, ... 192 ns),
* 12.5 mV from the nearest threshold, or 6.25 mV inside the window's ends for codes 0 and 15.
* The steps are 25 mV, so VX has settled through the mux at every sampling edge.

.param tstop = 226n

.include benches/adc_harness.inc

* ---- stimulus ----------------------------------------------------------------------------------
Vvin   vin_src   0 pwl(
+ 0 0.70625
+ 47n 0.70625 47.1n 0.72500
+ 57n 0.72500 57.1n 0.75000
+ 67n 0.75000 67.1n 0.77500
+ 77n 0.77500 77.1n 0.80000
+ 87n 0.80000 87.1n 0.82500
+ 97n 0.82500 97.1n 0.85000
+ 107n 0.85000 107.1n 0.87500
+ 117n 0.87500 117.1n 0.90000
+ 127n 0.90000 127.1n 0.92500
+ 137n 0.92500 137.1n 0.95000
+ 147n 0.95000 147.1n 0.97500
+ 157n 0.97500 157.1n 1.00000
+ 167n 1.00000 167.1n 1.02500
+ 177n 1.02500 177.1n 1.05000
+ 187n 1.05000 187.1n 1.08125
+ )
Vvtest vtest_src 0 0.9
Vtest  test_src  0 0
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

* The print step sets the largest time step. Between edges the circuit only settles, so 1 ns
* steps serve, and the edges take their own short steps.
.tran 1n {tstop}

.control
save v(clk) v(vin_src) v(vtest_src) v(test) v(d3) v(d2) v(d1) v(d0)
run
let code = 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)
wrdata centres_waves.txt v(clk) code v(test) v(vin_src) v(vtest_src)
.include benches/cpu.inc
.endc
.end
