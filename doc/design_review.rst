Design review
=============

The plan was reviewed before design work by reading and arithmetic alone (kit Liberty delay
ratios, kit mismatch and MIM corner parameters, the Lee-Abidi characteristic). A second reading
of the plan added case S1. After the first circuit was measured (a clean-clone CI run and runs
outside CI, schematic), the plan and the next work were read again against that run's data and
the sign-off command's behaviour, which added R11 to R17 and three measured cases (M1 to M3).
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
     - CI wall time of the clean-clone run, 49.1 min in the last one with the model bench and the
       second circuit fault, above the 30 min aim and listed in signoff/pending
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

Review of the re-twist plan
---------------------------

The periodic re-twist mode goes beyond the specification. Its plan (Periodic re-twist: plan)
was reviewed once, before any design, by a reviewer who had no part in it and read only the
specification and the plan. The findings and their disposition follow. The mode is not built,
and the plan is to be revised on these findings before it is.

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
     - The rule sets twist_1 to the parity of twists 2 to 4 (datasheet, Trim procedure), which
       keeps the product at +1. The plan must say so, and the bench must check the sign of the
       gain after every re-twist.
   * - P2
     - inputs_low arrives two synchroniser flops and a decision cycle late, so an edge in the last
       cycles before entry is still inside the stages when the shorts switch.
     - critical
     - Accepted: close the input enable first, raise busy then, wait a fixed drain count before
       switching the shorts and arbiters, and leave in the reverse order.
   * - P3
     - Sampling the input level can miss edges between samples of periodic inputs, or never see
       a quiet window, which leaves busy high for good.
     - critical
     - Accepted: an edge flag that any input edge sets asynchronously, and twists applied after
       the drain count while the enable still blocks pulses.
   * - P4
     - Stages with |β| below 4 ps vote close to randomly, so twists can change at every interval,
       and the vote runs with the old twists and running inputs, which production never tested.
     - major
     - Accepted: a twist changes only on two agreeing votes in a row, and the polarity test is run
       on transistors with both crossbar states and running inputs.
   * - P5
     - A twist change steps the output offset by up to the trimmed 3 ps in the middle of a
       user's jitter record, and the user cannot read the twists back.
     - major
     - Accepted: a hold input, a twist readback and a sticky changed flag.
   * - P6
     - The model has no latency, reset, pulses in flight or arbiter noise, so the bench cannot
       see the hazards it targets, and the planted fault does no harm.
     - major
     - Accepted: stage latency, arbiter offset and noise from the block benches in the model,
       and a planted quiet counter that a low sample fails to clear.
   * - P7
     - A transistor runt bench in which the sequencer chooses the moment never lands a change
       under an edge, and eight phases are too coarse.
     - major
     - Accepted: a test-only request input driven by the bench, and a fine phase sweep at the
       slow and fast crossings as a make target with recorded results.
   * - P8
     - A reset or retwist_en falling during test mode releases the shorts under an edge, and
       twists kept through reset are unknown at power-up.
     - major
     - Accepted: every abort takes the ordered exit and keeps the old twists, and power-on reset
       keeps clearing every twist.
   * - P9
     - Turning the mode off keeps the last re-twist, not the production twists, a trim_start
       during a re-twist is lost silently, and a re-twist can fire during production test.
     - major
     - Accepted: production twists in their own register, restored when the mode is off, and
       trim_start aborts a re-twist.
   * - P10
     - quiet and interval have no limits, and the sequencer clock is not stated.
     - minor
     - Accepted: a hardware minimum drain count from the worst measured latency, interval 0 as
       off, and the clock stated.
   * - P11
     - A pulse near either edge of busy can be blocked while busy is low, or lose one edge of its
       pair.
     - minor
     - Accepted: busy rises a cycle before the enable closes and falls a cycle after it opens.
   * - P12
     - The synchroniser needs a false path, adjacent placement and an MTBF figure, and the NOR's
       new buffer loads the input buffer even with the mode off.
     - minor
     - Accepted: constraints and MTBF in the flow, and the input buffer's load and power
       counted.
