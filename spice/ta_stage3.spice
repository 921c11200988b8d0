.include ta_switch.spice
.include ta_core.spice
.include ta_arbiter.spice

.subckt ta_stage3 in_a in_b edge twist test arb_en out_a out_b a_first b_first vdd vss

* crossbar and short 4 um, on the buffered stage-2 edge
xswitch in_a in_b edge twist test core_a core_b twist_b test_b straight straight_b cross cross_b vdd vss ta_switch
+ wn=4 wp=4 l=0.15 sn=4 sp=4 sl=0.15

xcore core_a core_b core_out_a core_out_b a_mid b_mid a_early b_early a_slow b_slow a_late b_late win_a win_b lose_a lose_b
+ vdd vss ta_core
* first buffer: 1.5/0.3 um nmos times the rising input, sized for matching
+ fwn=1.5 fwp=1.68 fln=0.3 flp=0.15
* second buffer: 6/0.2 um pmos times the edge into the latch and delay gates
+ swn=1 swp=6 sln=0.15 slp=0.2
* latch input nmos: switch above the feedback device
+ wni=3 lni=0.15
* feedback nmos 1.06/3.03: long channel keeps the current and power low
+ wnf=1.06 lnf=3.03
* input pmos 0.42/0.35 um: a stronger pull-up fights the weak stack on the rising input
* and moves Toff, so a 1/0.15 um one raised alpha_3 from 3.28 to 4.47 at tt
+ wpi=0.42 lpi=0.35
* feedback pmos 8/0.3 um: flattens the gain over temperature, long for matching
+ wpf=8 lpf=0.3
* latch mim: minimum, so that latch and delay hold the same share of mim
+ cw=1 cl=1
* delay gate: twice the latch gate, same lengths, for Toff of 300 ps. The wider dnf makes up
* the gain that the latch loses now that its output inverter is lightly loaded
+ dni=6 dnf=2.2
* delay mim: minimum, same share as the latch
+ dcw=1 dcl=1
* delay inverter: same size as the output inverter
+ dwn=0.6 dwp=3 dln=0.45 dlp=0.45
* output inverter: 0.45 um lengths for matching on the slow latch edge, narrow for crowbar current
+ own=0.6 owp=3 oln=0.45 olp=0.45

xarbiter out_a out_b arb_en a_first b_first arb_in_a_b arb_in_b_b arb_race_a arb_race_b arb_q arb_q_b arb_won_a arb_won_b arb_won_a_b arb_won_b_b
+ vdd vss ta_arbiter
* first buffer 1/0.3 um, as in stage 2, on the buffered edge
+ fwn=1 fln=0.3 fwp=0.42 flp=0.15 swn=0.42 swp=2 slp=0.15

* output buffer, as in stage 2
xbuf1_a core_out_a buf_a vdd vss ta_inv wn=1 wp=2
xbuf1_b core_out_b buf_b vdd vss ta_inv wn=1 wp=2
xbuf2_a buf_a out_a vdd vss ta_inv wn=2 wp=6
xbuf2_b buf_b out_b vdd vss ta_inv wn=2 wp=6

* estimated wire loads
cw_core_out_a core_out_a vss 1f
cw_core_out_b core_out_b vss 1f
cw_buf_a buf_a vss 1f
cw_buf_b buf_b vss 1f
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
.ends ta_stage3
