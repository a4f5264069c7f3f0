module gosmix_seq #(
  parameter int BUF_CYCLES = 8,
  parameter int OVERLAP_CYCLES = 12,
  parameter int OK_CYCLES = 3,
  parameter int COLD_CYCLES = 250,
  parameter int HOLD_CYCLES = 4
) (
  input  logic clk,
  input  logic pd,
  input  logic por,
  input  logic cm_ok,
  output logic bias_en,
  output logic buf_en,
  output logic clamp_en,
  output logic ready
);

  // The shared counter is a 9-bit LFSR (x^9 + x^5 + 1, XNOR feedback) rather
  // than a binary counter. It needs no carry chain, which saves about 120
  // transistors in the whole-macro transients. From zero it steps through 511
  // states, so the follower delay and the cold wait together must fit in 511.
  localparam int PERIOD = 511;

  // the run keeps the samples before the current one
  localparam int RUN_BITS = OK_CYCLES - 1;

  // the cold wait must cover the overlap, because a cold start checks only its own end
  if (BUF_CYCLES < 1 || OVERLAP_CYCLES < 1 || OK_CYCLES < 2 || COLD_CYCLES < 1 || HOLD_CYCLES < 1 ||
      OVERLAP_CYCLES > COLD_CYCLES || BUF_CYCLES + OVERLAP_CYCLES > PERIOD ||
      BUF_CYCLES + COLD_CYCLES > PERIOD || HOLD_CYCLES > PERIOD)
    $error("gosmix_seq: cycle counts out of range");

  function automatic logic [8:0] step(logic [8:0] state);
    return {state[7:0], state[8] ~^ state[4]};
  endfunction

  function automatic logic [8:0] after(int steps);
    logic [8:0] state;
    state = '0;
    for (int i = 0; i < steps; i++) state = step(state);
    return state;
  endfunction

  logic awake;
  logic awake_late;
  logic wake_block;
  logic wake_clk;
  logic [1:0] release_sync;
  logic [1:0] cm_sync;
  logic [RUN_BITS-1:0] cm_run;
  logic sync_clk;
  logic state_clk;
  logic bias_state;
  logic buf_state;
  logic clamp_state;
  logic ready_state;
  logic warm;
  logic [8:0] count;
  logic buf_due;
  logic overlap_end;
  logic cold_end;
  logic wait_end;
  logic cm_steady;
  logic release_clamp;
  logic held;
  logic final_state;

  assign awake = ~(pd | por);

  // clock gates
  // The input gate stops every flop in power-down, because a free clock there
  // costs over 20 uA at fast and hot. An OR ahead of it holds its clock input
  // high in power-down, because the gate's own clock buffers draw 1.5 uA from
  // a free clock there. The OR lets go as soon as awake rises, which can only
  // lower the clock input, and takes hold only once awake has been low for a
  // delay cell's time, by when the gate's latch has taken 0. A PD pulse
  // shorter than that delay never reaches the OR, and a longer one that
  // begins while clk is high keeps the gated clock high instead of cutting it
  // short. A release close to a clock edge only moves the first synchroniser
  // edge by one cycle.
  sg13g2_dlygate4sd3_1 wake_delay (
    .X(awake_late),
    .A(awake)
  );

  sg13g2_nor2_1 wake_hold (
    .Y(wake_block),
    .A(awake),
    .B(awake_late)
  );

  sg13g2_or2_1 wake_pregate (
    .X(wake_clk),
    .A(clk),
    .B(wake_block)
  );

  sg13g2_lgcp_1 wake_gate (
    .GCLK(sync_clk),
    .CLK(wake_clk),
    .GATE(awake)
  );

  // The state gate closes only when every state register agrees on the last
  // state. A reset pulse too short to clear all flops then still reopens it.
  sg13g2_lgcp_1 state_gate (
    .GCLK(state_clk),
    .CLK(sync_clk),
    .GATE(~final_state)
  );

  // synchronisers
  always_ff @(posedge sync_clk or negedge awake)
    if (!awake) begin
      release_sync <= '0;
      cm_sync <= '0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      cm_sync <= {cm_sync[0], cm_ok};
    end

  // phase ends
  assign buf_due = bias_state & ~buf_state & (count == after(BUF_CYCLES - 1));
  assign overlap_end = count == after(BUF_CYCLES + OVERLAP_CYCLES - 1);
  assign cold_end = count == after(BUF_CYCLES + COLD_CYCLES - 1);
  assign wait_end = (warm & overlap_end) | cold_end;
  assign cm_steady = cm_sync[1] & (&cm_run);
  assign release_clamp = clamp_state & buf_state & cm_steady & wait_end;
  assign held = count == after(HOLD_CYCLES - 1);
  assign final_state = ready_state & bias_state & buf_state & ~clamp_state & held;

  // state registers
  // The counter stops at the end of the overlap, or of the cold wait on a
  // cold start, until the clamp is released. Holding that state keeps
  // wait_end true while cm_ok is awaited, so no flop has to remember it.
  always_ff @(posedge state_clk or negedge awake)
    if (!awake) begin
      bias_state <= 1'b0;
      buf_state <= 1'b0;
      clamp_state <= 1'b1;
      ready_state <= 1'b0;
      cm_run <= '0;
      count <= '0;
    end else begin
      bias_state <= release_sync[1];

      if (!bias_state || release_clamp)
        count <= '0;
      else if (clamp_state ? !wait_end : !held)
        count <= step(count);

      if (buf_due)
        buf_state <= 1'b1;

      cm_run <= buf_state ? RUN_BITS'({cm_run, cm_sync[1]}) : '0;

      if (release_clamp)
        clamp_state <= 1'b0;

      ready_state <= buf_state & ~clamp_state & held;
    end

  // cold start flag
  // Only por clears it. A PD during the cold wait leaves it cleared, so the
  // next wake waits the whole count again.
  always_ff @(posedge state_clk or posedge por)
    if (por)
      warm <= 1'b0;
    else if (buf_state && clamp_state && cold_end)
      warm <= 1'b1;

  // outputs
  // Each output is gated by the one before it as well as by PD and por, so a
  // reset pulse that clears only some flops cannot break the order.
  assign bias_en = bias_state & awake;
  assign buf_en = buf_state & bias_en;
  assign clamp_en = clamp_state | ~buf_en;
  assign ready = ready_state & ~clamp_en;

endmodule
