// ------------------------------------------------------------------------------------------------
// unawin_histogram.sv        code histogram engine with serial shift-out
// ------------------------------------------------------------------------------------------------

module unawin_histogram (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       start,
  input  logic [3:0] code,
  output logic       sdo,
  output logic       sdo_valid,
  output logic       done
);

  localparam int BINS    = 16;
  localparam int WIDTH   = 18;
  localparam int SAMPLES = 1 << 17;
  localparam int FRAME   = BINS * WIDTH;

  logic             start_sampled;
  logic             begin_capture;
  logic             capturing;
  logic             shifting;
  logic [16:0]      count;
  logic [FRAME-1:0] chain;
  logic             last_sample;
  logic             last_bit;

  // start detection
  // START counts only after a low sample, so a START held high through reset starts nothing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_sampled <= 1'b1;
    else        start_sampled <= start;
  end

  assign begin_capture = test && start && !start_sampled;
  assign last_sample   = (count == 17'(SAMPLES - 1));
  assign last_bit      = (count == 17'(FRAME - 1));

  // control
  // The first code counted is the one registered at the edge that samples START, which is the
  // sample taken two edges before it. DONE and SDO_VALID rise at the edge that counts the last
  // code, so a tester takes bit 17 of bin 0 at the edge after. One counter serves both phases and
  // wraps from 2^17 - 1 to 0 as the shift-out begins.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      capturing <= 1'b0;
      shifting  <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else if (begin_capture) begin
      capturing <= 1'b1;
      shifting  <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else if (!test) begin
      capturing <= 1'b0;
      shifting  <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else if (capturing) begin
      count <= count + 17'd1;
      if (last_sample) begin
        capturing <= 1'b0;
        shifting  <= 1'b1;
        done      <= 1'b1;
      end
    end else if (shifting) begin
      count <= count + 17'd1;
      if (last_bit) shifting <= 1'b0;
    end
  end

  // bins and shift chain
  // Bin k sits at chain[(15 - k) * 18 +: 18], so bin 0 leaves first, each bin MSB first.
  for (genvar bin = 0; bin < BINS; bin++) begin : g_bin
    localparam int LSB = (BINS - 1 - bin) * WIDTH;
    logic shift_in;

    if (bin == BINS - 1) begin : g_tail
      assign shift_in = 1'b0;
    end else begin : g_link
      assign shift_in = chain[LSB-1];
    end

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        chain[LSB +: WIDTH] <= '0;
      else if (begin_capture)
        chain[LSB +: WIDTH] <= '0;
      else if (capturing && test && code == 4'(bin))
        chain[LSB +: WIDTH] <= chain[LSB +: WIDTH] + 18'd1;
      else if (shifting && test)
        chain[LSB +: WIDTH] <= {chain[LSB +: WIDTH-1], shift_in};
    end
  end

  // The shift-out empties the bins, and SDO is held low outside the frame.
  assign sdo_valid = shifting;
  assign sdo       = shifting & chain[FRAME-1];

endmodule
