.include ta_inv.spice

* the inputs see only the first buffer inverter, so their load does not change with en
.subckt ta_arbiter in_a in_b en a_first b_first in_a_b in_b_b race_a race_b q q_b won_a won_b won_a_b won_b_b vdd vss
+ fwn=4 fln=0.4 fwp=0.84 flp=0.15 swn=0.84 swp=6 slp=0.3 lwn=2 lwp=1 ll=0.15 lpl=0.5

* input buffers
xbuf1_a in_a in_a_b vdd vss ta_inv wn={fwn} wp={fwp} nlen={fln} plen={flp}
xbuf1_b in_b in_b_b vdd vss ta_inv wn={fwn} wp={fwp} nlen={fln} plen={flp}
xbuf2_a in_a_b race_a vdd vss ta_inv wn={swn} wp={swp} nlen=0.15 plen={slp}
xbuf2_b in_b_b race_b vdd vss ta_inv wn={swn} wp={swp} nlen=0.15 plen={slp}

* nand3 latch, both outputs held high while en is low
xna1 q race_a sa vss sky130_fd_pr__nfet_01v8 w={lwn} l={ll} ad={lwn*0.29} as={lwn*0.29} pd={2*(lwn+0.29)} ps={2*(lwn+0.29)}
xna2 sa q_b ta vss sky130_fd_pr__nfet_01v8 w={lwn} l={ll} ad={lwn*0.29} as={lwn*0.29} pd={2*(lwn+0.29)} ps={2*(lwn+0.29)}
xna3 ta en vss vss sky130_fd_pr__nfet_01v8 w={lwn} l={ll} ad={lwn*0.29} as={lwn*0.29} pd={2*(lwn+0.29)} ps={2*(lwn+0.29)}
xpa1 q race_a vdd vdd sky130_fd_pr__pfet_01v8 w={lwp} l={lpl} ad={lwp*0.29} as={lwp*0.29} pd={2*(lwp+0.29)} ps={2*(lwp+0.29)}
xpa2 q q_b vdd vdd sky130_fd_pr__pfet_01v8 w={lwp} l={lpl} ad={lwp*0.29} as={lwp*0.29} pd={2*(lwp+0.29)} ps={2*(lwp+0.29)}
xpa3 q en vdd vdd sky130_fd_pr__pfet_01v8 w={lwp} l={lpl} ad={lwp*0.29} as={lwp*0.29} pd={2*(lwp+0.29)} ps={2*(lwp+0.29)}
xnb1 q_b race_b sb vss sky130_fd_pr__nfet_01v8 w={lwn} l={ll} ad={lwn*0.29} as={lwn*0.29} pd={2*(lwn+0.29)} ps={2*(lwn+0.29)}
xnb2 sb q tb vss sky130_fd_pr__nfet_01v8 w={lwn} l={ll} ad={lwn*0.29} as={lwn*0.29} pd={2*(lwn+0.29)} ps={2*(lwn+0.29)}
xnb3 tb en vss vss sky130_fd_pr__nfet_01v8 w={lwn} l={ll} ad={lwn*0.29} as={lwn*0.29} pd={2*(lwn+0.29)} ps={2*(lwn+0.29)}
xpb1 q_b race_b vdd vdd sky130_fd_pr__pfet_01v8 w={lwp} l={lpl} ad={lwp*0.29} as={lwp*0.29} pd={2*(lwp+0.29)} ps={2*(lwp+0.29)}
xpb2 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w={lwp} l={lpl} ad={lwp*0.29} as={lwp*0.29} pd={2*(lwp+0.29)} ps={2*(lwp+0.29)}
xpb3 q_b en vdd vdd sky130_fd_pr__pfet_01v8 w={lwp} l={lpl} ad={lwp*0.29} as={lwp*0.29} pd={2*(lwp+0.29)} ps={2*(lwp+0.29)}

* metastability filter: a side goes high only once q sits a threshold below q_b
xfpa won_a q q_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfna won_a q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfpb won_b q_b q vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfnb won_b q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output drivers
xout1_a won_a won_a_b vdd vss ta_inv wn=0.42 wp=0.84
xout2_a won_a_b a_first vdd vss ta_inv wn=0.84 wp=1.68
xout1_b won_b won_b_b vdd vss ta_inv wn=0.42 wp=0.84
xout2_b won_b_b b_first vdd vss ta_inv wn=0.84 wp=1.68
.ends ta_arbiter
