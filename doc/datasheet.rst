radtwist-timeamp datasheet
==========================

radtwist-timeamp amplifies the time difference ΔT = t(b) − t(a) between two rising edges by
about 100, for on-chip jitter BIST beside an ADPLL on SKY130 (nfet_01v8, pfet_01v8, and
sky130_fd_sc_hd for the sequencer). It runs from 1.7 to 1.9 V and from −20 to 100 °C.

Four Lee–Abidi stages are cascaded. Each stage races its two input edges in two cross-coupled
NAND latches, one against a copy of the other edge delayed by Toff, so the difference of the
two resolve times is about τ·ln((Toff + ΔT)/(Toff − ΔT)), with a gain of about 2τ/Toff near
zero. The delay is built from the latch's own gate and capacitor kinds, so τ/Toff tracks
process, supply and temperature, and the width of the feedback pmos of each latch and delay
trims what remains of the temperature slope. A transmission-gate crossbar at each stage input
can swap the two lines, which negates every offset accumulated ahead of that stage. A
symmetric test short drives both core inputs of a stage from its own test edge driver, and a
balanced SR-latch arbiter with a metastability filter reads the sign of the stage's output
offset. Each stage is reset by the falling edges of its inputs, so the inputs are pulses.

Stage 1 is drawn and every chain bench simulates its extracted netlist (capacitance only).
Stages 2 to 4, the edge buffers and the control drivers are schematics with estimated wire
loads. Stages 2 to 4 drive their outputs and arbiters through a two-inverter buffer. Every
figure below names its run. The figures that name commit 657371b, or "this design" in runs
outside CI, were taken on the circuit before those buffers and before the resized stage-2 input
and test edge drivers; the README's results table gives the rows from the clean-clone CI run of
commit c477d3c, and the tables below are still to be brought up to it. "CI" is ``signoff run signoff/timeamp.toml`` in a clean
clone of this tree, which runs every bench at tt, ss_hot and ff_cold and the mismatch rows
with 30 fixed-seed samples at tt. "signoff sim" is one bench run on its own on the same design.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in_a, in_b
     - input
     - edge pulses, ΔT positive when in_a leads
   * - out_a, out_b
     - output
     - amplified edges, 20 fF load rated
   * - test_mode
     - input (vddd)
     - shorts every stage input, enables the arbiters' path, blocks in_a and in_b
   * - test_edge
     - input (vddd)
     - test edge, buffered once for each stage
   * - twist1 to twist4
     - input (vddd)
     - crossbar of stage k crossed when high
   * - arb_en
     - input (vddd)
     - arbiter enable
   * - a_first1 to a_first4, b_first1 to b_first4
     - output (vddd)
     - sign of each stage's offset in test mode (a_first when output a led)
   * - inputs_low
     - output (vddd)
     - high while in_a and in_b are both low, for the periodic re-twist
   * - vdda, vssa, vddd, vssd
     - supply
     - analog and digital supplies


The sequencer (rtl/ta_sequencer.sv, sky130_fd_sc_hd cells on vddd) drives the control pins of
the analog macro and reads its arbiter outputs and inputs_low, which the macro drives from the
input buffer's NOR through a buffer on vddd. All other inputs are synchronous to clk. Bit k−1
of a_first, b_first, twist, polarity and undecided belongs to stage k (a_firstk, b_firstk,
twistk).

.. list-table::
   :header-rows: 1

   * - Sequencer pin
     - Direction
     - Function
   * - clk
     - input
     - sequencer clock, 100 MHz rated; may be stopped outside a trim while retwist_en is low
   * - rst_n
     - input
     - asynchronous reset, active low; every output low
   * - trim_start
     - input
     - starts a trim on its first high sample while the sequencer is idle
   * - a_first[3:0], b_first[3:0]
     - input
     - from the macro's arbiter outputs, through a two-flop synchroniser
   * - test_mode, test_edge, arb_en, twist[3:0]
     - output
     - to the macro's control pins
   * - polarity[3:0], undecided[3:0]
     - output
     - the sign read for each stage and whether its reads were void
   * - trim_done
     - output
     - high from the end of a trim until the next trim or reset
   * - retwist_en
     - input
     - enables the periodic re-twist; low keeps the production behaviour
   * - interval[15:0]
     - input
     - time between re-twists in units of 1024 cycles; 0 turns the re-twist off
   * - quiet[7:0]
     - input
     - cycles with both inputs low before a re-twist; below 4 counts as 4
   * - retwist_hold
     - input
     - no re-twist starts while high
   * - changed_clear
     - input
     - clears twist_changed
   * - inputs_low
     - input, asynchronous
     - high while in_a and in_b are both low, from the macro's input buffer
   * - retwist_busy
     - output
     - pulses that start while it is high can be blocked or cut
   * - twist_changed
     - output
     - set when a re-twist or a return to the production twists moves a twist, held until
       changed_clear or reset
   * - retwist_count[7:0]
     - output
     - completed re-twists since reset, wrapping

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdda, vddd
     - 1.7 to 1.9 V (1.8 V typical), the two rails equal within the range
   * - temperature
     - −20 to 100 °C
   * - input edges
     - rising edges of in_a and in_b within ±5 ps of each other for the rated gain and
       linearity (±10 ps with the deviation given below), 30 ps rise through 50 Ω as
       characterised
   * - input pulse
     - high for 12.5 ns at a 40 MHz rate for the gain and linearity figures; 5 ns high at
       100 MHz at tt (see Operation at 100 MHz)
   * - output load
     - 20 fF on each of out_a and out_b
   * - sequencer clock
     - 100 MHz, 67 cycles a trim

