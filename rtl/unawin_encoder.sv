// ------------------------------------------------------------------------------------------------
// unawin_encoder.sv          thermometer capture and bubble-corrected encoder
// ------------------------------------------------------------------------------------------------

module unawin_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] therm,
  output logic [3:0]  code
);

  logic [14:0] captured;
  logic [14:0] registered;
  logic [16:0] padded;
  logic [14:0] corrected;

  // The latches decide after the rising edge, so the thermometer is taken on the falling edge
  // and registered again on the rising edge. The count of ones then has a whole cycle.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) captured <= '0;
    else        captured <= therm;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) registered <= '0;
    else        registered <= captured;
  end

  // bubble correction
  // Below T1 reads as one and above T15 as zero, so the end comparators have two neighbours too.
  assign padded = {1'b0, registered, 1'b1};

  always_comb begin
    for (int k = 0; k < 15; k++) begin
      corrected[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2]) | (padded[k] & padded[k+2]);
    end
  end

  // count of ones
  function automatic logic [3:0] ones(input logic [14:0] bits);
    logic [3:0] total;
    total = '0;
    for (int k = 0; k < 15; k++) total = total + {3'b000, bits[k]};
    return total;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= ones(corrected);
  end

endmodule
