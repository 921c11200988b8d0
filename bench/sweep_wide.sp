* chain transfer over dTin = -10 to +10 ps in 2 ps steps at 40 MHz

.include chain_fixture.spice
.include controls_idle.spice

.param period=25n width=12.5n rise=30p start=5n
.param step=2p first=-10p

* edge b runs one step later each period, so pulse j has dT = first + j*step
vsa src_a 0 pulse(0 {vdd} {start} {rise} {rise} {width} {period})
vsb src_b 0 pulse(0 {vdd} {start+first} {rise} {rise} {width} {period+step})

.control
* ngspice's default trtol of 7 in place of the project's 1, as in the sweep bench, where it took
* a third less time and moved the gain at tt by 0.3 %
option trtol=7
save in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b
tran 1p 280n 0 20p
set wr_singlescale
set wr_vecnames
wrdata sweep_wide.txt in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b
.endc
.end
