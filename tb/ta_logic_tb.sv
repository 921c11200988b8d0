`timescale 1ns / 1ps

module ta_logic_tb;

  localparam real PERIOD = 10.0;
  localparam real ANSWER_DELAY = 4.0;
  localparam real RESOLUTION = 0.1;
  localparam real ALPHA_NOMINAL = 3.16;
  localparam real ALPHA_SIGMA = 0.03;
  localparam real TOLERANCE = 1e-9;
  localparam int TIMEOUT = 200;
  localparam int RANDOM_SETS = 16;
  localparam int SEED = 20240918;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_start = 1'b0;
  logic [3:0] a_first, b_first;
  logic       test_mode, test_edge, arb_en, trim_done;
  logic [3:0] twist, polarity, undecided;
  real        dt_in = 0.0;
  real        dt_out;

  ta_sequencer dut (.*);

  ta_chain_model #(
      .STAGES(4),
      .ALPHA(ALPHA_NOMINAL),
      .RESOLUTION(RESOLUTION),
      .ANSWER_DELAY(ANSWER_DELAY)
  ) chain (
      .dt_in(dt_in),
      .test_mode(test_mode),
      .test_edge(test_edge),
      .arb_en(arb_en),
      .twist(twist),
      .dt_out(dt_out),
      .a_first(a_first),
      .b_first(b_first)
  );

  always #(PERIOD / 2) clk = ~clk;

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

  real alpha [4];
  real beta [4];

  // cascade written as the sum of offsets referred to the output
  function automatic real output_referred(input logic [3:0] twist_set, input real dt);
    real total, gain;

    total = 0.0;
    for (int k = 0; k < 4; k++) begin
      gain = 1.0;
      for (int j = k + 1; j < 4; j++) gain *= (twist_set[j] ? -alpha[j] : alpha[j]);
      total += beta[k] * gain;
    end
    gain = 1.0;
    for (int j = 0; j < 4; j++) gain *= (twist_set[j] ? -alpha[j] : alpha[j]);
    return gain * dt + total;
  endfunction

  function automatic string beta_text;
    return $sformatf("%.3f %.3f %.3f %.3f ps", beta[0], beta[1], beta[2], beta[3]);
  endfunction

  task automatic set_stages(input real b1, input real b2, input real b3, input real b4);
    beta = '{b1, b2, b3, b4};
    for (int k = 0; k < 4; k++) alpha[k] = ALPHA_NOMINAL;
  endtask

  // one production trim on the model, then the chain after it
  task automatic run_set(input string label);
    logic [3:0] want_polarity, want_undecided, want_twist;
    real want_offset, want_gain, offset, gain;
    int cycles;

    for (int k = 0; k < 4; k++) chain.set_stage(k + 1, alpha[k], beta[k]);

    // rule applied to the beta signs
    for (int k = 0; k < 4; k++) begin
      want_polarity[k] = beta[k] >= RESOLUTION;
      want_undecided[k] = beta[k] < RESOLUTION && beta[k] > -RESOLUTION;
    end
    for (int k = 1; k < 4; k++) want_twist[k] = (want_polarity[k] == want_polarity[k-1]);
    want_twist[0] = want_twist[1] ^ want_twist[2] ^ want_twist[3];

    dt_in = 0.0;
    @(negedge clk) trim_start = 1'b1;
    @(negedge clk) trim_start = 1'b0;
    cycles = 0;
    while (trim_done !== 1'b1 && cycles < TIMEOUT) begin
      @(posedge clk);
      cycles++;
    end
    #1;

    check(trim_done === 1'b1, $sformatf("%s: no trim_done within %0d cycles", label, TIMEOUT));
    check(test_mode === 1'b0 && arb_en === 1'b0, {label, ": test mode held after the trim"});
    check(polarity === want_polarity,
          $sformatf("%s: polarity %b, expected %b for beta %s", label, polarity, want_polarity, beta_text()));
    check(undecided === want_undecided,
          $sformatf("%s: undecided %b, expected %b for beta %s", label, undecided, want_undecided, beta_text()));
    check(twist === want_twist,
          $sformatf("%s: twist %b, expected %b for beta %s", label, twist, want_twist, beta_text()));

    // offset and gain of the trimmed chain
    want_offset = output_referred(twist, 0.0);
    offset = dt_out;
    check(close(offset, want_offset),
          $sformatf("%s: output offset %.6f ps after the trim, cascade gives %.6f", label, offset, want_offset));
    dt_in = 1.0;
    #1;
    gain = dt_out - offset;
    want_gain = alpha[0] * alpha[1] * alpha[2] * alpha[3];
    check(close(gain, want_gain), $sformatf("%s: gain %.4f after the trim, expected +%.4f", label, gain, want_gain));
    dt_in = 0.0;

    $display("%-28s beta %-36s polarity %b undecided %b twist %b  offset %8.2f ps untwisted, %8.2f ps trimmed",
             label, beta_text(), polarity, undecided, twist, output_referred(4'b0000, 0.0), offset);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #(2.5 * PERIOD);
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // alternating signs
    set_stages(1.2, -4.0, 12.0, -40.0);
    run_set("alternating +-+-");
    set_stages(-1.2, 4.0, -12.0, 40.0);
    run_set("alternating -+-+");
    set_stages(-1.2, 4.0, 12.0, -40.0);
    run_set("signs -++-");

    // all equal
    set_stages(2.0, 2.0, 2.0, 2.0);
    run_set("all equal +2 ps");
    set_stages(-2.0, -2.0, -2.0, -2.0);
    run_set("all equal -2 ps");

    // stages inside the arbiter resolution
    set_stages(1.5, 0.05, -8.0, 30.0);
    run_set("stage 2 below resolution");
    set_stages(-1.5, 5.0, 12.0, -0.05);
    run_set("stage 4 below resolution");
    set_stages(0.0, -5.0, -16.0, 50.0);
    run_set("stage 1 at zero");
    set_stages(0.05, -0.05, 0.02, 0.0);
    run_set("every stage below");

    // random sets, budget sigmas
    for (int trial = 0; trial < RANDOM_SETS; trial++) begin
      beta = '{gauss(1.6), gauss(5.0), gauss(16.0), gauss(50.0)};
      for (int k = 0; k < 4; k++) alpha[k] = ALPHA_NOMINAL + gauss(ALPHA_SIGMA);
      run_set($sformatf("random %0d", trial));
    end

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
