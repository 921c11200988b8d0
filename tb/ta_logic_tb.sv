`timescale 1ns / 1ps

module ta_logic_tb;

  localparam real PERIOD = 10.0;
  localparam real ANSWER_DELAY = 4.0;
  localparam real RESOLUTION = 0.1;
  localparam real ALPHA_NOMINAL = 3.16;
  localparam real ALPHA_SIGMA = 0.03;
  localparam real TOLERANCE = 1e-9;
  localparam int EDGES = 9;
  localparam int TRIM_CYCLES = 67;
  localparam int MODE_CYCLES = 66;
  localparam int QUIET_CYCLES = 10;
  localparam int TIMEOUT = 300;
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

  ta_chain_model #(
      .STAGES(4),
      .ALPHA(ALPHA_NOMINAL),
      .RESOLUTION(RESOLUTION),
      .ANSWER_DELAY(ANSWER_DELAY)
  ) chain (
      .dt_in(dt_in),
      .pulse_in(1'b0),
      .test_mode(test_mode),
      .test_edge(test_edge),
      .arb_en(arb_en),
      .twist(twist),
      .dt_out(dt_out),
      .a_first(a_first),
      .b_first(b_first)
  );

  always #(PERIOD / 2) clk = ~clk;

  wire [15:0] outputs = {trim_done, undecided, polarity, twist, arb_en, test_edge, test_mode};

  int passed = 0;
  int failed = 0;
  int cases = 0;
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

  // edge and test mode counters
  int edge_rises = 0;
  int mode_rises = 0;
  int stray_edges = 0;

  always @(posedge test_edge) begin
    edge_rises++;
    if (test_mode !== 1'b1) stray_edges++;
  end

  always @(posedge test_mode) mode_rises++;

  real alpha [4];
  real beta [4];

  // output-referred stage offsets at the budget sigmas
  real budget [4] = '{1.6, 5.0, 16.0, 50.0};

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

  // stage 1 first
  function automatic string sign_text(input logic [3:0] pattern);
    string text;

    text = "";
    for (int k = 0; k < 4; k++) text = {text, pattern[k] ? "+" : "-"};
    return text;
  endfunction

  task automatic load_stages;
    for (int k = 0; k < 4; k++) chain.set_stage(k + 1, alpha[k], beta[k]);
  endtask

  task automatic set_stages(input real b1, input real b2, input real b3, input real b4);
    beta = '{b1, b2, b3, b4};
    for (int k = 0; k < 4; k++) alpha[k] = ALPHA_NOMINAL;
    load_stages();
  endtask

  // bit k set gives stage k + 1 a positive offset
  task automatic set_signs(input logic [3:0] pattern, input real magnitude = 0.0);
    for (int k = 0; k < 4; k++) begin
      beta[k] = magnitude > 0.0 ? magnitude : budget[k];
      if (!pattern[k]) beta[k] = -beta[k];
      alpha[k] = ALPHA_NOMINAL;
    end
    load_stages();
  endtask

  // offsets inside the arbiter resolution
  real small_offsets [5] = '{0.05, -0.05, 0.0, 0.099, -0.099};
  int  next_small = 0;

  // expected answer, from the offsets held in the model
  logic [3:0] want_polarity, want_undecided, want_twist;

  function automatic logic [3:0] undecided_of(input real offset [], input real resolution);
    logic [3:0] silent;

    silent = '0;
    foreach (offset[k]) silent[k] = !(offset[k] >= resolution) && !(-offset[k] >= resolution);
    return silent;
  endfunction

  task automatic expect_from_model;
    real model_beta [];
    ta_model_pkg::stage_bits_t model_polarity, model_twist;

    model_beta = new[4];
    for (int k = 0; k < 4; k++) model_beta[k] = chain.beta[k+1];
    model_polarity = ta_model_pkg::polarity_of(model_beta, RESOLUTION);
    model_twist = ta_model_pkg::rule_twist(4, model_polarity);
    want_polarity = model_polarity[3:0];
    want_undecided = undecided_of(model_beta, RESOLUTION);
    want_twist = model_twist[3:0];
  endtask

  // one trim on the model, then the chain after it; trim_start is high for the
  // first hold cycles and again from cycle again_from to again_to - 1, counted
  // from the clock edge that starts the trim
  task automatic run_trim(input string label, input int hold = 1, input int again_from = -1,
                          input int again_to = -1, input bit follows_trim = 1'b0);
    logic [3:0] first_polarity, first_undecided, first_twist;
    logic [3:0] first_want_polarity, first_want_undecided, first_want_twist;
    real want_offset, want_gain, offset, gain;
    int edges_before, modes_before, strays_before;
    int done_cycle, last_request, bad_mode, bad_arb;

    cases++;
    first_polarity = polarity;
    first_undecided = undecided;
    first_twist = twist;
    first_want_polarity = want_polarity;
    first_want_undecided = want_undecided;
    first_want_twist = want_twist;
    expect_from_model();

    edges_before = edge_rises;
    modes_before = mode_rises;
    strays_before = stray_edges;
    last_request = (again_to > hold) ? again_to : hold;
    dt_in = 0.0;

    @(negedge clk) trim_start = 1'b1;
    @(posedge clk) #1;
    check(test_mode === 1'b1 && arb_en === 1'b1 && trim_done === 1'b0,
          {label, ": test_mode and arb_en not set, or trim_done not cleared, at the start"});

    done_cycle = -1;
    bad_mode = 0;
    bad_arb = 0;
    for (int cycle = 1; cycle <= TIMEOUT; cycle++) begin
      trim_start = (cycle < hold) || (cycle >= again_from && cycle < again_to);
      @(posedge clk) #1;
      if (trim_done === 1'b1 && done_cycle < 0) done_cycle = cycle;
      if (done_cycle < 0 || cycle == done_cycle) begin
        if (test_mode !== (cycle < MODE_CYCLES)) bad_mode++;
        if (arb_en !== (cycle < MODE_CYCLES)) bad_arb++;
      end
      if (done_cycle >= 0 && cycle >= done_cycle + QUIET_CYCLES && cycle >= last_request + QUIET_CYCLES)
        break;
    end
    trim_start = 1'b0;

    // procedure
    check(done_cycle == TRIM_CYCLES,
          $sformatf("%s: trim_done rose %0d cycles after the start, expected %0d", label, done_cycle, TRIM_CYCLES));
    check(mode_rises - modes_before == 1,
          $sformatf("%s: test_mode rose %0d times, expected one trim", label, mode_rises - modes_before));
    check(edge_rises - edges_before == EDGES,
          $sformatf("%s: %0d test edges, expected %0d", label, edge_rises - edges_before, EDGES));
    check(stray_edges == strays_before, {label, ": test edge outside test mode"});
    check(bad_mode == 0, $sformatf("%s: test_mode off the schedule in %0d cycles", label, bad_mode));
    check(bad_arb == 0, $sformatf("%s: arb_en off the schedule in %0d cycles", label, bad_arb));
    check(trim_done === 1'b1, {label, ": trim_done not held after the trim"});
    check(test_mode === 1'b0 && arb_en === 1'b0 && test_edge === 1'b0, {label, ": test mode held after the trim"});

    // answer
    check(polarity === want_polarity,
          $sformatf("%s: polarity %b, expected %b for beta %s", label, polarity, want_polarity, beta_text()));
    check(undecided === want_undecided,
          $sformatf("%s: undecided %b, expected %b for beta %s", label, undecided, want_undecided, beta_text()));
    check((polarity & undecided) === 4'b0000,
          $sformatf("%s: undecided stages %b read as polarity %b", label, undecided, polarity));
    check(twist === want_twist,
          $sformatf("%s: twist %b, expected %b for beta %s", label, twist, want_twist, beta_text()));

    // bits that the second trim must change
    if (follows_trim) begin
      check((polarity ^ first_polarity) === (want_polarity ^ first_want_polarity),
            $sformatf("%s: polarity %b after %b, expected %b after %b", label, polarity, first_polarity,
                      want_polarity, first_want_polarity));
      check((undecided ^ first_undecided) === (want_undecided ^ first_want_undecided),
            $sformatf("%s: undecided %b after %b, expected %b after %b", label, undecided, first_undecided,
                      want_undecided, first_want_undecided));
      check((twist ^ first_twist) === (want_twist ^ first_want_twist),
            $sformatf("%s: twist %b after %b, expected %b after %b", label, twist, first_twist,
                      want_twist, first_want_twist));
    end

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

    $display("%-50s beta %-36s polarity %b undecided %b twist %b  offset %8.2f ps untwisted, %8.2f ps trimmed",
             label, beta_text(), polarity, undecided, twist, output_referred(4'b0000, 0.0), offset);
  endtask

  // where a reset lands in the procedure
  typedef enum {
    EDGE_HIGH,
    EDGE_LOW,
    DECIDED,
    APPLIED,
    LEFT,
    IDLE_DONE
  } point_t;

  localparam int CUTS = 10;

  int         cut_cycles [CUTS] = '{2, 4, 6, 31, 35, 54, 64, 65, 66, 70};
  point_t     cut_points [CUTS] = '{EDGE_HIGH, EDGE_HIGH, EDGE_LOW, EDGE_HIGH, EDGE_LOW, EDGE_LOW, DECIDED,
                                    APPLIED, LEFT, IDLE_DONE};
  logic [3:0] cut_after [CUTS] = '{4'b0000, 4'b1111, 4'b0001, 4'b1110, 4'b0010, 4'b1101, 4'b0100, 4'b1011,
                                   4'b1000, 4'b0111};
  string      cut_names [CUTS] = '{"during the first test edge", "at the first vote", "between the first two edges",
                                   "during the fifth test edge", "between the fifth and sixth edges",
                                   "between the eighth and ninth edges", "with the polarity decided",
                                   "with the twists applied", "just before trim_done", "after trim_done"};

  // a trim on the loaded stages, cut by a reset after reset_cycle clock edges
  task automatic cut_trim(input string label, input int reset_cycle, input point_t point);
    cases++;
    expect_from_model();

    @(negedge clk) trim_start = 1'b1;
    @(posedge clk) #1;
    trim_start = 1'b0;
    repeat (reset_cycle) @(posedge clk);
    #3;

    case (point)
      EDGE_HIGH: check(test_mode === 1'b1 && test_edge === 1'b1, {label, ": test edge not high at the reset"});
      EDGE_LOW: check(test_mode === 1'b1 && test_edge === 1'b0, {label, ": not between test edges at the reset"});
      DECIDED:
        check(test_mode === 1'b1 && polarity === want_polarity && undecided === want_undecided,
              {label, ": polarity not decided at the reset"});
      APPLIED: check(test_mode === 1'b1 && twist === want_twist, {label, ": twists not applied at the reset"});
      LEFT:
        check(test_mode === 1'b0 && arb_en === 1'b0 && trim_done === 1'b0 && twist === want_twist,
              {label, ": not between leaving test mode and trim_done at the reset"});
      IDLE_DONE:
        check(test_mode === 1'b0 && trim_done === 1'b1 && twist === want_twist,
              {label, ": trim not done at the reset"});
    endcase

    // the reset acts at once, without the clock
    rst_n = 1'b0;
    #1;
    check(outputs === '0, $sformatf("%s: outputs %b in reset, expected all 0", label, outputs));
    repeat (2) @(posedge clk);
    #1;
    check(outputs === '0, $sformatf("%s: outputs %b held in reset, expected all 0", label, outputs));

    @(negedge clk) rst_n = 1'b1;
    repeat (QUIET_CYCLES) @(posedge clk);
    #1;
    check(outputs === '0, $sformatf("%s: outputs %b after the reset, expected all 0", label, outputs));
    $display("%-50s beta %-36s reset at cycle %0d", label, beta_text(), reset_cycle);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #(2.5 * PERIOD);
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // alternating signs
    set_stages(1.2, -4.0, 12.0, -40.0);
    run_trim("alternating +-+-");
    set_stages(-1.2, 4.0, -12.0, 40.0);
    run_trim("alternating -+-+");
    set_stages(-1.2, 4.0, 12.0, -40.0);
    run_trim("signs -++-");

    // all equal
    set_stages(2.0, 2.0, 2.0, 2.0);
    run_trim("all equal +2 ps");
    set_stages(-2.0, -2.0, -2.0, -2.0);
    run_trim("all equal -2 ps");

    // stages inside the arbiter resolution
    set_stages(1.5, 0.05, -8.0, 30.0);
    run_trim("stage 2 below resolution");
    set_stages(-1.5, 5.0, 12.0, -0.05);
    run_trim("stage 4 below resolution");
    set_stages(0.0, -5.0, -16.0, 50.0);
    run_trim("stage 1 at zero");
    set_stages(0.05, -0.05, 0.02, 0.0);
    run_trim("every stage below");

    // random sets, budget sigmas
    for (int trial = 0; trial < RANDOM_SETS; trial++) begin
      beta = '{gauss(1.6), gauss(5.0), gauss(16.0), gauss(50.0)};
      for (int k = 0; k < 4; k++) alpha[k] = ALPHA_NOMINAL + gauss(ALPHA_SIGMA);
      load_stages();
      run_trim($sformatf("random %0d", trial));
    end

    // every sign pattern, at the budget sigmas and at ten times the resolution
    for (int pattern = 0; pattern < 16; pattern++) begin
      set_signs(4'(pattern));
      run_trim($sformatf("signs %s budget", sign_text(4'(pattern))));
      check(polarity === 4'(pattern), $sformatf("signs %s budget: polarity %b", sign_text(4'(pattern)), polarity));
      set_signs(4'(pattern), 10.0 * RESOLUTION);
      run_trim($sformatf("signs %s at 1 ps", sign_text(4'(pattern))));
      check(polarity === 4'(pattern), $sformatf("signs %s at 1 ps: polarity %b", sign_text(4'(pattern)), polarity));
    end

    // undecided stages beside decided ones; the positive ones flip the twists
    // if they are read as 1
    for (int silent = 1; silent < 16; silent++) begin
      for (int base = 0; base < 2; base++) begin
        set_signs(base == 0 ? 4'b1111 : 4'b0101);
        for (int k = 0; k < 4; k++) begin
          if (silent[k]) begin
            beta[k] = small_offsets[next_small];
            next_small = (next_small + 1) % 5;
          end
        end
        load_stages();
        run_trim($sformatf("undecided %b, others %s", 4'(silent), base == 0 ? "positive" : "alternating"));
        check(undecided === 4'(silent) && (polarity & 4'(silent)) === 4'b0000,
              $sformatf("undecided %b: undecided %b polarity %b", 4'(silent), undecided, polarity));
      end
    end

    // either side of the resolution
    set_stages(1.6, RESOLUTION, -RESOLUTION, 50.0);
    run_trim("stages 2 and 3 at the resolution");
    set_stages(1.6, 0.0999, -0.0999, 50.0);
    run_trim("stages 2 and 3 just inside");

    // random sets with a quarter of the stages undecided
    for (int trial = 0; trial < RANDOM_SETS; trial++) begin
      for (int k = 0; k < 4; k++) begin
        beta[k] = ($unsigned($random(seed)) % 4 == 0) ? gauss(0.04) : gauss(budget[k]);
        alpha[k] = ALPHA_NOMINAL + gauss(ALPHA_SIGMA);
      end
      load_stages();
      run_trim($sformatf("random with undecided %0d", trial));
    end

    // second trim without a reset
    set_signs(4'b1111);
    run_trim("second trim, first ++++");
    set_signs(4'b0101);
    run_trim("second trim, then +-+-", 1, -1, -1, 1'b1);
    set_signs(4'b0110);
    run_trim("second trim, first -++-");
    set_signs(4'b1001);
    run_trim("second trim, then +--+", 1, -1, -1, 1'b1);
    set_stages(1.5, 0.05, -8.0, 30.0);
    run_trim("second trim, first stage 2 undecided");
    set_stages(1.5, -5.0, -8.0, 30.0);
    run_trim("second trim, then none undecided", 1, -1, -1, 1'b1);
    set_stages(-0.05, 0.0, 0.05, -0.02);
    run_trim("second trim, first all undecided");
    set_signs(4'b1110);
    run_trim("second trim, then -+++", 1, -1, -1, 1'b1);
    for (int trial = 0; trial < 8; trial++) begin
      for (int k = 0; k < 4; k++) begin
        beta[k] = ($unsigned($random(seed)) % 4 == 0) ? gauss(0.04) : gauss(budget[k]);
        alpha[k] = ALPHA_NOMINAL;
      end
      load_stages();
      run_trim($sformatf("trim %0d of a series", trial + 2), 1, -1, -1, 1'b1);
    end

    // reset in the middle of a trim and once after it, then a full trim; the
    // trim before sets every kind of output bit, the cut trim and the one after
    // give other answers
    for (int cut = 0; cut < CUTS; cut++) begin
      set_stages(1.5, 0.05, -8.0, 30.0);
      run_trim({"before a reset ", cut_names[cut]});
      set_signs(4'b1100);
      cut_trim({"reset ", cut_names[cut]}, cut_cycles[cut], cut_points[cut]);
      set_signs(cut_after[cut]);
      run_trim({"after a reset ", cut_names[cut]});
    end

    // trim_start held past trim_done: the sequencer starts on a rising request
    // seen while idle, so one trim runs
    set_signs(4'b1001);
    run_trim("start held for 67 cycles", TRIM_CYCLES);
    set_signs(4'b0111);
    run_trim("start held for 68 cycles", TRIM_CYCLES + 1);
    set_signs(4'b0010);
    run_trim("start held for 80 cycles", 80);
    set_signs(4'b1010);
    run_trim("start held for 200 cycles", 200);

    // trim_start raised during a trim is ignored, and one held from then on
    // starts nothing after trim_done until it falls and rises again
    set_signs(4'b0011);
    run_trim("start again during the first test edge", 1, 2, 3);
    set_signs(4'b1101);
    run_trim("start again at the fifth vote", 1, 32, 33);
    set_signs(4'b0100);
    run_trim("start again after the last edge", 1, 62, 63);
    set_signs(4'b1011);
    run_trim("start again as test mode ends", 1, 66, 67);
    set_signs(4'b0001);
    run_trim("start again as trim_done rises", 1, 67, 68);
    set_signs(4'b1110);
    run_trim("start again for cycles 30 to 119", 1, 30, 120);
    set_signs(4'b0110);
    run_trim("start held, then again at cycle 40", 20, 40, 41);
    set_signs(4'b1000);
    run_trim("trim after the held requests", 1, -1, -1, 1'b1);

    $display("failures = %0d", failed);
    $display("%0d cases, %0d checks passed, %0d failed", cases, passed, failed);
    $finish(0);
  end

endmodule
