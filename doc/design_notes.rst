Design notes
============

Each entry is a failure met while building the design, with its cause and its fix. Figures
name the run that showed them and come from the schematic unless stated otherwise.

Jagged transfer at default simulator tolerances
-----------------------------------------------

The first chain sweep at tt (``signoff sim`` of the sweep bench, schematic) gave a fit error of
18.8 %, with the stage-1 gain jumping between 2.8 and 3.3 from one 1 ps step to the next and
the input buffer passing only 85 % of the input time difference. ngspice's default truncation
error control places time points too far apart for edge times that must hold to a small
fraction of a picosecond. Every simulation now runs with ``method=gear reltol=1e-5 trtol=1``
(the ``[spice]`` options of the sign-off configuration). The same sweep then gave a fit error of
2.0 % and a smooth transfer.

Input buffer skew under mismatch
--------------------------------

The first input buffer used 1 µm gates. Two samples of the mismatch bench showed 0.4 and 2.9 ps
of skew at the stage-1 input, and eight seeded samples of the buffer alone, loaded by stage 1,
gave 2.3 ps rms with 157 ps of latency. The untrimmed budget for the buffer and the stage-1
crossbar pair together is 0.15 ps, because the twists cannot reach skew ahead of stage 1. The
enable gate was widened to 32 µm (n) and 24 µm (p) and the driver to 24 and 48 µm, which gave
0.115 ps rms and 43 ps of latency over the same eight samples.

Polarity reads that disagree with the stage offset
--------------------------------------------------

The first mismatch run of the whole chain (four samples at tt, schematic) read the wrong sign
on four of nine eligible stages, all in stages 3 and 4, so the polarity row and the RMS-ratio
row were missed. A probe of stage 3 and 4 core inputs showed a 2.5 ns transition in test mode
against 0.36 and 0.77 ns in normal use, because one kit buffer drove the test edge into every
stage's short. The core's offset comes mostly from threshold mismatch divided by the input
slew, plus a part that does not depend on slew, so a different slew can change its sign. Each
stage now gets its own test edge driver, twice the driver that feeds that stage in normal use
since it drives both lines. The same four seeds then read all eleven eligible stages right.

Offset after trim and polarity reads, first attempt
---------------------------------------------------

The first whole CI run (30 mismatch samples at tt, schematic) met the RMS-ratio row but missed
two rows. The offset after trim was 3.70 ps in the worst sample, with three samples above
3 ps, and the polarity figure was −0.095, with 76 of 83 eligible stages read right. The
output-referred offset spread of the stages was 3.3, 11.0, 25.0 and 61.4 ps rms against
budgets of 1.6, 5, 16 and 50 ps, so stages 1 and 2 dominate the residual that the twists
cannot cancel, and the misreads fall on stages 2 to 4 where |β| is 4 to 13 ps and the test-mode
offset still differs from the offset in normal use. The next attempt is to size the core input
buffers and latch devices of stages 1 and 2 for their offset budgets and to match the slew of
each stage's test edge driver to its normal driver at the core input. The second whole run, after the stage sizes were retuned,
gave 3.93 ps (one sample above 3 ps) and −0.062 (77 of 83). Both rows stand in the pending
list with the second run's figures.

Noise bench thresholds at ff_cold
---------------------------------

The noise bench first found each edge buffer's threshold with a dc sweep. At ff_cold the
sweep needed gmin stepping at every point, because the stage copies rest at their latches'
metastable point, and ended with no crossing, so the jitter row had no value at that corner.
The threshold is now found by bisection on operating points, each of which starts from the
node sets. The input buffer copy's enable latch is opaque once its inputs are high, so its held
level is set by a node set as well, or the bisection could settle on a disabled buffer.

Stage design
------------

These were met while sizing the stages on their own benches (each stage driven by the driver
ahead of it and loaded by the next stage, schematic).

* The latch's latency came out at 6 to 8 times Toff, because the uncontested discharge of the
  latch node dominates. A wide input switch at the top of each NAND stack and a weaker, longer
  feedback device at the bottom shortened it, but every stage is still slower than the plan
  (0.34, 0.69, 1.83 and 3.61 ns at tt against 0.1, 0.3, 0.9 and 2.4 ns).
* The gain drifted by 9 to 17 % across corners. A latch loaded mostly by a capacitor tracked a
  delay loaded mostly by parasitics badly over the capacitor corners, and a long-channel latch
  with a short delay tracked temperature and process badly. Both now carry the same minimum
  MIM capacitor share and the same device lengths, and the feedback PMOS width trims the
  temperature coefficient.
* Stage-1 gain swung from 3.1 to 7.9 with the shape of the driving edge. Two inverters now
  buffer each core input line.
* Stage 1's offset was 5 to 8 ps, from slow internal edges and short NMOS devices. The buffers
  are skewed so that the devices that time the rising edge are longer and wider.
* A subcircuit parameter named ln fails in ngspice, because it clashes with the log function.
* Stage 1's Toff is 55 ps rather than 30 ps, because the NAND and inverter delay does not go
  much below 45 ps here. Stage-1 power is 185 µW at 100 MHz against its 120 µW share, though
  the chain stays within its power row.

Corner supply overridden by the benches
---------------------------------------

Every bench deck set ``.param vdd=1.8 vddd=1.8`` after the sign-off header, and ngspice keeps the
last definition of a parameter, so the ss_hot and ff_cold runs of the first circuit were
simulated at 1.8 V with the right process and temperature. The runs with a supply of their own
(the crossing rows, which set it with ``at``) were not affected, because signoff writes those
parameters after the deck. A copy of the noise bench run at ff_cold showed the supply at 1.8 V.
The decks no longer define vdd or vddd, so every run takes the supply of its corner. The ss_hot
and ff_cold figures of the first circuit in the tables of this project are therefore at 1.8 V.

Estimated wire loads inside the shared cells
--------------------------------------------

