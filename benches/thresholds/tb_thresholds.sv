// ------------------------------------------------------------------------------------------------
// tb_thresholds.sv           model and logic stepped through a list of levels
// ------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_thresholds;

  // same clock and reset as the converter deck
  localparam time PERIOD     = 10000;
  localparam time FIRST_EDGE = 2000;
  localparam time RESET_END  = 30000;
  localparam int  LATENCY    = 2;
  localparam int  MAX_LEVELS = 8192;

  real         levels [MAX_LEVELS];
  int          count;
  real         vin;
  logic        clk;
  logic        rst_n;
  logic [14:0] therm;
  logic [3:0]  code;

  unawin_adc_model model (
    .vin   (vin),
    .vtest (0.9),
    .test  (1'b0),
    .clk   (clk),
    .therm (therm)
  );

  unawin_digital digital (
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (1'b0),
    .start     (1'b0),
    .therm     (therm),
    .code      (code),
    .sdo       (),
    .sdo_valid (),
    .done      ()
  );

  // ---- levels ----------------------------------------------------------------------------------
  string level_path;
  string code_path;
  int    levels_file;
  int    codes_file;
  int    found;
  real   level;

  initial begin
    if (!$value$plusargs("levels=%s", level_path) || !$value$plusargs("codes=%s", code_path))
      $fatal(1, "tb_thresholds: +levels=PATH and +codes=PATH are needed");
    levels_file = $fopen(level_path, "r");
    if (levels_file == 0) $fatal(1, "tb_thresholds: cannot open %s", level_path);
    count = 0;
    while (!$feof(levels_file)) begin
      found = $fscanf(levels_file, "%f\n", level);
      if (found != 1) $fatal(1, "tb_thresholds: level %0d of %s is not a number", count, level_path);
      if (count == MAX_LEVELS) $fatal(1, "tb_thresholds: more than %0d levels", MAX_LEVELS);
      levels[count] = level;
      count++;
    end
    $fclose(levels_file);
    if (count == 0) $fatal(1, "tb_thresholds: no levels in %s", level_path);
    codes_file = $fopen(code_path, "w");
    if (codes_file == 0) $fatal(1, "tb_thresholds: cannot write %s", code_path);
  end

  // ---- clock and reset -------------------------------------------------------------------------
  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
    vin   = 0.0;
    #1 vin = levels[0];
    #(FIRST_EDGE - 1);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial #RESET_END rst_n = 1'b1;

  // ---- stimulus and codes ----------------------------------------------------------------------
  // VIN moves on the falling edge, as in the converter deck. The code of the sample taken at
  // rising edge n is read at the falling edge after rising edge n + 2.
  int falling_edges = 0;

  always @(negedge clk) begin
    falling_edges++;
    if (falling_edges < count) vin = levels[falling_edges];
    if (falling_edges > LATENCY) begin
      if ($isunknown(code))
        $fatal(1, "tb_thresholds: unknown code for sample %0d", falling_edges - LATENCY - 1);
      $fdisplay(codes_file, "%0d %0d", falling_edges - LATENCY - 1, code);
    end
    if (falling_edges - LATENCY == count) begin
      $fclose(codes_file);
      $finish;
    end
  end

endmodule
