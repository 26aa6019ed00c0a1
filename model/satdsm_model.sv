// Real-number model of the satdsm second-order Boser-Wooley loop with its resonator.
module satdsm_model #(
  parameter real GAIN1         = 0.5,     // first integrator, Cs1/Ci1
  parameter real GAIN2         = 0.5,     // second integrator, Cs2/Ci2
  parameter real INV_BETA1     = 1.5,     // 1/beta of the first integrator in phase 2, 1 + (Cs1 + Cp)/Ci1
  parameter real INV_BETA2     = 1.5,     // the same for the second integrator
  parameter real RESONATOR     = 1.6e-3,  // g, charge taken from y2 into the first integrator
  parameter real OTA_GAIN      = 0.0,     // DC gain in V/V at mid-swing, 0 for an ideal OTA
  parameter real OTA_GAIN_EDGE = 0.0,     // incremental gain at STATE_EDGE, 0 for the mid-swing gain
  parameter real STATE_EDGE    = 1.48,    // state where OTA_GAIN_EDGE holds, 0.37 V per side
  parameter real SETTLE_STEP_1 = 0.25,    // first-integrator steps, in state units, ascending
  parameter real SETTLE_STEP_2 = 0.5,
  parameter real SETTLE_STEP_3 = 0.75,
  parameter real SETTLE_STEP_4 = 1.0,
  parameter real SETTLE_RISE_1 = 0.0,     // shortfall of a rising step of that size, state units
  parameter real SETTLE_RISE_2 = 0.0,
  parameter real SETTLE_RISE_3 = 0.0,
  parameter real SETTLE_RISE_4 = 0.0,
  parameter real SETTLE_FALL_1 = 0.0,     // the same for a falling step
  parameter real SETTLE_FALL_2 = 0.0,
  parameter real SETTLE_FALL_3 = 0.0,
  parameter real SETTLE_FALL_4 = 0.0,
  parameter real NOISE_RMS     = 0.0,     // input-referred, in units of vref
  parameter int  SEED          = 1
) (
  input  logic clk,
  input  logic reset,
  input  real  x,
  output logic dout
);

  real y1 = 0.0;
  real y2 = 0.0;
  real v;
  real noise;
  real step1, step2;
  real error1, error2;
  int  seed = SEED;

  initial dout = 1'b0;

  // LEAK AND GAIN ERROR
  // The incremental inverse gain rises with the square of the output level. The
  // input error is its integral over the output, hence the third of the excess.
  // The loop is written out in one block, because every automatic function call
  // costs Icarus about as much as the rest of a cycle.
  real middle = 0.0;
  real excess = 0.0;                      // (outer - middle) / 3 per unit (state / STATE_EDGE)^2

  initial begin
    if (OTA_GAIN > 0.0) begin
      middle = 1.0 / OTA_GAIN;
      excess = ((OTA_GAIN_EDGE > 0.0) ? 1.0 / OTA_GAIN_EDGE - middle : 0.0) / 3.0;
    end
    if (!(SETTLE_STEP_1 < SETTLE_STEP_2 && SETTLE_STEP_2 < SETTLE_STEP_3 && SETTLE_STEP_3 < SETTLE_STEP_4))
      $fatal(1, "settling steps must ascend");
  end

  // SETTLING
  // e(s), the shortfall of a first-integrator step s against its static value: linear
  // in |s| between the four measured sizes of its sign, and extended along the end
  // segments outside them. The part that does not scale with s is the decision's own
  // charge offset, which a fraction of the step would turn into a nonlinearity.
  real size, low, high, at_low, at_high, shortfall;

  // LOOP
  // The comparator decides on y2[n] at the rising edge, and the same decision feeds both DACs.
  // With a finite OTA gain A each integrator's pole 1 becomes 1 - b/A and its gain b falls
  // to b / (1 + 1/(beta A)), to first order in 1/A, where 1/beta counts Cp as well.
  // y1[n+1] = (1 - b1/A) y1[n] + s - sign(s) e(s),  s = b1 (x - v) / (1 + 1/(beta1 A)) - g y2[n]
  // y2[n+1] = (1 - b2/A) y2[n] + b2 (y1[n] - v) / (1 + 1/(beta2 A))
  always @(posedge clk) begin
    if (reset) begin
      y1   = 0.0;
      y2   = 0.0;
      dout <= 1'b0;
    end else begin
      v      = (y2 > 0.0) ? 1.0 : -1.0;
      noise  = (NOISE_RMS > 0.0) ? NOISE_RMS * ($dist_normal(seed, 0, 1_000_000) / 1.0e6) : 0.0;
      error1 = middle + excess * (y1 / STATE_EDGE) * (y1 / STATE_EDGE);
      error2 = middle + excess * (y2 / STATE_EDGE) * (y2 / STATE_EDGE);
      step1  = GAIN1 * (x + noise - v) / (1.0 + INV_BETA1 * error1) - RESONATOR * y2;
      step2  = GAIN2 * (y1 - v) / (1.0 + INV_BETA2 * error2);

      size = (step1 < 0.0) ? -step1 : step1;
      if (size <= SETTLE_STEP_2) begin
        low = SETTLE_STEP_1; high = SETTLE_STEP_2;
        at_low  = (step1 < 0.0) ? SETTLE_FALL_1 : SETTLE_RISE_1;
        at_high = (step1 < 0.0) ? SETTLE_FALL_2 : SETTLE_RISE_2;
      end else if (size <= SETTLE_STEP_3) begin
        low = SETTLE_STEP_2; high = SETTLE_STEP_3;
        at_low  = (step1 < 0.0) ? SETTLE_FALL_2 : SETTLE_RISE_2;
        at_high = (step1 < 0.0) ? SETTLE_FALL_3 : SETTLE_RISE_3;
      end else begin
        low = SETTLE_STEP_3; high = SETTLE_STEP_4;
        at_low  = (step1 < 0.0) ? SETTLE_FALL_3 : SETTLE_RISE_3;
        at_high = (step1 < 0.0) ? SETTLE_FALL_4 : SETTLE_RISE_4;
      end
      shortfall = at_low + (at_high - at_low) * (size - low) / (high - low);

      y1     = (1.0 - GAIN1 * error1) * y1 + step1 - ((step1 < 0.0) ? -shortfall : shortfall);
      y2     = (1.0 - GAIN2 * error2) * y2 + step2;
      dout   <= (v > 0.0);
    end
  end

endmodule
