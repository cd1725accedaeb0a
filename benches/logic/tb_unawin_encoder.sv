// ------------------------------------------------------------------------------------------------
// tb_unawin_encoder.sv       self-checking encoder testbench
// ------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_unawin_encoder;

  localparam real PERIOD = 10.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [14:0] therm = '0;
  logic [3:0]  code;
  int          failures = 0;
  int          checks = 0;

  unawin_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [14:0] thermometer(input int level);
    logic [14:0] bits;
    for (int k = 0; k < 15; k++) bits[k] = (k < level);
    return bits;
  endfunction

  // The comparators settle a few ns after the rising edge that samples.
  task automatic present(input logic [14:0] bits);
    @(posedge clk);
    #3 therm = bits;
  endtask

  // Code of the sample of edge n must appear at edge n+2 and not at edge n+1.
  task automatic expect_code(input logic [14:0] bits, input int low, input int high, input string what);
    logic [3:0] early;
    present(bits);
    @(posedge clk);
    @(posedge clk);
    #1 early = code;
    @(posedge clk);
    #1;
    checks++;
    if (code < low || code > high || $isunknown(code)) begin
      failures++;
      $display("FAIL %s: code %0d, expected %0d..%0d", what, code, low, high);
    end
    therm = bits;
  endtask

  task automatic check_latency(input int first, input int second);
    // Two different samples on consecutive edges: the second must lag by exactly two edges.
    present(thermometer(first));
    present(thermometer(second));
    #(PERIOD - 3 + 1);
    checks++;
    if (code !== 4'(first)) begin
      failures++;
      $display("FAIL latency: code %0d two edges after sample %0d", code, first);
    end
    @(posedge clk);
    #1;
    checks++;
    if (code !== 4'(second)) begin
      failures++;
      $display("FAIL latency: code %0d two edges after sample %0d", code, second);
    end
  endtask

  initial begin
    logic [14:0] clean;
    logic [14:0] bubbled;
    logic [18:0] window;

    #(2.5 * PERIOD) rst_n = 1'b1;

    // every code
    for (int level = 0; level <= 15; level++) begin
      expect_code(thermometer(level), level, level, $sformatf("code %0d", level));
    end

    // every single bubble
    // A bubble two or more bits from the transition is removed exactly. Nearer, the majority of
    // three may move the code by one.
    for (int level = 0; level <= 15; level++) begin
      clean = thermometer(level);
      for (int position = 0; position < 15; position++) begin
        bubbled = clean;
        bubbled[position] = ~clean[position];
        window = {2'b00, clean, 2'b11};
        if (window[position +: 5] == '0 || window[position +: 5] == '1)
          expect_code(bubbled, level, level, $sformatf("code %0d, bubble at %0d", level, position));
        else
          expect_code(bubbled, (level > 0) ? level - 1 : 0, (level < 15) ? level + 1 : 15,
                      $sformatf("code %0d, bubble beside the transition at %0d", level, position));
      end
    end

    // latency
    check_latency(3, 12);
    check_latency(15, 0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
