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
    parameter real RESOLUTION = 0.1,     // ps
    parameter real ANSWER_DELAY = 4.0,   // ns
    parameter real LATENCY = 0.0,        // ns, each stage
    parameter real ARBITER_NOISE = 0.0,  // ps rms, each decision
    parameter int  NOISE_SEED = 1
) (
    input  real               dt_in,
    input  logic              pulse_in,
    input  logic              test_mode,
    input  logic              test_edge,
    input  logic              arb_en,
    input  logic [STAGES-1:0] twist,
    output real               dt_out,
    output logic              inputs_low,
    output logic              pulse_out,
    output logic [STAGES-1:0] a_first,
    output logic [STAGES-1:0] b_first
);

  // index k is stage k, offsets and time differences in ps
  real alpha [1:STAGES];
  real beta [1:STAGES];
  real arbiter_offset [1:STAGES];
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

  // offset of stage k's arbiter, at the stage output
  task automatic set_arbiter(input int k, input real offset);
    arbiter_offset[k] = offset;
  endtask

  initial begin
    for (int k = 1; k <= STAGES; k++) begin
      alpha[k] = ALPHA;
      beta[k] = 0.0;
      arbiter_offset[k] = 0.0;
    end
    propagate();
  end

  always @(dt_in, twist, test_mode) propagate();

  // arbiters
  logic [STAGES-1:0] a_answer = '0;
  logic [STAGES-1:0] b_answer = '0;
  int noise_seed = NOISE_SEED;

  function automatic real arbiter_noise;
    real u1, u2;

    if (ARBITER_NOISE <= 0.0) return 0.0;
    u1 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
    u2 = $unsigned($random(noise_seed)) / 4294967296.0;
    return ARBITER_NOISE * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
  endfunction

  // the decision is taken at the test edge and shows ANSWER_DELAY later
  always @(posedge test_edge) begin
    logic [STAGES-1:0] a_reading;
    logic [STAGES-1:0] b_reading;
    real seen;

    if (test_mode) begin
      for (int k = 1; k <= STAGES; k++) begin
        seen = dt_stage[k] + arbiter_offset[k] + arbiter_noise();
        a_reading[k-1] = (seen > 0.0) && (seen >= RESOLUTION);
        b_reading[k-1] = (seen < 0.0) && (-seen >= RESOLUTION);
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

  // pulses through the input buffer and the stages
  // The input buffer's enable follows test mode only while both inputs are low, and a
  // pulse that it lets in occupies stage k from its rise plus (k - 1) latencies to its
  // fall plus k latencies. A change of a stage's twist or of test mode while the stage
  // holds a pulse or a test edge cuts that pulse and is counted.
  localparam int TRACKS = 64;

  logic enable = 1'b1;
  int   pulses_seen = 0;
  int   occupied [1:STAGES];
  int   test_edges_inside = 0;
  int   changes [1:STAGES];
  int   pulse_hits = 0;
  int   test_edge_hits = 0;
  logic [STAGES-1:0] twist_before;

  logic track_passed [TRACKS];
  logic track_cut [TRACKS];
  real  track_dt_in [TRACKS];
  real  track_dt_out [TRACKS];
  real  track_gain [TRACKS];
  int   track_seen [TRACKS][1:STAGES];

  // the last pulse to leave, announced by pulse_report at its fall plus STAGES latencies
  event pulse_report;
  int   report_number;
  logic report_blocked;
  logic report_cut;
  real  report_dt_in;
  real  report_dt_out;
  real  report_gain;

  assign inputs_low = (pulse_in !== 1'b1);

  initial begin
    pulse_out = 1'b0;
    twist_before = twist;
    for (int k = 1; k <= STAGES; k++) begin
      occupied[k] = 0;
      changes[k] = 0;
    end
  end

  always @(test_mode, inputs_low) if (inputs_low) enable = (test_mode !== 1'b1);

  task automatic control_change(input int k);
    changes[k]++;
    if (occupied[k] > 0) pulse_hits++;
    if (test_edges_inside > 0) test_edge_hits++;
  endtask

  always @(test_mode) for (int k = 1; k <= STAGES; k++) control_change(k);

  always @(twist) begin
    for (int k = 1; k <= STAGES; k++) if (twist[k-1] !== twist_before[k-1]) control_change(k);
    twist_before = twist;
  end

  // each stage has its own test edge driver, so a test edge enters every stage at once
  always @(posedge test_edge) if (test_mode === 1'b1) test_edges_inside++;

  always @(negedge test_edge) if (test_edges_inside > 0) fork release_test_edge(); join_none

  task automatic release_test_edge;
    #(LATENCY);
    test_edges_inside--;
  endtask

  task automatic rise_through(input int track);
    real dt, gain, sign;

    dt = track_dt_in[track];
    gain = 1.0;
    for (int k = 1; k <= STAGES; k++) begin
      if (k > 1) #(LATENCY);
      occupied[k]++;
      track_seen[track][k] = changes[k];
      if (test_mode !== 1'b0) track_cut[track] = 1'b1;
      sign = twist[k-1] ? -1.0 : 1.0;
      dt = sign * alpha[k] * dt + beta[k];
      gain *= sign * alpha[k];
    end
    #(LATENCY);
    track_dt_out[track] = dt;
    track_gain[track] = gain;
    pulse_out = 1'b1;
  endtask

  task automatic fall_through(input int number);
    int track;

    track = number % TRACKS;
    for (int k = 1; k <= STAGES; k++) begin
      #(LATENCY);
      if (track_passed[track]) begin
        occupied[k]--;
        if (changes[k] != track_seen[track][k]) track_cut[track] = 1'b1;
      end
    end
    if (track_passed[track]) pulse_out = 1'b0;
    report_number = number;
    report_blocked = !track_passed[track];
    report_cut = track_cut[track];
    report_dt_in = track_dt_in[track];
    report_dt_out = track_passed[track] ? track_dt_out[track] : 0.0;
    report_gain = track_passed[track] ? track_gain[track] : 0.0;
    ->pulse_report;
  endtask

  always @(posedge pulse_in) begin : pulse_rise
    int track;

    track = pulses_seen % TRACKS;
    pulses_seen++;
    track_dt_in[track] = dt_in;
    track_passed[track] = enable;
    track_cut[track] = 1'b0;
    if (enable) fork rise_through(track); join_none
  end

  always @(negedge pulse_in) if (pulses_seen > 0) fork fall_through(pulses_seen - 1); join_none

endmodule
