`timescale 1ns / 1ps

module gosmix_seq_tb;

  localparam int SETTLE_CYCLES = 15;
  localparam int HOLD_CYCLES = 8;
  localparam realtime PERIOD = 10.0;

  // bias_en rises at the third clock edge after release: two synchroniser flops and the bias register
  localparam int BIAS_EDGE = 3;

  // core settling times, kept off the clock grid so that cm_ok never moves at an edge
  localparam realtime SETTLE_SHORT = 87.3;
  localparam realtime SETTLE_LONG = 412.7;
  localparam realtime NEVER = -1.0;

  localparam int READY_TIMEOUT = 150;
  localparam int REPORT_LIMIT = 40;

  logic clk;
  logic pd;
  logic por;
  logic cm_ok;
  logic bias_en;
  logic clamp_en;
  logic ready;

  gosmix_seq #(
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .HOLD_CYCLES(HOLD_CYCLES)
  ) dut (
    .clk(clk),
    .pd(pd),
    .por(por),
    .cm_ok(cm_ok),
    .bias_en(bias_en),
    .clamp_en(clamp_en),
    .ready(ready)
  );

  // counters
  int cases;
  int checks;
  int failures;
  int unknown_outputs;
  int case_failures;
  int ready_rises;
  string case_name;

  function automatic void fail(string what);
    failures++;
    case_failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL %0.3f ns, case %s: %s (pd %b por %b cm_ok %b bias_en %b clamp_en %b ready %b)",
               $realtime, case_name, what, pd, por, cm_ok, bias_en, clamp_en, ready);
    else if (failures == REPORT_LIMIT + 1)
      $display("further failures counted, not printed");
  endfunction

  // reference model
  int edges;
  int clamp_edge;
  logic cm_last;
  logic cm_before_last;
  realtime last_edge = -1.0;
  realtime last_drive = -1.0;

  function automatic bit asleep();
    return pd !== 1'b0 || por !== 1'b0;
  endfunction

  function automatic void model_sleep();
    edges = 0;
    clamp_edge = 0;
    cm_last = 1'b0;
    cm_before_last = 1'b0;
  endfunction

  // cm_ok passes its own two-flop synchroniser, so the clamp may fall at an edge
  // only when cm_ok was high two edges before it
  function automatic void model_edge();
    if (asleep()) begin
      model_sleep();
      return;
    end
    edges++;
    if (clamp_edge == 0 && edges >= BIAS_EDGE + SETTLE_CYCLES && cm_before_last === 1'b1)
      clamp_edge = edges;
    cm_before_last = cm_last;
    cm_last = cm_ok;
  endfunction

  typedef enum int {SYNCHRONISER, SETTLE_COUNT, CM_OK_WAIT, HOLD_COUNT, FINAL} phase_t;

  function automatic phase_t phase();
    if (edges < BIAS_EDGE) return SYNCHRONISER;
    if (edges < BIAS_EDGE + SETTLE_CYCLES) return SETTLE_COUNT;
    if (clamp_edge == 0) return CM_OK_WAIT;
    if (edges < clamp_edge + HOLD_CYCLES) return HOLD_COUNT;
    return FINAL;
  endfunction

  // clock
  initial begin
    clk = 1'b0;
    forever begin
      #(PERIOD / 2);
      last_edge = $realtime;
      model_edge();
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
    end
  end

  // core model
  realtime cm_settle = SETTLE_SHORT;
  realtime cm_fall = 0.0;
  bit supply_low = 1'b1;
  int bias_changes;

  task automatic cm_later(int change, logic level, realtime delay);
    #(delay);
    if (change == bias_changes && !supply_low) cm_ok = level;
  endtask

  always @(bias_en, supply_low) begin
    bias_changes++;
    if (supply_low)
      cm_ok = 1'bx;
    else if (bias_en !== 1'b1) begin
      if (cm_fall > 0.0)
        fork
          cm_later(bias_changes, 1'b0, cm_fall);
        join_none
      else
        cm_ok = 1'b0;
    end else if (cm_settle >= 0.0)
      fork
        cm_later(bias_changes, 1'b1, cm_settle);
      join_none
  end

  // checks, 1 ps after every event so that the outputs have settled
  task automatic check_outputs();
    logic want_bias;
    logic want_clamp;
    logic want_ready;

    #1ps;
    checks++;
    // $isunknown of a concatenation returns 1 in Icarus 13 even when every bit is known
    if ((^{bias_en, clamp_en, ready}) === 1'bx) begin
      unknown_outputs++;
      fail("unknown output");
    end
    if (asleep()) begin
      if (bias_en !== 1'b0 || clamp_en !== 1'b1 || ready !== 1'b0)
        fail("PD or por does not force the outputs at once");
      return;
    end
    if (ready === 1'b1 && (bias_en !== 1'b1 || clamp_en !== 1'b0))
      fail("READY high while bias_en is low or clamp_en is high");

    want_bias = edges >= BIAS_EDGE;
    want_clamp = clamp_edge == 0;
    want_ready = clamp_edge != 0 && edges >= clamp_edge + HOLD_CYCLES;
    if (bias_en !== want_bias)
      fail($sformatf("bias_en is %b, %0d edges after release", bias_en, edges));
    if (clamp_en !== want_clamp)
      fail($sformatf("clamp_en is %b, %0d edges after release, model clamp edge %0d (0 for none)", clamp_en,
                     edges, clamp_edge));
    if (ready !== want_ready)
      fail($sformatf("READY is %b, %0d edges after release, model clamp edge %0d (0 for none)", ready, edges,
                     clamp_edge));
  endtask

  always @(posedge clk, pd, por, bias_en, clamp_en, ready)
    fork
      check_outputs();
    join_none

  always @(bias_en, clamp_en, ready)
    if ($realtime > 0.0 && $realtime != last_edge && $realtime != last_drive)
      fail("output moved away from a clock edge or a PD or por change");

  always @(posedge ready) ready_rises++;

  // stimulus helpers
  task automatic drive(logic pd_level, logic por_level);
    last_drive = $realtime;
    if (pd_level || por_level) model_sleep();
    pd = pd_level;
    por = por_level;
  endtask

  task automatic begin_case(string name, realtime settle);
    if (cases != 0) $display("case %s: %0d failures", case_name, case_failures);
    cases++;
    case_name = name;
    case_failures = 0;
    cm_settle = settle;
    cm_fall = 0.0;
  endtask

  task automatic steady_power_down(realtime width);
    drive(1'b1, 1'b0);
    #(width);
  endtask

  // release at an offset after a rising clock edge
  task automatic release_after_edge(realtime offset);
    @(posedge clk);
    #(offset);
    drive(1'b0, 1'b0);
  endtask

  task automatic expect_ready(string what);
    int count;
    count = 0;
    while (ready !== 1'b1 && count < READY_TIMEOUT) begin
      @(posedge clk);
      #2;
      count++;
    end
    if (ready !== 1'b1) fail({"no READY after ", what});
    repeat (4) @(posedge clk);
    #2;
    if (ready !== 1'b1) fail({"READY did not stay high after ", what});
  endtask

  task automatic pulse(realtime width);
    drive(1'b1, 1'b0);
    #(width);
    drive(1'b0, 1'b0);
  endtask

  // cases
  int pulse_edges[13] = '{1, 2, 3, 9, 17, 18, 31, 46, 47, 51, 54, 55, 64};
  realtime pulse_offsets[6] = '{0.02, 3.1, 4.98, 5.02, 7.3, 9.96};
  realtime pulse_widths[3] = '{0.03, 1.7, 9.2};
  realtime edge_offsets[6] = '{-1.0, -0.1, -0.01, 0.01, 0.1, 1.0};

  initial begin
    bit [4:0] phases_seen;
    phase_t pulse_phase;
    int rises;

    // supply ramp with PD low, the core unpowered and cm_ok unknown until the supply is up
    begin_case("power-on reset with PD low", SETTLE_SHORT);
    drive(1'b0, 1'b1);
    check_outputs();
    #800.0;
    supply_low = 1'b0;
    #203.3;
    drive(1'b0, 1'b0);
    expect_ready("the power-on reset");

    begin_case("wake from steady power-down, counter last", SETTLE_SHORT);
    steady_power_down(500.0);
    release_after_edge(3.3);
    expect_ready("release");

    begin_case("wake from steady power-down, cm_ok last", SETTLE_LONG);
    steady_power_down(500.0);
    release_after_edge(6.1);
    expect_ready("release");

    begin_case("release close to a clock edge", SETTLE_SHORT);
    foreach (edge_offsets[i]) begin
      steady_power_down(100.0);
      release_after_edge(edge_offsets[i] < 0.0 ? PERIOD + edge_offsets[i] : edge_offsets[i]);
      expect_ready($sformatf("a release %0.2f ns from an edge", edge_offsets[i]));
    end

    begin_case("PD pulses shorter than a cycle", SETTLE_LONG);
    phases_seen = '0;
    foreach (pulse_edges[i])
      foreach (pulse_offsets[j])
        foreach (pulse_widths[k]) begin
          steady_power_down(50.0);
          release_after_edge(2.7);
          repeat (pulse_edges[i]) @(posedge clk);
          #(pulse_offsets[j]);
          pulse_phase = phase();
          phases_seen[pulse_phase] = 1'b1;
          pulse(pulse_widths[k]);
          expect_ready($sformatf("a %0.2f ns pulse %0.2f ns after edge %0d (%s)", pulse_widths[k],
                                 pulse_offsets[j], pulse_edges[i], pulse_phase.name()));
        end
    if (phases_seen != '1) fail($sformatf("the pulses met only phases %b", phases_seen));

    begin_case("PD during the wait for cm_ok", SETTLE_LONG);
    steady_power_down(100.0);
    release_after_edge(4.4);
    repeat (BIAS_EDGE + SETTLE_CYCLES + 10) @(posedge clk);
    #1.3;
    if (phase() != CM_OK_WAIT) fail("PD came outside the wait for cm_ok");
    steady_power_down(203.1);
    drive(1'b0, 1'b0);
    expect_ready("PD during the wait for cm_ok");

    begin_case("cm_ok slow to fall", SETTLE_SHORT);
    cm_fall = 30.0;
    steady_power_down(100.0);
    release_after_edge(5.5);
    expect_ready("release");
    #2.1;
    pulse(4.0);
    expect_ready("a pulse shorter than the fall of cm_ok");

    begin_case("cm_ok never comes", NEVER);
    steady_power_down(100.0);
    rises = ready_rises;
    release_after_edge(1.9);
    repeat (400) @(posedge clk);
    #2;
    if (ready_rises != rises || ready !== 1'b0) fail("READY rose without cm_ok");
    if (bias_en !== 1'b1 || clamp_en !== 1'b1) fail("the sequencer left the wait for cm_ok");

    begin_case("supply dip with PD low", SETTLE_SHORT);
    steady_power_down(100.0);
    release_after_edge(8.2);
    expect_ready("release");
    drive(1'b0, 1'b1);
    #317.7;
    drive(1'b0, 1'b0);
    expect_ready("the power-on reset");

    begin_case("PD during READY", SETTLE_SHORT);
    #3.7;
    steady_power_down(250.0);
    drive(1'b0, 1'b0);
    expect_ready("release");

    $display("case %s: %0d failures", case_name, case_failures);
    $display("summary: cases %0d checks %0d failures %0d unknown_outputs %0d", cases, checks, failures,
             unknown_outputs);
    $finish;
  end

endmodule