The shared cells (ta_core, ta_switch, ta_arbiter, ta_delay, ta_nand2) carried their estimated
wire loads as ideal capacitors, which the drawn stage cannot keep because LVS refuses ideal
elements. The routed nets of those cells are now ports, and every stage file loads them with its
own planned routes, so stage 1 can drop its estimates once it is drawn while stages 2 to 4 keep
theirs. The 1 fF loads on the nodes between series NMOS devices were dropped, since those nodes
are shared diffusion with no route and their junctions are already in each device's ad and as.
That alone lowered the gain at tt from 99.1 to 87.4 (sweep at tt, schematic, before any other
change), mostly through a smaller time constant in the latches.

Noise bench operating points
----------------------------

The noise bench biased each stage copy at its latches' metastable point, and the input buffer
copy with its enable latch holding the enabled level, by node sets. A copy of the bench at
ff_cold showed that ngspice drops node sets after the first Newton iterations: the latches of
stages 2 to 4 had resolved to the rails, and the input buffer's enable latch had settled in the
disabled state, so no threshold was found. A resolved latch gives a quiet rail instead of its
crossing noise, so the jitter figures of the first circuit may be low. Each copy's latch outputs
are now fed from a source through a 1 kH inductor, which sets the operating point and is open
over the noise band. A bisection moves the source to the point where the two latch outputs are
equal, so that it carries no current there. The input buffer's stored enable level is held at
the rail the same way.
Trim bench run time
-------------------

The trim bench took 6.0 CPU-min a run at tt (``signoff sim`` of the trim bench, schematic,
860 ns at reltol 1e-5 with 20 ps steps), so the trim row and its planted fault, 18 runs between
them, would have added about 110 CPU-min to CI. Steps of 50 ps where nothing moves saved only
10 %, because most time points fall on the edges of the nine test edges. The row reads each
stage's difference at the test edge in the same run, so the three pulses before the trim are
no longer needed and the run ends 45 ns after trim_done. The trim bench now runs at reltol 1e-4,
which over the first 300 ns of the old deck moved the gain by 0.7 % and the stage offsets by at
most 0.15 ps against the project tolerance. A run takes about 2.3 CPU-min.

Skew of the arbiter copies' drivers
-----------------------------------

The first drivers of the arbiter copies shaped each edge with a minimum inverter into the
stage's own output inverter. Over seeded samples of the copies alone their two lines were
skewed by up to 22 ps, so a staircase of ±5 ps at the sources missed the switching point in five
of eight copies. Each copy is now driven by a scaled copy of the stage's output inverter with
its load scaled alike (four times for stage 1, eight times for stage 3), which keeps the rise
time of 170 or 690 ps and cuts the driver skew to 0.4 and 2.5 ps rms over ten samples.

Cost of the arbiter staircase
-----------------------------

A staircase of 24 coarse and twice 10 fine slots raised the mismatch sample from 27 000 to
57 000 time points (5.7 CPU-min), about 800 points a slot whatever the chain was doing, because
every edge of an arbiter copy forces small steps on the whole chain. The search now takes 8
coarse slots in the first run and 7 in each of the two later runs, each set spanning the bracket
that the one before found, and the later runs hold the 0 ps pulse alone and stop at 30 ns. That
gives 39 000 time points. In one sample this
moved the untwisted output offset by 0.54 ps (0.006 ps at the input) against the 0 ps pulse
coming second.

The staircase still took about 1.7 CPU-min of each 3.75 CPU-min sample, and the 30-sample
mismatch run was the largest part of CI. The copies now have a bench of their own (arbiter),
one copy for each stage, searched by bisection over 13 runs of one edge each. With ``signoff
sim`` at tt and stage 1 extracted, a mismatch sample took 4.3 CPU-min with the copies and
1.9 CPU-min without them (samples 1 to 3), and an arbiter sample took 0.45 CPU-min over 30
samples, about 2 CPU-s for each of its runs. Without the copies the figures of samples 1 to
3 moved by at most 0.003 ps at the input and 0.04 ps at a stage output. A copy of sample 3 run
with a 5 ps step limit showed a gap of the same size, so it comes from the time points that the
copies' edges placed in the chain's run and not from the step limit.

Staircase lost between runs
---------------------------

The mismatch deck first computed each staircase from vectors of the run before. After the next
``tran`` those vectors belong to an older plot, so every sample failed with an invalid
expression. The bracket is now carried between runs in control variables (``set``).

The arbiter bench keeps its four brackets as vectors. A first version made them with ``let
const.low = ...`` before the first run, which creates no vector, so every run of a hand copy of
the bench failed with an invalid expression. The deck now selects the const plot with
``setplot const`` and makes the vectors there by plain ``let``, and that plot outlives the runs.

Runt on entering test mode at ss_hot
------------------------------------

The runt bench at ss_hot (``signoff sim`` of the runt bench, schematic) found one pulse of
0.42 ns on both stage-1 input lines where test mode was entered 1.25 ns before an input pulse.
The enable latch of ta_edge_in takes the new level at once, but its output en_l is driven by a
0.84/0.42 µm inverter into the gates of the 24 and 32 µm enable devices, so it falls over about
2 ns and is still crossing the gate threshold when the inputs rise. tt and ff_cold gave no runt.
The fix is a driver for en_l sized for that load, which has not been made yet, so the row
stands in the pending list.

Runt on entering test mode
--------------------------

The runt bench (schematic, all three corners) found a 0.42 ns runt on both stage-1 input lines at
ss_hot when test mode was entered 1.25 ns before an input pulse. The enable latch of ta_edge_in
drove the 112 µm of enable gates through a 0.84/0.42 µm inverter, so its output fell over about
2 ns and was still between the rails when the pulse arrived. The driver is now a three-inverter
taper, which settles in about 0.1 ns, and tt and ss_hot show no runt. At ff_cold the phase that
changes test_mode together with the input's rising edge still gives a partial swing, because a
change captured just before the latch closes reaches the enable gates about 0.1 ns later, after
the input has risen. The window is the enable path's latency beyond the latch's closing, so it
can be made narrower but not removed by sizing. The row stays in the pending list.

