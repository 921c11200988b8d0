radtwist-timeamp datasheet
==========================

radtwist-timeamp amplifies the time difference ΔT = t(b) − t(a) between two rising edges by
about 100, for on-chip jitter BIST beside an ADPLL on SKY130 (nfet_01v8, pfet_01v8, and
sky130_fd_sc_hd for the sequencer). It runs from 1.7 to 1.9 V and from −20 to 100 °C.

Four Lee–Abidi stages are cascaded. Each stage races its two input edges in two cross-coupled
NAND latches, one against a copy of the other edge delayed by Toff, so the difference of the
two resolve times is about τ·ln((Toff + ΔT)/(Toff − ΔT)), with a gain of about 2τ/Toff near
zero. The delay is built from the latch's own gate and capacitor kinds, so τ/Toff tracks
process, supply and temperature. A transmission-gate crossbar at each stage input can swap the
two lines, which negates every offset accumulated ahead of that stage. A symmetric test short
drives both core inputs of a stage from its own test edge driver, and a balanced SR-latch
arbiter with a metastability filter reads the sign of the stage's output offset. Each stage is
reset by the falling edges of its inputs, so the inputs are pulses.

Every figure below names its run. "CI" is ``signoff run signoff/timeamp.toml`` in a clean
clone, which runs every bench at tt, ss_hot and ff_cold and the mismatch rows with 30
fixed-seed samples at tt. The CI figures were taken on the schematic, with its estimated wire
loads, before stage 1 was drawn. Every chain bench now simulates the extracted stage 1, which
lowers the gain (see Stage 1 layout).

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
   * - vdda, vssa, vddd, vssd
     - supply
     - analog and digital supplies

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - total gain, least-squares slope over ±5 ps
     - 50 to 200
     - 99.1
     - 113.6
     - 96.8
     - CI, sweep bench, schematic
   * - deviation from the best-fit line, % of full scale
     - ≤ 5
     - 0.60
     - 0.40
     - 1.78
     - CI, sweep bench, schematic
   * - stage gains α1 to α4
     -
     - 3.22, 3.27, 3.13, 3.18
     - 3.28, 3.38, 3.17, 3.38
     - 3.47, 3.36, 3.12, 2.91
     - CI, sweep bench, schematic
   * - gain after the trim by the sequencer (d_cosim)
     - 50 to 200
     - 98.4
     - 113.2
     - 94.8
     - CI, trim bench, schematic
   * - power at 100 MHz, mW
     - ≤ 1
     - 0.665
     -
     -
     - CI, power bench, schematic
   * - shortest stage input high time over its resolve latency, 100 MHz
     - ≥ 1.5 (plan)
     - 3.70
     -
     -
     - CI, power bench, schematic
   * - deviation over ±10 ps, % (stretch)
     - ≤ 5
     - 2.51
     - 0.97
     - 9.13
     - CI, sweep_wide bench, schematic
   * - added jitter, input-referred, ps rms (.noise estimate)
     - ≤ 1.5 (0.7 stretch at tt)
     - 0.052
     - 0.088
     - no value, the run is void

     - CI, noise bench, schematic

The gain at the crossings of the supply and temperature ranges is 51.5 at ss, 1.7 V, −20 °C
(high R and C) and 99.7 at ff, 1.7 V, 100 °C (low R and C), both from CI rows of the sweep
bench on the schematic. The slow, cold crossing is the lowest gain seen, 3 % above the limit.

Offset and trim
---------------

The mismatch bench simulates one sample a deck: three untwisted pulses at −2, 0 and +2 ps
give each stage's α and β at every stage boundary, one test-mode edge is read by the
arbiters, and the twist rule sets the crossbars. The 0 ps pulse then runs alone, twisted by the
rule, and once more with every twist set. The CI run below still ran all three pulses twisted.
Over its 30 samples at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Status
   * - input-referred offset before trim, worst sample (stretch)
     - ≤ 3 ps
     - 5.09 ps
     - missed
   * - input-referred offset after trim, worst sample
     - ≤ 3 ps
     - 3.93 ps (1 of 30 samples above 3 ps)
     - missed
   * - mean of 0.81·before² − after² (RMS ratio ≤ 0.9)
     - ≥ 0
     - 10176 ps²
     - met
   * - mean of matches − 0.95·eligible
     - ≥ 0
     - −0.062 (77 of 83 eligible stages read right)
     - missed
   * - σβ output-referred, stages 1 to 4 (plan budget 1.6, 5, 16, 50 ps)
     -
     - 2.6, 12.1, 29.4, 60.3 ps
     - above budget

The misreads are on stages 2 to 4 with |β| of a few picoseconds above the 4 ps threshold.
Stages 1 and 2 carry more than their offset budgets, which is what leaves the offset after
trim above 3 ps in one sample.

Offset components
-----------------

