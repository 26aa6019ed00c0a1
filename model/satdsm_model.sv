// Real-number model of the satdsm second-order Boser-Wooley loop with its resonator.
module satdsm_model #(
  parameter real GAIN1          = 0.5,     // first integrator, Cs1/Ci1
  parameter real GAIN2          = 0.5,     // second integrator, Cs2/Ci2
  parameter real RESONATOR      = 1.6e-3,  // g, charge taken from y2 into the first integrator
  parameter real OTA_GAIN       = 0.0,     // DC gain in V/V at mid-swing, 0 for an ideal OTA
  parameter real OTA_GAIN_EDGE  = 0.0,     // incremental gain at STATE_EDGE, 0 for the mid-swing gain
  parameter real STATE_EDGE     = 1.48,    // state where OTA_GAIN_EDGE holds, 0.37 V per side
  parameter real SETTLING_ERROR = 0.0,     // fraction of each step left unsettled
  parameter real NOISE_RMS      = 0.0,     // input-referred, in units of vref
  parameter int  SEED           = 1
) (
  input  logic clk,
  input  logic reset,
  input  real  x,
  output logic dout
);

  localparam real SETTLED = 1.0 - SETTLING_ERROR;

  real y1 = 0.0;
  real y2 = 0.0;
  real v;
  real noise;
  real step1, step2;
  real error1, error2;
  int  seed = SEED;

  initial dout = 1'b0;

  // Normal noise from the seeded integer generator, scaled to NOISE_RMS.
  function automatic real gaussian();
    return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // LEAK AND GAIN ERROR
  // The incremental inverse gain rises with the square of the output level. The
  // input error is its integral over the output, hence the third of the excess.
  function automatic real inverse_gain(real state);
    real middle, outer;
    if (OTA_GAIN <= 0.0) return 0.0;
    middle = 1.0 / OTA_GAIN;
    outer  = (OTA_GAIN_EDGE > 0.0) ? 1.0 / OTA_GAIN_EDGE : middle;
    return middle + (outer - middle) * (state / STATE_EDGE) ** 2 / 3.0;
  endfunction

  // LOOP
  // The comparator decides on y2[n] at the rising edge, and the same decision feeds both DACs.
  // A finite OTA gain A turns each integrator's pole 1 into 1 - b/A and lowers its gain by
  // 1/(1 + (1 + b)/A), to first order in 1/A.
  always @(posedge clk) begin
    if (reset) begin
      y1   = 0.0;
      y2   = 0.0;
      dout <= 1'b0;
    end else begin
      v      = (y2 > 0.0) ? 1.0 : -1.0;
      noise  = (NOISE_RMS > 0.0) ? NOISE_RMS * gaussian() : 0.0;
      error1 = inverse_gain(y1);
      error2 = inverse_gain(y2);
      step1  = GAIN1 * (x + noise - v) / (1.0 + (1.0 + GAIN1) * error1) - RESONATOR * y2;
      step2  = GAIN2 * (y1 - v) / (1.0 + (1.0 + GAIN2) * error2);
      y1     = (1.0 - GAIN1 * error1) * y1 + SETTLED * step1;
      y2     = (1.0 - GAIN2 * error2) * y2 + SETTLED * step2;
      dout   <= (v > 0.0);
    end
  end

endmodule