Shared crossbar gates compress the input difference
---------------------------------------------------

The chain input passed only 0.944 of its time difference to the stage-1 input n0 at tt (0.958
ss_hot, 0.919 ff_cold), taken as the slope of dT(n0) against dT(in) over the sweep bench's
pulses. In ta_switch the pass gates of both lines shared one gate pair (straight, straight_b),
as did the swap and short gates. The first edge lifted the shared gate to about 2.9 V for some
100 ps, so the later edge on the other line met a stronger gate and a different load. Every
tgate now has its own pair of minimum inverters fed from the shared decode, and the a and b
lines share no gate node. On the schematic the slope is 0.9935 at tt (0.9346 before, the same
bench) and 0.9966 at ss_hot. The port list is unchanged.

Crossbar slope still short at ff_cold and on the extracted stage
----------------------------------------------------------------

With the own gate drivers the schematic slope of dT(n0) against dT(in) is 0.9877 at ff_cold,
1.2 % short of one, and the extracted stage gives 0.9107 at tt against 0.9935 on its schematic.
The extracted netlist holds about 2 fF of wiring between core_a and in_b (and core_b and in_a),
1.5 fF between core_a and core_b and 3.1 fF from each core line to the edge node, so an edge on
one line still reaches the other through the drawn crossbar. The fix is in the crossbar
routes, which have not been changed yet.

Stage-1 gain on the extracted stage
-----------------------------------

The drawn routes made alpha_1 2.47 at tt (2.52 ss_hot, 2.53 ff_cold). The own gate drivers
alone raised it to 3.00 tt, 3.15 ss_hot and 2.91 ff_cold, because the crossbar no longer
compresses the input difference, but it spread from 2.70 at ss, 1.7 V, -20 C to 3.50 at ff,
1.7 V, 100 C. A 2 um latch feedback pmos (0.42 um before) cut that spread from 1.30 to 1.23 and
lowered the gain by about 3 %. A 3 um one with the feedback nmos at 4.3 um still gave 2.79 at
ss, 1.7 V, -20 C. The feedback nmos is now 4.1 um, which gives the table below on the extracted
stage (stage1 bench).

=====================  =======  ===============
Condition              alpha_1  offset at input
=====================  =======  ===============
tt                     3.106    0.019 ps
ss_hot                 3.220    0.097 ps
ff_cold                3.038    -0.034 ps
ss, 1.7 V, -20 C       2.864    0.161 ps
ff, 1.7 V, 100 C       3.445    0.001 ps
=====================  =======  ===============

With these sizes the chain sweep on the extracted stage gives a gain of 72.4 at tt and 45.9 at
ss, 1.7 V, -20 C, against 57.5. At that crossing alpha_1 is 2.86, while stage 2 gives 2.35 and
stage 3 gives 2.52, and the input slope is 0.916.

Offsets of stages 2 to 4 and the output buffer
----------------------------------------------

Ten mismatch samples at tt (stage 1 extracted, run offset/base_mm10) gave output-referred offsets
of 14.9, 27.3 and 43.8 ps rms at stages 2 to 4 and 30 ps rms at ta_edge_out. The stage-3 and
stage-4 crossbars showed 2.8 and 8.3 ps rms of skew at the core input, because their 2 and 1 µm
gates pass the slow output edges of stages 2 and 3, and that skew alone made the test-mode
offset of those stages differ from their offset in normal use by 15 and 20 ps rms. The output,
delay and buffer inverters that time the slow latch and delay edges were lengthened (0.3 µm in
stage 2, 0.45 and 0.6 µm in stages 3 and 4), the crossbars were widened to 6, 4 and 4 µm, and
the first nmos of ta_edge_out became 2/0.5 µm. Thirty samples (run offset/e_mm30) then gave
0.16, 0.63 and 1.5 ps rms of crossbar skew at stages 2 to 4 and under 5 ps rms at ta_edge_out.

Stage gain after the matching sizes
-----------------------------------

The first matching sizes used 1/4 µm output and delay inverters in stages 3 and 4 and a wider
feedback pmos. The sweep at tt (run offset/a_sweep_tt) gave α of 2.93, 3.91 and 4.00 for stages 2
to 4, and the power bench gave 0.852 mW with a width ratio of only 1.38 at 100 MHz. The stronger
delay inverter shortened Toff more than the added gate area lengthened it. Narrower inverters with
0.45 and 0.6 µm channels in stages 3 and 4 (0.6/3 µm) and a 5 µm delay pmos in stage 2 brought α
to 3.00, 3.45 and 3.67 (run offset/c_sweep_tt), which also makes up part of the low stage-1 gain.

Power of the default arbiters in stages 3 and 4
-----------------------------------------------

The default arbiter sizes in stages 3 and 4 cost 36 µW at tt and 100 MHz (0.836 against 0.800 mW,
runs offset/c_power_tt and offset/d1_power_tt), because their 4/0.4 µm input nmos and 6 µm second
pmos draw crowbar current on the slow stage edges. The small buffers were kept.

Polarity misreads by the stage-3 and stage-4 arbiters
-----------------------------------------------------

With the sizes above, 30 mismatch samples at tt (run offset/e_mm30) read 81 of 88 eligible stages
right (polarity figure −0.087) and left 3.54 ps after trim in sample 11. Every misread is at
stage 3 or 4 and has a test-mode offset of the right sign and at least 6.8 ps (stage 3 in samples
8, 11, 22 and 23, stage 4 in samples 15, 17 and 23, up to 40 ps), so the small arbiters misread
and not the test edge drivers. Sample 11 is over 3 ps because its stage 3 was misread. The next
step is matching area on those arbiters at the same W/L, so that their crowbar current stays
where it is (1.68/0.3 µm first nmos, 4/0.3 µm second pmos, 2/0.3 µm latch nmos).

Lost edges at ss_hot and 100 MHz
--------------------------------

