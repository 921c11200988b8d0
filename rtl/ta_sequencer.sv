`timescale 1ns / 1ps

module ta_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic [3:0] a_first,
    input  logic [3:0] b_first,
    output logic       test_mode,
    output logic       test_edge,
    output logic       arb_en,
    output logic [3:0] twist,
    output logic [3:0] polarity,
    output logic [3:0] undecided,
    output logic       trim_done
);

  localparam int unsigned EDGES = 9;
  localparam int unsigned SLOTS = 7;
  localparam int unsigned HIGH_SLOTS = 4;
  localparam int unsigned VOTE_SLOT = 3;
  localparam int unsigned MAJORITY = 5;

  typedef enum logic [2:0] {
    IDLE,
    PULSE,
    DECIDE,
    APPLY,
    LEAVE,
    FINISH
  } state_t;

  state_t      state;
  logic [2:0]  slot;
  logic [3:0]  edge_count;
  logic [3:0][3:0] votes;
  logic [3:0]  tie_seen;
  logic [3:0]  next_polarity;
  logic [3:0]  next_twist;
  logic        start_level;
  logic        start;

  // arbiter synchronisers
  logic [3:0] a_meta, a_sync;
  logic [3:0] b_meta, b_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_meta <= '0;
      a_sync <= '0;
      b_meta <= '0;
      b_sync <= '0;
    end else begin
      a_meta <= a_first;
      a_sync <= a_meta;
      b_meta <= b_first;
      b_sync <= b_meta;
    end
  end

  // trim_start is synchronous to clk and starts a trim when first seen high,
  // so a request held high starts one trim only
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_level <= 1'b0;
    else        start_level <= trim_start;
  end

  assign start = trim_start && !start_level && (state == IDLE);

  // majority of nine
  always_comb begin
    for (int k = 0; k < 4; k++) next_polarity[k] = (votes[k] >= 4'(MAJORITY));
  end

  // alternate the offset signs, keep the gain positive
  assign next_twist[3:1] = ~(polarity[2:0] ^ polarity[3:1]);
  assign next_twist[0]   = ^next_twist[3:1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      slot       <= '0;
      edge_count <= '0;
      tie_seen   <= '0;
      for (int k = 0; k < 4; k++) votes[k] <= '0;
      test_mode  <= 1'b0;
      test_edge  <= 1'b0;
      arb_en     <= 1'b0;
      twist      <= '0;
      polarity   <= '0;
      undecided  <= '0;
      trim_done  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state      <= PULSE;
            slot       <= '0;
            edge_count <= '0;
            tie_seen   <= '0;
            for (int k = 0; k < 4; k++) votes[k] <= '0;
            test_mode  <= 1'b1;
            arb_en     <= 1'b1;
            trim_done  <= 1'b0;
          end
        end

        PULSE: begin
          test_edge <= (slot < 3'(HIGH_SLOTS));

          // vote three edges after test_edge rises, because the answer takes two
          // edges through the synchroniser and an earlier vote reads the reset level
          if (slot == 3'(VOTE_SLOT)) begin
            for (int k = 0; k < 4; k++) votes[k] <= votes[k] + 4'(a_sync[k]);
            tie_seen <= tie_seen | ~(a_sync | b_sync);
          end

          if (slot == 3'(SLOTS - 1)) begin
            slot       <= '0;
            edge_count <= edge_count + 4'd1;
            if (edge_count == 4'(EDGES - 1)) state <= DECIDE;
          end else begin
            slot <= slot + 3'd1;
          end
        end

        DECIDE: begin
          polarity  <= next_polarity;
          undecided <= tie_seen;
          state     <= APPLY;
        end

        // twists change a cycle before test mode ends, while the crossbar is still off
        APPLY: begin
          twist <= next_twist;
          state <= LEAVE;
        end

        LEAVE: begin
          test_mode <= 1'b0;
          arb_en    <= 1'b0;
          state     <= FINISH;
        end

        FINISH: begin
          trim_done <= 1'b1;
          state     <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
