`timescale 1ns / 1ps

module gosmix_seq_tb;

  localparam int BUF_CYCLES = 8;
  localparam int OVERLAP_CYCLES = 12;
  localparam int OK_CYCLES = 3;
  localparam int COLD_CYCLES = 250;
  localparam int HOLD_CYCLES = 4;
  localparam realtime PERIOD = 10.0;

  // bias_en rises at the third clock edge after release: two synchroniser flops and the bias register
  localparam int BIAS_EDGE = 3;
  localparam int BUF_EDGE = BIAS_EDGE + BUF_CYCLES;
  localparam int OVERLAP_EDGE = BUF_EDGE + OVERLAP_CYCLES;
  localparam int COLD_EDGE = BUF_EDGE + COLD_CYCLES;

  // cm_ok passes two synchroniser flops before the run counts it
  localparam int CM_SYNC_EDGES = 2;

  // core settling times, kept off the clock grid so that cm_ok never moves at an edge
  localparam realtime SETTLE_EARLY = 23.3;
  localparam realtime SETTLE_SHORT = 87.3;
  localparam realtime SETTLE_LONG = 412.7;
  localparam realtime SETTLE_LATE = 9427.3;
  localparam realtime NEVER = -1.0;

  // offset of a scripted cm_ok change after its clock edge
  localparam realtime CM_STEP = 3.3;

  // the counter in the RTL repeats after this many states
  localparam int COUNTER_PERIOD = 511;

  localparam int READY_TIMEOUT = 1200;
  localparam int REPORT_LIMIT = 40;

  logic clk;
  logic pd;
  logic por;
  logic cm_ok;
  logic bias_en;
  logic buf_en;
  logic clamp_en;
  logic ready;

  gosmix_seq #(
    .BUF_CYCLES(BUF_CYCLES),
    .OVERLAP_CYCLES(OVERLAP_CYCLES),
    .OK_CYCLES(OK_CYCLES),
    .COLD_CYCLES(COLD_CYCLES),
    .HOLD_CYCLES(HOLD_CYCLES)
  ) dut (
    .clk(clk),
    .pd(pd),
    .por(por),
    .cm_ok(cm_ok),
    .bias_en(bias_en),
    .buf_en(buf_en),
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
      $display("FAIL %0.3f ns, case %s: %s (pd %b por %b cm_ok %b bias_en %b buf_en %b clamp_en %b ready %b)",
               $realtime, case_name, what, pd, por, cm_ok, bias_en, buf_en, clamp_en, ready);
    else if (failures == REPORT_LIMIT + 1)
      $display("further failures counted, not printed");
  endfunction

  // reference model
  int edges;
  int clamp_edge;
  int run;
  bit warm;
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
    run = 0;
    cm_last = 1'b0;
    cm_before_last = 1'b0;
  endfunction

  // the sample that reaches the run at an edge is cm_ok as it was two edges before
  function automatic void model_edge();
    if (asleep()) begin
      model_sleep();
      return;
    end
    edges++;
    if (edges > BUF_EDGE) run = cm_before_last === 1'b1 ? run + 1 : 0;
    if (clamp_edge == 0 && run >= OK_CYCLES && edges >= OVERLAP_EDGE && (warm || edges >= COLD_EDGE))
      clamp_edge = edges;
    if (edges == COLD_EDGE) warm = 1'b1;
    cm_before_last = cm_last;
    cm_last = cm_ok;
  endfunction

  typedef enum int {SYNCHRONISER, FOLLOWER_DELAY, OVERLAP, COLD_WAIT, CM_OK_RUN, HOLD_COUNT, FINAL} phase_t;

  function automatic phase_t phase();
    if (edges < BIAS_EDGE) return SYNCHRONISER;
    if (edges < BUF_EDGE) return FOLLOWER_DELAY;
    if (clamp_edge == 0 && !warm && edges < COLD_EDGE) return COLD_WAIT;
    if (clamp_edge == 0) return edges < OVERLAP_EDGE ? OVERLAP : CM_OK_RUN;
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
    logic want_buf;
    logic want_clamp;
    logic want_ready;

    #1ps;
    checks++;
    // $isunknown of a concatenation returns 1 in Icarus 13 even when every bit is known
    if ((^{bias_en, buf_en, clamp_en, ready}) === 1'bx) begin
      unknown_outputs++;
      fail("unknown output");
    end
    if (asleep()) begin
      if (bias_en !== 1'b0 || buf_en !== 1'b0 || clamp_en !== 1'b1 || ready !== 1'b0)
        fail("PD or por does not force the outputs at once");
      return;
    end
    if (buf_en === 1'b1 && bias_en !== 1'b1)
      fail("buf_en high while bias_en is low");
    if (clamp_en === 1'b0 && buf_en !== 1'b1)
      fail("clamp_en low while buf_en is low");
    if (ready === 1'b1 && (bias_en !== 1'b1 || buf_en !== 1'b1 || clamp_en !== 1'b0))
      fail("READY high while bias_en or buf_en is low or clamp_en is high");

    want_bias = edges >= BIAS_EDGE;
    want_buf = edges >= BUF_EDGE;
    want_clamp = clamp_edge == 0;
    want_ready = clamp_edge != 0 && edges >= clamp_edge + HOLD_CYCLES;
    if (bias_en !== want_bias)
      fail($sformatf("bias_en is %b, %0d edges after release", bias_en, edges));
    if (buf_en !== want_buf)
      fail($sformatf("buf_en is %b, %0d edges after release", buf_en, edges));
    if (clamp_en !== want_clamp)
      fail($sformatf("clamp_en is %b, %0d edges after release, model clamp edge %0d (0 for none)", clamp_en,
                     edges, clamp_edge));
    if (ready !== want_ready)
      fail($sformatf("READY is %b, %0d edges after release, model clamp edge %0d (0 for none)", ready, edges,
                     clamp_edge));
  endtask

  always @(posedge clk, pd, por, bias_en, buf_en, clamp_en, ready)
    fork
      check_outputs();
    join_none

  always @(bias_en, buf_en, clamp_en, ready)
    if ($realtime > 0.0 && $realtime != last_edge && $realtime != last_drive)
      fail("output moved away from a clock edge or a PD or por change");

  // edges of the last clamp release and READY rise, for the cases that know them
  int clamp_fall_edge;
  int ready_rise_edge;

  always @(negedge clamp_en)
    if (!asleep()) clamp_fall_edge = edges;

  always @(posedge ready) begin
    ready_rises++;
    ready_rise_edge = edges;
  end

  // stimulus helpers
  task automatic drive(logic pd_level, logic por_level);
    last_drive = $realtime;
    if (pd_level || por_level) model_sleep();
    if (por_level) warm = 1'b0;
    if (!pd_level && !por_level) begin
      clamp_fall_edge = 0;
      ready_rise_edge = 0;
    end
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

  // the flag is internal, so it is looked at directly while por holds it
  task automatic power_on_reset(logic pd_level, realtime width);
    drive(pd_level, 1'b1);
    #(width);
    if (dut.warm !== 1'b0) fail("por did not clear the cold-start flag");
  endtask

  // release at an offset after a rising clock edge
  task automatic release_after_edge(realtime offset);
    @(posedge clk);
    #(offset);
    drive(1'b0, 1'b0);
  endtask

  task automatic wait_edge(int edge_number);
    while (edges < edge_number) @(posedge clk);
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

  // edges worked out by hand, apart from the model
  task automatic expect_edges(int clamp_at, int ready_at);
    if (clamp_fall_edge != clamp_at)
      fail($sformatf("clamp released at edge %0d, expected %0d", clamp_fall_edge, clamp_at));
    if (ready_rise_edge != ready_at)
      fail($sformatf("READY rose at edge %0d, expected %0d", ready_rise_edge, ready_at));
  endtask

  // One level a cycle, each set just after its edge and sampled at the next
  // edge. The run then sees the level of character k at edge
  // start_edge + k + 1 + CM_SYNC_EDGES.
  task automatic cm_pattern(int start_edge, string levels);
    wait_edge(start_edge);
    for (int i = 0; i < levels.len(); i++) begin
      #(CM_STEP);
      cm_ok = levels[i] == "1";
      @(posedge clk);
    end
  endtask

  task automatic pulse(realtime width);
    drive(1'b1, 1'b0);
    #(width);
    drive(1'b0, 1'b0);
  endtask

  // cases
  int pulse_edges[15] = '{1, 2, 3, 8, 9, 10, 22, 31, 47, 48, 49, 51, 52, 53, 64};
  realtime pulse_offsets[6] = '{0.02, 3.1, 4.98, 5.02, 7.3, 9.96};
  realtime pulse_widths[3] = '{0.03, 1.7, 9.2};
  realtime edge_offsets[6] = '{-1.0, -0.1, -0.01, 0.01, 0.1, 1.0};

  initial begin
    bit [6:0] phases_seen;
    phase_t pulse_phase;
    int rises;

    // supply ramp with PD low, the core unpowered and cm_ok unknown until the supply is up
    begin_case("power-on reset with PD low", SETTLE_SHORT);
    drive(1'b0, 1'b1);
    check_outputs();
    #800.0;
    supply_low = 1'b0;
    power_on_reset(1'b0, 203.3);
    drive(1'b0, 1'b0);
    expect_ready("the power-on reset");
    expect_edges(COLD_EDGE, COLD_EDGE + HOLD_CYCLES);

    begin_case("wake from steady power-down, cm_ok before buf_en", SETTLE_EARLY);
    steady_power_down(500.0);
    release_after_edge(3.3);
    expect_ready("release");
    expect_edges(OVERLAP_EDGE, OVERLAP_EDGE + HOLD_CYCLES);

    begin_case("wake from steady power-down, cm_ok after buf_en", SETTLE_LONG);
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
    if (phases_seen != ~(7'b1 << COLD_WAIT)) fail($sformatf("the pulses met only phases %b", phases_seen));

    begin_case("PD during the wait for cm_ok", SETTLE_LONG);
    steady_power_down(100.0);
    release_after_edge(4.4);
    wait_edge(BUF_EDGE + 20);
    #1.3;
    if (phase() != CM_OK_RUN) fail("PD came outside the wait for cm_ok");
    steady_power_down(203.1);
    drive(1'b0, 1'b0);
    expect_ready("PD during the wait for cm_ok");

    begin_case("cm_ok chatters in runs shorter than OK_CYCLES", NEVER);
    steady_power_down(100.0);
    release_after_edge(5.7);
    // the run sees the first level at the end of the overlap, so the overlap hides none of the chatter
    cm_pattern(OVERLAP_EDGE - 1 - CM_SYNC_EDGES, "101101100111");
    expect_ready("a run after the chatter");
    expect_edges(OVERLAP_EDGE + 11, OVERLAP_EDGE + 11 + HOLD_CYCLES);

    // the run restarts after the drop and is complete again at edge BUF_EDGE + 6, inside the overlap
    begin_case("cm_ok high before buf_en, dropping in the run", NEVER);
    steady_power_down(100.0);
    release_after_edge(2.2);
    cm_pattern(BUF_EDGE - 4, "1111011111");
    expect_ready("a run after the drop");
    expect_edges(OVERLAP_EDGE, OVERLAP_EDGE + HOLD_CYCLES);

    begin_case("cm_ok steady from buf_en", NEVER);
    steady_power_down(100.0);
    release_after_edge(4.9);
    cm_pattern(BUF_EDGE, "1");
    expect_ready("the overlap");
    expect_edges(OVERLAP_EDGE, OVERLAP_EDGE + HOLD_CYCLES);

    begin_case("cm_ok steady only after the overlap end", NEVER);
    steady_power_down(100.0);
    release_after_edge(6.4);
    cm_pattern(BUF_EDGE - 4, "1");
    // the run sees the low at the last edge of the overlap
    cm_pattern(OVERLAP_EDGE - 1 - CM_SYNC_EDGES, "01");
    expect_ready("the overlap");
    expect_edges(OVERLAP_EDGE + OK_CYCLES, OVERLAP_EDGE + OK_CYCLES + HOLD_CYCLES);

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
    repeat (1200) @(posedge clk);
    #2;
    if (ready_rises != rises || ready !== 1'b0) fail("READY rose without cm_ok");
    if (bias_en !== 1'b1 || buf_en !== 1'b1 || clamp_en !== 1'b1) fail("the sequencer left the wait for cm_ok");

    begin_case("supply dip with PD low", SETTLE_SHORT);
    steady_power_down(100.0);
    release_after_edge(8.2);
    expect_ready("release");
    power_on_reset(1'b0, 317.7);
    drive(1'b0, 1'b0);
    expect_ready("the power-on reset");
    expect_edges(COLD_EDGE, COLD_EDGE + HOLD_CYCLES);

    begin_case("PD during READY", SETTLE_SHORT);
    #3.7;
    steady_power_down(250.0);
    drive(1'b0, 1'b0);
    expect_ready("release");
    if (clamp_fall_edge >= COLD_EDGE) fail("the wake after a cold start waited again");

    begin_case("supply dip during power-down", SETTLE_SHORT);
    steady_power_down(100.0);
    power_on_reset(1'b1, 150.0);
    steady_power_down(100.0);
    release_after_edge(3.9);
    expect_ready("release");
    expect_edges(COLD_EDGE, COLD_EDGE + HOLD_CYCLES);

    begin_case("PD during the cold wait", SETTLE_SHORT);
    power_on_reset(1'b0, 100.0);
    steady_power_down(100.0);
    release_after_edge(4.4);
    wait_edge(BUF_EDGE + 200);
    #1.3;
    if (phase() != COLD_WAIT) fail("PD came outside the cold wait");
    steady_power_down(203.1);
    drive(1'b0, 1'b0);
    expect_ready("PD during the cold wait");
    expect_edges(COLD_EDGE, COLD_EDGE + HOLD_CYCLES);

    begin_case("PD in the last cycle of the cold wait", SETTLE_SHORT);
    power_on_reset(1'b0, 100.0);
    release_after_edge(6.6);
    wait_edge(COLD_EDGE - 1);
    #8.7;
    if (phase() != COLD_WAIT) fail("PD came outside the cold wait");
    steady_power_down(100.0);
    release_after_edge(1.1);
    expect_ready("PD in the last cycle of the cold wait");
    expect_edges(COLD_EDGE, COLD_EDGE + HOLD_CYCLES);

    begin_case("PD after the cold wait, before cm_ok", NEVER);
    power_on_reset(1'b0, 100.0);
    release_after_edge(6.6);
    wait_edge(COLD_EDGE);
    #0.5;
    if (phase() != CM_OK_RUN) fail("PD came outside the wait for cm_ok");
    steady_power_down(100.0);
    cm_settle = SETTLE_EARLY;
    release_after_edge(3.3);
    expect_ready("PD after the cold wait");
    expect_edges(OVERLAP_EDGE, OVERLAP_EDGE + HOLD_CYCLES);

    begin_case("cm_ok drops as the cold wait ends", NEVER);
    power_on_reset(1'b0, 100.0);
    release_after_edge(7.7);
    cm_pattern(BUF_EDGE - 4, "1");
    // the run sees the low at the last edge of the cold wait
    cm_pattern(COLD_EDGE - 2 - CM_SYNC_EDGES, "01");
    expect_ready("the cold wait");
    expect_edges(COLD_EDGE + OK_CYCLES - 1, COLD_EDGE + OK_CYCLES - 1 + HOLD_CYCLES);

    begin_case("cm_ok long after the cold wait", SETTLE_LATE);
    power_on_reset(1'b0, 100.0);
    release_after_edge(7.7);
    expect_ready("the cold wait");
    if (clamp_fall_edge <= COLD_EDGE + COUNTER_PERIOD)
      fail("cm_ok came within one counter period of the end of the cold wait");

    $display("case %s: %0d failures", case_name, case_failures);
    $display("summary: cases %0d checks %0d failures %0d unknown_outputs %0d", cases, checks, failures,
             unknown_outputs);
    $finish;
  end

endmodule
