// ------------------------------------------------------------------------------------------------
// unawin_encoder_cosim.sv    encoder wrapper for ngspice d_cosim
// ------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

// d_cosim maps ports bit by bit in the order given here, so one input and one output vector
// keep the order fixed between Icarus and Verilator.
module unawin_encoder_cosim (
  input  logic [16:0] pins_in,
  output logic [3:0]  pins_out
);

  logic [3:0] code;

  unawin_encoder encoder (
    .clk   (pins_in[16]),
    .rst_n (pins_in[15]),
    .therm (pins_in[14:0]),
    .code  (code)
  );

  assign #1 pins_out = code;

endmodule
