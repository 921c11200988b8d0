* input a drives the top of the nmos stack, input b the bottom
.subckt ta_nand2 a b y vdd vss wna=0.84 lna=0.15 wnb=0.84 lnb=0.15 wpa=0.84 lpa=0.15 wpb=0.84 lpb=0.15
xna y a stack vss sky130_fd_pr__nfet_01v8 w={wna} l={lna} ad={wna*0.29} as={wna*0.29} pd={2*(wna+0.29)} ps={2*(wna+0.29)}
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w={wnb} l={lnb} ad={wnb*0.29} as={wnb*0.29} pd={2*(wnb+0.29)} ps={2*(wnb+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l={lpa} ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l={lpb} ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
.ends ta_nand2
