// Wake-up sequencer: holds the integrators in reset until the bias has settled, then flags valid output.
module satdsm_sequencer (
  input  logic clk,
  input  logic pd,
  input  logic bias_ok,
  output logic rst_int,
  output logic valid
);

  // Both counts run from the first rising clk edge after reset release and include the synchroniser.
  localparam int RELEASE_EDGE = 20;
  localparam int VALID_EDGE   = 24;
  localparam int SYNC_STAGES  = 2;
  localparam int COUNT_BITS   = $clog2(VALID_EDGE);

  localparam logic [COUNT_BITS-1:0] RELEASE_COUNT = COUNT_BITS'(RELEASE_EDGE - SYNC_STAGES - 1);
  localparam logic [COUNT_BITS-1:0] VALID_COUNT   = COUNT_BITS'(VALID_EDGE - SYNC_STAGES - 1);

  logic                  reset_n;
  logic                  awake;       // ~pd
  logic                  awake_clk;   // clk forced low while pd is high
  logic                  gated_clk;
  logic [SYNC_STAGES-2:0] sync;
  logic                  run;     // last synchroniser stage
  logic [COUNT_BITS-1:0] count;
  logic                  released;

  // always_comb, not assign: it runs once at time zero after the register processes wait, so
  // they see reset_n fall even when pd and bias_ok hold their levels from time zero.
  always_comb reset_n = bias_ok & ~pd;

  // CLOCK STOP
  // valid is low in power-down and would leave the gate open, so pd stops clk ahead of the gate.
  // The runt pulse that an asynchronous pd edge can cut is harmless. The registers are in reset
  // while pd is high, and after pd falls reset_n stays low until bias_ok rises, which is long
  // after the bias has started. The gate's latch loads GATE = 1 throughout.
  // clk goes straight to the and2's first stage, whose output holds still in power-down. A cell
  // that inverts clk inside (nor2b) keeps that inverter toggling at the clock rate.
  sg13g2_inv_1 pd_invert (
    .Y (awake),
    .A (pd)
  );

  sg13g2_and2_1 clock_stop (
    .X (awake_clk),
    .A (clk),
    .B (awake)
  );

  // CLOCK GATE
  // The kit cell latches its enable while clk is low, so the edge after valid rises is the last one
  // that reaches the registers. Reset clears valid and opens the gate again.
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clk),
    .CLK  (awake_clk),
    .GATE (~valid)
  );

  // RESET SYNCHRONISER
  // Assertion is asynchronous, release waits for two gated_clk edges.
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) {run, sync} <= '0;
    else          {run, sync} <= {sync, 1'b1};

  // CYCLE COUNT
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n)                   count <= '0;
    else if (run && !valid)         count <= count + 1'b1;

  // OUTPUT REGISTERS
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n)                           released <= 1'b0;
    else if (run && count == RELEASE_COUNT) released <= 1'b1;

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n)                         valid <= 1'b0;
    else if (run && count == VALID_COUNT) valid <= 1'b1;

  assign rst_int = ~released;

endmodule
