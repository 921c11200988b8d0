`timescale 1ns / 1ps

module ta_sequencer_cosim (
    input  logic [10:0] din,
    output logic [15:0] dout
);

  // vlnggen reorders separate ports, so the sequencer sits behind one input
  // and one output vector. d_cosim lists each vector from its top bit down.
  //
  // | Bit of din | Signal         | Bit of dout | Signal         |
  // |------------|----------------|-------------|----------------|
  // | 10:7       | b_first[3:0]   | 15          | trim_done      |
  // | 6:3        | a_first[3:0]   | 14:11       | undecided[3:0] |
  // | 2          | trim_start     | 10:7        | polarity[3:0]  |
  // | 1          | rst_n          | 6:3         | twist[3:0]     |
  // | 0          | clk            | 2           | arb_en         |
  // |            |                | 1           | test_edge      |
  // |            |                | 0           | test_mode      |

  // the re-twist mode is off in the transistor benches
  ta_sequencer sequencer (
      .clk          (din[0]),
      .rst_n        (din[1]),
      .trim_start   (din[2]),
      .a_first      (din[6:3]),
      .b_first      (din[10:7]),
      .retwist_en   (1'b0),
      .retwist_hold (1'b0),
      .interval     (16'd0),
      .quiet        (8'd0),
      .inputs_low   (1'b1),
      .changed_clear(1'b0),
      .test_mode    (dout[0]),
      .test_edge    (dout[1]),
      .arb_en       (dout[2]),
      .twist        (dout[6:3]),
      .polarity     (dout[10:7]),
      .undecided    (dout[14:11]),
      .trim_done    (dout[15]),
      .retwist_busy (),
      .twist_changed(),
      .retwist_count()
  );

endmodule
