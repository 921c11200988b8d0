* stage 1 transfer at 40 MHz: the input buffer through 50 ohm, the stage, and a copy of stage 2 as its load

.include ../spice/ta_edge_in.spice
.include ../spice/ta_stage2.spice

.param period=25n width=12.5n rise=30p start=2n
.param step=2p first=-4p

vdd vdd 0 {vdd}

* edge b runs one step later each period, so pulse j has dT = first + j*step
vsa src_a 0 pulse(0 {vdd} {start} {rise} {rise} {width} {period} 5)
vsb src_b 0 pulse(0 {vdd} {start+first} {rise} {rise} {width} {period+step} 5)
rsa src_a in_a 50
rsb src_b in_b 50

xin in_a in_b en n0a n0b quiet vdd 0 ta_edge_in
xdut n0a n0b edge1 twist1 test1 arb_en1 n1a n1b af1 bf1 vdd 0 ta_stage1
xload n1a n1b edge2 twist2 test2 arb_en2 n2a n2b af2 bf2 vdd 0 ta_stage2

* control lines held through their drivers' resistance: enabled, untwisted, out of test mode, arbiters off
ren en vdd 50
redge1 edge1 0 50
rtwist1 twist1 0 50
rtest1 test1 0 50
rae1 arb_en1 0 50
redge2 edge2 0 50
rtwist2 twist2 0 50
rtest2 test2 0 50
rae2 arb_en2 0 50

* estimated wire loads between the blocks, and the sequencer and stage-3 inputs
cw0a n0a 0 2f
cw0b n0b 0 2f
cw1a n1a 0 2f
cw1b n1b 0 2f
cw2a n2a 0 2f
cw2b n2b 0 2f
cfa1 af1 0 5f
cfb1 bf1 0 5f
cq quiet 0 7f
cfa2 af2 0 5f
cfb2 bf2 0 5f

.control
save in_a in_b n0a n0b n1a n1b
tran 1p 130n 0 20p
set wr_singlescale
set wr_vecnames
wrdata stage1.txt in_a in_b n0a n0b n1a n1b
.endc
.end