With the sizes above the power bench at ss_hot (run offset/f_power) lost 10 of 11 pulses: stage 3
passed 5 and 6 rising edges and stage 4 one, while the earlier sizes passed all 11 with a width
ratio of 1.38 (run offset/base_power_ss). The longer output and delay inverters of stages 3 and 4
add resolve latency at the slow corner, where α3 and α4 rise to 3.75 and 4.11. The 40 MHz sweep at
ss_hot keeps width ratios of 4.3 and 2.2 at those stages. The shortest working period at ss_hot
has not been measured again, and the reset pull-up of stage 3 (input pmos 0.42/0.35 µm) is the
first place to look.

Gain at the slow, cold crossing after the matching sizes
--------------------------------------------------------

With stage 1 extracted and the matching sizes in stages 2 to 4, the sweep at ss_hot gave 49.5 at
ss, 1.7 V, −20 °C, below the row's 50 and well below the 57.5 margin, and 140.3 at ss, 1.7 V,
100 °C. Stage 1 changes by 1.12 between those temperatures, but stages 2 to 4 changed by 1.39,
1.37 and 1.33 (α of 2.22, 2.62 and 3.04 cold against 3.08, 3.60 and 4.04 hot). Which device
sets that slope was not isolated. The feedback pmos width had already trimmed stage 1's slope.
Doubling the latch and delay feedback pmos of stages 2 to 4 (20, 8 and 6 µm at 0.3 µm) raises
the cold gain of those stages more than the hot one. The same sweep then gives 62.2 cold (α of
2.95, 2.53, 2.74 and 3.21) and 144.7 hot, with stage 1 extracted. A scratch copy of the chain with
the stage-1 schematic gave 3.50, 3.50 and 3.45 for stages 2 to 4 at ff, 1.7 V, 100 °C against
3.24, 3.54 and 3.53 before, so the fast, hot crossing moves by about 4 %. The wider devices cost
23 µW at 100 MHz, tt (0.879 against 0.856 mW, power bench).

Arbiter reset with a weak first pmos
------------------------------------

The first try at matching area in the stage-3 and stage-4 arbiters kept the pull-up of the
first buffer weak and long (0.42/2 and 0.42/4 µm), so that it only resets the buffer and draws
little crowbar current. A screening deck with one stage output inverter per copy and twelve
mismatch samples at tt (run arbiter/screen/v3) showed that the first buffer output rose only to
0.7 to 1.0 V in the 4.5 ns between a falling and the next rising input at 100 MHz, and with the
default second buffer behind a 4/2 µm nmos it did not rise at all. The arbiter would then have
missed the next edge. A 0.42/0.5 µm pull-up with the small second buffer of stages 3 and 4 resets
the node to 1.80 V in the same time (run arbiter/screen/v4).

Arbiter offset in stages 3 and 4
--------------------------------

The small arbiters of stages 3 and 4 (0.84/0.15 µm first nmos and pmos) gave an offset of 14.2
and 19.6 ps rms at the stage outputs (arbiter bench, 30 samples at tt, run arbiter/arb_base),
because the threshold mismatch of two minimum devices is read on stage edges that rise in about
0.8 ns. The first buffer now has a 2/1 µm nmos and a 0.42/0.5 µm pmos that only resets it, which
takes the pmos out of the threshold and keeps the crowbar current low, and the latch nmos is
2 µm wide. The second buffer stays small, because a larger one slowed the reset and gave no
better offset in the screening runs. The same bench (run arbiter/arb_A) then gave 3.22 and
2.93 ps rms at stages 3 and 4, with 1.14 and 2.36 ps at stages 1 and 2, whose arbiters are
unchanged. Larger first nmos gave no lower offset in screening, because the added gate load
slows the very edge that the arbiter reads (a 4/2 µm nmos lengthened the stage-3 rise from 0.87
to 1.6 ns). The power bench at tt went from 0.856 mW (run arbiter/power_base) to 0.873 mW (run
arbiter/power_A), mostly from charging the larger gate.

With these arbiters, 30 mismatch samples at tt with stage 1 extracted (run arbiter/mm_A) read
76 of 80 eligible stages right, which meets the polarity row at exactly 0, and the worst offset
after trim is 2.84 ps. No arbiter misreads a test-mode offset larger than 2.7 ps. Three of
the four misreads come from a test-mode offset that differs from β by 3.5 to 4.4 ps and leaves 1.6 to 2.6 ps for
a stage-2 or stage-3 arbiter to read (stage 2 in samples 6 and 23, stage 3 in sample 10). The
fourth, stage 4 in sample 7, reads right in test mode, where the offset is −5.3 ps against a β of
+13.5 ps. The trim bench at tt (run arbiter/trim_A) has no misses, and its sample 3 now reads
the 6.9 ps test-mode offset of stage 3 right.

Arbiter bench hid the input load
--------------------------------

The arbiter bench drives each copy from a stage output inverter scaled by three to six, with
the load scaled alike, but places a single arbiter on it. The arbiter input load was then
divided by the scale, which was harmless for the small arbiters and not for a 2/1 µm first
nmos, whose gate slowed the stage-3 edge by about a fifth behind the unscaled inverter
(run arbiter/screen/v1). Each copy node now also
carries one inverter at the first buffer's lengths and the summed widths of the other arbiters
that the scaled load stands for. The added devices take mismatch draws of their own, so a
sample's draws differ from those of earlier runs. The unchanged arbiters of stages 1 and 2 gave
1.14 and 2.36 ps against 1.20 and 2.39 ps before (runs arbiter/arb_A and arbiter/arb_base).

Input slope lost to the drawn crossbar
--------------------------------------

