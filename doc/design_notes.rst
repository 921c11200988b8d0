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
each stage's test edge driver to its normal driver at the core input. Both rows stand in the
pending list with these figures.

Noise bench thresholds at ff_cold
---------------------------------

The noise bench first found each edge buffer's threshold with a dc sweep. At ff_cold the
sweep needed gmin stepping at every point, because the stage copies rest at their latches'
metastable point, and ended with no crossing, so the jitter row had no value at that corner.
The threshold is now found by bisection on operating points, each of which starts from the
node sets. The input buffer copy's enable latch is opaque once its inputs are high, so its held
level is set by a node set as well, or the bisection could settle on a disabled buffer.
