.include ta_switch.spice
.include ta_core.spice
.include ta_arbiter.spice

.subckt ta_stage2 in_a in_b edge twist test arb_en out_a out_b a_first b_first vdd vss

* crossbar 4 um for 0.3 ps skew, short 6 um for 0.1 ps
xswitch in_a in_b edge twist test core_a core_b vdd vss ta_switch
+ wn=4 wp=4 l=0.15 sn=6 sp=6 sl=0.15

xcore core_a core_b out_a out_b vdd vss ta_core
* first buffer: small, the stage-1 output edge is already fast
+ fwn=1 fwp=2 fln=0.2 flp=0.15
* second buffer: 6 um pmos times the edge into the latch and delay gates
+ swn=1.5 swp=6 sln=0.15 slp=0.15
* latch input nmos: switch above the feedback device
+ wni=4 lni=0.15
* feedback nmos 1.98/1.65: gate area sets tau, ratio 1.2 sets the current
+ wnf=1.98 lnf=1.65
* input pmos: minimum, reset pull-up
+ wpi=0.42 lpi=0.15
* feedback pmos 5 um: flattens the gain over temperature
+ wpf=5 lpf=0.15
* latch mim: minimum, so that latch and delay hold the same share of mim
+ cw=1 cl=1
* delay gate: twice the latch gate, same lengths, for Toff of 113 ps
+ dni=8 dnf=3.96
* delay mim: minimum, same share as the latch
+ dcw=1 dcl=1
* delay inverter: same size as the output inverter
+ dwn=0.6 dwp=3 dln=0.2 dlp=0.2
* output inverter: 0.2 um lengths for matching
+ own=0.6 owp=3 oln=0.2 olp=0.2

xarbiter out_a out_b arb_en a_first b_first vdd vss ta_arbiter

* wire loads
cw_core_a core_a vss 2f
cw_core_b core_b vss 2f
.ends ta_stage2