With stage 1 extracted, the sweep bench passed only 0.9395 of dT(in) to the stage-1 input n0 at
tt (run inpass/base, 0.9452 at ss_hot and 0.9348 at ff_cold in runs work/sweepss and
work/sweepff). A deck of ta_edge_in, stage 1 and stage 2 with the sweep's sources (run
inpass/probe) gave the same 0.9395 on the extracted stage and 0.9948 on its schematic. With the
5.7 fF between the a and b lines of the extracted stage (core_a to in_b, core_b to in_a, core_a
to core_b, in_a to in_b) moved to ground, it gave 0.9942. Moving the
3.1 fF from each core line to the edge node did nothing, because the test edge driver holds that
node. Each line couples to the other line's edge, so the later edge is pulled forward and the
difference shrinks by about 1 % for each femtofarad. About 1.8 fF of each 2 fF between a core
line and the other input is the source and drain metal of the off swap gate itself, which no
route change removes.

Three changes restore the slope. An m1 vdd shield now runs between the facing core stripes of
the two middle crossbar columns, which takes core_a to core_b from 1.48 to 0.83 fF. The driver
pmos of ta_edge_in is 192 µm (96 µm before), which gains about 2.3 % at every corner. The rest is
cancelled by 3.5 fF of planned coupling from ya to nb and from yb to na, because nb falls while
yb rises. The stiffer driver also slows nb, so the cancelling keeps nearly the same strength at
every corner (in the probe deck without the shield, 10 fF with the 96 µm driver gave 1.012 at
ss_hot and 0.975 at ff_cold). The
coupling is drawn as wiring rather than a mim, so that it follows the wiring it cancels over
the corners. It must be drawn when ta_edge_in is laid out.

The sweep on the extracted stage (run inpass/a1) gives the slopes below. alpha_1 comes from the
stage1 bench on the extracted stage, in the same run.

=================  =============  =======
Condition          dT(n0)/dT(in)  alpha_1
=================  =============  =======
tt                 0.9995         3.104
tt, -20 C          0.9983
tt, 100 C, 1.7 V   1.0022
ss_hot             1.0041         3.216
ss, 1.7 V, -20 C   1.0025
ff_cold            0.9935         3.035
ff, 1.7 V, 100 C   1.0007
=================  =============  =======

The stiffer driver costs power. The power bench deck at tt, run by hand on the same cells
(run inpass/pwr), gives 0.971 mW against 0.879 mW before (run work/pow2), so 0.03 mW are left
under the limit of 1 mW.

With the arbiter sizes and the wider feedback pmos of stages 2 to 4 that margin was too small, so
the driver went back to 128 µm and the planned coupling up to 5.75 fF. The probe deck with the
shielded, extracted stage gives the slopes below for the driver widths and couplings tried
(run work/probe). 128 µm with 5.75 fF stays within 1 % at all three corners, with the least
margin at ff_cold.

======================  ======  =======  =======
Driver pmos, coupling   tt      ss_hot   ff_cold
======================  ======  =======  =======
96 µm, 6 fF             0.9813  0.9909   0.9661
128 µm, 5 fF            0.9950  1.0016   0.9854
128 µm, 5.75 fF         1.0011  1.0081   0.9906
128 µm, 6.5 fF          1.0072  1.0145   0.9957
======================  ======  =======  =======

Reset pull-up and pulse width at 100 MHz
----------------------------------------

When a stage input falls, the latch input pmos (wpi, lpi) pulls the winning node up against the
MIM, the output inverter and the long feedback devices of the other gate, so it sets the fall
latency of the stage. With 0.42/0.15 µm in stage 2 and 0.42/0.35 µm in stage 3 the fall latency
at ss_hot exceeded the rise latency by 0.84 and 2.29 ns. The high time grew from 5.08 ns at the
stage-1 input to 9.28 ns at the stage-4 input, stage 4 saw 0.69 ns of low time, never reset and
held its output high, so the power bench gave one output edge of eleven (run reset/base_power_ss,
stage 1 extracted, as are all figures below).

A 1/0.15 µm pmos in stages 2 to 4 (runs reset/a1_*) reset every latch between pulses, but the
chain then lost all eleven edges at ss_hot. The stronger pmos fights the weak long-channel stack
of stage 3 during the rising input and moves Toff, so α3 rose from 3.28 to 4.47 at tt and the
gain at ff, 1.7 V, 100 °C rose from 147 to 214. The same pmos raised α4 from 3.56 to 3.73 (run
reset/a2_sweep_tt). Stage 2 is much less sensitive, with α2 moving from 2.805 to 2.792.

Stage 2 now has a 0.64/0.15 µm input pmos, while stages 3 and 4 keep 0.42/0.35 and 0.42/0.15 µm.
Stage 2 stretches the pulse by 0.2 ns at ss_hot instead of 0.84 ns, so stage 3 leaves stage 4 a
low time of about 2.8 ns. A 1 µm stage-2 pmos stretched less still and left the stage-4 input high
for only 1.39 resolve latencies at tt, against the plan's 1.5.

A full reset cannot carry every edge at ss_hot and 100 MHz. Fully reset, stages 3 and 4 resolve
in 3.8 and 7.2 ns there (run reset/a1_sweep_ss, first pulse), and stage 3 must hold its output
high for the whole stage-4 resolve time and still reset before its next input edge, all within
the 10 ns period. With these sizes the slow corner passes edges only because stage 3 starts each
race from a partly reset latch, so the first two pulses after the idle time are lost.

The chain sweep at tt (run reset/a3_sweep_tt) gives a gain of 97.6 with α of 3.186, 2.791, 3.283
and 3.560, against 98.1 and 3.186, 2.805, 3.284 and 3.560 before. The power bench at 100 MHz
gives the table below.

=====================  ==========  =============  ===============  ========================
Condition              Edges out   Power (mW)     Width ratio min  Run
=====================  ==========  =============  ===============  ========================
tt                     11 of 11    0.858          1.50             reset/a3_power_tt
ss_hot                 9 of 11     0.782          1.96             reset/a3_power_ss
ff_cold                11 of 11    0.944          2.17             reset/period, 10 ns row
ss, 1.7 V, -20 °C      1 of 11     0.634          2.65             reset/a3_power_ss_cold
ff, 1.7 V, 100 °C      11 of 11    0.824          1.14             reset/a3_power_ff_hot
=====================  ==========  =============  ===============  ========================

