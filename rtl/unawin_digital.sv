// ------------------------------------------------------------------------------------------------
// unawin_digital.sv          encoder and histogram engine of the converter
// ------------------------------------------------------------------------------------------------

module unawin_digital (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test,
  input  logic        start,
  input  logic [14:0] therm,
  output logic [3:0]  code,
  output logic        sdo,
  output logic        sdo_valid,
  output logic        done
);

  unawin_encoder encoder (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .code  (code)
  );

  unawin_histogram histogram (
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .start     (start),
    .code      (code),
    .sdo       (sdo),
    .sdo_valid (sdo_valid),
    .done      (done)
  );

endmodule
