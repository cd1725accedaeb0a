// ------------------------------------------------------------------------------------------------
// tb_model_record.sv         normal-mode code record of a sine on the model
// ------------------------------------------------------------------------------------------------
// The sine on VIN is coherent over +samples, +cycles periods, centred on +centre with +amplitude
// (V), and updated +steps times a clock period. The codes print as one hexadecimal digit each.

`timescale 1ns / 1ps

module tb_model_record;

  localparam real PERIOD    = 10.0;    // ns
  localparam int  PERIOD_PS = 10000;
  localparam real PI        = 3.14159265358979323846;
  localparam int  LATENCY   = 2;       // code of the sample at edge n is registered at edge n + 2

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        test  = 1'b0;
  logic        start = 1'b0;
  real         vin   = 0.0;
  real         vtest = 0.9;
  logic [14:0] therm;
  logic [3:0]  code;
  logic        sdo, sdo_valid, done;

  int    samples, cycles, steps;
  real   centre, amplitude;
  string record = "";

  unawin_adc_model adc (.vin(vin), .vtest(vtest), .test(test), .clk(clk), .therm(therm));
  unawin_digital logic_block (.clk(clk), .rst_n(rst_n), .test(test), .start(start), .therm(therm),
                              .code(code), .sdo(sdo), .sdo_valid(sdo_valid), .done(done));

  always #(PERIOD / 2) clk = ~clk;

  // sine
  // Rising edges fall at PERIOD / 2 + n PERIOD and the input updates land on them.
  initial begin
    if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("centre=%f", centre) || !$value$plusargs("amplitude=%f", amplitude))
      $fatal(1, "tb_model_record: needs +samples, +cycles, +centre and +amplitude");
    if (!$value$plusargs("steps=%d", steps)) steps = 1;
    if (steps < 1 || PERIOD_PS % steps != 0)
      $fatal(1, "%m: %0d updates do not divide the clock period in whole ps", steps);
    vin = centre;
    #(PERIOD / 2);
    forever begin
      vin = centre + amplitude * $sin(2.0 * PI * cycles * ($realtime - PERIOD / 2)
                                      / (PERIOD * samples));
      #(PERIOD / steps);
    end
  end

  // record
  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(posedge clk);
    repeat (LATENCY) @(posedge clk);
    for (int n = 0; n < samples; n++) begin
      @(negedge clk);
      if ($isunknown(code)) $fatal(1, "tb_model_record: unknown code at sample %0d", n);
      record = {record, $sformatf("%h", code)};
    end
    $display("codes = %s", record);
    $finish;
  end

endmodule