Each mismatch sample also prints the parts of the offset, so that they can be held to the
plan's budgets. No row gates them. Differences are taken at the 0 ps pulse unless stated, and
the crossbar skews at the core input nets of each stage (xchain.xsK.core_a, core_b).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Budget, rms
     - rms, stages 1 to 4
   * - β referred to the input
     - β_k / (α_1 ⋯ α_k)
     - 0.5 ps each
     - 0.83, 1.23, 0.96, 0.63 ps
   * - test-mode β less β in normal use
     - stage-k output difference at the test edge, from n_k in the test-mode run, less β_k
     - 1 ps
     - 1.59, 3.71, 14.2, 23.0 ps
   * - straight pair skew
     - dT(core) − dT(n_k−1), untwisted
     - 0.1, 0.3, 1, 3 ps
     - 0.043, 0.21, 3.63, 9.64 ps
   * - crossed pair skew
     - dT(core) + dT(n_k−1), every twist set
     - 0.1, 0.3, 1, 3 ps
     - 0.034, 0.27, 2.79, 10.4 ps

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Budget, rms
     - rms
   * - ta_edge_in skew
     - dT(n0) − dT(in)
     - 0.15 ps with the stage-1 pair in use
     - 0.116 ps
   * - ta_edge_out skew at its own input
     - dT(out) − dT(n4)
     - 10 ps
     - 32.2 ps
   * - ta_edge_out skew referred to the input
     - the same over α_1 ⋯ α_4
     - 0.1 ps
     - 0.34 ps

These rms figures come from ``signoff sim`` of the mismatch bench, 30 samples at tt, on the
schematic, while the deck still held the arbiter copies. The same run gave 4.19 ps worst offset
after trim (2 of 30 samples above 3 ps), a mean RMS-ratio margin of 8341 ps² and a polarity
margin of −0.062 (77 of 83). Without the copies, samples 1 to 3 at tt (stage 1 extracted) give
the same figures to within 0.003 ps at the input and 0.04 ps at a stage output, because the
chain no longer shares its time points with the copies.

Arbiter offset
--------------

The arbiter bench holds one copy of each stage's arbiter, with the parameters of the
ta_arbiter instance in that stage's file. Each copy is driven through 50 Ω and a scaled copy of
its stage's output inverter with the load scaled alike, so that its inputs rise as that stage's
output does in the chain. A unit test compares the copies and their drivers with the stage
files. The offset is the difference t(b) − t(a) at the copy's own inputs at which it turns from
b_first to a_first, so the drivers' own skew does not enter it. It is found by bisection over
13 runs of one edge each, starting from ±128 ps at the sources, which leaves a bracket of about
0.031 ps. A read with neither output high counts as b_first in the search and is left out of the
figure. An offset outside the search is printed as nan.

.. list-table::
   :header-rows: 1

   * - Stage
     - Arbiter
     - Input rise, 10 to 90 %, copy (chain)
     - σ of the offset at the stage output
   * - 1
     - default
     - 170 ps (197 ps)
     - 1.20 ps
   * - 2
     - default
     - 385 ps (383 ps)
     - 1.60 ps
   * - 3
     - small buffers
     - 700 ps (694 ps)
     - 12.4 ps
   * - 4
     - small buffers
     - 780 ps (774 ps)
     - 18.2 ps

The offsets come from ``signoff sim`` of the arbiter bench, 30 samples at tt, with schematic
copies. The chain rise times are from mismatch sample 1 at tt with stage 1 extracted. The
stage-1 copy keeps the rise time of the schematic stage, which is 27 ps faster than the extracted
one. The plan budgets every arbiter at σ ≤ 0.3 ps, and four stretch rows (arbiter_offset_1 to
arbiter_offset_4) print each figure against it. Every stage is above that budget, and the copies
of stages 3 and 4 spread by more than the 4 ps at which a stage counts in the polarity row.

Trim procedure
--------------

After reset every twist is 0. On trim_start the sequencer asserts test_mode and arb_en and
fires nine test edges, each high for 4 clock cycles and low for 3. The arbiter outputs pass a
two-flop synchroniser and are voted at the third clock edge after each rising test edge. A
stage with neither a_first nor b_first at a vote counts as 0 and sets its undecided bit. The
majority of nine gives p_k, then twist_k = ~(p_k−1 ^ p_k) for k = 2 to 4 and twist_1 =
twist_2 ^ twist_3 ^ twist_4, which keeps the gain positive. test_mode then drops and
trim_done rises, 67 cycles after the start (0.67 µs at 100 MHz).

.. list-table::
   :header-rows: 1

   * - Sequencer figure
     - Result
     - Source
   * - self-checking bench around the real-number model
     - 0 failures (175 checks)
     - CI, logic bench, Icarus
   * - outputs unknown after reset
     - 0
     - CI, logic bench, Icarus
   * - setup and hold slack, slow and fast corners, 5 % derate
     - 1.374 ns, 0.123 ns
     - CI, flow bench, routed sky130_fd_sc_hd netlist
   * - routing and DRC violations
     - 0
     - CI, flow bench
   * - area
     - 278 logic cells, 53 % of a 100 µm × 100 µm die
     - flow bench report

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
* A net that crosses the centre line runs on a track next to its mirror net, between two vdd
  shields, so that both see the same neighbours, and the access lines of both run to the
  farther of the two tracks.

