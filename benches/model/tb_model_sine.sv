// ------------------------------------------------------------------------------------------------
// tb_model_sine.sv           coherent sine through the model and its logic
// ------------------------------------------------------------------------------------------------
// The sine is coherent over +samples, +cycles periods, centred on +centre with +amplitude (V),
// and updated +steps times a clock period. With +test=1 it drives VTEST, one capture is started
// and the serial frame prints after DONE. With +test=0 it drives VIN and the codes print as one
// hexadecimal digit each.

`timescale 1ns / 1ps

module tb_model_sine;

  localparam real PERIOD    = 10.0;    // ns
  localparam int  PERIOD_PS = 10000;
  localparam real PI        = 3.14159265358979323846;
  localparam int  FRAME     = 288;
  localparam int  LATENCY   = 2;       // code of the sample at edge n is registered at edge n + 2

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        test  = 1'b0;
  logic        start = 1'b0;
  real         vin   = 0.9;
  real         vtest = 0.9;
  real         sine;
  logic [14:0] therm;
  logic [3:0]  code;
  logic        sdo, sdo_valid, done;

  int    samples, cycles, steps, waited;
  real   centre, amplitude;
  string text = "";

  unawin_adc_model adc (.vin(vin), .vtest(vtest), .test(test), .clk(clk), .therm(therm));
  unawin_digital logic_block (.clk(clk), .rst_n(rst_n), .test(test), .start(start), .therm(therm),
                              .code(code), .sdo(sdo), .sdo_valid(sdo_valid), .done(done));

  always #(PERIOD / 2) clk = ~clk;

  // the deselected input rests at mid-scale
  always @(sine) begin
    if (test) vtest = sine;
    else      vin   = sine;
  end

  // sine
  // Rising edges fall at PERIOD / 2 + n PERIOD and the input updates land on them.
  initial begin
    if (!$value$plusargs("test=%d", test) || !$value$plusargs("samples=%d", samples)
        || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("centre=%f", centre)
        || !$value$plusargs("amplitude=%f", amplitude))
      $fatal(1, "tb_model_sine: needs +test, +samples, +cycles, +centre and +amplitude");
    if (!$value$plusargs("steps=%d", steps)) steps = 1;
    if (steps < 1 || PERIOD_PS % steps != 0)
      $fatal(1, "%m: %0d updates do not divide the clock period in whole ps", steps);
    sine = centre;
    #(PERIOD / 2);
    forever begin
      sine = centre + amplitude * $sin(2.0 * PI * cycles * ($realtime - PERIOD / 2)
                                       / (PERIOD * samples));
      #(PERIOD / steps);
    end
  end

  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(posedge clk);

    if (test) begin
      // capture and frame
      // Each rising edge reads the outputs of the cycle before it, as the tester does.
      @(negedge clk) start = 1'b1;
      waited = 0;
      forever begin
        @(posedge clk);
        if (sdo_valid) text = {text, (sdo === 1'b1) ? "1" : (sdo === 1'b0) ? "0" : "x"};
        else if (text.len() > 0) break;
        if (++waited > samples + FRAME + 100)
          $fatal(1, "tb_model_sine: no whole frame after %0d cycles", waited);
      end
      $display("sdo = %s", text);
    end else begin
      // code record
      repeat (LATENCY) @(posedge clk);
      for (int n = 0; n < samples; n++) begin
        @(negedge clk);
        if ($isunknown(code)) $fatal(1, "tb_model_sine: unknown code at sample %0d", n);
        text = {text, $sformatf("%h", code)};
      end
      $display("codes = %s", text);
    end
    $finish;
  end

endmodule