The slow cold crossing still fails the same way. The stage-3 pull-up is slowest there, the fall
latency of stage 3 is 3.43 ns against a rise latency of 0.67 ns, and stage 4 sees 0.33 ns of low
time and holds its output high. Faster stages 3 and 4, or a reset path that does not load the
race, are needed before the slow corners can run at 100 MHz.

Over periods of 10, 8, 6, 5 and 4 ns (make period, run reset/period) the shortest period with
every edge is 8 ns at tt and 6 ns at ff_cold. At ss_hot no period in that list passes every edge.

Gain at 100 MHz lower than at 40 MHz
------------------------------------

The power bench fits the transfer of its last ten pulses at 100 MHz. At tt it gives a gain of
63.9 against 98.1 from the 40 MHz sweep on the same tree (runs work/pow0 and work/sweep), and
74.9 against 97.6 with the stage-2 reset pull-up (runs reset/a3_power_tt and reset/a3_sweep_tt).
The first pulse after the idle time, which starts from fully reset latches, lands 55 % and 31 %
of full scale off the steady line. The latches of stages 2 to 4 are not fully reset when the next
pulse arrives 5 ns after the falling input, so each race starts from the level the last one left
behind. The gain rows are judged by the 40 MHz sweep, where every latch resets. A reset that
does not load the race (its own pull-up device beside the input pmos) is the next step, and it
is not built.

Edges at ss_hot lost again after the last changes
-------------------------------------------------

The stage-2 reset pull-up passed 9 of 11 edges at ss_hot and 100 MHz on the sizes it was tuned on
(run reset/a3_power_ss). After the feedback pmos of stages 2 to 4 were doubled, the stage-3 and
stage-4 arbiters enlarged and the input driver changed, ``make period`` passes one edge of eleven
at ss_hot and 10 ns (run work/period), and 8 ns no longer works at tt. The wider feedback pmos
adds gate capacitance to the latch nodes that the reset pull-up must charge, which is the first
suspect, but the cause was not isolated. A reset device of its own, which does not load the race,
is the fix in view, and it is not built.

Noise bench slow at ff_cold
---------------------------

The noise bench took 11.6 min at ff_cold against 4.3 min at tt in CI, and it was the longest run
of the whole sign-off. At ff_cold every operating point of the bench failed dynamic gmin stepping
and converged only through true gmin stepping, and the bench solved 48 of them, 16 bisection
steps for each buffer threshold and 16 for the four stage copies together. A DC sweep of one
shared bias source, which carries each point's solution to the next, was tried first and was
slower, because at ff_cold every sweep point fell back to gmin stepping as well. The fix runs all
six bisections in the same 16 operating points. The three corners then took 4.2 min together on
three cores (run work/dev, noise), with the same thresholds and metastable points to the last
digit printed and jitter figures within 0.001 ps of CI's.

Tolerances that do not speed the trim bench
-------------------------------------------

The sweep benches take a third less time at ngspice's default trtol of 7 (run work/nz, sw20
against swa), so the sweep, sweep_wide and noise transients set it in their control sections.
The trim bench gave the same 21348 time points and the same figures at trtol 7, set in the deck or
in the header (runs work/nz, trim_tt_base, trim_tt_t7 and trim_o). Its steps are set by the
sequencer's clock edges and the bridges of the co-simulation rather than by the truncation error,
and a largest step of 1 ns in place of 250 ps saved only 7 %. Its time stays as it is.

Model gain short behind inverter drivers
----------------------------------------

The model bench first drove each of stages 2 to 4 through copies of the preceding stage's output
inverters, fed from the sources. The model's gain then came out 5.30 % below the chain at tt,
5.86 % at ss_hot and 7.81 % at ff_cold (block benches at reltol 1e-4, chain at the project's
tolerances, stage 1 extracted), against the 5 % of its row. Stage 2 gained 2.99 behind the
inverter copies and 3.12 in the chain at tt, and stage 3 3.31 against 3.36. Stage 2 gained 3.119
when the whole of stage 1, behind a copy of the input buffer, drove it. Its gain moved by less
than 0.05 % with a 6 fF load on the driver or with 100 ps source edges, so neither the load nor the
edge rate is the cause. The edges that a stage's latches hand to its output inverters change shape
with ΔT, and inverters driven from clean source edges cannot copy that, which is the likely
mechanism but was not isolated further.

Each block from stage 2 on is now driven by the whole stage before it (stage 2 through the input
buffer and stage 1, the later ones through a stage fed by copies of the output inverters before
it). The model's gain then lies 1.20 % above the chain at tt and 0.99 % below it at ff_cold (run
work/dev, model). The decks of stage 4 and the output buffer run 15 ns past the last source edge,
because stages 3 and 4 together take up to 11 ns at ss_hot, and the first run at ss_hot lost the
last output edge at 265 ns.

Model too high at the slow, cold crossing
-----------------------------------------

At ss, 1.7 V, −20 °C (``make crossings``, run work/dev3) the model's gain came out 70.7 against
64.6 for the chain, 9.5 % high, while the three corners of CI lie within 1.2 %. Stage 2 gained 2.62
in its bench against 2.52 in the chain. Rerun alone, the same stage-2 bench gives 2.621 at reltol
1e-4 and trtol 7, 2.519 at reltol 1e-5 and trtol 7, and 2.505 at the project's tolerances (run
work/sc2). The relaxed reltol of the block benches is the cause, although it moved α by less
than 0.8 % at tt. Once every transient ran on the KLU solver, the block benches went back to the
project's reltol of 1e-5 (trtol 7, as in the chain's sweep, with stage 4 at the project's trtol
of 1) for about 1.4 times their time. The model then lies within 0.38 % of the chain at the slow,
cold crossing (64.82 against 64.58), and within 0.04, 0.01 and 0.15 % at tt, ss_hot and ff_cold
(``signoff sim`` of the model bench at each, stage 1 extracted, outside CI).

Planted delay fault that voided its own row
-------------------------------------------

