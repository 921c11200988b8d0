`timescale 1ns / 1ps

module ta_model_tb;

  import ta_model_pkg::*;

  localparam real RESOLUTION = 0.1;
  localparam real ANSWER_DELAY = 4.0;
  localparam real TOLERANCE = 1e-9;
  localparam int RANDOM_SETS = 1000;
  localparam real ALPHA_NOMINAL = 3.16;
  localparam real ALPHA_SIGMA = 0.03;
  localparam int SEED = 20240917;

  int passed = 0;
  int failed = 0;
  int seed = SEED;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  function automatic bit close(input real value, input real expected);
    real scale;

    scale = (expected < 0.0 ? -expected : expected) + 1.0;
    return (value - expected) * (value - expected) <= TOLERANCE * TOLERANCE * scale * scale;
  endfunction

  function automatic real gauss(input real sigma);
    real u1, u2;

    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = $unsigned($random(seed)) / 4294967296.0;
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
  endfunction

  // independent reference, the sum of the offsets referred to the output
  function automatic real output_referred(input real alpha [], input real beta [],
                                          input stage_bits_t twist, input real dt_in);
    real total, gain;

    total = 0.0;
    foreach (beta[k]) begin
      gain = 1.0;
      for (int j = k + 1; j < beta.size(); j++) gain *= (twist[j] ? -alpha[j] : alpha[j]);
      total += beta[k] * gain;
    end
    gain = 1.0;
    foreach (alpha[j]) gain *= (twist[j] ? -alpha[j] : alpha[j]);
    return gain * dt_in + total;
  endfunction

  // models under test
  real        dt_in3 = 0.0, dt_in4 = 0.0;
  real        dt_out3, dt_out4;
  logic       test_mode = 1'b0;
  logic       test_edge = 1'b0;
  logic       arb_en = 1'b0;
  logic [2:0] twist3 = '0;
  logic [3:0] twist4 = '0;
  logic [2:0] a_first3, b_first3;
  logic [3:0] a_first4, b_first4;

  ta_chain_model #(.STAGES(3), .RESOLUTION(RESOLUTION), .ANSWER_DELAY(ANSWER_DELAY)) chain3 (
      .dt_in(dt_in3), .pulse_in(1'b0), .test_mode(1'b0), .test_edge(1'b0), .arb_en(1'b0), .twist(twist3),
      .dt_out(dt_out3), .a_first(a_first3), .b_first(b_first3));

  ta_chain_model #(.STAGES(4), .RESOLUTION(RESOLUTION), .ANSWER_DELAY(ANSWER_DELAY)) chain4 (
      .dt_in(dt_in4), .pulse_in(1'b0), .test_mode(test_mode), .test_edge(test_edge), .arb_en(arb_en),
      .twist(twist4), .dt_out(dt_out4), .a_first(a_first4), .b_first(b_first4));

  real alpha [];
  real beta [];
  real offset [];
  int  rule_pattern, best_pattern;

  task automatic load4;
    for (int k = 1; k <= 4; k++) chain4.set_stage(k, alpha[k-1], beta[k-1]);
  endtask

  task automatic three_stage_case;
    real expected [4];
    stage_bits_t twist;

    expected = '{139.0, 121.0, 61.0, 79.0};
    alpha = new[3];
    beta = new[3];
    alpha[0] = 3.0; alpha[1] = 3.0; alpha[2] = 3.0;
    beta[0] = 1.0; beta[1] = 10.0; beta[2] = 100.0;
    for (int k = 1; k <= 3; k++) chain3.set_stage(k, alpha[k-1], beta[k-1]);

    // the chain itself, pattern by pattern
    for (int pattern = 0; pattern < 4; pattern++) begin
      twist = pattern_twist(pattern);
      twist3 = twist[2:0];
      dt_in3 = 0.0;
      #1;
      check(dt_out3 == expected[pattern],
            $sformatf("three stages, twist3..1 %b: offset %.3f ps, expected %.0f",
                      twist3, dt_out3, expected[pattern]));

      // parity on twist_1 keeps the gain at +27
      dt_in3 = 1.0;
      #1;
      check(dt_out3 - expected[pattern] == 27.0,
            $sformatf("three stages, twist3..1 %b: gain %.3f, expected +27",
                      twist3, dt_out3 - expected[pattern]));
      twist3[0] = ~twist3[0];
      #1;
      check(dt_out3 - expected[pattern] == -27.0,
            $sformatf("three stages, twist3..1 %b: gain %.3f, expected -27",
                      twist3, dt_out3 - expected[pattern]));
    end
    dt_in3 = 0.0;

    // every pattern and the rule's choice
    pattern_offsets(alpha, beta, offset, rule_pattern, best_pattern);
    check(offset.size() == 4, $sformatf("three stages give %0d patterns, expected 4", offset.size()));
    for (int pattern = 0; pattern < 4 && pattern < offset.size(); pattern++)
      check(offset[pattern] == expected[pattern],
            $sformatf("pattern %0d: offset %.3f ps, expected %.0f",
                      pattern, offset[pattern], expected[pattern]));
    check(rule_pattern == 3 && offset[rule_pattern] == 79.0,
          $sformatf("the rule picks pattern %0d (%.3f ps), expected 3 (79 ps)",
                    rule_pattern, offset[rule_pattern]));
    check(best_pattern == 2 && offset[best_pattern] == 61.0,
          $sformatf("smallest is pattern %0d (%.3f ps), expected 2 (61 ps)",
                    best_pattern, offset[best_pattern]));
    $display("three stages: %.0f %.0f %.0f %.0f ps, the rule picks %.0f ps, smallest %.0f ps",
             offset[0], offset[1], offset[2], offset[3], offset[rule_pattern], offset[best_pattern]);

    // a negative first stage flips only the first polarity
    beta[0] = -1.0;
    pattern_offsets(alpha, beta, offset, rule_pattern, best_pattern);
    check(rule_pattern == 2, $sformatf("beta -1, 10, 100: the rule picks pattern %0d, expected 2",
                                       rule_pattern));
  endtask

  task automatic rule_table;
    check(rule_twist(4, 8'b1111) === 8'b1111, "rule on polarity 1111");
    check(rule_twist(4, 8'b0000) === 8'b1111, "rule on polarity 0000");
    check(rule_twist(4, 8'b1010) === 8'b0000, "rule on polarity 1010");
    check(rule_twist(4, 8'b0101) === 8'b0000, "rule on polarity 0101");
    check(rule_twist(4, 8'b0011) === 8'b1010, "rule on polarity 0011");
    check(rule_twist(4, 8'b1000) === 8'b0110, "rule on polarity 1000");
    check(rule_twist(3, 8'b0111) === 8'b0110, "rule on three polarities 111");
  endtask

  // test mode and the arbiters on four stages
  task automatic arbiter_case;
    alpha = new[4];
    beta = new[4];
    foreach (alpha[k]) alpha[k] = ALPHA_NOMINAL;
    beta[0] = 2.0; beta[1] = -3.0; beta[2] = 0.05; beta[3] = -40.0;
    load4();
    twist4 = 4'b0110;
    dt_in4 = 3.0;
    #5;

    test_mode = 1'b1;
    arb_en = 1'b1;
    #5;
    check(close(dt_out4, -40.0), $sformatf("test mode output %.3f ps, expected beta4 -40", dt_out4));
    check(close(chain4.dt_stage[2], -3.0),
          $sformatf("test mode stage 2 output %.3f ps, expected -3", chain4.dt_stage[2]));

    test_edge = 1'b1;
    #(ANSWER_DELAY - 0.1);
    check(a_first4 === 4'b0000 && b_first4 === 4'b0000,
          $sformatf("arbiters answered early: a_first %b, b_first %b", a_first4, b_first4));
    #0.2;
    check(a_first4 === 4'b0001, $sformatf("a_first %b, expected 0001", a_first4));
    check(b_first4 === 4'b1010, $sformatf("b_first %b, expected 1010", b_first4));

    // the arbiters are disabled with arb_en low
    #10 arb_en = 1'b0;
    #0.1;
    check(a_first4 === 4'b0000 && b_first4 === 4'b0000, "answers held with arb_en low");
    arb_en = 1'b1;
    #0.1;

    test_edge = 1'b0;
    #(ANSWER_DELAY - 0.1);
    check(a_first4 === 4'b0001 && b_first4 === 4'b1010, "answers cleared before the answer delay");
    #0.2;
    check(a_first4 === 4'b0000 && b_first4 === 4'b0000,
          $sformatf("answers not cleared after the falling edge: %b %b", a_first4, b_first4));

    // no answer outside test mode
    test_mode = 1'b0;
    #5 test_edge = 1'b1;
    #(ANSWER_DELAY + 1.0);
    check(a_first4 === 4'b0000 && b_first4 === 4'b0000, "answer outside test mode");
    test_edge = 1'b0;
    arb_en = 1'b0;
    #(ANSWER_DELAY + 1.0);

    // leaving test mode restores the cascade
    check(close(dt_out4, output_referred(alpha, beta, stage_bits_t'(twist4), 3.0)),
          $sformatf("output %.6f ps after test mode, expected %.6f",
                    dt_out4, output_referred(alpha, beta, stage_bits_t'(twist4), 3.0)));
    dt_in4 = 0.0;
  endtask

  // stage-by-stage model against the output-referred sum
  task automatic cascade_against_sum;
    stage_bits_t twist;
    real dt;
    int wrong;

    wrong = 0;
    alpha = new[4];
    beta = new[4];
    for (int trial = 0; trial < 200; trial++) begin
      foreach (alpha[k]) alpha[k] = 1.0 + 3.0 * ($unsigned($random(seed)) / 4294967296.0);
      foreach (beta[k]) beta[k] = gauss(20.0);
      twist = stage_bits_t'($unsigned($random(seed)) % 16);
      dt = gauss(5.0);
      load4();
      twist4 = twist[3:0];
      dt_in4 = dt;
      #1;
      if (!close(dt_out4, output_referred(alpha, beta, twist, dt))) begin
        wrong++;
        if (wrong <= 5)
          $display("trial %0d: model %.6f ps, sum %.6f ps", trial, dt_out4,
                   output_referred(alpha, beta, twist, dt));
      end
      if (!close(chain_offset(alpha, beta, twist), output_referred(alpha, beta, twist, 0.0)))
        wrong++;
    end
    check(wrong == 0, $sformatf("cascade differs from the output-referred sum in %0d of 200 sets", wrong));
    dt_in4 = 0.0;
    twist4 = '0;
  endtask

  // rule against the smallest pattern, budget sigmas
  task automatic random_run(input string listing);
    real sigma [4];
    int file;
    int misses, wrong_rule, wrong_offset;
    real before_square, after_square, best_square;
    stage_bits_t polarity, twist, rule_bits, best_bits;

    sigma = '{1.6, 5.0, 16.0, 50.0};
    file = $fopen(listing, "w");
    check(file != 0, {"cannot write ", listing});
    if (file == 0) return;
    $fdisplay(file, "sample alpha1 alpha2 alpha3 alpha4 beta1_ps beta2_ps beta3_ps beta4_ps rule_twist4to1 rule_ps best_twist4to1 best_ps");

    misses = 0; wrong_rule = 0; wrong_offset = 0;
    before_square = 0.0; after_square = 0.0; best_square = 0.0;
    alpha = new[4];
    beta = new[4];
    for (int sample = 0; sample < RANDOM_SETS; sample++) begin
      foreach (alpha[k]) alpha[k] = ALPHA_NOMINAL + gauss(ALPHA_SIGMA);
      foreach (beta[k]) beta[k] = gauss(sigma[k]);
      pattern_offsets(alpha, beta, offset, rule_pattern, best_pattern);

      polarity = '0;
      foreach (beta[k]) polarity[k] = beta[k] > 0.0;
      twist = '0;
      for (int k = 1; k < 4; k++) twist[k] = (polarity[k] == polarity[k-1]);
      twist[0] = twist[1] ^ twist[2] ^ twist[3];
      if (pattern_twist(rule_pattern) !== twist) wrong_rule++;
      if (!close(offset[rule_pattern], output_referred(alpha, beta, twist, 0.0))) wrong_offset++;

      before_square += offset[0] * offset[0];
      after_square += offset[rule_pattern] * offset[rule_pattern];
      best_square += offset[best_pattern] * offset[best_pattern];

      if (offset[rule_pattern] * offset[rule_pattern] > offset[best_pattern] * offset[best_pattern]) begin
        misses++;
        rule_bits = pattern_twist(rule_pattern);
        best_bits = pattern_twist(best_pattern);
        $fdisplay(file, "%0d %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.4f %b %.3f %b %.3f", sample,
                  alpha[0], alpha[1], alpha[2], alpha[3], beta[0], beta[1], beta[2], beta[3],
                  rule_bits[3:0], offset[rule_pattern], best_bits[3:0], offset[best_pattern]);
      end
    end
    $fclose(file);

    check(wrong_rule == 0, $sformatf("pattern function and rule differ in %0d samples", wrong_rule));
    check(wrong_offset == 0, $sformatf("rule offset differs from the sum in %0d samples", wrong_offset));
    $display("random sets: %0d, alpha %.2f sigma %.2f, beta sigma 1.6 5 16 50 ps, seed %0d",
             RANDOM_SETS, ALPHA_NOMINAL, ALPHA_SIGMA, SEED);
    $display("rms output offset: untwisted %.1f ps, rule %.1f ps, smallest %.1f ps (rule/untwisted %.3f)",
             $sqrt(before_square / RANDOM_SETS), $sqrt(after_square / RANDOM_SETS),
             $sqrt(best_square / RANDOM_SETS), $sqrt(after_square / before_square));
    $display("rule_misses = %0d of %0d, listed in %s", misses, RANDOM_SETS, listing);
  endtask

  initial begin
    string listing;

    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("misses=%s", listing)) listing = "build/model/rule_misses.txt";
    #1;

    three_stage_case();
    rule_table();
    arbiter_case();
    cascade_against_sum();
    random_run(listing);

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
