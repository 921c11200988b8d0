* supply power at a 100 MHz edge rate with 5 ns pulses, dTin stepped over -5 to +5 ps

.include chain_fixture.spice
.include controls_idle.spice

.param vdd=1.8 vddd=1.8
.param period=10n width=5n rise=30p start=5n
.param step=1p first=-5p

vsa src_a 0 pulse(0 {vdd} {start} {rise} {rise} {width} {period})
vsb src_b 0 pulse(0 {vdd} {start+first} {rise} {rise} {width} {period+step})

.control
save in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b vdda#branch vddd#branch
tran 1p 113n 0 20p
let i_vdda = -vdda#branch
let i_vddd = -vddd#branch
set wr_singlescale
set wr_vecnames
wrdata power.txt in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b i_vdda i_vddd
.endc
.end
