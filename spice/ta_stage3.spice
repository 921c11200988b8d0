.include ta_switch.spice
.include ta_core.spice
.include ta_arbiter.spice

.subckt ta_stage3 in_a in_b edge twist test arb_en out_a out_b a_first b_first vdd vss

* crossbar and short gates sized for their skew budgets
xswitch in_a in_b edge twist test core_a core_b vdd vss ta_switch
+ wn=2 wp=2 l=0.15 sn=4 sp=4 sl=0.15

xcore core_a core_b out_a out_b vdd vss ta_core
* input nmos: a wide switch so that the feedback device sets the current
+ wni=3 lni=0.15
* input buffers: first nmos and second pmos set the edge timing, sized for matching
+ fwn=0.84 fwp=1.68 fln=0.15 flp=0.15 swn=1 swp=4 sln=0.15 slp=0.15
* feedback nmos: with the node capacitance it sets tau, sized for matching
+ wnf=1.003 lnf=2.867
* input pmos: reset pull-up, kept weak so that the pulse widens a little
+ wpi=0.42 lpi=0.15
* feedback pmos: its strength flattens the gain over temperature
+ wpf=2.5 lpf=0.15
* latch mim: trims the gain to 3.16
+ cw=1.0 cl=1.0
* delay gate: the latch gate at twice the width
+ dni=6 dnf=2.006
* delay mim: trims Toff
+ dcw=1.0 dcl=1.0
* delay inverter: same lengths as the output inverter so that Toff tracks
+ dwn=0.42 dwp=2 dln=0.35 dlp=0.35
* output inverter: pmos area for matching, its threshold sets the output crossing
+ own=0.42 owp=2 oln=0.35 olp=0.35

* arbiter on the stage outputs
xarbiter out_a out_b arb_en a_first b_first vdd vss ta_arbiter

* wire loads
cw_core_a core_a vss 2f
cw_core_b core_b vss 2f
.ends ta_stage3
