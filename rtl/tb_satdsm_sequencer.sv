// Self-checking testbench of the wake-up sequencer driving the reset of the modulator model.
`timescale 1ns/1ps

module tb_satdsm_sequencer #(
  parameter bit START_IN_PD = 1'b0   // power up with pd high and bias_ok low from time zero
);

  localparam real PERIOD       = 50.0;    // 20 MHz
  localparam real BIAS_DELAY   = 503.7;   // bias_ok after pd falls, off the clock grid
  localparam real BIAS_OFF     = 12.0;    // bias_ok falls after pd rises
  localparam int  RELEASE_EDGE = 20;
  localparam int  VALID_EDGE   = 24;
  localparam int  WINDOW       = 256;
  localparam real MEAN_LIMIT   = 0.02;

  // A start in power-down gives pd and bias_ok their levels as initialisers, so the design sees
  // no event on them at time zero, as on a chip that powers up with PD high.
  logic clk     = 1'b0;
  logic pd      = START_IN_PD ? 1'b1 : 1'bx;
  logic bias_ok = START_IN_PD ? 1'b0 : 1'bx;
  real  x       = 0.0;
  wire  rst_int, valid, dout;

  satdsm_sequencer dut (
    .clk     (clk),
    .pd      (pd),
    .bias_ok (bias_ok),
    .rst_int (rst_int),
    .valid   (valid)
  );

  satdsm_model model (
    .clk   (clk),
    .reset (rst_int),
    .x     (x),
    .dout  (dout)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Supply ramp with pd low. The inputs step from X to 0 after #0, once every process waits on
  // its event control.
  initial
    if (!START_IN_PD) begin
      #0;
      pd      = 1'b0;
      bias_ok = 1'b0;
    end

  // The register bank sits behind the kit clock gate, whose input and output are probed by name.
  wire awake_clk = dut.awake_clk;
  wire gated_clk = dut.gated_clk;

  // SCOREBOARD
  int checks   = 0;
  int failures = 0;

  task automatic check(input string name, input bit pass);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %t: %s", $time, name);
    end else begin
      $display("pass %t: %s", $time, name);
    end
  endtask

  // UNKNOWN OUTPUTS
  // Every output is sampled at both clock edges from 1 ns, so reset must take effect at time zero.
  int rst_int_unknown = 0;
  int valid_unknown   = 0;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #1;
    forever begin
      if ($isunknown(rst_int)) rst_int_unknown = 1;
      if ($isunknown(valid))   valid_unknown   = 1;
      @(clk);
      #1;
    end
  end

  // EDGE COUNTS
  // Rising clk edges are counted from the last rising edge of bias_ok, and each output edge
  // is stamped with that count and its distance from the clk edge.
  int      edge_count   = 0;
  int      release_edge = -1;
  int      valid_edge   = -1;
  realtime clk_rise     = 0.0;
  realtime release_lag  = -1.0;
  realtime valid_lag    = -1.0;
  int      gated_edges  = 0;

  always @(posedge clk) begin
    edge_count++;
    clk_rise = $realtime;
  end

  always @(posedge bias_ok) begin
    edge_count   = 0;
    release_edge = -1;
    valid_edge   = -1;
  end

  always @(negedge rst_int) begin
    release_edge = edge_count;
    release_lag  = $realtime - clk_rise;
  end

  always @(posedge valid) begin
    valid_edge = edge_count;
    valid_lag  = $realtime - clk_rise;
  end

  always @(posedge gated_clk) gated_edges++;

  // CLOCKS IN POWER-DOWN
  // Edges are counted from 1 ns after pd rises, since pd may cut the pulse under way short.
  realtime pd_rise       = 0.0;
  int      pd_clk_edges  = 0;
  int      pd_gate_edges = 0;   // edges of awake_clk and gated_clk

  always @(posedge pd) pd_rise = $realtime;

  always @(clk)
    if (pd === 1'b1 && $realtime - pd_rise >= 1.0) pd_clk_edges++;

  always @(awake_clk or gated_clk)
    if (pd === 1'b1 && $realtime - pd_rise >= 1.0) pd_gate_edges++;

  // HELPERS
  task automatic mid_cycle();
    @(posedge clk);
    #(PERIOD / 5);
  endtask

  task automatic power_down();
    pd = 1'b1;
    #(BIAS_OFF) bias_ok = 1'b0;
  endtask

  task automatic power_up();
    pd = 1'b0;
    #(BIAS_DELAY) bias_ok = 1'b1;
  endtask

  // Holds while cycles pass and reports whether the sequencer kept reset asserted throughout.
  task automatic hold_reset(input int cycles, output bit held);
    held = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      if (rst_int !== 1'b1 || valid !== 1'b0) held = 1'b0;
    end
  endtask

  task automatic wait_valid(input int cycles, output bit seen);
    seen = 1'b0;
    repeat (cycles) begin
      @(negedge clk);
      if (valid === 1'b1) begin
        seen = 1'b1;
        return;
      end
    end
  endtask

  task automatic check_wake_up(input string name);
    bit seen;
    wait_valid(VALID_EDGE + 4, seen);
    check({name, ": valid seen"}, seen);
    check({name, ": rst_int falls at rising edge 20 after bias_ok"},
          release_edge == RELEASE_EDGE && release_lag >= 0.0 && release_lag < 1.0);
    check({name, ": valid rises at rising edge 24 after bias_ok"},
          valid_edge == VALID_EDGE && valid_lag >= 0.0 && valid_lag < 1.0);
  endtask

  // Measures the bitstream mean over WINDOW falling edges, taken from the first one after valid.
  task automatic check_mean(input string name, input real level);
    int  ones    = 0;
    bit  known   = 1'b1;
    bit  steady  = 1'b1;
    int  start   = gated_edges;
    real mean;
    x = level;
    repeat (WINDOW) begin
      @(negedge clk);
      if ($isunknown(dout)) known = 1'b0;
      else                  ones += dout;
      if (rst_int !== 1'b0 || valid !== 1'b1) steady = 1'b0;
    end
    mean = 2.0 * ones / WINDOW - 1.0;
    $display("info: %s: bitstream mean %0.4f at x = %0.3f", name, mean, level);
    check({name, ": model bitstream mean within 2% of x"}, known && mean - level <= MEAN_LIMIT
                                                          && level - mean <= MEAN_LIMIT);
    check({name, ": model dout never unknown after valid"}, known);
    check({name, ": outputs steady after valid"}, steady);
    check({name, ": gated clock stopped after valid"}, gated_edges == start);
  endtask

  task automatic report_results();
    $display("RESULT checks %0d", checks);
    $display("RESULT failures %0d", failures);
    $display("RESULT unknown_outputs %0d", rst_int_unknown + valid_unknown);
    $finish;
  endtask

  // POWER-UP IN POWER-DOWN
  initial if (START_IN_PD) begin : start_in_power_down
    bit held;

    hold_reset(20, held);
    check("start in power-down: reset held from time zero", held);
    check("start in power-down: clock into the gate and gated clock still",
          pd_clk_edges >= 39 && pd_gate_edges == 0);
    power_up();
    check_wake_up("start in power-down: wake-up");
    check_mean("start in power-down: wake-up", 0.3);
    report_results();
  end

  // SEQUENCE
  initial if (!START_IN_PD) begin : sequence_run
    bit held;
    int edges;
    int clk_edges;
    int gate_edges;

    // Supply ramp with pd low, bias still starting
    edges = gated_edges;
    hold_reset(12, held);
    check("ramp: reset held while bias_ok low with pd low", held);
    check("ramp: model integrators held at zero in reset", model.y1 == 0.0 && model.y2 == 0.0);
    check("ramp: gated clock runs in reset", gated_edges - edges >= 10);
    #3.7 bias_ok = 1'b1;
    check_wake_up("ramp wake-up");
    check_mean("ramp wake-up", 0.3);

    // Power-down while valid, with the clock stopped
    mid_cycle();
    pd = 1'b1;
    #1;
    check("power-down: reset asserted asynchronously with the clock stopped",
          rst_int === 1'b1 && valid === 1'b0);
    hold_reset(4, held);
    check("power-down: reset held by pd alone while bias_ok stays high", held);
    bias_ok = 1'b0;
    clk_edges  = pd_clk_edges;
    gate_edges = pd_gate_edges;
    hold_reset(10, held);
    check("power-down: reset held while pd high", held);
    check("power-down: clock into the gate and gated clock still while clk runs",
          pd_clk_edges - clk_edges == 20 && pd_gate_edges == gate_edges);

    // Power-down during the count
    pd = 1'b0;
    #(BIAS_DELAY) bias_ok = 1'b1;
    repeat (12) @(posedge clk);
    #(PERIOD / 5);
    power_down();
    hold_reset(6, held);
    check("count interrupted: reset held and no release", held && release_edge == -1);

    // Power-down between release and valid
    power_up();
    repeat (RELEASE_EDGE + 1) @(posedge clk);
    #(PERIOD / 5);
    check("late power-down: released before valid", rst_int === 1'b0 && valid === 1'b0);
    pd = 1'b1;
    #1;
    check("late power-down: rst_int rises asynchronously", rst_int === 1'b1 && valid === 1'b0);
    #(BIAS_OFF) bias_ok = 1'b0;
    hold_reset(6, held);
    check("late power-down: reset held", held);

    // Second wake-up
    power_up();
    check_wake_up("second wake-up");
    check_mean("second wake-up", -0.5);

    // bias_ok lost with pd low
    mid_cycle();
    bias_ok = 1'b0;
    #1;
    check("bias lost: reset asserted asynchronously", rst_int === 1'b1 && valid === 1'b0);
    hold_reset(8, held);
    check("bias lost: reset held while bias_ok low", held);

    // A glitch on bias_ok during the count restarts it
    mid_cycle();
    bias_ok = 1'b1;
    repeat (8) @(posedge clk);
    #(PERIOD / 5);
    bias_ok = 1'b0;
    #(PERIOD / 2);
    bias_ok = 1'b1;
    check_wake_up("after bias glitch");
    check_mean("after bias glitch", 0.3);

    // Every power-down above
    $display("info: %0d clk edges and %0d gate clock edges in power-down", pd_clk_edges, pd_gate_edges);
    check("every power-down: clock into the gate and gated clock still",
          pd_clk_edges >= 40 && pd_gate_edges == 0);

    report_results();
  end

  // A hung sequence must end the run, not the bench's time limit.
  initial begin
    #200_000;
    $display("FAIL timeout");
    $fatal(1, "sequence did not finish");
  end

endmodule
