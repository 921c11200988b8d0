`timescale 1ns / 1ps

module ta_sequencer_tb;

  localparam real PERIOD = 10.0;
  localparam real ANSWER_DELAY = 4.0;
  localparam int EDGES = 9;
  localparam int TRIM_CYCLES = 67;
  localparam int TIMEOUT = 200;

  // arbiter answers
  localparam int NONE = 0;
  localparam int A_FIRST = 1;
  localparam int B_FIRST = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_start = 1'b0;
  logic [3:0] a_first = '0;
  logic [3:0] b_first = '0;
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

  always #(PERIOD / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;
  int seed = 20240611;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // arbiter model
  int  plan [4][EDGES];
  int  edge_number = 0;
  real answer_hold = 0.0;

  always @(posedge test_edge) begin : answer
    int n;
    n = edge_number;
    edge_number++;
    #(ANSWER_DELAY);
    for (int k = 0; k < 4; k++) begin
      if (n < EDGES && arb_en) begin
        a_first[k] = (plan[k][n] == A_FIRST);
        b_first[k] = (plan[k][n] == B_FIRST);
      end
    end
    if (answer_hold > 0.0) begin
      #(answer_hold);
      a_first = '0;
      b_first = '0;
    end
  end

  always @(negedge test_edge) begin
    #(ANSWER_DELAY);
    a_first = '0;
    b_first = '0;
  end

  // registered outputs move only with the clock or the reset
  realtime last_clock_edge = -1.0;
  int      glitches = 0;

  always @(posedge clk) last_clock_edge = $realtime;

  always @(test_mode, test_edge, arb_en, twist, polarity, undecided, trim_done) begin
    if (rst_n && $realtime != last_clock_edge && $realtime > 0) begin
      glitches++;
      $display("FAIL at %t: output moved between clock edges", $realtime);
    end
  end

  // pattern helpers
  task automatic plan_signs(input int s1, input int s2, input int s3, input int s4);
    int signs [4];
    signs = '{s1, s2, s3, s4};
    for (int k = 0; k < 4; k++)
      for (int n = 0; n < EDGES; n++)
        plan[k][n] = (signs[k] > 0) ? A_FIRST : (signs[k] < 0) ? B_FIRST : NONE;
  endtask

  task automatic plan_random(input int none_percent);
    int roll;
    for (int k = 0; k < 4; k++) begin
      for (int n = 0; n < EDGES; n++) begin
        roll = $unsigned($random(seed)) % 100;
        plan[k][n] = (roll < none_percent) ? NONE :
                     (roll < none_percent + (100 - none_percent) / 2) ? A_FIRST : B_FIRST;
      end
    end
  endtask

  // votes for a with the remaining edges for b, one stage per argument
  task automatic plan_counts(input int v1, input int v2, input int v3, input int v4);
    int counts [4];
    counts = '{v1, v2, v3, v4};
    for (int k = 0; k < 4; k++)
      for (int n = 0; n < EDGES; n++)
        plan[k][(n + 2 * k) % EDGES] = (n < counts[k]) ? A_FIRST : B_FIRST;
  endtask

  // reference model
  logic [3:0] want_polarity, want_undecided, want_twist;

  task automatic expect_from_plan;
    int votes;
    for (int k = 0; k < 4; k++) begin
      votes = 0;
      want_undecided[k] = 1'b0;
      for (int n = 0; n < EDGES; n++) begin
        if (plan[k][n] == A_FIRST) votes++;
        if (plan[k][n] == NONE) want_undecided[k] = 1'b1;
      end
      want_polarity[k] = (votes > EDGES / 2);
    end
    for (int k = 1; k < 4; k++) want_twist[k] = (want_polarity[k-1] == want_polarity[k]);
    want_twist[0] = want_twist[1] ^ want_twist[2] ^ want_twist[3];
  endtask

  // one trim with the schedule checked cycle by cycle
  task automatic run_trim(input string label, input int hold_cycles, input int again_at = -1);
    logic trace_edge [TIMEOUT + 1];
    logic trace_mode [TIMEOUT + 1];
    logic trace_arb [TIMEOUT + 1];
    int   done_cycle, last_cycle, extra;
    int   rises, high_run, low_run, bad_high, bad_low, bad_mode, bad_arb, bad_edge;
    int   first_rise, last_fall;
    logic [3:0] rule_twist;

    expect_from_plan();
    edge_number = 0;

    @(negedge clk) trim_start = 1'b1;
    @(posedge clk) #1;
    trace_edge[0] = test_edge;
    trace_mode[0] = test_mode;
    trace_arb[0]  = arb_en;
    check(trim_done == 1'b0, {label, ": trim_done cleared when the trim starts"});

    done_cycle = -1;
    for (int cycle = 1; cycle <= TIMEOUT; cycle++) begin
      if (cycle >= hold_cycles) trim_start = 1'b0;
      if (cycle == again_at) trim_start = 1'b1;
      @(posedge clk) #1;
      trace_edge[cycle] = test_edge;
      trace_mode[cycle] = test_mode;
      trace_arb[cycle]  = arb_en;
      if (trim_done && done_cycle < 0) done_cycle = cycle;
      last_cycle = cycle;
      if (done_cycle >= 0 && cycle >= done_cycle + 2 && cycle > hold_cycles) break;
    end
    trim_start = 1'b0;

    check(done_cycle == TRIM_CYCLES,
          $sformatf("%s: trim_done rose %0d cycles after trim_start, expected %0d",
                    label, done_cycle, TRIM_CYCLES));
    if (done_cycle < 0) done_cycle = TIMEOUT;

    // test edge shape
    rises = 0; high_run = 0; low_run = 0; bad_high = 0; bad_low = 0;
    bad_edge = 0; first_rise = -1; last_fall = -1;
    for (int cycle = 0; cycle <= done_cycle; cycle++) begin
      if (trace_edge[cycle] === 1'b1) begin
        if (high_run == 0) begin
          rises++;
          if (first_rise < 0) first_rise = cycle;
          if (rises > 1 && low_run != 3) bad_low++;
        end
        high_run++;
        low_run = 0;
        if (trace_mode[cycle] !== 1'b1) bad_edge++;
      end else begin
        if (high_run > 0) begin
          if (high_run != 4) bad_high++;
          last_fall = cycle;
        end
        high_run = 0;
        low_run++;
      end
    end
    check(rises == EDGES, $sformatf("%s: %0d test edges, expected %0d", label, rises, EDGES));
    check(bad_high == 0, $sformatf("%s: %0d test edges not high for 4 cycles", label, bad_high));
    check(bad_low == 0, $sformatf("%s: %0d gaps not low for 3 cycles", label, bad_low));
    check(first_rise == 1, $sformatf("%s: first test edge at cycle %0d, expected 1", label, first_rise));
    check(last_fall == 61, $sformatf("%s: last test edge fell at cycle %0d, expected 61", label, last_fall));
    check(bad_edge == 0, {label, ": test_edge high outside test mode"});

    // test mode and arbiter enable
    bad_mode = 0; bad_arb = 0;
    for (int cycle = 0; cycle <= done_cycle; cycle++) begin
      if (trace_mode[cycle] !== (cycle < TRIM_CYCLES - 1)) bad_mode++;
      if (trace_arb[cycle] !== (cycle < TRIM_CYCLES - 1)) bad_arb++;
    end
    extra = 0;
    for (int cycle = done_cycle + 1; cycle <= last_cycle; cycle++)
      if (trace_edge[cycle] !== 1'b0 || trace_mode[cycle] !== 1'b0) extra++;
    check(extra == 0, $sformatf("%s: %0d busy cycles after trim_done", label, extra));
    check(bad_mode == 0, $sformatf("%s: test_mode wrong in %0d cycles", label, bad_mode));
    check(bad_arb == 0, $sformatf("%s: arb_en wrong in %0d cycles", label, bad_arb));

    // results
    check(polarity === want_polarity,
          $sformatf("%s: polarity %b, expected %b", label, polarity, want_polarity));
    check(undecided === want_undecided,
          $sformatf("%s: undecided %b, expected %b", label, undecided, want_undecided));
    check(twist === want_twist,
          $sformatf("%s: twist %b, expected %b", label, twist, want_twist));
    for (int k = 1; k < 4; k++) rule_twist[k] = ~(polarity[k-1] ^ polarity[k]);
    rule_twist[0] = rule_twist[1] ^ rule_twist[2] ^ rule_twist[3];
    check(twist === rule_twist,
          $sformatf("%s: twist %b breaks the rule for polarity %b", label, twist, polarity));
    check(trim_done === 1'b1 && test_mode === 1'b0 && arb_en === 1'b0 && test_edge === 1'b0,
          {label, ": trim_done held with test mode left"});

    // quiet after the trim
    repeat (20) @(posedge clk);
    #1;
    check(trim_done === 1'b1 && test_mode === 1'b0 && test_edge === 1'b0,
          {label, ": sequencer stays idle after the trim"});
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #(2.5 * PERIOD);
    check({test_mode, test_edge, arb_en, twist, polarity, undecided, trim_done} === '0,
          "every output low in reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check({test_mode, test_edge, arb_en, twist, polarity, undecided, trim_done} === '0,
          "every output low after reset");

    plan_signs(1, -1, 1, -1);
    run_trim("+-+-", 1);
    plan_signs(-1, 1, -1, 1);
    run_trim("-+-+", 1);
    plan_signs(1, 1, 1, 1);
    run_trim("++++", 1);
    plan_signs(-1, -1, -1, -1);
    run_trim("----", 1);
    plan_signs(1, 1, 0, -1);
    run_trim("++0- stage 3 silent", 1);
    plan_signs(0, 0, 0, 0);
    run_trim("0000 all silent", 1);
    plan_counts(5, 4, 9, 0);
    run_trim("votes 5 4 9 0", 1);
    plan_counts(4, 5, 0, 9);
    run_trim("votes 4 5 0 9", 1);

    // a request held high starts one trim only, one during a trim is ignored
    plan_signs(1, -1, -1, 1);
    run_trim("+--+ start held", 150);
    plan_signs(-1, -1, 1, 1);
    run_trim("--++ start again at cycle 30", 1, 30);

    // a silent edge votes 0 and marks its stage undecided
    plan_counts(5, 5, 6, 4);
    plan[0][0] = NONE;
    plan[1][8] = NONE;
    run_trim("one silent edge", 1);

    for (int trial = 0; trial < 8; trial++) begin
      plan_random(trial < 4 ? 0 : 8);
      run_trim($sformatf("random %0d", trial), 1);
    end

    // an answer withdrawn after one clock period reaches a vote at the
    // third edge only, so a late vote fails here as well as an early one
    answer_hold = PERIOD;
    plan_signs(1, -1, 1, 1);
    run_trim("+-++ short answer", 1);
    plan_random(0);
    run_trim("random short answer", 1);
    answer_hold = 0.0;

    // reset in the middle of a trim
    plan_signs(1, 1, 1, 1);
    edge_number = 0;
    @(negedge clk) trim_start = 1'b1;
    @(negedge clk) trim_start = 1'b0;
    repeat (20) @(posedge clk);
    #3 rst_n = 1'b0;
    #1;
    check({test_mode, test_edge, arb_en, twist, polarity, undecided, trim_done} === '0,
          "reset clears every output at once");
    @(negedge clk) rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check(test_mode === 1'b0 && trim_done === 1'b0, "idle after the reset");
    plan_signs(-1, 1, 1, -1);
    run_trim("-++- after reset", 1);

    check(glitches == 0, $sformatf("%0d output changes between clock edges", glitches));

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
