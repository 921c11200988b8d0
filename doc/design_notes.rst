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
