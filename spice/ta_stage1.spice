.include ta_switch.spice
.include ta_core.spice
.include ta_arbiter.spice

.subckt ta_stage1 in_a in_b edge twist test arb_en out_a out_b a_first b_first vdd vss

* crossbar and short nmos 8 um: the rising edge passes through the nmos, sized for 0.1 ps skew
xswitch in_a in_b edge twist test core_a core_b twist_b test_b straight straight_b cross cross_b vdd vss ta_switch
+ wn=8 wp=2 l=0.15 sn=8 sp=2 sl=0.15

xcore core_a core_b out_a out_b a_mid b_mid a_early b_early a_slow b_slow a_late b_late win_a win_b lose_a lose_b
+ vdd vss ta_core
* first buffer: 4 um nmos times the rising input, weak pmos only resets
+ fwn=4 fwp=0.84 fln=0.15 flp=0.15
* second buffer: 8 um pmos times the edge into the latch and delay gates
+ swn=1 swp=8 sln=0.15 slp=0.15
* latch input nmos: wide switch above the feedback device, 0.2 um for matching
+ wni=6 lni=0.2
* feedback nmos 4.1/0.94: gate area sets tau with little mim, ratio sets the current and the gain
+ wnf=4.1 lnf=0.94
* input pmos: reset pull-up, slow enough to widen the pulse by about 0.7 ns
+ wpi=0.84 lpi=0.15
* feedback pmos 3 um: its pull-up on the losing node flattens the gain against temperature
+ wpf=3 lpf=0.15
* latch mim: minimum, so that latch and delay hold the same share of mim
+ cw=1 cl=1
* delay gate: 1.5x latch input, 2x feedback width, same lengths, for Toff of 55 ps
+ dni=9 dnf=9.4
* delay mim: minimum, same share as the latch
+ dcw=1 dcl=1
* delay inverter: short channel, fast edge into the latch
+ dwn=2 dwp=8 dln=0.15 dlp=0.15
* output inverter: 16/0.3 um pmos for matching, it times the output edge
+ own=2 owp=16 oln=0.15 olp=0.3

xarbiter out_a out_b arb_en a_first b_first arb_in_a_b arb_in_b_b arb_race_a arb_race_b arb_q arb_q_b arb_won_a arb_won_b arb_won_a_b arb_won_b_b
+ vdd vss ta_arbiter
.ends ta_stage1