The first planted slip for the model left stage 3's delay inverters at ta_core's default length
of 0.15 µm. It raised α3 from about 3.5 to 13 and the gain to 734 at tt and 586 at ss_hot, but at
ff_cold stage 4 overflowed and the first sweep pulse lost its edge at n4a. signoff counts a run
that gives no value as an error of the row rather than a failure, so the clean-clone CI run
(49.1 min) reported the fault as not caught and ended with SIGNOFF FAIL. The slip now types stage 3's
delay inverters with stage 2's lengths of 0.3 µm. α3 then rises to 5.33 at tt and 5.35 at ss_hot,
and the gain reads 190.0 at tt, 226.6 at ss_hot and 170.9 at ff_cold with every edge present (run
work/fQ), so the gain row fails at ss_hot with a value at every corner.

The same slip in the model bench at ss_hot (run work/fQ, outside CI) gives α3 = 5.30 from the
stage-3 bench against 3.50 without it, so the slip moves a figure of the model. The bench for the
output buffer then loses stage 4's first output edge at −290 ps, where stage 4 is driven by
copies of the stage-3 output inverters, so the model bench ends in an error there rather than
with a gain. The fault is therefore judged by the gain row, which keeps every edge at every
corner.

The slip is now judged by the gain row at the fast, hot, low-supply crossing (ff, 1.7 V, 100 °C),
where it takes the gain from about 159 to 260.1 with every edge present (clean-clone CI run of
the tree that made the change). That row is one sweep run, where the binding gain row reran the
sweep at three corners one after the other.

CI time over its aim
--------------------

The clean-clone CI runs of the model bench and the stage-3 slip took 49.1 min on 8 cores (261
and 270 CPU-min by the file times of their runs), against an aim of 30 min and a limit of 200
CPU-min for a 2-core machine. Three causes were found. Every transient ran on ngspice's sparse
solver, which took about a fifth longer than KLU on the same equations (31.4 s against 26.3 s
for 55 ns of the sweep deck at tt, with the gain equal within 0.02 %). The arbiter fault reran
the trim row at every corner, nine trim runs one corner after another, and the stage-3 slip
reran the sweep at three corners. Every transient now runs on KLU except the noise bench's,
because ngspice runs no noise analysis under KLU. The arbiter fault is judged by the trim row at
tt alone (trim_polarity_typical, the same three samples), and the stage-3 slip by the crossing
row. The next clean-clone run took 21.2 min on 8 cores and 133.6 CPU-min (user and system time
of the whole ``.ci/run``), with the rows in 15.7 min and the faults in 4.4 min. With the model's
block benches and the trim's gain runs at the project's reltol and the quiet bench added, the
run after it took 24.3 min and 147.3 CPU-min.

Gain after the trim at a relaxed tolerance
------------------------------------------

The trim bench ran as one transient at reltol 1e-4, whose comment said it moved the gain by
0.7 %. A copy of the sweep deck at reltol 1e-4 gave 123.4 at tt against 118.8 at the project's
tolerance (Design review of the architecture, review after the third landing, R23), so the gain rows after the trim (function_typical and function_corners) were judged on a
figure whose error was larger than a tenth of its margin at ss_hot (168.7 against 200). The
bench now runs the trim alone at reltol 1e-4, reads the twists at the chain's pins, and then
holds the sequencer in reset while series sources hold those twists for two pulses at −3 and
+3 ps at the project's tolerance. At tt the gain reads 128.59 against 130.21 from the old deck,
and at ss_hot 168.71 against 168.7. A third short run applies one 0 ps pulse untwisted for the
output offset before the trim.

Test-mode readings that differ from the offset in use
-----------------------------------------------------

A mismatch run of 30 samples at tt with seeds other than the project's (1 to 30) read 73 of 77
eligible stages right, 0.948 against the polarity row's 0.95, and every miss read b with β
positive. The CI run of commit 657371b gave the difference between each stage's test-mode output
difference and its β as 1.71, 3.43, 8.19 and 23.1 ps rms at stages 1 to 4, which with σβ of 2.57,
10.3, 24.2 and 87.9 ps and the arbiter offsets misreads about one eligible stage in twenty. The
polarity row was met or missed by the draw. Four project rows (test_difference_1 to
test_difference_4) now hold the mean square of that difference to the value at which each stage
misreads at most 2.5 % of its eligible stages (2.1, 2.8, 4.1 and 10.6 ps rms).

The cause is the shape of the edge at the core inputs. In use each core is fed through the
crossbar from the preceding stage's output, whose 20 to 80 % rise at the core inputs was 27, 183,
386 and 905 ps at stages 1 to 4 at tt; in test mode it is fed through the short from its own test
edge driver, with 102, 164, 148 and 336 ps. The core's first inverter switches near the top of a
slow edge, where the pass gates' nmos cut off and the pmos alone carries the edge, so each
path's own mismatch enters the reading at that point. Copies of stage 2 with other output loads
and with arb_en held (signoff sim runs at tt outside CI, whose folders were not kept) left the
difference as it was, which ruled out the arbiter's load.

Attempts, each on 30 samples of the mismatch bench at tt with stage 1 extracted (outside CI):

- An output buffer of two inverters behind stages 2 to 4 alone, so that each core sees a fast
  edge: the stage-3 and stage-4 differences fell, stage 2's stayed near 3.5 ps rms.
- Stage-2 crossbar and short pass gates of 10/10 µm: stage 2 at 2.70 ps rms, power at 100 MHz
  0.984 mW, and the offset after trim 3.06 ps at sample 26, which missed the binding row. Left
  out.
- 20 µm nmos with a 3 µm pmos: stage 2 at 1.70 ps rms, power 0.998 mW, offset after trim
  3.08 ps. Left out.
- A weak pmos in stage 2's first core inverter: stage 2 near 1.1 ps rms, but the steady gain at
  100 MHz fell by 16 % to 62.6, more than a tenth worse on a listed miss. Left out.
- A buffer behind stage 1 moved stage 2's difference by nothing measurable, so stage 1, which is
  drawn, is unchanged.

