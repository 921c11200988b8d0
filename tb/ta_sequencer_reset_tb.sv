`timescale 1ns / 1ps

module ta_sequencer_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int WIDTH = 16;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim_start = 1'bx;
  logic [3:0] a_first = 'x;
  logic [3:0] b_first = 'x;
  logic       test_mode, test_edge, arb_en, trim_done;
  logic [3:0] twist, polarity, undecided;

  // re-twist pins, held inactive
  logic        retwist_en = 1'b0;
  logic        retwist_hold = 1'b0;
  logic [15:0] interval = '0;
  logic [7:0]  quiet = '0;
  logic        inputs_low = 1'b1;
  logic        changed_clear = 1'b0;
  logic        retwist_busy, twist_changed;
  logic [7:0]  retwist_count;

  ta_sequencer dut (.*);

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  wire [WIDTH-1:0] outputs = {trim_done, undecided, polarity, twist, arb_en, test_edge, test_mode};

  // every output bit that was ever unknown after reset
  logic [WIDTH-1:0] unknown = '0;

  task automatic sample(input string when);
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        if (!unknown[bit_index])
          $display("unknown output bit %0d %s: %b", bit_index, when, outputs);
        unknown[bit_index] = 1'b1;
      end
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // the reset acts with the clock stopped and the inputs unknown
    #3 rst_n = 1'b0;
    #2 sample("in reset, clock stopped");

    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #1 sample("in reset, clock running");

    // arbiter lines left unknown while idle
    @(negedge clk) begin
      rst_n = 1'b1;
      trim_start = 1'b0;
    end
    repeat (4) begin
      @(posedge clk);
      #1 sample("after reset, arbiter lines unknown");
    end

    a_first = '0;
    b_first = '0;
    repeat (4) begin
      @(posedge clk);
      #1 sample("after reset, inputs low");
    end

    // one trim with defined arbiter answers
    @(negedge clk) trim_start = 1'b1;
    @(negedge clk) trim_start = 1'b0;
    fork
      begin
        forever begin
          @(posedge test_edge);
          #4 a_first = 4'b0101;
          b_first = 4'b1010;
          @(negedge test_edge);
          #4 a_first = '0;
          b_first = '0;
        end
      end
      begin
        repeat (80) begin
          @(posedge clk);
          #1 sample("during the first trim");
        end
      end
    join_any
    disable fork;

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
