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
arbiters, the twist rule sets the crossbars, and the same pulses run twisted. Over the 30
samples of CI at tt:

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

Area
----

Stage 1 is 2888 µm² (28.6 µm × 101.1 µm, ta_stage1.area_um2 from signoff). The rest of the
analog macro is not drawn yet. The sequencer's routed block is
100 µm × 100 µm.