The buffered stage 4 first misread at ss_hot (sample 3, test-mode difference +9.6 ps) because its
arbiter still read the core's slow edge; the arbiters of stages 2 to 4 now read the buffered
output with a 1/0.3 µm first nmos. The fix kept is: a two-inverter output buffer in stages 2 to
4 (1/2 then 2/6 µm), stage 2's crossbar and short as 16 µm nmos with a minimum pmos and its first
core inverter at 4/0.3 µm nmos, so that the core times its input low on the edge where both
paths shape it alike, wider delay gates in stages 2 and 3 to keep the gain, and test edge drivers
of stages 2 to 4 sized so that the core inputs rise within 7 % of their rise in use at tt (stage
1's through a taper, which brings its rise from 3.7 to 2.4 times the one in use).

The clean-clone CI run of commit c477d3c (stage 1 extracted, stages 2 to 4 schematic) gives the
test-mode differences as 2.15, 1.23, 11.2 and 6.86 ps² mean square (1.47, 1.11, 3.35 and 2.62 ps
rms) at stages 1 to 4, reads 82 of 82 eligible stages right, and gives the arbiter offsets as
1.14, 1.57, 1.72 and 1.45 ps. The same run gives a worst offset after trim of 2.93 ps (sample
26), the gain as 114.1, 151.1 and 94.8 at tt, ss_hot and ff_cold, 0.993 mW at 100 MHz, and at
100 MHz a steady gain of 69.2 (74.6 before, −7 %) with a memory of 1.34 % of full scale (1.10 %
before, 21 % more, on a listed miss). The offset before trim, a stretch row, fell from 4.09 to
3.58 ps. The buffers cost more CPU time a chain run: 11.7 % for the trim bench at tt and 15 % for
the sweep at tt, each from runs of both commits side by side on one host.

Spread of the offset after trim
-------------------------------

A mismatch run of 30 samples at tt on another draw (``signoff sim signoff/timeamp.toml mismatch
--samples 30 --seed 31 --corner tt`` on commit 41b6988, stage 1 extracted, outside CI, samples
310001 to 310030) gives a worst offset after trim of 3.87 ps (sample 310012) and a second
sample at 3.004 ps, against the 3 ps limit, where the CI run of commit 0c5f0bf gives 2.93 ps
(sample 26): the limit is met or missed by the draw. The project row offset_after_trim_rms now holds the mean square
of the offset after trim over the 30 samples to 0.64 ps² (0.8 ps rms). The CI run of commit
0c5f0bf gives 1.81 ps² (1.34 ps rms) and the draw of seed 31 1.79 ps², so the row is missed
and listed in signoff/pending.

Cause. The twist rule takes each stage's sign alone, so the offset after trim is
±(|b1| − |b2| + |b3| − |b4|), where bk is stage k's offset referred to the chain input. Its
mean square is (2/π)(σ1 − σ2 + σ3 − σ4)² + (1 − 2/π)(σ1² + σ2² + σ3² + σ4²). The CI run gives
σ of 0.85, 1.07, 0.73 and 0.58 ps, and the rule applied by the real-number model to the exact
signs of each sample's β gives 1.17 ps rms. The reads of stage 1 disagree with the sign of β1
in 7 of the 30 samples, all of them below the 4 ps at which a stage is eligible, and with the
twists that the sequencer read the model gives 1.34 ps rms, the same as the transistor chain.
Stage 1, which is drawn, alone leaves its 0.85 ps rms whatever the later stages do; with stage 1
as it is the rule reaches 0.72 ps rms at best (stage 2 equal to stage 1, stages 3 and 4 free of
offset), before the read errors. The row needs a stage 1 with less offset and reads of it that
follow β1 more closely.

A threshold-shift run outside the project, not kept (the mismatch deck's chain at tt with the
kit's mismatch off, a 2 ps input and each device's threshold moved by its own σ in turn), gave
the stage offsets referred to the input as 1.00, 0.75 and 0.61 ps rms for stages 2 to 4 (four
stage-4 devices of 68 were not run). In
stages 2 and 3 the output inverter's pmos (6/0.3 and 3/0.45 µm), on the slow latch edge, gives
36 and 42 % of that variance, and the output buffer's first nmos (1/0.15 µm) 14 and 8 %; in
stage 4 the latch feedback nmos gives 72 %.

Attempts, each left out:

1. Stage-2 output inverter pmos at the same area with a lower W/L (3/0.6 µm) and a 2/0.3 µm
   first buffer nmos, in the threshold-shift run: the pmos share rose (0.61 to 0.67 ps for the
   pair), the stage-2 output path fell only from 0.72 to 0.69 ps, and stage 2's gain rose from
   3.01 to 3.35.
2. Twice the output inverter pmos and its dummy in stages 2 and 3 (12/0.3 and 6/0.45 µm) with
   2/0.3 µm first buffer nmos in both, on 30 samples of the mismatch bench at tt (signoff sim,
   stage 1 extracted, outside CI): 1.41 ps² (1.19 ps rms), worst 2.56 ps, but 1.0115 mW at 100
   MHz against 1 mW, a gain of 133 at tt against 114, and at 100 MHz a steady gain of 61.0
   against 69.2 (12 % lower) with the first pulse after idle 21.1 % off the line against 11.0 %.
3. Stage 2 alone with a 12/0.3 µm output pmos, its dummy kept at 6/0.3 µm and a 2/0.3 µm first
   buffer nmos, on the same bench: 1.32 ps² (1.15 ps rms), worst 2.69 ps, but 1.0057 mW and a
   gain of 139 at tt, which scaled alike would take the slow, low-RC crossing from 171 to
   about 209, above 200.

Power at 100 MHz is 0.993 mW at tt. Attempt 2 added 14.4 µm² of gate on the switching nodes of
stages 2 and 3 for 18.5 µW, about 1.3 µW a µm², and attempt 3 4.5 µm² for 12.7 µW, so that
the 7 µW left fits only a few µm² without a saving elsewhere. The circuit is unchanged.
