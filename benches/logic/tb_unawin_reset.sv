// ------------------------------------------------------------------------------------------------
// tb_unawin_reset.sv         reset test, no unknown output
// ------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_unawin_reset;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic [14:0] therm = 'x;
  logic [3:0]  code;
  int          failures = 0;

  unawin_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

  always #5 clk = ~clk;

  // The comparators power up undecided, so the thermometer is unknown while reset is asserted.
  initial begin
    #1 rst_n = 1'b0;
    repeat (30) begin
      #1;
      if ($isunknown(code)) failures++;
    end
    @(negedge clk) therm = 15'b000_0000_0111_1111;
    @(negedge clk) rst_n = 1'b1;
    repeat (200) begin
      #1;
      if ($isunknown(code)) failures++;
    end
    if ($isunknown(code)) failures++;
    $display("reset failures = %0d", failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
