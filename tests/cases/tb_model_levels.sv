// ------------------------------------------------------------------------------------------------
// tb_model_levels.sv         model codes at DC levels and VX after a step
// ------------------------------------------------------------------------------------------------
// Holds VIN at each +level_K (K = 1 .. +levels) for twenty cycles and prints the code, then
// steps VIN from 0.8 V to 1.0 V (or back with +falling) 2 ns before a rising edge and prints VX, the state of comparator
// 8's preamplifier referred to VX (y_8 plus its threshold) and the lagged slope at that edge.

`timescale 1ns / 1ps

module tb_model_levels;

  localparam real PERIOD = 10.0;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        test  = 1'b0;
  logic        start = 1'b0;
  real         vin   = 0.8;
  real         vtest = 0.9;
  logic [14:0] therm;
  logic [3:0]  code;
  logic        sdo, sdo_valid, done;
  int          levels;
  real         level;

  unawin_adc_model adc (.vin(vin), .vtest(vtest), .test(test), .clk(clk), .therm(therm));
  unawin_digital logic_block (.clk(clk), .rst_n(rst_n), .test(test), .start(start), .therm(therm),
                              .code(code), .sdo(sdo), .sdo_valid(sdo_valid), .done(done));

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("levels=%d", levels)) levels = 0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // codes
    for (int k = 1; k <= levels; k++) begin
      if (!$value$plusargs($sformatf("level_%0d=%%f", k), level)) $fatal(1, "no level_%0d", k);
      @(negedge clk) vin = level;
      repeat (20) @(posedge clk);
      #1 $display("code_%0d = %0d", k, code);
    end

    // step, down from 1.0 V with +falling
    @(negedge clk) vin = $test$plusargs("falling") ? 1.0 : 0.8;
    repeat (10) @(posedge clk);
    #(PERIOD - 2.0) vin = $test$plusargs("falling") ? 0.8 : 1.0;
    @(posedge clk);
    #0.01 $display("vx_after_2ns = %.6f", adc.vx);
    $display("preamp_after_2ns = %.6f", adc.out[8] + adc.threshold[8]);
    $display("slope_after_2ns = %.6f", adc.lagged_slope);
    $finish;
  end

endmodule
