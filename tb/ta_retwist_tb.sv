`timescale 1ns / 1ps

module ta_retwist_tb;

  localparam real PERIOD = 10.0;
  localparam real ANSWER_DELAY = 4.0;
  localparam real RESOLUTION = 0.1;      // ps
  localparam real ALPHA_NOMINAL = 3.16;
  localparam real ALPHA_SIGMA = 0.03;
  localparam real LATENCY = 3.75;        // ns a stage, 15 ns through the chain
  localparam real NOISE = 0.3;           // ps rms, each arbiter decision
  localparam real DRIFT_STEP = 100.0;    // ns between offset updates on a ramp
  localparam real TOLERANCE = 1e-6;
  localparam int  EDGES = 9;
  localparam int  MAJORITY = 5;
  localparam int  DRAIN_CYCLES = 4;
  localparam int  BUSY_LIMIT = 200;      // cycles, a re-twist followed by a trim
  localparam int  MAX_PULSES = 32768;
  localparam int  SEED = 20250311;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        trim_start = 1'b0;
  logic [3:0]  a_first, b_first;
  logic        retwist_en = 1'b0;
  logic        retwist_hold = 1'b0;
  logic [15:0] interval = 16'd1;
  logic [7:0]  quiet = 8'd8;
  logic        inputs_low;
  logic        changed_clear = 1'b0;
  logic        test_mode, test_edge, arb_en, trim_done;
  logic [3:0]  twist, polarity, undecided;
  logic        retwist_busy, twist_changed;
  logic [7:0]  retwist_count;

  real  dt_in = 0.0;
  real  dt_out;
  logic pulse_in = 1'b0;
  logic pulse_out;

  ta_sequencer dut (.*);

  ta_chain_model #(
      .STAGES(4),
      .ALPHA(ALPHA_NOMINAL),
      .RESOLUTION(RESOLUTION),
      .ANSWER_DELAY(ANSWER_DELAY),
      .LATENCY(LATENCY),
      .ARBITER_NOISE(NOISE),
      .NOISE_SEED(SEED + 1)
  ) chain (
      .dt_in(dt_in),
      .pulse_in(pulse_in),
      .test_mode(test_mode),
      .test_edge(test_edge),
      .arb_en(arb_en),
      .twist(twist),
      .dt_out(dt_out),
      .inputs_low(inputs_low),
      .pulse_out(pulse_out),
      .a_first(a_first),
      .b_first(b_first)
  );

  always #(PERIOD / 2) clk = ~clk;

  // checks
  int checks = 0;
  int failures = 0;
  int shown = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (shown < 200) $display("FAIL at %t: %s", $realtime, what);
      shown++;
    end
  endtask

  // random numbers, one stream for each purpose
  int seed_source = SEED;
  int seed_drift = SEED + 2;
  int seed_case = SEED + 3;

  function automatic real uniform_source;
    return $unsigned($random(seed_source)) / 4294967296.0;
  endfunction

  function automatic real uniform_drift;
    return $unsigned($random(seed_drift)) / 4294967296.0;
  endfunction

  function automatic real uniform_case;
    return $unsigned($random(seed_case)) / 4294967296.0;
  endfunction

  function automatic logic [3:0] rule_of(input logic [3:0] signs);
    logic [3:0] result;

    result[3:1] = ~(signs[2:0] ^ signs[3:1]);
    result[0] = ^result[3:1];
    return result;
  endfunction

  function automatic string bits(input logic [3:0] value);
    return $sformatf("%b", value);
  endfunction

  // stages and their drift
  real alpha [4];
  real beta [4];
  real budget [4] = '{1.6, 5.0, 16.0, 50.0};
  real arbiter_offset [4] = '{0.2, -0.3, 0.5, -0.4};
  int  drift_updates = 0;
  int  sign_changes = 0;

  task automatic set_beta(input int k, input real value);
    if ((value > 0.0) != (beta[k] > 0.0)) sign_changes++;
    beta[k] = value;
    drift_updates++;
    chain.set_stage(k + 1, alpha[k], value);
  endtask

  // ramps and steps between random targets, each sign change a crossing of zero
  task automatic drift(input int k);
    real from, target, span;
    int  steps;

    forever begin
      span = 20000.0 + 40000.0 * uniform_drift();
      target = budget[k] * (0.2 + 1.3 * uniform_drift());
      if ((beta[k] > 0.0) == (uniform_drift() < 0.6)) target = -target;
      if (uniform_drift() < 0.35) begin
        set_beta(k, target);
        #(span);
      end else begin
        from = beta[k];
        steps = int'(span / DRIFT_STEP);
        for (int step = 1; step <= steps; step++) begin
          #(DRIFT_STEP);
          set_beta(k, from + (target - from) * step / steps);
        end
      end
    end
  endtask

  function automatic real chain_gain(input logic [3:0] twist_set);
    real gain;

    gain = 1.0;
    for (int k = 0; k < 4; k++) gain *= (twist_set[k] ? -alpha[k] : alpha[k]);
    return gain;
  endfunction

  function automatic real chain_output(input logic [3:0] twist_set, input real dt);
    real value;

    value = dt;
    for (int k = 0; k < 4; k++) value = (twist_set[k] ? -alpha[k] : alpha[k]) * value + beta[k];
    return value;
  endfunction

  // a stage's sign as the arbiter must read it, or 0 inside its offset, noise and resolution
  function automatic int true_sign(input int k);
    real margin;

    margin = RESOLUTION + (arbiter_offset[k] < 0.0 ? -arbiter_offset[k] : arbiter_offset[k]) + 5.0 * NOISE;
    if (beta[k] > margin) return 1;
    if (beta[k] < -margin) return -1;
    return 0;
  endfunction

  // pulse sources
  typedef enum {
    SOURCE_OFF,
    SOURCE_RANDOM,
    SOURCE_BURSTS,
    SOURCE_LOCKED_HIGH,
    SOURCE_LOCKED_LOW,
    SOURCE_ANY
  } source_t;

  source_t source = SOURCE_OFF;
  real     mean_gap = 40.0;  // cycles
  logic    busy_seen = 1'b0;
  int      launched = 0;

  always @(posedge clk) busy_seen <= retwist_busy;

  // per pulse, by launch number
  logic pulse_obeys [MAX_PULSES];
  logic pulse_busy [MAX_PULSES];
  real  pulse_expect [MAX_PULSES];
  real  pulse_offset_in [MAX_PULSES];
  int   pulse_drift [MAX_PULSES];

  task automatic launch(input real width, input logic obeys);
    int n;

    if (launched >= MAX_PULSES) begin
      #(width);
      return;
    end
    n = launched;
    launched++;
    dt_in = 10.0 * (uniform_source() - 0.5);
    pulse_obeys[n] = obeys;
    pulse_busy[n] = retwist_busy;
    pulse_expect[n] = chain_output(twist, dt_in);
    pulse_offset_in[n] = chain_output(twist, 0.0) / chain_gain(twist);
    if (pulse_offset_in[n] < 0.0) pulse_offset_in[n] = -pulse_offset_in[n];
    pulse_drift[n] = drift_updates;
    pulse_in = 1'b1;
    #(width);
    pulse_in = 1'b0;
  endtask

  // a source that obeys busy starts no pulse after a clock edge at which it saw busy high
  task automatic random_pulse(input logic obeys);
    int gap;

    gap = 1 + int'(-mean_gap * $ln(1.0 - uniform_source()));
    repeat (gap) @(posedge clk);
    if (obeys) while (busy_seen && source == SOURCE_RANDOM) @(posedge clk);
    #(0.5 + 9.0 * uniform_source());
    if (source == SOURCE_RANDOM || source == SOURCE_ANY) launch(uniform_source() < 0.5 ? 5.0 : 12.5, obeys);
    #(2.0);
  endtask

  task automatic burst;
    real period, width;
    int  count, gap;

    period = (uniform_source() < 0.5) ? 10.0 : 25.0;
    width = period / 2.0;
    count = 5 + int'(300.0 * uniform_source());
    gap = 20 + int'(400.0 * uniform_source());
    repeat (gap) @(posedge clk);
    #(0.5 + 9.0 * uniform_source());
    for (int n = 0; n < count && source == SOURCE_BURSTS; n++) begin
      if (!busy_seen) launch(width, 1'b1);
      else #(width);
      #(period - width);
    end
  endtask

  // 100 MHz locked to the clock, high across every clock edge or low at every one
  logic train_obeys = 1'b1;

  task automatic locked_train(input real phase);
    @(posedge clk);
    #(phase);
    while (source == SOURCE_LOCKED_HIGH || source == SOURCE_LOCKED_LOW) begin
      launch(5.0, train_obeys);
      #(5.0);
    end
  endtask

  initial begin : sources
    forever begin
      case (source)
        SOURCE_RANDOM: random_pulse(1'b1);
        SOURCE_ANY: random_pulse(1'b0);
        SOURCE_BURSTS: burst();
        SOURCE_LOCKED_HIGH: locked_train(PERIOD - 2.0);
        SOURCE_LOCKED_LOW: locked_train(2.5);
        default: @(posedge clk);
      endcase
    end
  end

  // every pulse, as it leaves the chain
  int passed = 0;
  int lost_announced = 0;
  int sign_checked = 0;

  always @(chain.pulse_report) begin : pulse_outcome
    int  n;
    real tolerance;

    n = chain.report_number;
    if (n < MAX_PULSES) begin
      if (pulse_obeys[n] || !pulse_busy[n]) begin
        check(!chain.report_blocked,
              $sformatf("pulse %0d blocked, started with busy %b by a source that %s busy", n, pulse_busy[n],
                        pulse_obeys[n] ? "obeys" : "ignores"));
        check(!chain.report_cut,
              $sformatf("pulse %0d cut by a twist or test mode change in flight, started with busy %b", n,
                        pulse_busy[n]));
      end else if (chain.report_blocked || chain.report_cut) begin
        lost_announced++;
      end

      if (!chain.report_blocked && !chain.report_cut) begin
        passed++;
        check(chain.report_gain > 0.0,
              $sformatf("pulse %0d through a chain of gain %.3f", n, chain.report_gain));
        // an offset that moved while the pulse was in the stages leaves no exact expectation
        if (pulse_drift[n] == drift_updates) begin
          tolerance = TOLERANCE * ((pulse_expect[n] < 0.0 ? -pulse_expect[n] : pulse_expect[n]) + 1.0);
          check((chain.report_dt_out - pulse_expect[n]) * (chain.report_dt_out - pulse_expect[n]) <=
                    tolerance * tolerance,
                $sformatf("pulse %0d: output %.4f ps, cascade gives %.4f", n, chain.report_dt_out, pulse_expect[n]));
          if (chain.report_dt_in > pulse_offset_in[n] + 0.05 || chain.report_dt_in < -pulse_offset_in[n] - 0.05) begin
            sign_checked++;
            check((chain.report_dt_out > 0.0) == (chain.report_dt_in > 0.0),
                  $sformatf("pulse %0d: %.3f ps in, %.3f ps out, input offset %.3f ps", n, chain.report_dt_in,
                            chain.report_dt_out, pulse_offset_in[n]));
          end
        end
      end
    end
  end

  // expected state, from the arbiter reads of every test-mode visit
  logic [3:0] ref_trim_polarity = '0;
  logic [3:0] ref_trim_undecided = '0;
  logic [3:0] ref_trim_twist = '0;
  logic [3:0] ref_held = '0;
  logic [3:0] ref_last = '0;
  logic [3:0] ref_last_undecided = '0;
  logic [3:0] ref_twist = '0;
  int         ref_count = 0;
  logic       ref_changed = 1'b0;
  int         trim_sign [4] = '{0, 0, 0, 0};
  int         last_sign [4] = '{0, 0, 0, 0};

  int retwists = 0;
  int retwists_aborted = 0;
  int retwists_changed = 0;
  int restores = 0;
  int restores_aborted = 0;
  int trims = 0;
  int truth_checked = 0;
  int epoch = 0;

  // busy time of each kind of visit, in cycles
  localparam int KINDS = 6;

  string kind_names [KINDS] = '{"entry ended before test mode", "re-twist", "re-twist aborted",
                                "return to the production twists", "return aborted", "trim"};
  int    episode_kind = 0;
  int    kind_count [KINDS] = '{0, 0, 0, 0, 0, 0};
  int    kind_shortest [KINDS];
  int    kind_longest [KINDS] = '{0, 0, 0, 0, 0, 0};

  // one test-mode visit, copied when test mode ends and judged a cycle later, so that a
  // trim that follows at once can open the next visit
  logic       visit_trim, visit_votes;
  logic [3:0] visit_twist;
  int         visit_count;
  int         visit_epoch;
  int         visit_edges;
  int         visit_a [4];
  logic [3:0] visit_tie;
  int         visit_sign [4];
  int         visit_hits;

  logic       closed_trim, closed_votes;
  logic [3:0] closed_twist;
  int         closed_count;
  int         closed_epoch;
  int         closed_edges;
  logic [3:0] closed_polarity;
  logic [3:0] closed_tie;
  int         closed_sign [4];
  int         closed_hits;

  int busy_run = 0;

  always @(posedge test_mode) begin
    #1;
    visit_trim = (trim_done === 1'b0);
    visit_votes = (arb_en === 1'b1);
    visit_twist = twist;
    visit_count = retwist_count;
    visit_epoch = epoch;
    visit_edges = 0;
    visit_tie = '0;
    visit_hits = chain.test_edge_hits;
    for (int k = 0; k < 4; k++) begin
      visit_a[k] = 0;
      visit_sign[k] = 2;
    end
    if (visit_trim) check(retwist_busy === 1'b1, "busy low in a production trim");
    else check(busy_run >= DRAIN_CYCLES,
               $sformatf("test mode %0d cycles after busy rose, expected %0d", busy_run, DRAIN_CYCLES));
  end

  always @(posedge test_edge) begin
    for (int k = 0; k < 4; k++) begin
      if (visit_sign[k] == 2) visit_sign[k] = true_sign(k);
      else if (visit_sign[k] != true_sign(k)) visit_sign[k] = 0;
    end
    #(ANSWER_DELAY + 1.0);
    visit_edges++;
    for (int k = 0; k < 4; k++) begin
      if (a_first[k] === 1'b1) visit_a[k]++;
      if (a_first[k] !== 1'b1 && b_first[k] !== 1'b1) visit_tie[k] = 1'b1;
    end
  end

  always @(negedge test_mode) begin
    closed_trim = visit_trim;
    closed_votes = visit_votes;
    closed_twist = visit_twist;
    closed_count = visit_count;
    closed_epoch = visit_epoch;
    closed_edges = visit_edges;
    closed_tie = visit_tie;
    closed_hits = visit_hits;
    for (int k = 0; k < 4; k++) begin
      closed_polarity[k] = (visit_a[k] >= MAJORITY);
      closed_sign[k] = visit_sign[k];
    end
    #(PERIOD + 1.0);
    if (rst_n === 1'b1 && closed_epoch == epoch) end_visit();
  end

  task automatic end_visit;
    logic [3:0] votes, agree, held, known, want;

    votes = closed_polarity;
    check(chain.test_edge_hits == closed_hits,
          $sformatf("%0d twist or test mode changes while a test edge was in the stages",
                    chain.test_edge_hits - closed_hits));

    if (closed_trim) begin
      trims++;
      episode_kind = 5;
      check(trim_done === 1'b1, "production trim left test mode without trim_done");
      check(closed_edges == EDGES, $sformatf("production trim with %0d test edges", closed_edges));
      ref_trim_polarity = votes;
      ref_trim_undecided = closed_tie;
      ref_trim_twist = rule_of(votes);
      ref_held = votes;
      ref_last = votes;
      ref_last_undecided = closed_tie;
      ref_twist = ref_trim_twist;
      for (int k = 0; k < 4; k++) begin
        trim_sign[k] = closed_sign[k];
        last_sign[k] = closed_sign[k];
      end
      check(polarity === votes && undecided === closed_tie,
            $sformatf("production trim: polarity %b undecided %b, reads give %b %b", polarity, undecided, votes,
                      closed_tie));
      check(twist === ref_twist, $sformatf("production trim: twist %b, rule gives %b", twist, ref_twist));
      $display("%t trim      beta %8.3f %8.3f %8.3f %8.3f  polarity %b undecided %b twist %b", $realtime,
               beta[0], beta[1], beta[2], beta[3], votes, closed_tie, twist);

    end else if (closed_votes) begin
      if (retwist_count == 8'(closed_count + 1)) begin
        retwists++;
        episode_kind = 1;
        check(closed_edges == EDGES, $sformatf("re-twist with %0d test edges", closed_edges));

        // the sequencer's own rule on the reads
        agree = ~(votes ^ ref_last) & ~closed_tie & ~ref_last_undecided;
        held = (agree & votes) | (~agree & ref_held);
        check(twist === rule_of(held),
              $sformatf("re-twist: twist %b, reads %b (ties %b) after %b (ties %b) hold %b and give %b", twist, votes,
                        closed_tie, ref_last, ref_last_undecided, held, rule_of(held)));
        ref_held = held;
        ref_last = votes;
        ref_last_undecided = closed_tie;
        ref_twist = rule_of(held);
        ref_count++;
        if (ref_twist != closed_twist) begin
          ref_changed = 1'b1;
          retwists_changed++;
        end
        check(retwist_count == 8'(ref_count), $sformatf("retwist_count %0d, expected %0d", retwist_count, ref_count));

        // against the offsets themselves, where both votes read a stage beyond doubt
        known = '0;
        want = '0;
        for (int k = 0; k < 4; k++) begin
          if (closed_sign[k] != 0 && closed_sign[k] == last_sign[k]) begin
            known[k] = 1'b1;
            want[k] = (closed_sign[k] > 0);
          end
          last_sign[k] = closed_sign[k];
        end
        for (int k = 1; k < 4; k++) begin
          if (known[k-1] && known[k]) begin
            truth_checked++;
            check(twist[k] === ~(want[k-1] ^ want[k]),
                  $sformatf("re-twist: twist %0d is %b, stages %0d and %0d read %0d and %0d twice", k + 1, twist[k], k,
                            k + 1, want[k-1] ? 1 : -1, want[k] ? 1 : -1));
          end
        end
        $display("%t re-twist beta %8.3f %8.3f %8.3f %8.3f  reads %b ties %b held %b twist %b %s", $realtime,
                 beta[0], beta[1], beta[2], beta[3], votes, closed_tie, held, twist,
                 (twist !== closed_twist) ? "changed" : "kept");
      end else begin
        retwists_aborted++;
        episode_kind = 2;
        check(twist === closed_twist, $sformatf("aborted re-twist moved the twists from %b to %b", closed_twist, twist));
        check(retwist_count == 8'(closed_count), "aborted re-twist counted");
      end

    end else begin
      if (twist === ref_trim_twist) begin
        restores++;
        episode_kind = 3;
        if (closed_twist != ref_trim_twist) ref_changed = 1'b1;
        ref_held = ref_trim_polarity;
        ref_last = ref_trim_polarity;
        ref_last_undecided = ref_trim_undecided;
        ref_twist = ref_trim_twist;
        for (int k = 0; k < 4; k++) last_sign[k] = trim_sign[k];
      end else begin
        restores_aborted++;
        episode_kind = 4;
        check(twist === closed_twist,
              $sformatf("aborted return moved the twists from %b to %b", closed_twist, twist));
      end
    end

    check(twist_changed === ref_changed, $sformatf("twist_changed %b, expected %b", twist_changed, ref_changed));
  endtask

  // cycle by cycle: busy low means no test mode and an open input enable, busy rises only
  // with test mode or with hold low, twists move only in test mode and keep the gain positive
  int cycles_watched = 0;
  int busy_open_misses = 0;
  int busy_hold_misses = 0;
  int busy_long_misses = 0;
  int twist_moves = 0;
  int twist_misses = 0;
  logic busy_before = 1'b0;

  always @(posedge clk) begin : watch
    logic hold_now;

    hold_now = retwist_hold;
    #1;
    if (rst_n === 1'b1) begin
      cycles_watched++;
      if (retwist_busy !== 1'b1 && (test_mode !== 1'b0 || chain.enable !== 1'b1)) begin
        busy_open_misses++;
        if (busy_open_misses <= 10) $display("FAIL at %t: busy low with test mode %b, input enable %b", $realtime,
                                             test_mode, chain.enable);
      end
      if (retwist_busy === 1'b1 && !busy_before && test_mode !== 1'b1 && hold_now) begin
        busy_hold_misses++;
        if (busy_hold_misses <= 10) $display("FAIL at %t: busy rose with hold high", $realtime);
      end
      if (busy_before && retwist_busy === 1'b0) begin
        if (kind_count[episode_kind] == 0 || busy_run < kind_shortest[episode_kind])
          kind_shortest[episode_kind] = busy_run;
        if (busy_run > kind_longest[episode_kind]) kind_longest[episode_kind] = busy_run;
        kind_count[episode_kind]++;
      end
      if (retwist_busy === 1'b1 && !busy_before) episode_kind = 0;
      busy_run = (retwist_busy === 1'b1) ? busy_run + 1 : 0;
      if (busy_run == BUSY_LIMIT) begin
        busy_long_misses++;
        $display("FAIL at %t: busy high for %0d cycles", $realtime, BUSY_LIMIT);
      end
    end
    busy_before = retwist_busy;
  end

  always @(twist) begin
    if (rst_n === 1'b1) begin
      twist_moves++;
      if (test_mode !== 1'b1 || ^twist !== 1'b0) begin
        twist_misses++;
        if (twist_misses <= 10) $display("FAIL at %t: twist %b with test mode %b", $realtime, twist, test_mode);
      end
    end
  end

  // waits, bounded by clock cycles
  task automatic wait_retwists(input int count, input int limit, input string label);
    int target, cycles;

    target = retwists + count;
    cycles = 0;
    while (retwists < target && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
    check(retwists >= target, $sformatf("%s: %0d of %0d re-twists in %0d cycles", label, count - (target - retwists),
                                        count, limit));
  endtask

  task automatic wait_idle(input int limit, input string label);
    int cycles;

    cycles = 0;
    while ((retwist_busy !== 1'b0 || test_mode !== 1'b0) && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
    check(retwist_busy === 1'b0 && test_mode === 1'b0, {label, ": busy did not fall"});
  endtask

  // a re-twist's busy rise, not a production trim's
  task automatic wait_entry(input int limit, output bit seen);
    logic busy_was;

    seen = 1'b0;
    busy_was = retwist_busy;
    for (int cycles = 0; cycles < limit; cycles++) begin
      @(posedge clk);
      #1;
      if (retwist_busy === 1'b1 && busy_was !== 1'b1 && test_mode !== 1'b1) begin
        seen = 1'b1;
        return;
      end
      busy_was = retwist_busy;
    end
  endtask

  // the production twists back, or the limit
  task automatic wait_production(input int limit, input string label);
    for (int cycles = 0; cycles < limit; cycles++) begin
      @(posedge clk);
      if (twist === ref_trim_twist && retwist_busy === 1'b0 && test_mode === 1'b0) break;
    end
    check(twist === ref_trim_twist && retwist_busy === 1'b0,
          $sformatf("%s: twist %b, production %b, busy %b", label, twist, ref_trim_twist, retwist_busy));
  endtask

  task automatic quiet_chain;
    source = SOURCE_OFF;
    while (pulse_in !== 1'b0) @(posedge clk);
    repeat (4) @(posedge clk);
  endtask

  task automatic production_trim(input string label);
    int trims_before;

    trims_before = trims;
    quiet_chain();
    @(negedge clk) trim_start = 1'b1;
    @(negedge clk) trim_start = 1'b0;
    repeat (90) @(posedge clk);
    check(trims == trims_before + 1, {label, ": production trim not seen"});
  endtask

  task automatic clear_changed;
    @(negedge clk);
    changed_clear = 1'b1;
    @(negedge clk);
    changed_clear = 1'b0;
    if (retwist_busy === 1'b0) begin
      ref_changed = 1'b0;
      check(twist_changed === 1'b0, "twist_changed not cleared");
    end
  endtask

  // aborts at a cycle counted from busy rising
  int abort_points [12] = '{1, 2, 3, 5, 6, 20, 62, 64, 65, 66, 67, 70};

  int returns_forced = 0;

  task automatic abort_by_disable(input int after);
    bit seen;

    // a re-twist that leaves the production twists first, where the offsets allow
    for (int attempt = 0; attempt < 4 && twist === ref_trim_twist; attempt++) wait_retwists(1, 3000, "before turning off");
    if (twist !== ref_trim_twist) returns_forced++;
    wait_entry(4000, seen);
    check(seen, $sformatf("no re-twist to turn off %0d cycles after busy", after));
    if (!seen) return;
    repeat (after) @(posedge clk);
    @(negedge clk) retwist_en = 1'b0;
    wait_production(3000, $sformatf("mode off %0d cycles after busy", after));
    @(negedge clk) retwist_en = 1'b1;
  endtask

  int entries_ended = 0;

  task automatic abort_by_trim(input int after);
    bit seen;
    int trims_before, cycles;

    // an input edge in the drain count can end the entry first; a trim requested with busy
    // low would cut the pulses in flight, so the request waits for the next entry
    for (int attempt = 0; attempt < 8; attempt++) begin
      wait_entry(4000, seen);
      if (!seen) break;
      repeat (after) @(posedge clk);
      @(negedge clk);
      if (retwist_busy === 1'b1) break;
      seen = 1'b0;
      entries_ended++;
    end
    check(seen, $sformatf("no re-twist to abort by a trim %0d cycles after busy", after));
    if (!seen) return;
    trims_before = trims;
    trim_start = 1'b1;
    @(negedge clk) trim_start = 1'b0;

    // busy stays high from the re-twist to the end of the trim
    cycles = 0;
    while (trim_done !== 1'b0 && cycles < 200) begin
      @(posedge clk);
      #1;
      cycles++;
      check(retwist_busy === 1'b1, $sformatf("busy fell before the trim requested %0d cycles after busy", after));
    end
    while ((trim_done !== 1'b1 || test_mode !== 1'b0) && cycles < 300) begin
      @(posedge clk);
      #1;
      cycles++;
      check(retwist_busy === 1'b1, $sformatf("busy fell in the trim requested %0d cycles after busy", after));
    end
    wait_idle(40, "after the trim");
    repeat (20) @(posedge clk);
    check(trims == trims_before + 1, $sformatf("trim requested %0d cycles after busy did not run", after));
  endtask

  // the reset clears every output at once, also under a test edge
  int reset_hits = 0;

  task automatic reset_during_retwist(input int after);
    bit seen;
    logic [22:0] outputs;

    wait_entry(4000, seen);
    check(seen, "no re-twist to reset");
    if (!seen) return;
    repeat (after) @(posedge clk);
    #3;
    reset_hits -= chain.test_edge_hits;
    rst_n = 1'b0;
    epoch++;
    #1;
    reset_hits += chain.test_edge_hits;
    outputs = {retwist_count, twist_changed, retwist_busy, trim_done, undecided, polarity, twist, arb_en, test_edge,
               test_mode};
    check(outputs === '0, $sformatf("outputs %b in reset, expected all 0", outputs));
    ref_trim_polarity = '0;
    ref_trim_undecided = '0;
    ref_trim_twist = '0;
    ref_held = '0;
    ref_last = '0;
    ref_last_undecided = '0;
    ref_twist = '0;
    ref_count = 0;
    ref_changed = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
  endtask

  int phase_start;

  task automatic phase(input string label);
    $display("%t %s", $realtime, label);
    phase_start = retwists;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    for (int k = 0; k < 4; k++) begin
      alpha[k] = ALPHA_NOMINAL + ALPHA_SIGMA * (2.0 * uniform_case() - 1.0);
      beta[k] = budget[k] * (2.0 * uniform_case() - 1.0);
      chain.set_stage(k + 1, alpha[k], beta[k]);
      chain.set_arbiter(k + 1, arbiter_offset[k]);
    end
    #(2.5 * PERIOD);
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // no re-twist without a production trim
    @(negedge clk) retwist_en = 1'b1;
    repeat (3000) @(posedge clk);
    check(retwist_count == 0 && test_mode === 1'b0 && retwist_busy === 1'b0, "re-twist before any trim");

    production_trim("first trim");
    fork
      drift(0);
      drift(1);
      drift(2);
      drift(3);
    join_none

    phase("random pulses, quiet 8");
    source = SOURCE_RANDOM;
    wait_retwists(25, 60000, "random pulses");

    phase("random pulses, quiet below the drain count");
    @(negedge clk) quiet = 8'd0;
    wait_retwists(8, 20000, "quiet 0");
    @(negedge clk) quiet = 8'd30;
    wait_retwists(8, 30000, "quiet 30");
    @(negedge clk) quiet = 8'd8;

    phase("bursts at 100 and 40 MHz");
    source = SOURCE_BURSTS;
    wait_retwists(12, 40000, "bursts");

    phase("100 MHz locked to the clock, high at every clock edge");
    begin
      int count_before;

      source = SOURCE_LOCKED_HIGH;
      wait_idle(200, "before the locked train");
      count_before = retwists;
      repeat (3500) @(posedge clk);
      check(retwists == count_before, "re-twist during a train high at every clock edge");
      source = SOURCE_OFF;
      wait_retwists(1, 3000, "after the train high at every edge");

      phase("100 MHz locked to the clock, low at every clock edge");
      source = SOURCE_LOCKED_LOW;
      wait_idle(200, "before the locked train");
      count_before = retwists;
      repeat (3500) @(posedge clk);
      check(retwists == count_before, "re-twist during a train low at every clock edge");
      source = SOURCE_OFF;
      wait_retwists(1, 3000, "after the train low at every edge");
    end

    phase("hold");
    source = SOURCE_RANDOM;
    begin
      logic [3:0] twist_before;
      int         count_before;

      wait_idle(200, "before hold");
      @(negedge clk) retwist_hold = 1'b1;
      twist_before = twist;
      count_before = retwist_count;
      repeat (4500) @(posedge clk);
      check(twist === twist_before && retwist_count == 8'(count_before) && retwist_busy === 1'b0,
            "twists or count moved, or busy high, while hold was high");
      @(negedge clk) retwist_hold = 1'b0;
      wait_retwists(1, 600, "after hold");
    end

    phase("changed flag");
    wait_idle(200, "before the clear");
    clear_changed();
    wait_retwists(6, 12000, "after the clear");
    wait_idle(200, "before the second clear");
    clear_changed();

    phase("mode turned off in a re-twist");
    for (int n = 0; n < 12; n++) abort_by_disable(abort_points[n]);

    phase("trim requested in a re-twist");
    for (int n = 0; n < 12; n++) abort_by_trim(abort_points[n]);

    phase("mode turned on again while returning to the production twists");
    begin
      int restores_before;
      bit seen;

      for (int attempt = 0; attempt < 20 && twist === ref_trim_twist; attempt++) wait_retwists(1, 3000, "until a twist moves");
      check(twist !== ref_trim_twist, "no re-twist moved a twist away from production");
      restores_before = restores_aborted;
      wait_idle(200, "before turning off");
      @(negedge clk) retwist_en = 1'b0;
      wait_entry(400, seen);
      check(seen, "no return to the production twists");
      repeat (DRAIN_CYCLES) @(posedge clk);
      @(negedge clk) retwist_en = 1'b1;
      wait_idle(200, "after turning on");
      check(restores_aborted == restores_before + 1, "return not aborted");
    end

    phase("a pulse held across the end of test mode");
    begin
      bit seen;
      int cycles;

      quiet_chain();
      wait_entry(4000, seen);
      check(seen, "no re-twist for the held pulse");
      @(posedge test_mode);
      repeat (60) @(posedge clk);
      fork
        launch(300.0, 1'b0);
      join_none
      @(negedge test_mode);
      #1;
      while (pulse_in === 1'b1) begin
        @(posedge clk);
        #1;
        check(retwist_busy === 1'b1, "busy fell while the input held the enable closed");
      end
      cycles = 0;
      while (retwist_busy === 1'b1 && cycles < 50) begin
        @(posedge clk);
        #1;
        cycles++;
      end
      check(retwist_busy === 1'b0 && cycles <= 5,
            $sformatf("busy fell %0d cycles after the held pulse ended, expected at most 5", cycles));

      phase("100 MHz high at every clock edge, from test mode on, ignoring busy");
      quiet_chain();
      wait_entry(4000, seen);
      check(seen, "no re-twist for the train");
      @(posedge test_mode);
      repeat (50) @(posedge clk);
      train_obeys = 1'b0;
      source = SOURCE_LOCKED_HIGH;
      @(negedge test_mode);
      #1;
      cycles = 0;
      while (retwist_busy === 1'b1 && cycles < 50) begin
        @(posedge clk);
        #1;
        cycles++;
      end
      check(retwist_busy === 1'b0 && cycles <= 6,
            $sformatf("busy fell %0d cycles after test mode in a running train, expected at most 6", cycles));
      repeat (300) @(posedge clk);
      quiet_chain();
      train_obeys = 1'b1;
      source = SOURCE_RANDOM;
    end

    phase("interval 0");
    @(negedge clk) interval = 16'd0;
    wait_idle(400, "interval 0");
    repeat (4000) @(posedge clk);
    check(twist === ref_trim_twist && retwist_busy === 1'b0, "interval 0 did not return to the production twists");
    @(negedge clk) interval = 16'd1;

    phase("pulses that ignore busy");
    source = SOURCE_ANY;
    mean_gap = 12.0;
    wait_retwists(15, 80000, "pulses ignoring busy");
    mean_gap = 40.0;

    phase("reset in a re-twist");
    source = SOURCE_RANDOM;
    reset_during_retwist(30);
    repeat (3000) @(posedge clk);
    check(retwist_count == 0 && retwist_busy === 1'b0 && twist === 4'b0000, "re-twist after reset, before a trim");
    production_trim("trim after reset");
    source = SOURCE_RANDOM;
    wait_retwists(4, 10000, "after reset");
    quiet_chain();

    // every watch ran
    check(cycles_watched > 0 && busy_open_misses == 0,
          $sformatf("busy low with test mode or a closed enable in %0d of %0d cycles", busy_open_misses, cycles_watched));
    check(busy_hold_misses == 0, $sformatf("busy rose with hold high %0d times", busy_hold_misses));
    check(busy_long_misses == 0, $sformatf("busy stuck high %0d times", busy_long_misses));
    check(twist_moves > 0 && twist_misses == 0,
          $sformatf("%0d of %0d twist changes outside test mode or with an odd number of crossed stages",
                    twist_misses, twist_moves));
    check(chain.test_edge_hits == reset_hits,
          $sformatf("%0d control changes under a test edge, %0d of them by the reset", chain.test_edge_hits, reset_hits));
    check(retwists_changed > 0 && retwists_aborted > 0 && restores > 0 && returns_forced > 0 && sign_changes > 0 &&
              truth_checked > 0 && reset_hits > 0, "a kind of event never happened");
    check(passed > 0 && sign_checked > 0, "no pulse passed");

    $display("re-twists %0d (%0d changed a twist), aborted %0d, returns to the production twists %0d (aborted %0d), trims %0d",
             retwists, retwists_changed, retwists_aborted, restores, restores_aborted, trims);
    $display("mode turned off in a re-twist %0d times, %0d of them away from the production twists", 12, returns_forced);
    $display("trim requested in a re-twist %0d times, %0d entries ended by an input edge before the request", 12,
             entries_ended);
    $display("pulses %0d, passed %0d, sign checked %0d, announced and lost %0d; beta sign changes %0d, twist pairs checked against beta %0d",
             launched, passed, sign_checked, lost_announced, sign_changes, truth_checked);
    for (int kind = 0; kind < KINDS; kind++)
      if (kind_count[kind] > 0)
        $display("busy for %s: %0d times, %0d to %0d cycles", kind_names[kind], kind_count[kind], kind_shortest[kind],
                 kind_longest[kind]);
    $display("retwist_failures = %0d", failures);
    $display("retwist_checks = %0d", checks);
    $finish(0);
  end

endmodule
