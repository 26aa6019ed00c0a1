// Drives the modulator model with a DC level plus a sine and writes one bit per cycle.
`timescale 1ns / 1ps
module tb_satdsm_model #(
  parameter real GAIN1          = 0.5,
  parameter real GAIN2          = 0.5,
  parameter real RESONATOR      = 1.6e-3,
  parameter real OTA_GAIN       = 0.0,
  parameter real OTA_GAIN_EDGE  = 0.0,
  parameter real STATE_EDGE     = 1.48,
  parameter real SETTLING_ERROR = 0.0,
  parameter real NOISE_RMS      = 0.0,
  parameter int  SEED           = 1
);

  localparam real PI = 3.14159265358979323846;

  logic   clk = 1'b0;
  logic   reset = 1'b1;
  real    x = 0.0;
  wire    dout;

  real    level, amplitude;
  integer reset_cycles, settle_cycles, cycles, tone_bin, points;
  integer file, n;
  string  path;

  satdsm_model #(
    .GAIN1(GAIN1), .GAIN2(GAIN2), .RESONATOR(RESONATOR), .OTA_GAIN(OTA_GAIN),
    .OTA_GAIN_EDGE(OTA_GAIN_EDGE), .STATE_EDGE(STATE_EDGE), .SETTLING_ERROR(SETTLING_ERROR),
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
    if (!$value$plusargs("points=%d", points)) points = 65536;
    if (!$value$plusargs("settle=%d", settle_cycles)) settle_cycles = 0;
    if (!$value$plusargs("reset=%d", reset_cycles)) reset_cycles = 4;

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot open %s", path);

    repeat (reset_cycles) @(negedge clk);
    reset = 1'b0;
    for (n = 0; n < settle_cycles + cycles; n = n + 1) begin
      x = level + amplitude * $sin(2.0 * PI * tone_bin * (n - settle_cycles) / points);
      @(negedge clk);
      if (n >= settle_cycles) $fwrite(file, "%0d\n", dout ? 1 : -1);
    end
    $fclose(file);
    $finish;
  end

endmodule