Integration
-----------

After power-up, hold rst_n low for at least one clock cycle. Every twist is then 0 and the macro
amplifies untrimmed. To trim, keep the clock running and raise trim_start. The sequencer puts
the macro in test mode, reads each stage's offset sign nine times, sets the twists by the rule
and raises trim_done 67 cycles later. The twists hold until the next trim or reset, and the
clock may then be stopped unless the periodic re-twist is enabled (see Periodic re-twist). The input buffer's enable latch changes only while both inputs are
low, so test mode can be entered and left while in_a and in_b are running, and no runt pulse
reaches stage 1 (runt bench, below). Pulses that arrive during test mode are blocked and give
no output edge.

The macro contains no feedback amplifier and no self-biased block. Every stage is built from
CMOS gates, cross-coupled latches and MIM capacitors that draw current only while switching,
so no stability or start-up row applies to it.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - total gain, least-squares slope over ±5 ps, 40 MHz
     - 50 to 200
     - 119.0
     - 150.9
     - 101.0
   * - deviation from the best-fit line, % of full scale
     - ≤ 5
     - 0.62
     - 0.41
     - 1.16
   * - stage gains α1 to α4
     -
     - 3.10, 3.11, 3.37, 3.65
     - 3.21, 3.32, 3.57, 3.92
     - 3.03, 3.10, 3.29, 3.30
   * - slope of dT(n0) against dT(in), the input side
     - 1 within 1 % (plan)
     - 1.0009
     - 1.0079
     - 0.9903
   * - gain after the trim by the sequencer (d_cosim)
     - 50 to 200
     - 128.6
     - 168.7
     - 104.9
   * - power at 100 MHz, mW
     - ≤ 1
     - 0.959
     -
     -
   * - added jitter, input-referred, ps rms (.noise estimate)
     - ≤ 1.5 (0.7 stretch at tt)
     - 0.063
     - 0.111
     - 0.041
   * - deviation over ±10 ps in 2 ps steps, % (stretch)
     - ≤ 5
     - 2.47
     - 0.94
     - 6.01
   * - model gain against the chain
     - ≤ 5 %
     - 0.19 %
     - 0.19 %
     - 0.20 %

.. image:: transfer.png
   :width: 80%

Every figure in the table comes from the clean-clone CI run of commit 657371b, with stage 1
extracted. The gain figures come from the
sweep bench, except the gain after the trim, which comes from the trim bench without mismatch.
The input-side slope is taken from the sweep's waves over its eleven pulses. The sweep benches
run at trtol 7, which moved the gain by 0.3 % at tt and the input-side slope at ss_hot from 1.0081
to 1.0100 against trtol 1. The sweep benches apply ΔT in an order that changes sign and size
from each pulse to the next (0, +5, −5, +4, −4, … ps), and every pulse is checked against its
nominal ΔT. The trim bench's gain pulses run at the project's tolerance with the twists that the
sequencer set, so its gain differs from the sweep's by the twisted stages (Design review, R18). The plot (generated by
``make plots`` from CI's sweep runs) shows the transfer and its deviation from the fitted line.

At the crossings of the supply and temperature ranges (CI rows of the sweep bench) the gain is
64.6 at ss, 1.7 V, −20 °C and 164.4 at ff, 1.7 V, 100 °C. The stage gains are 2.85, 2.52, 2.78
and 3.25 at the slow, cold crossing and 3.42, 3.61, 3.65 and 3.64 at the fast, hot one, and the
input-side slope is 0.9995 and 1.0069. Both crossings lie inside 57.5 to 174, the range that
leaves 15 % to each limit.

With every block as a schematic (``make schematic``, run work/sch, outside CI), stage 1 carries
no wire load at all, because its schematic lost its estimated loads when the stage was drawn and
was then resized for the extracted ones. Its gain α1 reads about 4.0 there against 3.1 when
extracted, so the schematic figures below describe the schematic, not the product.

.. list-table::
   :header-rows: 1

   * - Figure, schematic
     - tt
     - ss_hot
     - ff_cold
   * - total gain over ±5 ps
     - 162.9
     - 197.4
     - 148.3
   * - deviation from the best-fit line, %
     - 1.23
     - 0.72
     - 3.03
   * - stage gains α1 to α4
     - 4.00, 3.12, 3.39, 3.67
     - 4.00, 3.33, 3.59, 3.93
     - 4.09, 3.13, 3.33, 3.36
   * - power at 100 MHz, mW, and edges out of eleven
     - 0.894, 11
     - 0.797, 9
     - 0.984, 11
   * - added jitter, ps rms (.noise estimate)
     - 0.050
     - 0.092
     - 0.031

On the schematic the gain at ff, 1.7 V, 100 °C is 231.5, above the 200 limit, and 75.7 at ss,
1.7 V, −20 °C. The rows are judged on the extracted stage.

Crossings
---------

