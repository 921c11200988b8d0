`timescale 1ns / 1ps

module ta_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_start,
    input  logic [3:0]  a_first,
    input  logic [3:0]  b_first,
    input  logic        retwist_en,
    input  logic        retwist_hold,
    input  logic [15:0] interval,
    input  logic [7:0]  quiet,
    input  logic        inputs_low,
    input  logic        changed_clear,
    output logic        test_mode,
    output logic        test_edge,
    output logic        arb_en,
    output logic [3:0]  twist,
    output logic [3:0]  polarity,
    output logic [3:0]  undecided,
    output logic        trim_done,
    output logic        retwist_busy,
    output logic        twist_changed,
    output logic [7:0]  retwist_count
);

  // 40 ns at 100 MHz: the chain's worst latency (about 15 ns at ss_hot) and the two
  // cycles by which the edge flag reaches the state machine
  localparam int unsigned DRAIN_CYCLES = 4;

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
    FINISH,
    QUIET,
    DRAIN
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

  // re-twist state
  logic        mode_on;
  logic        retwisting;
  logic        restoring;
  logic        stopping;
  logic        cancel;
  logic        trim_request;
  logic        trim_pending;
  logic [3:0]  trim_twist;
  logic [3:0]  held_polarity;
  logic [3:0]  last_polarity;
  logic [3:0]  last_undecided;
  logic [3:0]  agree;
  logic [3:0]  accepted;
  logic [3:0]  shadow_polarity;
  logic [3:0]  shadow_twist;
  logic        vote_done;
  logic [7:0]  wait_count;
  logic [7:0]  quiet_target;
  logic [9:0]  prescale;
  logic [15:0] ticks;
  logic        due;
  logic        reopening;
  logic [1:0]  settle;
  logic        reopened;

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

  // input activity
  // inputs_low comes from the input buffer's NOR at any phase of clk. A short pulse
  // can fall between two samples of its level, so every falling edge of inputs_low
  // also sets edge_flag, which only the state machine clears.
  logic low_meta, low_sync;
  logic edge_flag, flag_meta, flag_sync;
  logic flag_clear, flag_ready;
  logic edge_seen;

  always_ff @(negedge inputs_low or posedge flag_clear) begin
    if (flag_clear) edge_flag <= 1'b0;
    else            edge_flag <= 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_meta   <= 1'b0;
      low_sync   <= 1'b0;
      flag_meta  <= 1'b1;
      flag_sync  <= 1'b1;
      flag_ready <= 1'b0;
    end else begin
      low_meta   <= inputs_low;
      low_sync   <= low_meta;
      flag_meta  <= edge_flag;
      flag_sync  <= flag_meta;
      flag_ready <= !flag_clear;
    end
  end

  // flag_sync shows a clear two edges after flag_clear rises, and is ignored until then
  assign edge_seen = flag_sync && flag_ready && !flag_clear;

  // trim_start is synchronous to clk and starts a trim when first seen high,
  // so a request held high starts one trim only
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_level <= 1'b0;
    else        start_level <= trim_start;
  end

  assign trim_request = trim_start && !start_level;
  assign start = (trim_request || trim_pending) && (state == IDLE);

  // majority of nine
  always_comb begin
    for (int k = 0; k < 4; k++) next_polarity[k] = (votes[k] >= 4'(MAJORITY));
  end

  // alternate the offset signs, keep the gain positive
  assign next_twist[3:1] = ~(polarity[2:0] ^ polarity[3:1]);
  assign next_twist[0]   = ^next_twist[3:1];

  // a stage's sign moves only when two decided votes in a row agree
  assign agree    = ~(next_polarity ^ last_polarity) & ~tie_seen & ~last_undecided;
  assign accepted = (agree & next_polarity) | (~agree & held_polarity);

  assign vote_done = (state == PULSE) && (edge_count == 4'(EDGES - 1)) && (slot == 3'(VOTE_SLOT + 1));

  // re-twist requests
  assign mode_on      = retwist_en && (interval != '0);
  assign cancel       = (retwisting && (trim_request || trim_pending || !mode_on))
                     || (restoring && (trim_request || trim_pending || mode_on));
  assign quiet_target = (quiet > 8'(DRAIN_CYCLES)) ? quiet : 8'(DRAIN_CYCLES);
  assign due          = (ticks >= interval);

  // interval timer, in units of 1024 cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prescale <= '0;
      ticks    <= '0;
    end else if (!mode_on || !trim_done || test_mode) begin
      prescale <= '0;
      ticks    <= '0;
    end else if (state == IDLE && !retwist_busy && !due) begin
      prescale <= prescale + 10'd1;
      if (&prescale) ticks <= ticks + 16'd1;
    end
  end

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

      retwisting      <= 1'b0;
      restoring       <= 1'b0;
      stopping        <= 1'b0;
      trim_pending    <= 1'b0;
      trim_twist      <= '0;
      held_polarity   <= '0;
      last_polarity   <= '0;
      last_undecided  <= '0;
      shadow_polarity <= '0;
      shadow_twist    <= '0;
      wait_count      <= '0;
      flag_clear      <= 1'b1;
      retwist_busy    <= 1'b0;
      reopening       <= 1'b0;
      settle          <= '0;
      reopened        <= 1'b0;
      twist_changed   <= 1'b0;
      retwist_count   <= '0;
    end else begin
      flag_clear <= 1'b0;

      if (changed_clear) twist_changed <= 1'b0;

      if (trim_request && (retwisting || restoring)) trim_pending <= 1'b1;

      // busy falls a cycle after inputs_low is seen high, or an input edge is seen,
      // in samples taken after test mode has ended: both mean that the input
      // buffer's enable has reopened
      if (reopened) begin
        retwist_busy <= 1'b0;
        reopened     <= 1'b0;
      end else if (reopening) begin
        if (settle != 2'd2) begin
          settle <= settle + 2'd1;
        end else if (low_sync || edge_seen) begin
          reopening <= 1'b0;
          reopened  <= 1'b1;
        end
      end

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

            trim_pending <= 1'b0;
            retwist_busy <= 1'b1;
            reopening    <= 1'b0;
            reopened     <= 1'b0;
          end else if (!retwist_busy && !retwist_hold && mode_on && trim_done && due) begin
            state      <= QUIET;
            retwisting <= 1'b1;
            wait_count <= '0;
            flag_clear <= 1'b1;
          end else if (!retwist_busy && !retwist_hold && !mode_on && twist != trim_twist) begin
            state      <= QUIET;
            restoring  <= 1'b1;
            wait_count <= '0;
            flag_clear <= 1'b1;
          end
        end

        // both inputs low and no input edge for quiet_target cycles in a row
        QUIET: begin
          if (cancel || retwist_hold) begin
            state      <= IDLE;
            retwisting <= 1'b0;
            restoring  <= 1'b0;
          end else if (!low_sync || edge_seen) begin
            wait_count <= '0;
            flag_clear <= 1'b1;
          end else if (wait_count >= quiet_target - 8'd1) begin
            state        <= DRAIN;
            wait_count   <= '0;
            retwist_busy <= 1'b1;
          end else begin
            wait_count <= wait_count + 8'd1;
          end
        end

        // busy is announced; an input edge in the drain count aborts the entry, because
        // its pulse would still be in the stages when the shorts close. Busy stays high
        // for a requested trim, which starts in the next cycle.
        DRAIN: begin
          if (cancel || retwist_hold) begin
            state      <= IDLE;
            retwisting <= 1'b0;
            restoring  <= 1'b0;
            if (!trim_request && !trim_pending) retwist_busy <= 1'b0;
          end else if (!low_sync || edge_seen) begin
            state        <= QUIET;
            wait_count   <= '0;
            flag_clear   <= 1'b1;
            retwist_busy <= 1'b0;
          end else if (wait_count == 8'(DRAIN_CYCLES - 1)) begin
            slot       <= '0;
            edge_count <= '0;
            tie_seen   <= '0;
            for (int k = 0; k < 4; k++) votes[k] <= '0;
            test_mode  <= 1'b1;
            arb_en     <= retwisting;
            if (retwisting) state <= PULSE;
            else            state <= APPLY;
          end else begin
            wait_count <= wait_count + 8'd1;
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

          // the new twists wait in the shadow register until the stages are reset
          if (retwisting && vote_done) begin
            shadow_polarity <= accepted;
            shadow_twist    <= rule_twist(accepted);
          end

          // an aborted re-twist ends the test edge under way, keeps the low time that
          // resets the stages and leaves through DECIDE, APPLY and LEAVE
          if (cancel || stopping) test_edge <= 1'b0;
          if (cancel && !stopping) begin
            stopping   <= 1'b1;
            edge_count <= 4'(EDGES - 1);
            slot       <= (slot < 3'(HIGH_SLOTS)) ? 3'(HIGH_SLOTS) : slot;
          end
        end

        DECIDE: begin
          if (!retwisting) begin
            polarity  <= next_polarity;
            undecided <= tie_seen;
          end
          if (cancel) stopping <= 1'b1;
          state <= APPLY;
        end

        // twists change a cycle before test mode ends, while the crossbar is still off
        APPLY: begin
          if (!retwisting && !restoring) begin
            twist          <= next_twist;
            trim_twist     <= next_twist;
            held_polarity  <= polarity;
            last_polarity  <= polarity;
            last_undecided <= undecided;
          end else if (!stopping && !cancel) begin
            if (retwisting) begin
              twist          <= shadow_twist;
              held_polarity  <= shadow_polarity;
              last_polarity  <= next_polarity;
              last_undecided <= tie_seen;
              retwist_count  <= retwist_count + 8'd1;
              if (shadow_twist != twist) twist_changed <= 1'b1;
            end else begin
              twist          <= trim_twist;
              held_polarity  <= polarity;
              last_polarity  <= polarity;
              last_undecided <= undecided;
              if (trim_twist != twist) twist_changed <= 1'b1;
            end
          end
          state <= LEAVE;
        end

        LEAVE: begin
          test_mode <= 1'b0;
          arb_en    <= 1'b0;

          flag_clear <= 1'b1;
          reopening  <= 1'b1;
          settle     <= '0;
          if (retwisting || restoring) begin
            state      <= IDLE;
            retwisting <= 1'b0;
            restoring  <= 1'b0;
            stopping   <= 1'b0;
          end else begin
            state <= FINISH;
          end
        end

        FINISH: begin
          trim_done <= 1'b1;
          state     <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  function automatic logic [3:0] rule_twist(input logic [3:0] signs);
    logic [3:0] result;

    result[3:1] = ~(signs[2:0] ^ signs[3:1]);
    result[0]   = ^result[3:1];
    return result;
  endfunction

endmodule
