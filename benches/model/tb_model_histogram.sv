// ------------------------------------------------------------------------------------------------
// tb_model_histogram.sv      test-mode histogram of a sine on the model
// ------------------------------------------------------------------------------------------------
// The sine on VTEST is coherent over +samples, +cycles periods, centred on +centre with
// +amplitude (V). The testbench starts one capture, waits for DONE and prints the serial frame.

`timescale 1ns / 1ps

module tb_model_histogram;

  localparam real PERIOD    = 10.0;    // ns
  localparam int  PERIOD_PS = 10000;
  localparam real PI        = 3.14159265358979323846;
  localparam int  FRAME     = 288;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       test  = 1'b1;
  logic       start = 1'b0;
  real        vin   = 0.9;
  real        vtest = 0.0;
  logic [14:0] therm;
  logic [3:0] code;
  logic       sdo, sdo_valid, done;

  int    samples, cycles, steps, waited;
  real   centre, amplitude;
  string frame = "";

  unawin_adc_model adc (.vin(vin), .vtest(vtest), .test(test), .clk(clk), .therm(therm));
  unawin_digital logic_block (.clk(clk), .rst_n(rst_n), .test(test), .start(start), .therm(therm),
                              .code(code), .sdo(sdo), .sdo_valid(sdo_valid), .done(done));

  always #(PERIOD / 2) clk = ~clk;

  // sine
  // Rising edges fall at PERIOD / 2 + n PERIOD and the input updates land on them.
  initial begin
    if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("centre=%f", centre) || !$value$plusargs("amplitude=%f", amplitude))
      $fatal(1, "tb_model_histogram: needs +samples, +cycles, +centre and +amplitude");
    if (!$value$plusargs("steps=%d", steps)) steps = 1;
    if (steps < 1 || PERIOD_PS % steps != 0)
      $fatal(1, "%m: %0d updates do not divide the clock period in whole ps", steps);
    vtest = centre;
    #(PERIOD / 2);
    forever begin
      vtest = centre + amplitude * $sin(2.0 * PI * cycles * ($realtime - PERIOD / 2)
                                        / (PERIOD * samples));
      #(PERIOD / steps);
    end
  end

  // capture and frame
  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(posedge clk);
    @(negedge clk) start = 1'b1;

    // Each rising edge reads the outputs of the cycle before it, as the tester does.
    waited = 0;
    forever begin
      @(posedge clk);
      if (sdo_valid) frame = {frame, (sdo === 1'b1) ? "1" : (sdo === 1'b0) ? "0" : "x"};
      else if (frame.len() > 0) break;
      if (++waited > samples + FRAME + 100)
        $fatal(1, "tb_model_histogram: no whole frame after %0d cycles", waited);
    end
    $display("sdo = %s", frame);
    $finish;
  end

endmodule