``make crossings`` runs the sweep, power and trim benches at the crossings of the supply and
temperature ranges and at two corners with the passives opposite to the transistors (run
work/crossings, this design, stage 1 extracted, sweeps at the earlier trtol of 1, outside CI).
The trim bench runs without
mismatch for the gain after the trim and with samples 1 to 3 for the trim row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, sweep
     - Gain after trim
     - Trim row misses
     - Edges at 100 MHz, power
   * - ss, 1.7 V, −20 °C, high R and C
     - 63.7
     - 76.8
     - 0
     - 1 of 11, 0.681 mW
   * - ff, 1.7 V, 100 °C, low R and C
     - 163.5
     - 175.6
     - 0
     - 9 of 11, 0.902 mW
   * - ss, 1.7 V, 100 °C, low R and C
     - 170.3
     - 192.3
     - 0
     - 0 of 11, 0.763 mW
   * - ff, 1.9 V, −20 °C, high R and C
     - 88.7
     - 93.0
     - 0
     - 11 of 11, 1.055 mW

Every gain stays inside 50 to 200. The slow, hot corner with low R and C reaches 170.3, just
inside the 174 that leaves 15 % to the limit, and its gain after the trim is 192.3, 4 % below
the limit. The slow crossings lose their edges at
100 MHz, as described below. The power limit applies at tt, and the fast corner with high R and C
draws 1.055 mW at 1.9 V. Each block's own bench runs at the crossings inside the model bench
(see Real-number model).

Operation at 100 MHz
--------------------

The power bench runs fourteen 5 ns pulses at a 10 ns period, with ΔT in the order 0, +5, −5,
0, +4, −4, 0, +3, −3, +2, 0, −2, +1, −1 ps, so that 0 ps follows races of both signs. A run that
loses an output edge or pairs one out of order gives no power figure, because a stalled chain
draws less, and the project row power_edges holds the tt run to every edge. The bench prints
memory_pct, the largest difference between pulses of equal ΔT after races of opposite sign, in
% of full scale. At tt the clean-clone CI run of commit 657371b gives 0.959 mW with every edge of
fourteen, a steady gain of 74.6, the first pulse after the idle time 11.4 % of full scale off the
steady line, and a memory of 1.10 %. The latches of stages 2 to 4 are not fully reset in the
5 ns low time, so each race starts from the level the previous one left behind, and the gain at
100 MHz is lower than the 40 MHz gain of the sweep. This is listed as missed in signoff/pending.
An earlier run with eleven pulses in a rising order gave 0.951 mW, a steady gain of 73.5 and the
first pulse 62 % of full scale off the line; the figures of ``make period`` below come from
eleven such pulses.

``make period`` runs the power bench over periods at every corner (run work/period, this design,
stage 1 extracted). It gave the output edges below, out of eleven, and the power.

.. list-table::
   :header-rows: 1

   * - Period
     - tt
     - ss_hot
     - ff_cold
   * - 10 ns
     - 11, 0.951 mW
     - 1, 0.759 mW
     - 11, 1.048 mW
   * - 8 ns
     - 1, 1.018 mW
     - 1, 0.901 mW
     - 11, 1.298 mW
   * - 6 ns
     - 1
     - 1
     - 1
   * - 5 ns
     - 1
     - 1
     - 1
   * - 4 ns
     - 1
     - 1
     - 0

The shortest period with every edge is 10 ns at tt and 8 ns at ff_cold. At ss_hot no period of
the list passes every edge. The crossing runs (below) give 1 edge of eleven at ss, 1.7 V, −20 °C
and 9 at ff, 1.7 V, 100 °C at the 10 ns period. Fully reset, stages 3 and 4 resolve in 3.8 and
7.2 ns at ss_hot (sweep, first pulse, an earlier state of stages 2 to 4), and stage 3 must also
reset within the same 10 ns, so a stage latched high holds the next stage's input high. A 0.64 µm
stage-2 reset pull-up had brought ss_hot to 9 edges of eleven on the earlier sizes. With the
wider feedback pmos, the larger arbiters and the new input driver it passes one, and which of
these costs the edges was not isolated. The 100 MHz rate at the slow corners is listed as
missed in signoff/pending.

Real-number model
-----------------

