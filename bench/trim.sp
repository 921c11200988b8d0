* production trim by the sequencer through d_cosim, then pulses at -3 and +3 ps

.include chain_fixture.spice

.param clock=10n rise=30p width=12.5n
.param start_at=10n after=700n gap=25n

* edges at -3 and +3 ps after trim_done, which rises at about 685 ns
vsa src_a 0 pwl(0 0
+ {after} 0 {after+rise} {vdd} {after+width} {vdd} {after+width+rise} 0
+ {after+gap} 0 {after+gap+rise} {vdd} {after+gap+width} {vdd} {after+gap+width+rise} 0)
vsb src_b 0 pwl(0 0
+ {after-3p} 0 {after-3p+rise} {vdd} {after-3p+width} {vdd} {after-3p+width+rise} 0
+ {after+gap+3p} 0 {after+gap+3p+rise} {vdd} {after+gap+3p+width} {vdd} {after+gap+3p+width+rise} 0)

* clock, reset and start for the sequencer
vclk clk_src 0 pulse(0 {vddd} {clock/2} {rise} {rise} {clock/2-rise} {clock})
vrst rst_src 0 pwl(0 0 8n 0 {8n+rise} {vddd})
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

* sequencer outputs drive the control lines through the fixture's 50 ohm
aout [d_done d_u4 d_u3 d_u2 d_u1 d_p4 d_p3 d_p2 d_p1 d_t4 d_t3 d_t2 d_t1
+ d_arb_en d_edge d_mode]
+ [trim_done und4 und3 und2 und1 pol4 pol3 pol2 pol1 ctl_tw4 ctl_tw3 ctl_tw2 ctl_tw1
+ ctl_ae ctl_te ctl_tm] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {vddd} out_undef = {vddd/2}
+ input_load = 1f t_rise = 50p t_fall = 50p)

.control
option noinit
* run at reltol 1e-4 with 250 ps steps where nothing moves, because the figures are signs
* read against 4 ps and a gain held to 50 to 200. Against the project's 1e-5 and 20 ps, 1e-4
* and 50 ps cut the time 2.6 fold and moved the gain by 0.7 % and the stage offsets by at most
* 0.15 ps. 250 ps steps then took 18 % less time on one sample at tt, moved the gain by 0.4 %
* and the test-edge differences by at most 0.02 ps, and left every read and twist unchanged.
option reltol=1e-4
save in_a in_b out_a out_b test_edge xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b
+ trim_done pol1 pol2 pol3 pol4 und1 und2 und3 und4 twist1 twist2 twist3 twist4
tran 1p 745n 0 250p
set wr_singlescale
set wr_vecnames
wrdata trim.txt in_a in_b out_a out_b test_edge xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b
+ trim_done pol1 pol2 pol3 pol4 und1 und2 und3 und4 twist1 twist2 twist3 twist4
.endc
.end
