* test mode entered and left at eight phases of the running inputs

.include chain_fixture.spice

.param period=10n width=5n rise=30p start=5n phase=1.25n

* inputs at 100 MHz with 5 ns pulses, both lines together
vsa src_a 0 pulse(0 {vdd} {start} {rise} {rise} {width} {period} 18)
vsb src_b 0 pulse(0 {vdd} {start} {rise} {rise} {width} {period} 18)

* test mode for one period from phase j of pulse 2j+1, j = 0 to 7, so every phase
* of the period sees one entry and one exit
vtm ctl_tm 0 pwl(0 0
+ {start+1*period+0*phase} 0 {start+1*period+0*phase+rise} {vddd} {start+2*period+0*phase} {vddd} {start+2*period+0*phase+rise} 0
+ {start+3*period+1*phase} 0 {start+3*period+1*phase+rise} {vddd} {start+4*period+1*phase} {vddd} {start+4*period+1*phase+rise} 0
+ {start+5*period+2*phase} 0 {start+5*period+2*phase+rise} {vddd} {start+6*period+2*phase} {vddd} {start+6*period+2*phase+rise} 0
+ {start+7*period+3*phase} 0 {start+7*period+3*phase+rise} {vddd} {start+8*period+3*phase} {vddd} {start+8*period+3*phase+rise} 0
+ {start+9*period+4*phase} 0 {start+9*period+4*phase+rise} {vddd} {start+10*period+4*phase} {vddd} {start+10*period+4*phase+rise} 0
+ {start+11*period+5*phase} 0 {start+11*period+5*phase+rise} {vddd} {start+12*period+5*phase} {vddd} {start+12*period+5*phase+rise} 0
+ {start+13*period+6*phase} 0 {start+13*period+6*phase+rise} {vddd} {start+14*period+6*phase} {vddd} {start+14*period+6*phase+rise} 0
+ {start+15*period+7*phase} 0 {start+15*period+7*phase+rise} {vddd} {start+16*period+7*phase} {vddd} {start+16*period+7*phase+rise} 0)
vte ctl_te 0 0
vae ctl_ae 0 0
vtw1 ctl_tw1 0 0
vtw2 ctl_tw2 0 0
vtw3 ctl_tw3 0 0
vtw4 ctl_tw4 0 0

.control
* run at reltol 1e-4 with 50 ps steps where nothing moves, because a runt is a fraction of
* a nanosecond or of the supply. Against reltol 1e-5 on this deck at tt it left every count
* unchanged and moved the stage-1 input edges by at most 0.01 ps
option reltol=1e-4
save in_a in_b xchain.n0a xchain.n0b test_mode
tran 1p 183n 0 50p
set wr_singlescale
set wr_vecnames
wrdata runt.txt in_a in_b xchain.n0a xchain.n0b test_mode
.endc
.end
