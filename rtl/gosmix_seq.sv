module gosmix_seq #(
  parameter int SETTLE_CYCLES = 15,
  parameter int HOLD_CYCLES = 8
) (
  input  logic clk,
  input  logic pd,
  input  logic por,
  input  logic cm_ok,
  output logic bias_en,
  output logic clamp_en,
  output logic ready
);

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES > HOLD_CYCLES ? SETTLE_CYCLES : HOLD_CYCLES);

  logic awake;
  logic [1:0] release_sync;
  logic [1:0] cm_sync;
  logic sync_clk;
  logic state_clk;
  logic bias_state;
  logic clamp_state;
  logic ready_state;
  logic [COUNT_BITS-1:0] count;
  logic settled;
  logic held;
  logic release_clamp;
  logic final_state;

  assign awake = ~(pd | por);

  // clock gates
  // The input gate stops every flop in power-down, because a free clock there
  // costs over 20 uA at fast and hot. A release close to a clock edge only
  // moves the first synchroniser edge by one cycle.
  sg13g2_lgcp_1 wake_gate (
    .GCLK(sync_clk),
    .CLK(clk),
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

  // terminal counts
  assign settled = count == COUNT_BITS'(SETTLE_CYCLES - 1);
  assign held = count == COUNT_BITS'(HOLD_CYCLES - 1);
  assign release_clamp = clamp_state & bias_state & settled & cm_sync[1];
  assign final_state = ready_state & bias_state & ~clamp_state & held;

  // state registers
  always_ff @(posedge state_clk or negedge awake)
    if (!awake) begin
      bias_state <= 1'b0;
      clamp_state <= 1'b1;
      ready_state <= 1'b0;
      count <= '0;
    end else begin
      bias_state <= release_sync[1];

      if (!bias_state || release_clamp)
        count <= '0;
      else if (clamp_state ? !settled : !held)
        count <= count + 1'b1;

      if (release_clamp)
        clamp_state <= 1'b0;

      ready_state <= bias_state & ~clamp_state & held;
    end

  // outputs forced while asleep
  assign bias_en = bias_state & awake;
  assign clamp_en = clamp_state | ~awake;
  assign ready = ready_state & awake;

endmodule
