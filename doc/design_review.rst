Design review
=============

The plan was reviewed before design work by reading and arithmetic alone (kit Liberty delay
ratios, kit mismatch and MIM corner parameters, the Lee-Abidi characteristic). A second reading
of the plan added case S1. After the first circuit was measured (a clean-clone CI run and runs
outside CI, schematic), the plan and the next work were read again against that run's data and
the sign-off command's behaviour, which added R11 to R17 and three measured cases (M1 to M3).
A review of the landed tree by two reviewers who had no part in it added R18 to R28, of which
R19 to R23 and R28 are in the table so far.
No limit of the specification was eased by any fix. The last column
names the run or test that covers each case in this build, and says so plainly where that part
is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_cold, gate and MIM delays shrink to about 0.70 of tt while the ±5 ps range does not,
       so each stage's x = range/Toff grows. With Toff sized at tt the chain's fit error reaches
       5.6 to 11.6 % and the least-squares gain 202.
     - critical
     - Toff sized at ff_cold with low C (30, 96, 300, 800 ps at tt). The gain is budgeted as the
       least-squares slope, about α⁴(1 + 0.2Σx²).
     - sweep bench at ff_cold (rows gain and linearity), which also prints each stage's input
       range. The fast, cold, low-C crossing outside CI is not run yet.
   * - R2
     - 5 ns pulses at ss_hot are shortened by each stage's resolve latency, so edges are lost
       before stage 4.
     - critical
     - Gain and linearity are measured at 40 MHz (12.5 ns pulses). Power is rated at 100 MHz at
       tt, where the specification sets it.
     - sweep and power benches print each stage's input-width ratio. The shortest working period
       per corner is not measured yet.
   * - R3
     - ±10 ps points overflow stage 4 at ff_cold. Pairing edges by count then shifts every later
       pair, and a failed .meas keeps an old value.
     - major
     - ±10 ps has its own bench (sweep_wide) for the stretch row only. Edges are paired per
       source pulse in a fixed window, and a missing edge fails its point by name.
     - unit test on the edge list in tests/cases with one edge removed (±5 ps gain unchanged
       within 0.1 %, wide figure fails)
   * - R4
     - A mismatch sample holding the whole nine-edge trim costs about 6.3 CPU-min, so CI would
       exceed its time on two cores.
     - critical
     - A mismatch sample is one deck with three untwisted pulses, one test-mode read, the twist
       rule applied by changing the control sources between two transients, and the same pulses
       twisted. The nine-edge procedure runs only in the trim bench.
     - CPU times of one mismatch sample, the trim bench and a whole CI run are recorded in the
       README
   * - R5
     - The model's gain from small-signal α misses the chain's least-squares gain by 5 to 10 %.
     - major
     - α and β are the least-squares slope and intercept over each stage's own range.
     - unit test of the extraction on a synthetic ln chain, and the model bench in CI at every
       corner: the model's gain lies within 1.2 % of the chain's least-squares gain
   * - R6
     - Corner runs have no mismatch, so every arbiter sees an exact tie. A dead arbiter or a
       broken vote passes the gain rows.
     - major
     - Undecided stages are recorded. The trim bench counts a stage whose own output difference
       at the first test edge exceeds 4 ps while the sequencer's polarity disagrees or is
       undecided, and any twist line that differs from the rule on the sequencer's own bits.
     - project row trim_polarity (trim bench, three mismatch samples at every corner) and the
       planted fault arbiter4_swapped (stage-4 arbiter inputs swapped), which fails it
   * - R7
     - With a two-flop synchroniser, a vote two cycles after the rising test edge reads the reset
       value, so every twist is 1 whatever β is.
     - major
     - Test edge high for 4 cycles and low for 3, vote at the third clock edge after the rising
       test edge, 67 cycles in all.
     - sequencer testbench in Icarus with an arbiter model answering 4 ns after the test edge,
       over alternating, equal and silent patterns; the early-vote patch in tests/faults fails it
   * - R8
     - Read errors of 1 ps (arbiter) and 0.3 ps × α (short) misread stage 1 about 20 % of the
       time, so the fixed 30 samples miss the RMS-ratio row with about 5 % probability.
     - major
     - Reads budgeted against σβ1: arbiter offset σ ≤ 0.3 ps, short skew σ ≤ 0.1 ps, crossbar
       pair in use ≤ 0.15 ps.
     - the mismatch bench prints reads and misreads, and the polarity row judges them. The
       arbiter bench searches a copy of each stage's arbiter by bisection, and four stretch rows
       print the sigma of each offset over 30 samples against 0.3 ps. The model's
       miss-probability run is not built yet.
   * - R9
     - Crossbar straight and crossed gates are independent draws that the polarity test does not
       see; 1 µm switches give 1 to 2.4 ps of skew.
     - major
     - Crossbar skew budgeted per stage and state (0.1, 0.3, 1, 3 ps), stage-1 gates sized for
       0.1 ps and to be drawn as a common-centroid quad.
     - each mismatch sample prints the skew of every stage's straight and crossed pairs at 0 ps,
       the crossed ones from a run with every twist set
   * - R10
     - Leaving test mode while the inputs are high sends a runt into stage 1.
     - minor
     - ta_edge_in latches its enable only while both inputs are low.
     - project row runt_test: test mode entered and left at eight phases of 100 MHz inputs at
       every corner, runts counted at the stage-1 input. It is missed at ss_hot (design notes,
       runt on entering test mode).
   * - S1
     - Stage gain may not track supply and temperature, because τ follows the latch's gm near
       mid-rail while Toff follows fully driven gates. At ss, 1.7 V, −20 °C α may rise 20 %,
       giving α⁴ above 200.
     - major
     - The delay is built from the latch's own NAND gate and capacitor, driven the way a latch
       output is before the race, so Toff follows the same devices as τ. The chain's sweep at
       ss, 1.7 V, −20 °C gave a gain of 51.5, so the gain falls rather than rises there and
       stays inside 50 to 200, 3 % above the lower limit.
     - project rows gain_slow_cold (ss, 1.7 V, −20 °C) and gain_fast_hot_low_supply (ff, 1.7 V,
       100 °C) of the sweep bench in every CI run
   * - R11
     - ta_edge_out had no offset budget. Its first inverter (1/0.5 µm), driven by the slow stage-4
       output edge, added −58, −50 and +16 ps at the output in three samples, up to 0.6 ps at the
       input, after every twist.
     - major
     - Budget of 10 ps at its own input (0.1 ps at the chain input), first inverter sized for
       matching.
     - mismatch bench prints each sample's output buffer skew at its input and referred to the
       chain input; rms against the budget in the datasheet
   * - R12
     - The planned corner trim row compared the sequencer's test-mode read with normal-use β at
       zero tolerance, so crossbar skew and the test-mode difference fail a correct design; an
       undecided read votes 0, so a dead arbiter passes whenever β < −4 ps; swapped twist lines
       keep the gain positive and pass.
     - critical
     - The trim row counts a stage whose own test-mode output difference exceeds 4 ps while the
       sequencer's polarity disagrees or is undecided, plus every applied twist line that differs
       from the rule on the sequencer's own polarity bits.
     - trim row with three mismatch samples at every corner, and its planted fault
   * - R13
     - signoff draws the same seeds at every corner, so the trim row sees mismatch samples 1 to 3
       only. A swapped arbiter in stage 1 or 2 is caught only if that stage is eligible. A patch
       to a drawn cell's schematic changes nothing that the chain simulates.
     - major
     - The arbiter swap is planted in stage 4, after the eligible stages of samples 1 to 3 were
       printed. No fault goes into the drawn stage's schematic.
     - the fault entry of the trim row, run in CI
   * - R14
     - The model cannot meet 5 % with four stages alone, because the input side passed only 0.944
       of ΔT at tt and 0.919 at ff_cold.
     - major
     - The model cascades six blocks (both edge buffers get their own α and β), and the input
       side's loss is traced and restored.
     - the slope of dT(n0) against dT(in) over the sweep's pulses, from the sweep's waves, at
       every corner, and the model bench in CI with ta_edge_in and ta_edge_out as blocks of
       their own
   * - R15
     - Extraction moves the gain at the slow, cold crossing, which had 3 % margin, and 0.1 fF of
       imbalance between the a and b delay nodes gives about 0.1 ps of offset in every sample.
     - major
     - Planned route capacitance entered in the schematic before drawing, equal on a and b. The
       corner margins (57.5 to 174) are closed with the stage extracted.
     - sweep at the crossings on the extracted stage; the extracted node capacitances against
       their estimates and the extracted stage's offset with no mismatch, printed by the stage-1
       bench
   * - R16
     - signoff renames a probe of an extracted cell's inner net only where the deck places that
       cell, so the noise bench's probes through the chain void every run once stage 1 is drawn.
     - major
     - The timing nets are ports of the shared cells, so every probed net is a net of the stage
       itself, which keeps its name in the extraction.
     - noise bench at every corner with the stage extracted
   * - R17
     - CI time grows past 30 minutes on 8 cores with the trim row, its fault, the model bench and
       the extracted stage.
     - major
     - The mismatch deck's later runs end before the inputs fall, the flow runs once in make
       test, and every bench, row and fault is timed in the README. The mismatch and trim decks
       run at reltol 1e-4 and the sweep benches at trtol 7, with the effect on their figures
       measured and written in each deck. The noise bench runs its six bisections in one set of
       operating points.
     - CI wall time of the clean-clone run: 24.3 min and 147.3 CPU-min on 8 cores in the last
       one, with every transient but the noise bench's on KLU and each circuit fault on a row of
       one corner (README)
   * - M1
     - Stage 3's offset was above its budget too (0.90 ps rms at the input against 0.5 ps), and
       the worst sample after trim carried 2.2 ps from stage 3.
     - major
     - Stage 3's timing devices are sized for matching with stages 1 and 2.
     - mismatch bench per-stage β referred to the input, rms in the datasheet
   * - M2
     - The power bench ended at 113 ns, before the last pulse left stage 4 at ss_hot, so it
       reported two missing output edges there.
     - minor
     - The run now lasts 20 ns past its eleventh pulse, and edges are paired in order when every
       line has one edge for each source pulse, so a latency longer than the period is measured
       correctly.
     - make period (power bench over periods at every corner); unit test of the ordered pairing
   * - M3
     - The gain at ss, 1.7 V, −20 °C was 51.5, 3 % above the limit, because the stage-1 gain falls
       at low temperature and supply.
     - major
     - Every crossing is held at least 15 % inside 50 to 200 (57.5 to 174) with the stage
       extracted, by flattening the temperature and supply slope of the stage gains (the latch
       and delay feedback pmos of every stage).
     - project rows gain_slow_cold and gain_fast_hot_low_supply, and make crossings
   * - M4
     - Test-mode readings differed from the offsets in use (23 ps rms, stage 4); polarity held
       by the draw.
     - major
     - Buffered outputs in stages 2 to 4, reshaped stage-2 input, test drivers matched to use.
     - rows test_difference_1 to 4
   * - M5
     - Offset after trim met by the draw: 1.34 ps rms, 3.87 ps worst on another draw.
     - minor
     - Not mended after three attempts; drawn stage 1 alone leaves 0.85 ps rms.
     - row offset_after_trim_rms, listed in signoff/pending
   * - R19
     - The power bench printed power_mw whatever its edge count, so a stalled chain, which draws
       less, met the power row, and a unit test asserted that case as a pass.
     - major
     - A run that loses an output edge or pairs one out of order prints power_mw as nan, which
       fails the row. The project row power_edges holds the power bench's edges_missing at 0
       at tt, where the power row is judged.
     - unit test test_power_gives_no_figure_with_a_missing_output_edge; rows power and
       power_edges in CI
   * - R20
     - Every chain bench stepped ΔT monotonically, so memory from one race to the next would read
       as a smooth transfer.
     - major
     - The sweep, sweep_wide and power benches apply ΔT in an order that changes sign and size
       from each pulse to the next, and every pulse is checked against its nominal ΔT. The
       power bench's order puts 0 ps after races of both signs and prints memory_pct and
       first_pulse_error_pct. Rows on those figures at every corner belong to R24 and are not
       built.
     - unit tests of the order check and of memory_pct; sweep, sweep_wide and power in CI
   * - R21
     - The runt bench moves test mode in 1.25 ns steps, counts a swallowed pulse as blocked and
       prints 0 runts for a buffer that never enables.
     - major
     - Not built. The bench is unchanged and the item is listed in signoff/pending.
     - none yet
   * - R22
     - The trim row read the twist pins, not the crossbars, so swapped twist lines inside the
       chain or a crossbar that does not switch read 0 misses.
     - major
     - The trim bench's gain pulses give each stage's sign (its ΔT change over its input's), and
       a stage whose sign is not (−1)^twist counts as a miss of the trim rows.
     - unit tests with twist lines 2 and 3 swapped inside the chain and with a crossbar that
       does not switch; trim rows in CI
   * - R23
     - CI took 313 CPU-min, more than a 2-core machine runs in 120 min. A test was never
       collected, a missing twist_applied line skipped a check, the unknown-bench test used a
       known bench, and the trim deck's reltol of 1e-4 reached the gain rows after the trim.
     - major
     - Every transient but the noise bench's runs on KLU, the two circuit faults rerun
       single-corner rows, and the model's block benches run at the project's reltol. The test is
       collected, a missing twist_applied line fails the mismatch post, and the unknown-bench
       test uses an unknown name. The trim bench's gain runs at the project's tolerance, and the
       trim, mismatch and runt decks state what their relaxed tolerance moves, measured on each.
       Each bench's post is a module of its own, with no import circle.
     - CI time of the clean-clone run in the README (24.3 min on 8 cores, 147.3 CPU-min), a whole
       sign-off run pinned to two cores (78.0 min); tests/test_imports.py
   * - R28
     - Leaving test mode shortly before a rising input edge releases that pulse late on both
       lines, so the first output after a trim can carry a false ΔT that the runt count passes.
     - critical
     - Not built. ta_edge_in is unchanged and the item is listed in signoff/pending as missed.
     - none yet

Review of the re-twist plan
---------------------------

The periodic re-twist mode goes beyond the specification. Its plan was reviewed once, before
any design, by a reviewer who had no part in it and read only the specification and the plan.
The plan was then revised on these findings into the mode's design description (Periodic
re-twist), and the sequencer's part of the mode is built. The last column says how each finding
is built and which check covers it. "Re-twist bench" is ``make -s retwist-bench`` on this design
(68587 checks, 0 failures, outside CI), and "flow" is ``bash flow/run.sh`` on the same design.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - Id
     - Finding
     - Severity
     - Disposition
   * - P1
     - The plan claims the gain stays positive, but the specification's three-stage example has
       single-twist patterns, so a drift of β1 through zero could flip the output sign.
     - critical
     - Built: the rule sets twist_1 to the parity of twists 2 to 4, so every pattern crosses an
       even number of stages. The re-twist bench checks the parity at every twist change, the
       gain sign of every pulse that passes and the output sign where ΔT exceeds the chain's
       input-referred offset.
   * - P2
     - inputs_low arrives two synchroniser flops and a decision cycle late, so an edge in the last
       cycles before entry is still inside the stages when the shorts switch.
     - critical
     - Built with test mode as the enable, because the macro has no separate enable pin: busy
       rises, a drain count of 4 cycles follows in which an input edge or a low sample ends the
       entry, and only then does test mode close the enable and the shorts. An edge in the last
       two cycles of the drain count is seen too late, and its pulse, started with busy high, is
       cut. The re-twist bench checks that test mode follows busy by at least 4 cycles and that
       no pulse from a source that obeys busy, or started with busy low, is cut or blocked.
   * - P3
     - Sampling the input level can miss edges between samples of periodic inputs, or never see
       a quiet window, which leaves busy high for good.
     - critical
     - Built: an edge flag clocked by the falling edge of inputs_low, read through its own
       synchroniser, holds off the entry and ends busy after test mode. The twists are applied in
       test mode, four cycles after the last test edge has fallen. The re-twist bench runs 100 MHz
       trains locked to the clock at both phases for 3500 cycles each with no entry, and a train
       across the end of test mode, after which busy must fall within 6 cycles.
   * - P4
     - Stages with |β| below 4 ps vote close to randomly, so twists can change at every interval,
       and the vote runs with the old twists and running inputs, which production never tested.
     - major
     - Built: a stage's sign moves only when two decided votes in a row agree. The re-twist
       bench checks every re-twist against that rule on the arbiter reads, with arbiter noise in
       the model, and against the sign of β where both votes read the stage beyond doubt. The
       polarity test on transistors with both crossbar states and running inputs is not built.
   * - P5
     - A twist change steps the output offset by up to the trimmed 3 ps in the middle of a
       user's jitter record, and the user cannot read the twists back.
     - major
     - Built: retwist_hold, the twist outputs as readback, twist_changed with changed_clear,
       and retwist_count. The re-twist bench holds for 4500 cycles with no twist, count or busy
       change, and checks twist_changed after every visit to test mode and every clear, and
       retwist_count after every re-twist.
   * - P6
     - The model has no latency, reset, pulses in flight or arbiter noise, so the bench cannot
       see the hazards it targets, and the planted fault does no harm.
     - major
     - Built in the model: stage latency, arbiter offset and arbiter noise, the input buffer's
       enable and a count of twist or test mode changes under a pulse or a test edge. The values
       are the plan's (15 ns through the chain, 0.3 ps noise), not block-bench figures. The
       planted fault is retwist_apply_early, with which the re-twist bench gives 115 failures. A
       quiet counter that ignores a low sample was run against the bench and not caught, because
       the edge flag and the drain count's own check cover the same pulses. It is not planted.
   * - P7
     - A transistor runt bench in which the sequencer chooses the moment never lands a change
       under an edge, and eight phases are too coarse.
     - major
     - Not built. The request input and the runt bench's fine phase sweep are on the macro's
       side.
   * - P8
     - A reset or retwist_en falling during test mode releases the shorts under an edge, and
       twists kept through reset are unknown at power-up.
     - major
     - Built for retwist_en, interval 0 and trim_start: the test edge under way falls, the
       stages get at least five low cycles, the old twists are kept and the ordered exit
       follows. rst_n is the power-on reset and still clears every output at once, also under a
       test edge. The re-twist bench turns the mode off at twelve points of a re-twist and checks
       the kept twists, and counts the reset's changes under a test edge apart.
   * - P9
     - Turning the mode off keeps the last re-twist, not the production twists, a trim_start
       during a re-twist is lost silently, and a re-twist can fire during production test.
     - major
     - Built: trim_twist holds the production twists, a visit of its own restores them once the
       mode is off, trim_start ends a re-twist and the trim follows with busy held high, and no
       re-twist starts before trim_done or during a trim. The re-twist bench checks the return
       after twelve turn-offs (ten of them away from the production twists), a return ended by
       turning the mode on, and a trim requested at twelve points with busy high throughout.
   * - P10
     - quiet and interval have no limits, and the sequencer clock is not stated.
     - minor
     - Built: quiet below 4 counts as 4, which is 40 ns at the 100 MHz clock, the 15 ns worst
       latency and the two cycles of the flag's synchroniser; interval 0 turns the mode off. The
       re-twist bench runs quiet at 0, 8 and 30 and interval at 0.
   * - P11
     - A pulse near either edge of busy can be blocked while busy is low, or lose one edge of its
       pair.
     - minor
     - Built: busy rises 4 cycles before test mode and falls one cycle after a sample taken
       after test mode shows that the enable has reopened. The re-twist bench checks in every
       cycle that busy low means test mode off and the model's enable open, and holds a pulse
       across the end of test mode.
   * - P12
     - The synchroniser needs a false path, adjacent placement and an MTBF figure, and the NOR's
       new buffer loads the input buffer even with the mode off.
     - minor
     - Partly built: inputs_low is timed like the arbiter lines (2 ns into the first
       synchroniser flop, no hold check), and edge_flag, clocked by inputs_low, is left untimed.
       The flow gives 0.982 ns setup and 0.156 ns hold slack and 0 violations. The buffered
       inputs_low output is built in ta_edge_in and ta_chain, one minimum inverter on the
       latch's open_b node, and the quiet bench checks it at every corner (row quiet_output).
       Its load and power are in every chain bench, the power bench among them. No placement
       rule is set. The synchronisers' MTBF at the slow corner is 4.1 × 10¹⁹ years for the whole
       sequencer (datasheet, Synchroniser MTBF, make mtbf outside CI).
