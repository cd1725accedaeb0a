// ------------------------------------------------------------------------------------------------
// tb_unawin_reset.sv         reset test, no unknown output
// ------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_unawin_reset;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        test = 1'bx;
  logic        start = 1'bx;
  logic [14:0] therm = 'x;
  logic [3:0]  code;
  logic        sdo;
  logic        sdo_valid;
  logic        done;
  int          failures = 0;

  unawin_digital dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .start     (start),
    .therm     (therm),
    .code      (code),
    .sdo       (sdo),
    .sdo_valid (sdo_valid),
    .done      (done)
  );

  always #5 clk = ~clk;

  task automatic watch(input int steps, input string phase);
    repeat (steps) begin
      #1;
      if ($isunknown(code) || $isunknown(sdo) || $isunknown(sdo_valid) || $isunknown(done)) begin
        failures++;
        if (failures <= 10)
          $display("FAIL %s at %0t: code %b sdo %b sdo_valid %b done %b", phase, $time, code, sdo,
                   sdo_valid, done);
      end
    end
  endtask

  // The comparators power up undecided and the pads float, so every input is unknown while
  // reset is asserted.
  initial begin
    #1 rst_n = 1'b0;
    watch(30, "in reset");
    @(negedge clk) begin
      therm = 15'b000_0000_0111_1111;
      test  = 1'b1;
      start = 1'b0;
    end
    @(negedge clk) rst_n = 1'b1;
    watch(100, "after reset");

    // a capture under way must stay known too
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    watch(200, "capturing");

    $display("reset failures = %0d", failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
