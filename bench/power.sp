* supply power at a 100 MHz edge rate with 5 ns pulses, dTin stepped over -5 to +5 ps

.include chain_fixture.spice
.include controls_idle.spice

.param period=10n width={period/2} rise=30p start=5n
.param step=1p first=-5p

* eleven pulses, and time after the last for the slowest corner's latency through the chain
.param stop={start+10*period+20n}
.csparam stop={stop}

vsa src_a 0 pulse(0 {vdd} {start} {rise} {rise} {width} {period} 11)
vsb src_b 0 pulse(0 {vdd} {start+first} {rise} {rise} {width} {period+step} 11)

.control
save in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b vdda#branch vddd#branch
tran 1p $&stop 0 20p
let i_vdda = -vdda#branch
let i_vddd = -vddd#branch
set wr_singlescale
set wr_vecnames
wrdata power.txt in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b i_vdda i_vddd
.endc
.end
