.include ta_switch.spice
.include ta_core.spice
.include ta_arbiter.spice

.subckt ta_stage2 in_a in_b edge twist test arb_en out_a out_b a_first b_first vdd vss

* crossbar and short 6 um: a 4 um crossbar gave 0.27 ps skew against 0.3 ps
xswitch in_a in_b edge twist test core_a core_b twist_b test_b straight straight_b cross cross_b vdd vss ta_switch
+ wn=6 wp=6 l=0.15 sn=6 sp=6 sl=0.15

xcore core_a core_b out_a out_b a_mid b_mid a_early b_early a_slow b_slow a_late b_late win_a win_b lose_a lose_b
+ vdd vss ta_core
* first buffer: 2/0.3 um nmos times the rising input, sized for matching
+ fwn=2 fwp=2 fln=0.3 flp=0.15
* second buffer: 8/0.2 um pmos times the edge into the latch and delay gates
+ swn=1.5 swp=8 sln=0.15 slp=0.2
* latch input nmos: switch above the feedback device
+ wni=4 lni=0.15
* feedback nmos 1.98/1.65: gate area sets tau, ratio 1.2 sets the current
+ wnf=1.98 lnf=1.65
* input pmos 0.64/0.15 um: the minimum one stretched the pulse until stage 4 never reset at
* ss_hot and 100 MHz, and a 1 um one left the stage-4 input high for only 1.39 resolve latencies at tt
+ wpi=0.64 lpi=0.15
* feedback pmos 20/0.3 um: flattens the gain over temperature, long for matching
+ wpf=20 lpf=0.3
* latch mim: minimum, so that latch and delay hold the same share of mim
+ cw=1 cl=1
* delay gate: twice the latch gate, same lengths, for Toff of 113 ps
+ dni=8 dnf=3.96
* delay mim: minimum, same share as the latch
+ dcw=1 dcl=1
* delay inverter: output inverter lengths, 5/0.3 um pmos for the gain
+ dwn=1.2 dwp=5 dln=0.3 dlp=0.3
* output inverter: 0.3 um lengths and 6 um pmos for matching on the slow latch edge
+ own=1.5 owp=6 oln=0.3 olp=0.3

xarbiter out_a out_b arb_en a_first b_first arb_in_a_b arb_in_b_b arb_race_a arb_race_b arb_q arb_q_b arb_won_a arb_won_b arb_won_a_b arb_won_b_b
+ vdd vss ta_arbiter

* estimated wire loads
cw_core_a core_a vss 2f
cw_core_b core_b vss 2f
cw_twist_b twist_b vss 1f
cw_test_b test_b vss 2f
cw_straight straight vss 2f
cw_straight_b straight_b vss 2f
cw_cross cross vss 2f
cw_cross_b cross_b vss 2f
cw_a_mid a_mid vss 1f
cw_b_mid b_mid vss 1f
cw_a_early a_early vss 2f
cw_b_early b_early vss 2f
cw_a_slow a_slow vss 1f
cw_b_slow b_slow vss 1f
cw_a_late a_late vss 2f
cw_b_late b_late vss 2f
cw_win_a win_a vss 2f
cw_win_b win_b vss 2f
cw_lose_a lose_a vss 2f
cw_lose_b lose_b vss 2f
cw_arb_in_a_b arb_in_a_b vss 1f
cw_arb_in_b_b arb_in_b_b vss 1f
cw_arb_race_a arb_race_a vss 1f
cw_arb_race_b arb_race_b vss 1f
cw_arb_q arb_q vss 1f
cw_arb_q_b arb_q_b vss 1f
cw_arb_won_a arb_won_a vss 1f
cw_arb_won_b arb_won_b vss 1f
cw_arb_won_a_b arb_won_a_b vss 1f
cw_arb_won_b_b arb_won_b_b vss 1f
.ends ta_stage2