The model (model/ta_model.sv) cascades ΔTout = α·ΔTin + β over six blocks, with the sign of
each stage's twist. The model bench measures every block's α and β at the corner in a bench of
its own, in chain order. ta_edge_in is driven through 50 Ω with 30 ps edges and loaded by stage 1.
Stage 1 is driven through a copy of ta_edge_in. Each later stage, and the output buffer, is
driven by a copy of the whole stage before it and loaded by the next block (the output buffer
by 20 fF). Each block is swept over ±5 ps times the gain measured ahead of it, in eleven pulses
at 40 MHz, and α and β are the least-squares slope and intercept over the ΔT measured at the
block's own pins (β at the block output). The reference is the chain's own sweep at the same
corner. The block benches run at the project's reltol of 1e-5 with trtol 7, as the chain's sweep
does (stage 4 at the project's trtol of 1). Stage 1 is extracted throughout.

.. list-table::
   :header-rows: 1

   * - Block α (β at its output, ps)
     - tt
     - ss_hot
     - ff_cold
   * - ta_edge_in
     - 1.0010 (−0.002)
     - 1.0082 (−0.003)
     - 0.9906 (−0.002)
   * - stage 1
     - 3.098 (0.092)
     - 3.204 (0.364)
     - 3.025 (−0.091)
   * - stage 2
     - 3.116 (−0.002)
     - 3.330 (−0.008)
     - 3.107 (−0.007)
   * - stage 3
     - 3.363 (0.002)
     - 3.562 (−0.050)
     - 3.287 (0.009)
   * - stage 4
     - 3.648 (0.008)
     - 3.924 (−0.003)
     - 3.292 (−0.005)
   * - ta_edge_out
     - 1.0014 (0.012)
     - 1.0022 (−0.015)
     - 1.0002 (0.024)
   * - model gain
     - 118.75
     - 150.64
     - 100.77
   * - chain gain, sweep
     - 118.98
     - 150.92
     - 100.98
   * - model against chain (limit 5 %)
     - 0.19 %
     - 0.19 %
     - 0.20 %

All figures in the table come from the clean-clone CI run of commit 657371b (model bench). The β values are the layout's and the
schematic's own asymmetry, since corner runs have no mismatch.

Behind copies of the preceding stage's output inverters, fed from the sources, stage 2 gained
4 % less than in the chain and the model missed its row by 5.3 to 7.8 % (see the design notes).
The whole preceding stage is therefore the driver.

The planted fault stage3_delay_lengths types stage 3's delay inverters with stage 2's lengths
(0.3 µm in place of 0.45 µm). It raises α3 in the model bench from 3.50 to 5.30 at ss_hot (run
work/fQ, outside CI). In CI it takes the chain's gain at ff, 1.7 V, 100 °C to 260.1, which that
crossing's gain row catches in one sweep run.

The model bench, and with it each block's bench, was run at the crossings with ``signoff sim``
on this tree (the same runs as ``make crossings``, stage 1 extracted, outside CI):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Model gain
     - Chain gain
     - Model against chain
   * - ss, 1.7 V, −20 °C, high R and C
     - 64.82
     - 64.58
     - 0.38 %
   * - ff, 1.7 V, 100 °C, low R and C
     - 163.59
     - 164.29
     - 0.43 %
   * - ss, 1.7 V, 100 °C, low R and C
     - 170.83
     - 171.06
     - 0.13 %
   * - ff, 1.9 V, −20 °C, high R and C
     - 88.74
     - 88.79
     - 0.06 %

With the block benches at reltol 1e-4 the slow, cold crossing read 70.7 against 64.6 (9.45 %),
because stage 2 gained 2.62 in its bench against 2.52 in the chain. The block benches now run at
the project's reltol (see the design notes).

Offset and trim
---------------

The mismatch bench simulates one sample a deck: three untwisted pulses at −2, 0 and +2 ps
give each stage's α and β at every stage boundary, one test-mode edge is read by the
arbiters, and the twist rule sets the crossbars. The 0 ps pulse then runs alone, twisted by the
rule, and once more with every twist set. Those two runs end 2 ns after the later output edge
of the untwisted 0 ps pulse, so the window follows the corner's latency (about 21.6 ns at ss_hot
and 13.9 ns at ff_cold). The deck runs at reltol 1e-4, which against 1e-5 moved the
input-referred offsets by at most 0.008 ps on samples 1 to 3 at tt. ``make mismatch-corners``
runs four samples at ss_hot and at ff_cold (run build/mismatch_corners, this design, stage 1
extracted, outside CI):

.. list-table::
   :header-rows: 1

   * - Sample
     - ss_hot, before trim, ps
     - ss_hot, after trim, ps
     - ff_cold, before trim, ps
     - ff_cold, after trim, ps
   * - 1
     - 0.80
     - 0.12
     - 0.22
     - 0.11
   * - 2
     - 0.88
     - 0.86
     - 0.64
     - 0.65
   * - 3
     - 1.64
     - 0.56
     - 0.65
     - 0.01
   * - 4
     - 3.56
     - 2.24
     - 1.85
     - 1.07

Over the 30 samples at tt (CI):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Status
   * - input-referred offset after trim, worst sample
     - ≤ 3 ps
     - 2.57 ps (sample 10)
     - met
   * - mean of 0.81·before² − after² (RMS ratio ≤ 0.9)
     - ≥ 0
     - 14369 ps²
     - met
   * - mean of matches − 0.95·eligible
     - ≥ 0
     - 0.095 (76 of 77 eligible stages read right)
     - met
   * - input-referred offset before trim, worst sample (stretch)
     - ≤ 3 ps
     - 4.09 ps (sample 23)
     - missed
   * - σβ output-referred, stages 1 to 4 (plan budget 1.6, 5, 16, 50 ps)
     -
     - 2.57, 10.3, 24.2, 87.9 ps
     - above budget

The project row offset_after_trim_rms holds the mean square of the offset after trim over the
30 samples to at most 0.64 ps² (0.8 ps rms), so that the 3 ps limit on the worst sample is
met with margin and not by the draw. On the current circuit (clean-clone CI run of commit
0c5f0bf, stage 1 extracted) it is 1.81 ps² (1.34 ps rms) with a worst sample of 2.93 ps
(sample 26), so the row is missed and listed in signoff/pending. Another draw of 30 samples
(``signoff sim signoff/timeamp.toml mismatch --samples 30 --seed 31 --corner tt`` on commit
41b6988, outside CI) gives 1.79 ps² and a worst sample of 3.87 ps, over the 3 ps limit. The twist rule leaves each
sample ±(|b1| − |b2| + |b3| − |b4|) of the stage offsets referred to the input, and stage 1
alone leaves its 0.85 ps rms (Design notes, Spread of the offset after trim).

The polarity row holds with 76 of 77 eligible stages read right. These 30 samples are other
draws than those of earlier runs, because the inverter added to ta_edge_in for inputs_low comes
before later devices in ngspice's order of mismatch draws.

.. image:: offsets.png
   :width: 80%

