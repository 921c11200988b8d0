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
