.include ta_switch.spice
.include ta_core.spice
.include ta_arbiter.spice

.subckt ta_stage2 in_a in_b edge twist test arb_en out_a out_b a_first b_first vdd vss

* crossbar and short 16 um nmos with a minimum pmos: the slow stage-1 edge rises mostly
* through the nmos, and with 6 um gates the top of the edge differed between the two lines
* enough to move the test-mode reading by about 3 ps rms at the stage output
xswitch in_a in_b edge twist test core_a core_b twist_b test_b straight straight_b cross cross_b vdd vss ta_switch
+ wn=16 wp=0.42 l=0.15 sn=16 sp=0.42 sl=0.15

xcore core_a core_b core_out_a core_out_b a_mid b_mid a_early b_early a_slow b_slow a_late b_late win_a win_b lose_a lose_b
+ vdd vss ta_core
* first buffer: 4/0.3 um nmos times the rising input low on its edge, where the crossbar and
* the short shape it alike
+ fwn=4 fwp=2 fln=0.3 flp=0.15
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
* delay gate: twice the latch gate, same lengths, for Toff of 113 ps. The wider dnf makes up
* most of the gain that the latch loses now that its output inverter is lightly loaded
+ dni=8 dnf=4.3
* delay mim: minimum, same share as the latch
+ dcw=1 dcl=1
* delay inverter: output inverter lengths, 5/0.3 um pmos for the gain
+ dwn=1.2 dwp=5 dln=0.3 dlp=0.3
* output inverter: 0.3 um lengths and 6 um pmos for matching on the slow latch edge
+ own=1.5 owp=6 oln=0.3 olp=0.3

xarbiter out_a out_b arb_en a_first b_first arb_in_a_b arb_in_b_b arb_race_a arb_race_b arb_q arb_q_b arb_won_a arb_won_b arb_won_a_b arb_won_b_b
+ vdd vss ta_arbiter
* first buffer 1/0.3 um: the buffered edge is fast, so a small input reads it with about
* 1 ps of offset and draws little current
+ fwn=1 fln=0.3 fwp=0.42 flp=0.15 swn=0.42 swp=2 slp=0.15

* output buffer, so that stage 3 and the arbiter read a fast edge whose shape depends little on
* the load, which differs between normal use and test mode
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
.ends ta_stage2
