* production trim by the sequencer through d_cosim, then pulses at -3 and +3 ps with its twists

.include chain_fixture.spice

.param clock=10n rise=30p width=12.5n
.param start_at=10n gap=25n

* inputs stay low through the trim; the gain runs below place pulses at -3 and +3 ps
vsa src_a 0 pulse(0 {vdd} 1u {rise} {rise} {width} {gap} 2)
vsb src_b 0 pulse(0 {vdd} 1u {rise} {rise} {width} {gap} 2)

* clock, reset and start for the sequencer
vclk clk_src 0 pulse(0 {vddd} {clock/2} {rise} {rise} {clock/2-rise} {clock})
vrst rst_src 0 pulse(0 {vddd} 8n {rise} {rise} 1 2)
vstart start_src 0 pwl(0 0 {start_at} 0 {start_at+rise} {vddd} {start_at+3*clock} {vddd} {start_at+3*clock+rise} 0)
rclk clk_src clk 50
rrst rst_src rst_n 50
rstart start_src trim_start 50
cclk clk 0 2f
crst rst_n 0 2f
cstart trim_start 0 2f

* sequencer inputs, in the bit order of din from the top
ain [bf4 bf3 bf2 bf1 af4 af3 af2 af1 trim_start rst_n clk]
+ [d_b4 d_b3 d_b2 d_b1 d_a4 d_a3 d_a2 d_a1 d_start d_rst_n d_clk] to_digital
.model to_digital adc_bridge(in_low = {vddd/2} in_high = {vddd/2} rise_delay = 10p fall_delay = 10p)

asequencer [d_b4 d_b3 d_b2 d_b1 d_a4 d_a3 d_a2 d_a1 d_start d_rst_n d_clk]
+ [d_done d_u4 d_u3 d_u2 d_u1 d_p4 d_p3 d_p2 d_p1 d_t4 d_t3 d_t2 d_t1
+ d_arb_en d_edge d_mode] sequencer
.model sequencer d_cosim simulation = "$ROOT/build/cosim/ta_sequencer_cosim.so" delay = 100p

* sequencer outputs drive the control lines through the fixture's 50 ohm. Each twist line has a
* source in series, at 0 V while the sequencer trims
aout [d_done d_u4 d_u3 d_u2 d_u1 d_p4 d_p3 d_p2 d_p1 d_t4 d_t3 d_t2 d_t1
+ d_arb_en d_edge d_mode]
+ [trim_done und4 und3 und2 und1 pol4 pol3 pol2 pol1 seq_tw4 seq_tw3 seq_tw2 seq_tw1
+ ctl_ae ctl_te ctl_tm] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {vddd} out_undef = {vddd/2}
+ input_load = 1f t_rise = 50p t_fall = 50p)
vhold1 ctl_tw1 seq_tw1 dc 0
vhold2 ctl_tw2 seq_tw2 dc 0
vhold3 ctl_tw3 seq_tw3 dc 0
vhold4 ctl_tw4 seq_tw4 dc 0

.csparam vdd_level = {vdd}
.csparam vddd_level = {vddd}
.csparam rise_time = {rise}

.control
option noinit

* the trim at reltol 1e-4 with 250 ps steps where nothing moves, because its figures are signs
* read against 4 ps. Against reltol 1e-5 on this deck at tt (no mismatch and samples 1 to 3) it
* moved the test-mode differences by at most 0.09 ps where they lie within 10 ps of zero and by
* 0.32 ps at 48 ps, and left every read, twist and stage sign unchanged. The gain runs below
* are at the project's tolerance, so it does not reach the gain
option reltol=1e-4
save test_edge xchain.n1a xchain.n1b xchain.n2a xchain.n2b xchain.n3a xchain.n3b
+ xchain.n4a xchain.n4b trim_done pol1 pol2 pol3 pol4 und1 und2 und3 und4
+ twist1 twist2 twist3 twist4
tran 1p 690n 0 250p
set wr_singlescale
set wr_vecnames
wrdata trim.txt test_edge xchain.n1a xchain.n1b xchain.n2a xchain.n2b xchain.n3a xchain.n3b
+ xchain.n4a xchain.n4b trim_done pol1 pol2 pol3 pol4 und1 und2 und3 und4
+ twist1 twist2 twist3 twist4

* the twists that the sequencer applied, at the chain's pins as the trim ends
meas tran twist_end_1 find v(twist1) at=689n
meas tran twist_end_2 find v(twist2) at=689n
meas tran twist_end_3 find v(twist3) at=689n
meas tran twist_end_4 find v(twist4) at=689n
let half = vddd_level / 2
let level1 = (twist_end_1 gt half) * vddd_level
let level2 = (twist_end_2 gt half) * vddd_level
let level3 = (twist_end_3 gt half) * vddd_level
let level4 = (twist_end_4 gt half) * vddd_level

* the gain runs: the sequencer held in reset, so that its lines rest low, and the trimmed
* twists held by the series sources, at the project's tolerance
option reltol=1e-5
alter @vrst[pulse] = [ 0 0 8n $&rise_time $&rise_time 1 2 ]
alter vhold1 dc = $&level1
alter vhold2 dc = $&level2
alter vhold3 dc = $&level3
alter vhold4 dc = $&level4
alter @vsa[pulse] = [ 0 $&vdd_level 5n $&rise_time $&rise_time 12.5n 25n 2 ]
alter @vsb[pulse] = [ 0 $&vdd_level 4.997n $&rise_time $&rise_time 12.5n 25.006n 2 ]
save in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b twist1 twist2 twist3 twist4
tran 1p 52n 0 20p
wrdata trim_gain.txt in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a
+ xchain.n2b xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b
+ twist1 twist2 twist3 twist4

* one 0 ps pulse untwisted, for the output offset before the trim
alter vhold1 dc = 0
alter vhold2 dc = 0
alter vhold3 dc = 0
alter vhold4 dc = 0
alter @vsa[pulse] = [ 0 $&vdd_level 5n $&rise_time $&rise_time 12.5n 25n 1 ]
alter @vsb[pulse] = [ 0 $&vdd_level 5n $&rise_time $&rise_time 12.5n 25n 1 ]
tran 1p 27n 0 20p
wrdata trim_untwisted.txt in_a in_b out_a out_b twist1 twist2 twist3 twist4
.endc
.end
