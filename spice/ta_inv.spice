.subckt ta_inv a y vdd vss wn=0.42 wp=0.84 nlen=0.15 plen=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ta_inv