Magic's full rules and the kit's KLayout deck find no error, and netgen matches the extracted
stage to spice/ta_stage1.spice. Extraction is capacitance only.
Trim and test mode on transistors
---------------------------------

The trim bench runs the procedure on the transistor chain, with the sequencer co-simulated at
100 MHz, then applies pulses at −3 and +3 ps for the gain after the trim. Corner runs have no
mismatch, so their arbiters see exact ties, and the trim row therefore runs three fixed-seed
mismatch samples at every corner. It counts two kinds of miss. The first is a stage whose own
output difference at the first test edge exceeds 4 ps in magnitude while the sequencer's
polarity for it disagrees or is undecided. The second is a twist line of the chain at the end of
the run that differs from the rule applied to the sequencer's own polarity bits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - stage gain α1 over ±4 ps, 40 MHz
     - 2.8 to 3.55 (plan)
     - 2.47
     - 2.52
     - 2.53
     - stage1 bench, extracted stage
   * - the same before drawing, with the estimated wire loads
     -
     - 3.14
     - 3.20
     - 3.37
     - stage1 bench, schematic
   * - stage offset with no mismatch, input-referred, ps
     - ≤ 0.1 (plan)
     - −0.095
     - −0.123
     - −0.076
     - stage1 bench, extracted stage
   * - chain gain over ±5 ps
     - 50 to 200
     - 63.7
     - 75.4
     -
     - sweep bench, extracted stage 1
   * - chain gain at −20 °C
     - 50 to 200
     - 47.9
     - 35.8
     -
     - sweep bench, extracted stage 1
   * - added jitter, ps rms (.noise estimate)
     - ≤ 1.5
     - 0.067
     -
     -
     - noise bench, extracted stage 1

The stage bench drives stage 1 through the input buffer, 50 Ω and 30 ps edges, and loads it
with a copy of stage 2. The extracted stage misses the gain band at every corner, and the chain
misses its gain limit at the slow, cold crossing, because the wiring on the timing nets is 3 to
8 times the schematic's estimates (table below). The delay nodes set the gain. On the
schematic at tt, five times the estimated load on a_slow and a_late alone takes α1 from 3.14 to
2.08, while five times the load on the latch nodes raises it to 3.55. The stage sizes have not
been revised for the extracted loads.
   * - Corner
     - Gain after trim, no mismatch
     - Eligible stages, samples 1, 2, 3
     - Misses
   * - tt
     - 87.5
     - 2 3 4, 2 3 4, 3 4
     - 0
   * - ss_hot
     - 102.3
     - 2 3 4, 2 3 4, 1 2 3
     - 0
   * - ff_cold
     - 82.4
     - 2 3 4, 2 3 4, 3 4
     - 0

These come from ``signoff sim`` of the trim bench on the schematic, one run without mismatch
and samples 1 to 3 at each corner. The trim bench runs at reltol 1e-4, so its gain can differ
from the sweep bench's by about 1 %. With the stage-4 arbiter inputs swapped (the planted fault
arbiter4_swapped) the row counted a miss in samples 1 and 2 at tt.

The runt bench runs the chain with 100 MHz inputs of 5 ns and holds test mode for one period
from each of eight phases 1.25 ns apart, so that every phase sees one entry and one exit. A runt
at the stage-1 input (n0a, n0b) is a pulse shorter than 0.8 of the source's high time, a swing
that turns back before it reaches 10 % or 90 % of the supply, or an edge with no partner on the
other line within 1 ns.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted, fF
     - Estimate, fF
     - a − b, fF
     - Route, µm
   * - win_a
     - 13.40
     - 2
     - 0.000
     - 55.9
   * - lose_a
     - 13.84
     - 2
     - −0.001
     - 59.3
   * - a_slow
     - 8.10
     - 1
     - 0.003
     - 30.1
   * - a_late
     - 6.81
     - 2
     - −0.001
     - 28.1
   * - a_early
     - 13.15
     - 2
     - 0.074
     - 66.2
   * - core_a
     - 13.92
     - 2
     - −0.029
     - 42.5

The extracted figure is the net's whole wiring capacitance, coupling to other nets included,
and the route is the length of the lines that the script draws for that net. The b nets carry
the same figures with the sign of the difference turned. ``python3 layout/extracted_caps.py``
prints the table from build/extracted/ta_stage1.spice, which ``signoff extract
signoff/ta_stage1.toml ta_stage1`` writes.
   * - Corner
     - Runts
     - Pulses held back of 18
   * - tt
     - 0
     - 8
   * - ss_hot
     - 2 (one 0.42 ns pulse on both lines, test mode entered 1.25 ns before it)
     - 7
   * - ff_cold
     - 0
     - 8

These come from ``signoff sim`` of the runt bench on the schematic. The runt at ss_hot is a
missed row, described in the design notes.

Area
----

Stage 1 is 2888 µm² (28.6 µm × 101.1 µm, ta_stage1.area_um2 from signoff). The rest of the
analog macro is not drawn yet. The sequencer's routed block is
100 µm × 100 µm.
