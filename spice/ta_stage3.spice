.include ta_switch.spice
.include ta_core.spice
.include ta_arbiter.spice

.subckt ta_stage3 in_a in_b edge twist test arb_en out_a out_b a_first b_first vdd vss

* crossbar 2 um for 1 ps skew, short 4 um for 0.1 ps
xswitch in_a in_b edge twist test core_a core_b vdd vss ta_switch
+ wn=2 wp=2 l=0.15 sn=4 sp=4 sl=0.15

xcore core_a core_b out_a out_b vdd vss ta_core
* first buffer: small, the stage-2 output edge is already fast
+ fwn=0.84 fwp=1.68 fln=0.15 flp=0.15
* second buffer: 4 um pmos times the edge into the latch and delay gates
+ swn=1 swp=4 sln=0.15 slp=0.15
* latch input nmos: switch above the feedback device
+ wni=3 lni=0.15
* feedback nmos 1.06/3.03: long channel keeps the current and power low
+ wnf=1.06 lnf=3.03
* input pmos 0.35 um long: slow reset, so that the pulse keeps its width
+ wpi=0.42 lpi=0.35
* feedback pmos 2.5 um: flattens the gain over temperature
+ wpf=2.5 lpf=0.15
* latch mim: minimum, so that latch and delay hold the same share of mim
+ cw=1 cl=1
* delay gate: twice the latch gate, same lengths, for Toff of 300 ps
+ dni=6 dnf=2.12
* delay mim: minimum, same share as the latch
+ dcw=1 dcl=1
* delay inverter: same size as the output inverter
+ dwn=0.42 dwp=2 dln=0.35 dlp=0.35
* output inverter: 0.35 um lengths for matching
+ own=0.42 owp=2 oln=0.35 olp=0.35

* small arbiter buffers: the stage offset dwarfs their skew, and slow edges would draw crowbar current
xarbiter out_a out_b arb_en a_first b_first vdd vss ta_arbiter
+ fwn=0.84 fln=0.15 fwp=0.84 swn=0.42 swp=2 slp=0.15 lwn=1

* wire loads
cw_core_a core_a vss 2f
cw_core_b core_b vss 2f
.ends ta_stage3
