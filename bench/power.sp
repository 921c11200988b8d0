* supply power at a 100 MHz edge rate with 5 ns pulses, dTin over -5 to +5 ps in an order that alternates sign

.include chain_fixture.spice
.include controls_idle.spice

.param period=10n width={period/2} rise=30p start=5n

* fourteen pulses, and time after the last for the slowest corner's latency through the chain
.param stop={start+13*period+20n}
.csparam stop={stop}

* dT changes sign and size from each pulse to the next, and 0 ps follows -5, -4 and +2 ps, so
* that pulses of equal dT after races of opposite sign show any memory: 0, +5, -5, 0, +4, -4,
* 0, +3, -3, +2, 0, -2, +1, -1 ps
vsa src_a 0 pulse(0 {vdd} {start} {rise} {rise} {width} {period} 14)
vsb src_b 0 pwl(0 0
+ {start+0*period+0p} 0 {start+0*period+0p+rise} {vdd} {start+0*period+0p+width} {vdd} {start+0*period+0p+width+rise} 0
+ {start+1*period+5p} 0 {start+1*period+5p+rise} {vdd} {start+1*period+5p+width} {vdd} {start+1*period+5p+width+rise} 0
+ {start+2*period-5p} 0 {start+2*period-5p+rise} {vdd} {start+2*period-5p+width} {vdd} {start+2*period-5p+width+rise} 0
+ {start+3*period+0p} 0 {start+3*period+0p+rise} {vdd} {start+3*period+0p+width} {vdd} {start+3*period+0p+width+rise} 0
+ {start+4*period+4p} 0 {start+4*period+4p+rise} {vdd} {start+4*period+4p+width} {vdd} {start+4*period+4p+width+rise} 0
+ {start+5*period-4p} 0 {start+5*period-4p+rise} {vdd} {start+5*period-4p+width} {vdd} {start+5*period-4p+width+rise} 0
+ {start+6*period+0p} 0 {start+6*period+0p+rise} {vdd} {start+6*period+0p+width} {vdd} {start+6*period+0p+width+rise} 0
+ {start+7*period+3p} 0 {start+7*period+3p+rise} {vdd} {start+7*period+3p+width} {vdd} {start+7*period+3p+width+rise} 0
+ {start+8*period-3p} 0 {start+8*period-3p+rise} {vdd} {start+8*period-3p+width} {vdd} {start+8*period-3p+width+rise} 0
+ {start+9*period+2p} 0 {start+9*period+2p+rise} {vdd} {start+9*period+2p+width} {vdd} {start+9*period+2p+width+rise} 0
+ {start+10*period+0p} 0 {start+10*period+0p+rise} {vdd} {start+10*period+0p+width} {vdd} {start+10*period+0p+width+rise} 0
+ {start+11*period-2p} 0 {start+11*period-2p+rise} {vdd} {start+11*period-2p+width} {vdd} {start+11*period-2p+width+rise} 0
+ {start+12*period+1p} 0 {start+12*period+1p+rise} {vdd} {start+12*period+1p+width} {vdd} {start+12*period+1p+width+rise} 0
+ {start+13*period-1p} 0 {start+13*period-1p+rise} {vdd} {start+13*period-1p+width} {vdd} {start+13*period-1p+width+rise} 0)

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
