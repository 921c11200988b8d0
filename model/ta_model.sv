`timescale 1ns / 1ps

package ta_model_pkg;

  localparam int MAX_STAGES = 8;

  typedef logic [MAX_STAGES-1:0] stage_bits_t;

  // element k-1 of alpha and beta belongs to stage k, as bit k-1 does

  function automatic real chain_offset(input real alpha [], input real beta [], input stage_bits_t twist);
    real dt_stage;
    real sign;

    dt_stage = 0.0;
    foreach (beta[k]) begin
      sign = twist[k] ? -1.0 : 1.0;
      dt_stage = sign * alpha[k] * dt_stage + beta[k];
    end
    return dt_stage;
  endfunction

  // pattern bits hold twist_2 upwards, twist_1 keeps the sign product at +1
  function automatic stage_bits_t pattern_twist(input int pattern);
    stage_bits_t twist;

    twist = {pattern[MAX_STAGES-2:0], 1'b0};
    twist[0] = ^twist;
    return twist;
  endfunction

  function automatic stage_bits_t polarity_of(input real beta [], input real resolution);
    stage_bits_t polarity;

    polarity = '0;
    foreach (beta[k]) polarity[k] = (beta[k] > 0.0) && (beta[k] >= resolution);
    return polarity;
  endfunction

  function automatic stage_bits_t rule_twist(input int stages, input stage_bits_t polarity);
    stage_bits_t twist;

    twist = '0;
    for (int k = 1; k < stages; k++) twist[k] = ~(polarity[k-1] ^ polarity[k]);
    twist[0] = ^twist;
    return twist;
  endfunction

  // offsets of every pattern, the rule's choice from the exact beta signs and the smallest
  task automatic pattern_offsets(input real alpha [], input real beta [], output real offset [],
                                 output int rule_pattern, output int best_pattern);
    int patterns;

    patterns = 1 << (beta.size() - 1);
    offset = new[patterns];
    best_pattern = 0;
    for (int pattern = 0; pattern < patterns; pattern++) begin
      offset[pattern] = chain_offset(alpha, beta, pattern_twist(pattern));
      if (offset[pattern] * offset[pattern] < offset[best_pattern] * offset[best_pattern])
        best_pattern = pattern;
    end
    rule_pattern = int'(rule_twist(beta.size(), polarity_of(beta, 0.0)) >> 1);
  endtask

endpackage

module ta_chain_model #(
    parameter int  STAGES = 4,
    parameter real ALPHA = 3.16,
    parameter real RESOLUTION = 0.1,   // ps
    parameter real ANSWER_DELAY = 4.0  // ns
) (
    input  real               dt_in,
    input  logic              test_mode,
    input  logic              test_edge,
    input  logic              arb_en,
    input  logic [STAGES-1:0] twist,
    output real               dt_out,
    output logic [STAGES-1:0] a_first,
    output logic [STAGES-1:0] b_first
);

  // index k is stage k, offsets and time differences in ps
  real alpha [1:STAGES];
  real beta [1:STAGES];
  real dt_stage [0:STAGES];

  task automatic propagate;
    real dt_stage_in;
    real sign;

    dt_stage[0] = dt_in;
    for (int k = 1; k <= STAGES; k++) begin
      dt_stage_in = test_mode ? 0.0 : dt_stage[k-1];
      sign = twist[k-1] ? -1.0 : 1.0;
      dt_stage[k] = sign * alpha[k] * dt_stage_in + beta[k];
    end
    dt_out = dt_stage[STAGES];
  endtask

  task automatic set_stage(input int k, input real gain, input real offset);
    alpha[k] = gain;
    beta[k] = offset;
    propagate();
  endtask

  initial begin
    for (int k = 1; k <= STAGES; k++) begin
      alpha[k] = ALPHA;
      beta[k] = 0.0;
    end
    propagate();
  end

  always @(dt_in, twist, test_mode) propagate();

  // arbiters
  logic [STAGES-1:0] a_answer = '0;
  logic [STAGES-1:0] b_answer = '0;

  // the decision is taken at the test edge and shows ANSWER_DELAY later
  always @(posedge test_edge) begin
    logic [STAGES-1:0] a_reading;
    logic [STAGES-1:0] b_reading;

    if (test_mode) begin
      for (int k = 1; k <= STAGES; k++) begin
        a_reading[k-1] = (dt_stage[k] > 0.0) && (dt_stage[k] >= RESOLUTION);
        b_reading[k-1] = (dt_stage[k] < 0.0) && (-dt_stage[k] >= RESOLUTION);
      end
      a_answer <= #(ANSWER_DELAY) a_reading;
      b_answer <= #(ANSWER_DELAY) b_reading;
    end
  end

  always @(negedge test_edge) begin
    a_answer <= #(ANSWER_DELAY) '0;
    b_answer <= #(ANSWER_DELAY) '0;
  end

  assign a_first = arb_en ? a_answer : '0;
  assign b_first = arb_en ? b_answer : '0;

endmodule