The plot (generated by ``make plots`` from CI's mismatch runs) gives each sample's
input-referred offset before and after the trim against the 3 ps limit.

The mismatch bench also runs the real-number model on each sample's own stage α and β from the
untwisted pulses. It prints the pattern that the rule picks from the exact signs of β, the
pattern with the smallest output offset, and both offsets. The rule makes the stage offsets
alternate in sign, which lowers the RMS offset over many samples, but it picks the smallest
offset of the eight patterns in only 2 of the 30 samples (CI). The other 28 are listed below,
with the offset after the trim that the transistor chain gave. A pattern is written as the
twists of stages 2, 3 and 4. The model offsets are input-referred, and they leave out the
crossbar skews and the buffers, which the transistor figure contains.

.. include:: rule_misses.rst

Offset components
-----------------

Each mismatch sample also prints the parts of the offset, so that they can be held to the
plan's budgets. No row gates them. Differences are taken at the 0 ps pulse unless stated, and
the crossbar skews at the core input nets of each stage (xchain.xsK.core_a, core_b). The rms
figures below are over the 30 samples of the CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Budget, rms
     - rms, stages 1 to 4
   * - β referred to the input
     - β_k / (α_1 ⋯ α_k)
     - 0.5 ps each
     - 0.83, 1.07, 0.74, 0.76 ps
   * - test-mode β less β in normal use
     - stage-k output difference at the test edge, from n_k in the test-mode run, less β_k
     - 1 ps
     - 1.71, 3.43, 8.19, 23.1 ps
   * - straight pair skew
     - dT(core) − dT(n_k−1), untwisted
     - 0.1, 0.3, 1, 3 ps
     - 0.060, 0.33, 1.66, 2.94 ps
   * - crossed pair skew
     - dT(core) + dT(n_k−1), every twist set
     - 0.1, 0.3, 1, 3 ps
     - 0.060, 0.31, 1.70, 2.04 ps

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Budget, rms
     - rms
   * - ta_edge_in skew
     - dT(n0) − dT(in)
     - 0.1 ps
     - 0.124 ps
   * - ta_edge_out skew at its own input
     - dT(out) − dT(n4)
     - 10 ps
     - 6.4 ps
   * - ta_edge_out skew referred to the input
     - the same over α_1 ⋯ α_4
     - 0.1 ps
     - 0.053 ps

Every stage is above its 0.5 ps input-referred budget, ta_edge_in is above its
0.1 ps budget, and the test-mode difference is far above its 1 ps budget at stages 3 and 4. The offset after trim still meets its
row because the twists alternate the signs of the larger output-referred offsets.

Arbiter offset
--------------

The arbiter bench holds one copy of each stage's arbiter, with the parameters of the
ta_arbiter instance in that stage's file. Each copy is driven through 50 Ω and a scaled copy of
its stage's output inverter, with the load scaled alike and the input load of the other
arbiters that the scaled load stands for, so that its inputs rise as that stage's output does in
the chain. A unit test compares the copies and their drivers with the stage files. The offset is
the difference t(b) − t(a) at the copy's own inputs at which it turns from b_first to a_first, so
the drivers' own skew does not enter it. It is found by bisection over 13 runs of one edge each,
starting from ±128 ps at the sources, which leaves a bracket of about 0.031 ps.

.. list-table::
   :header-rows: 1

   * - Stage
     - First buffer (nmos, pmos), µm
     - σ of the offset at the stage output
   * - 1
     - 4/0.4, 0.84/0.15
     - 1.14 ps
   * - 2
     - 4/0.4, 0.84/0.15
     - 2.36 ps
   * - 3
     - 2/1, 0.42/0.5
     - 3.22 ps
   * - 4
     - 2/1, 0.42/0.5
     - 2.93 ps

The offsets come from CI, 30 samples at tt, with schematic copies. In stages 3 and 4 the first
buffer has a long nmos for matching and a weak pmos that only resets it, which keeps its crowbar
current on the slow stage edges low. The plan budgets every arbiter at σ ≤ 0.3 ps, and four
stretch rows (arbiter_offset_1 to arbiter_offset_4) print each figure against it. Every stage is
above that budget.

Trim procedure
--------------

After reset every twist is 0. On trim_start the sequencer asserts test_mode and arb_en and
fires nine test edges, each high for 4 clock cycles and low for 3. The arbiter outputs pass a
two-flop synchroniser and are voted at the third clock edge after each rising test edge. A
stage with neither a_first nor b_first at a vote counts as 0 and sets its undecided bit. The
majority of nine gives p_k, then twist_k = ~(p_k−1 ^ p_k) for k = 2 to 4 and twist_1 =
twist_2 ^ twist_3 ^ twist_4, which keeps the gain positive. test_mode then drops and
trim_done rises, 67 cycles after the start (0.67 µs at 100 MHz).

A trim starts when trim_start is first seen high while the sequencer is idle. A request held
high therefore runs one trim, and a request raised during a trim is ignored, also when it is
still high after trim_done. A second trim clears trim_done at its start and replaces every
polarity, undecided and twist bit. A reset at any point of the procedure returns every output
to 0 at once, and the next request runs a whole trim.

.. list-table::
   :header-rows: 1

   * - Sequencer figure
     - Result
     - Source
   * - self-checking bench around the real-number model
     - 0 failures (163 cases, 2436 checks)
     - CI, logic bench, Icarus, and the same with make -s logic-bench on this design
   * - outputs unknown after reset
     - 0
     - CI, logic bench, Icarus, and the same on this design
   * - re-twist bench around the real-number model
     - 0 failures (68587 checks)
     - make -s retwist-bench, this design, outside CI
   * - setup and hold slack, slow and fast corners, 5 % derate
     - 0.982 ns, 0.156 ns
     - bash flow/run.sh, this design, outside CI, routed sky130_fd_sc_hd netlist
   * - routing and DRC violations
     - 0
     - bash flow/run.sh, this design, outside CI
   * - area
     - 858 cells, 9236 µm², 66 % of the 120 µm × 120 µm core of a 140 µm × 140 µm die
     - bash flow/run.sh, this design, outside CI (6_report.log)

Periodic re-twist
-----------------

With retwist_en high and interval above 0, and after a production trim, the sequencer repeats
the polarity test while the macro is in use, so that the twists follow the stage offsets as they
drift. The design description (Periodic re-twist) gives the whole procedure.

After interval × 1024 cycles the sequencer waits until both inputs have been low, with no input
edge, for max(quiet, 4) cycles in a row. It then raises retwist_busy and waits 4 more cycles
(40 ns). An input edge in that time ends the attempt, busy falls, and the wait starts again.
Test mode follows, with the nine test edges of the production trim. A stage's sign moves only
when two re-twists in a row read it the same way without a void read, and the twists then
follow the production rule, which keeps the gain positive. The new twists are applied while test
mode still holds the crossbars off. Busy falls one cycle after both inputs are seen low
following test mode, and retwist_count increments. polarity and undecided keep the production
trim's reading.

Pulses that start while retwist_busy is low are never blocked or cut. Pulses that start while it
is high may be, and should be discarded. A pulse source that starts no pulse after the first
clock edge at which it sees busy high loses none. Busy is also high through every production
trim, from the request onwards. A trim entered at once cuts any pulse in flight, so the inputs
must be kept low when trim_start is raised with busy low. retwist_hold high stops every
re-twist that has not yet reached test mode, so hold raised while busy is low keeps every twist
until it falls. Turning retwist_en off ends a re-twist without changing the twists, and the
sequencer then returns to the production twists by a short visit to test mode. trim_start ends
a re-twist the same way and the trim follows, with busy high throughout. rst_n clears every
output at once, as before.

.. list-table::
   :header-rows: 1

   * - retwist_busy high
     - Cycles
     - Source
   * - re-twist, inputs low at its end
     - 74 (4 before test mode, 66 in it, 4 after)
     - make -s retwist-bench, this design, outside CI
   * - re-twist, a pulse held across its end
     - up to 97
     - the same run
   * - return to the production twists
     - 10
     - the same run
   * - production trim
     - 70
     - the same run
   * - attempt ended by an input edge
     - 1 to 4
     - the same run

The re-twist bench runs the sequencer around the real-number model with 15 ns of chain latency,
arbiter offset and noise, drifting offsets and running inputs (Periodic re-twist, Verification).
In that run it completed 115 re-twists, 48 of which moved a twist, through 105 sign changes of
the stage offsets. It passed 16562 of 16648 pulses, each through a positive gain, and lost 86,
all from a source that ignored busy and each started with busy high.

The macro drives inputs_low from the input buffer's NOR through one minimum inverter and a
sky130_fd_sc_hd__buf_2. The quiet bench drives the chain inputs through 50 Ω with pulses on both
lines, on each line alone, overlapping, and 0.5 ns wide, and counts every stretch of input
activity in which inputs_low does not fall once and rise once (row quiet_output).

.. list-table::
   :header-rows: 1

   * - Corner
     - Misses
     - First input rising to inputs_low falling, ns
     - Last input falling to inputs_low rising, ns
   * - tt
     - 0
     - 0.30
     - 0.45
   * - ss_hot
     - 0
     - 0.43
     - 0.63
   * - ff_cold
     - 0
     - 0.22
     - 0.33

These come from ``signoff sim`` of the quiet bench on this design, stage 1 extracted.

Synchroniser MTBF
-----------------

In the routed netlist, a_first, b_first and inputs_low each pass two sky130_fd_sc_hd__dfrtp_1
flops, and edge_flag passes two sky130_fd_sc_hd__dfstp_1 flops. A data edge close to the clock
edge leaves the first flop's master latch near its balance point, and the clock-to-Q delay then
grows as t_cq = t_0 − τ·ln(Δ), where Δ is how far the data edge arrives ahead of the balance
point. A synchroniser fails when t_cq exceeds the clock period less the second flop's setup
time, that is, when the first flop needs more than its resolution time t_r beyond its nominal
clock-to-Q. This happens in a window of T_0·e^(−t_r/τ) around the balance point, with
T_0 = e^((t_0 − t_cq,nominal)/τ), so the MTBF of one synchroniser is
e^(t_r/τ) / (T_0·f_clk·f_data). The setup time is that of the Liberty file of the same corner
at the simulated slews, and t_r is 9.3 to 9.5 ns at the slow corner and 100 MHz.

The bench (bench/mtbf.sp) drives the flop's clock through a sky130_fd_sc_hd__clkbuf_16 and its
data through a sky130_fd_sc_hd__clkdlybuf4s15_1, as in the routed netlist, and loads Q with the
second flop. Every case takes 31 runs: a bisection finds the balance point to 1.2 × 10⁻¹⁶ s,
and a sweep reads t_cq with the data from 10⁻¹² s down to 10⁻¹⁵ s ahead of it. The fit starts
at the first point delayed by 2τ or more and ends where half a decade no longer adds the
fitted step within 15 %, because the solver scatters the balance point by about 10⁻¹⁵ s. Every
fit holds five points. Data that misses the edge moves Q by 6 mV at most, so the window lies on
the captured side alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Flop and data edge
     - τ, ps
     - T_0, s
     - Nominal t_cq, ps
   * - tt, 1.8 V, 27 °C
     - dfrtp_1, rising
     - 43.2
     - 4.9 × 10⁻¹²
     - 198
   * - tt, 1.8 V, 27 °C
     - dfrtp_1, falling
     - 40.9
     - 9.7 × 10⁻¹²
     - 212
   * - tt, 1.8 V, 27 °C
     - dfstp_1, rising
     - 39.0
     - 4.8 × 10⁻¹²
     - 317
   * - ss, 1.60 V, 100 °C
     - dfrtp_1, rising
     - 104.1
     - 7.7 × 10⁻¹²
     - 331
   * - ss, 1.60 V, 100 °C
     - dfrtp_1, falling
     - 100.2
     - 2.2 × 10⁻¹¹
     - 354
   * - ss, 1.60 V, 100 °C
     - dfstp_1, rising
     - 127.2
     - 5.5 × 10⁻¹²
     - 543

The data rates are the worst the design allows. inputs_low rises and falls once for each input
pulse, 200 M transitions/s at 100 MHz pulses. A winning arbiter line rises at each of the nine
test edges of a trim and falls after it, 18 transitions in 67 cycles with trims run back to
back. edge_flag rises at most once for each pulse, 100 M transitions/s, and falls a fixed time
after a clk edge. Every rate is taken at a phase uniform against clk.

.. list-table::
   :header-rows: 1

   * - Corner
     - inputs_low, 200 M transitions/s
     - Each arbiter line, trims back to back
     - Failure probability of one arbiter line per trim
     - edge_flag
     - Whole sequencer (ten synchronisers)
   * - tt, 1.8 V, 27 °C
     - 5.8 × 10⁸⁵ years
     - 4.3 × 10⁸⁶ years
     - 5.0 × 10⁻¹⁰¹
     - 1.0 × 10⁹⁵ years
     - 2.8 × 10⁸⁵ years
   * - ss, 1.60 V, 100 °C
     - 1.7 × 10²⁷ years
     - 1.3 × 10²⁸ years
     - 1.7 × 10⁻⁴²
     - 4.1 × 10¹⁹ years
     - 4.1 × 10¹⁹ years

These come from ``make mtbf``, outside CI, on the schematic of the kit cells with no extracted
wiring (30 fF on the clock leaf, 5 fF on the data line and 2 fF on Q). The slow corner is the
flow's timing corner, below the 1.7 V of the rated supply. The figures extend the fit from
10⁻¹⁵ s to windows of 10⁻⁴³ s and less, so they show a wide margin rather than a lifetime. One
run takes 4.7 CPU-minutes in six ngspice runs of one thread, two at a time.

Trim and test mode on transistors
---------------------------------

The trim bench runs the procedure on the transistor chain, with the sequencer co-simulated at
100 MHz, at reltol 1e-4. It then holds the sequencer in reset, holds the twists that it read at
the chain's pins with series sources, and applies pulses at −3 and +3 ps at the project's
tolerance for the gain after the trim, and one 0 ps pulse untwisted for the output offset before
it. Against reltol 1e-5 the relaxed trim moved the test-mode differences by at most 0.09 ps within
10 ps of zero and left every read and twist unchanged (tt, no mismatch and samples 1 to 3). Corner
runs have no mismatch, so their arbiters see exact ties, and the trim row therefore runs three
fixed-seed mismatch samples at every corner. It counts three kinds of miss. The first is a stage
whose own output difference at the first test edge exceeds 4 ps in magnitude while the
sequencer's polarity for it disagrees or is undecided. The second is a twist line of the chain at
the end of the trim that differs from the rule applied to the sequencer's own polarity bits. The
third is a stage whose sign in the two gain pulses (its ΔT change over its input's) is not
(−1)^twist, as with twist lines swapped inside the chain or a crossbar that does not switch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain after trim, no mismatch
     - Eligible stages, samples 1, 2, 3
     - Misses
   * - tt
     - 128.6
     - 2 3 4, 1 2 3 4, 2 3 4
     - 0
   * - ss_hot
     - 168.7
     - 2 3 4, 1 2 3 4, 2 3 4
     - 0
   * - ff_cold
     - 104.9
     - none, 2 3 4, 2 3 4
     - 0

These come from the clean-clone CI run of commit 657371b. Stage 4 is eligible in every sample
at tt, so the planted fault arbiter4_swapped (the stage-4 arbiter wired to the stage outputs in
the wrong order) must be read wrong in each of them there, and CI checks that it fails the trim
row at tt (trim_polarity_typical). At ff_cold no stage of sample 1 passes 4 ps in test mode.

The runt bench runs the chain with 100 MHz inputs of 5 ns and holds test mode for one period
from each of eight phases 1.25 ns apart, so that every phase sees one entry and one exit. A runt
at the stage-1 input (n0a, n0b) is a pulse shorter than 0.8 of the source's high time, a swing
that turns back before it reaches 10 % or 90 % of the supply, or an edge with no partner on the
other line within 1 ns. In CI it counts no runt at tt, ss_hot or ff_cold, with 8 of the 18 source
pulses held back by test mode at each corner. ta_edge_in keeps a pulse that has started until its
input falls, so an enable change during a pulse cannot cut it short.


Stage 1 layout
--------------

Stage 1 (ta_stage1, with its crossbar, test short and arbiter) is drawn by ``make layout``,
which runs layout/ta_stage1.tcl in Magic and writes build/layout/ta_stage1.gds. Every device
comes from the kit's generators as a single finger, wider devices are parallel fingers, and
every route is drawn from coordinates in the script. The sizes are one table at the top of the
script and the placement follows them. The script writes no GDS when routes of two nets come
closer than the metal spacing, which a change of size can cause.

.. image:: ta_stage1.png
   :width: 35%

The a half of the stage is on the left and the b half is its mirror image on the right. From
the bottom, the bands hold the switch decode, the crossbar and test short, the input buffers,
the two delays, the two latch bands, the output inverters and the arbiter.

* The crossbar and the short are an array of six columns in two rows. Each transmission gate
  has one finger in each row, on a diagonal, so the four crossbar gates share one centroid.
* The latches are a cross-coupled quad. Each latch has its set gate in one latch band and its
  reset gate diagonally across in the other, its two capacitors are on a diagonal as well, and
  each latch row ends in a dummy input finger tied to vss.
* The two delays interleave their input and feedback fingers a b a b across the centre line,
  with their capacitors mirrored.
* Every crossbar and short gate has its own pair of minimum gate-driver inverters beside the
  decode, so the a and b lines share no gate node.
* A vdd shield on m1 runs between the facing core_a and core_b stripes of the two middle
  crossbar columns.

Magic's full rules and the kit's KLayout deck find no error, and netgen matches the extracted
stage to spice/ta_stage1.spice. Extraction is capacitance only. ``signoff run
signoff/ta_stage1.toml`` judges the drawn stage on its own (DRC, LVS, extraction, the stage gain
at every corner and the planted layout fault latch_feedback, a missing contact on one latch
feedback device), and in CI it ends with SIGNOFF PASS. The stage is 3174.3 µm².

The stage bench drives stage 1 through the input buffer, 50 Ω and 30 ps edges, and loads it
with a copy of stage 2. On the extracted stage (CI, stage-1 configuration) it gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - stage gain α1 over ±4 ps, 40 MHz
     - 2.8 to 3.55 (plan)
     - 3.107
     - 3.217
     - 3.040
   * - stage offset with no mismatch, input-referred, ps
     - ≤ 0.1 (plan)
     - 0.033
     - 0.115
     - −0.024

The offset with no mismatch is the layout's own asymmetry, and it is above the plan's 0.1 ps at
ss_hot. The extracted wiring capacitance of the timing nets, from ``python3
layout/extracted_caps.py build/signoff/ta_stage1/netlists/ta_stage1.spice`` on the CI
extraction, is:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted, fF
     - Estimate before drawing, fF
     - a − b, fF
     - Route, µm
   * - win_a
     - 14.37
     - 2
     - 0.0010
     - 58.8
   * - lose_a
     - 14.74
     - 2
     - −0.0008
     - 62.2
   * - a_slow
     - 8.92
     - 1
     - 0.0033
     - 31.8
   * - a_late
     - 7.01
     - 2
     - −0.0004
     - 30.3
   * - a_early
     - 13.20
     - 2
     - 0.0732
     - 67.2
   * - core_a
     - 14.76
     - 2
     - −0.0366
     - 45.2

The extracted figure is the net's whole wiring capacitance, coupling to other nets included,
and the route is the length of the lines that the script draws for that net. The b nets carry
the same figures with the sign of the difference turned. The stage was resized for the drawn
loads (latch feedback devices and the crossbar gate drivers), which is what brings α1 back inside
its band.

The drawn crossbar couples each input line to the other by about 5 fF, mostly through the
source and drain metal of the off swap gates, which pulled the later edge forward and passed
only 0.94 of ΔT to the stage input. ta_edge_in cancels it with 5.75 fF of planned cross-coupling
from each output to the other line's driver gate, which falls while the other output rises, and
a 128 µm driver pmos. That coupling is wiring, and it must be drawn when ta_edge_in is laid out.

Area
----

Stage 1 is 3174.3 µm² as drawn (ta_stage1.area_um2 from signoff, CI). With the re-twist mode the
sequencer's routed block is 140 µm × 140 µm, with 858 cells and 66 % utilisation of its core
(bash flow/run.sh on this design, outside CI). Without the mode it was 100 µm × 100 µm (CI). The rest of the
analog macro is not drawn, and its area is an estimate. ``python3 doc/area_estimate.py
--stage1-um2 3174.3`` sums each block's device footprint (channel width times its length plus
two 0.29 µm contacted diffusions, MIM area and standard-cell outlines) and scales the drawn
stage 1's area by the ratio of footprints:

.. list-table::
   :header-rows: 1

   * - Block
     - Area, µm²
     - Source
   * - ta_edge_in
     - 4030
     - estimate
   * - ta_stage1
     - 3174
     - drawn
   * - ta_stage2
     - 3520
     - estimate
   * - ta_stage3
     - 2270
     - estimate
   * - ta_stage4
     - 1990
     - estimate
   * - ta_edge_out
     - 150
     - estimate
   * - control line and test edge drivers
     - 2470
     - estimate
   * - sequencer
     - 19600
     - routed block outline
   * - whole macro, without top-level routing
     - about 37200 (0.037 mm²)
     - estimate

The estimate takes stage 1's packing density for every block. Wide devices such as the input
buffer's driver pack more densely than stage 1's many small ones, so those figures are likely
high, and the wiring between blocks is not included.
