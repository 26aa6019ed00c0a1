// Drives the modulator model with a DC level plus a sine of given phase and writes one bit per cycle.
`timescale 1ns / 1ps
module tb_satdsm_model #(
  parameter real GAIN1         = 0.5,
  parameter real GAIN2         = 0.5,
  parameter real INV_BETA1     = 1.5,
  parameter real INV_BETA2     = 1.5,
  parameter real RESONATOR     = 1.6e-3,
  parameter real OTA_GAIN      = 0.0,
  parameter real OTA_GAIN_EDGE = 0.0,
  parameter real STATE_EDGE    = 1.48,
  parameter real SETTLE_STEP_1 = 0.25,
  parameter real SETTLE_STEP_2 = 0.5,
  parameter real SETTLE_STEP_3 = 0.75,
  parameter real SETTLE_STEP_4 = 1.0,
  parameter real SETTLE_RISE_1 = 0.0,
  parameter real SETTLE_RISE_2 = 0.0,
  parameter real SETTLE_RISE_3 = 0.0,
  parameter real SETTLE_RISE_4 = 0.0,
  parameter real SETTLE_FALL_1 = 0.0,
  parameter real SETTLE_FALL_2 = 0.0,
  parameter real SETTLE_FALL_3 = 0.0,
  parameter real SETTLE_FALL_4 = 0.0,
  parameter real NOISE_RMS     = 0.0,
  parameter int  SEED          = 1
);

  localparam real PI = 3.14159265358979323846;

  logic   clk = 1'b0;
  logic   reset = 1'b1;
  real    x = 0.0;
  wire    dout;

  real    level, amplitude, phase;
  integer reset_cycles, settle_cycles, cycles, tone_bin, points;
  integer file, n, count;
  logic [63:0] word;
  string  path;

  satdsm_model #(
    .GAIN1(GAIN1), .GAIN2(GAIN2), .INV_BETA1(INV_BETA1), .INV_BETA2(INV_BETA2),
    .RESONATOR(RESONATOR), .OTA_GAIN(OTA_GAIN), .OTA_GAIN_EDGE(OTA_GAIN_EDGE),
    .STATE_EDGE(STATE_EDGE),
    .SETTLE_STEP_1(SETTLE_STEP_1), .SETTLE_STEP_2(SETTLE_STEP_2),
    .SETTLE_STEP_3(SETTLE_STEP_3), .SETTLE_STEP_4(SETTLE_STEP_4),
    .SETTLE_RISE_1(SETTLE_RISE_1), .SETTLE_RISE_2(SETTLE_RISE_2),
    .SETTLE_RISE_3(SETTLE_RISE_3), .SETTLE_RISE_4(SETTLE_RISE_4),
    .SETTLE_FALL_1(SETTLE_FALL_1), .SETTLE_FALL_2(SETTLE_FALL_2),
    .SETTLE_FALL_3(SETTLE_FALL_3), .SETTLE_FALL_4(SETTLE_FALL_4),
    .NOISE_RMS(NOISE_RMS), .SEED(SEED)
  ) model (
    .clk   (clk),
    .reset (reset),
    .x     (x),
    .dout  (dout)
  );

  always #25 clk = ~clk;

  // STIMULUS
  // x for cycle n is set at the falling edge before the rising edge that uses it.
  // Bits are read at the falling edge, once the nonblocking update has landed.
  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    if (!$value$plusargs("level=%f", level)) level = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("bin=%d", tone_bin)) tone_bin = 0;
    if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
    if (!$value$plusargs("points=%d", points)) points = 65536;
    if (!$value$plusargs("settle=%d", settle_cycles)) settle_cycles = 0;
    if (!$value$plusargs("reset=%d", reset_cycles)) reset_cycles = 4;

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot open %s", path);

    // Bits go out 64 to a line, 1 for +1 and 0 for -1, because a $fwrite per
    // cycle took a quarter of the run time.
    repeat (reset_cycles) @(negedge clk);
    reset = 1'b0;
    count = 0;
    for (n = 0; n < settle_cycles + cycles; n = n + 1) begin
      x = level + amplitude * $sin(2.0 * PI * tone_bin * (n - settle_cycles) / points + phase);
      @(negedge clk);
      if (n >= settle_cycles) begin
        word = {word[62:0], dout};
        count = count + 1;
        if (count % 64 == 0) $fwrite(file, "%b\n", word);
      end
    end
    for (n = count % 64 - 1; n >= 0; n = n - 1) $fwrite(file, "%b", word[n]);
    if (count % 64 != 0) $fwrite(file, "\n");
    $fclose(file);
    $finish;
  end

endmodule
