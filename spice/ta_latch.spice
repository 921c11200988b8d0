.include ta_nand2.spice

* the set and reset edges drive the top of each stack and the cross-coupled
* outputs the bottom, so the weaker, longer feedback device sets both the
* discharge rate and, with the node capacitance, the regeneration time constant
.subckt ta_latch s r q q_b vdd vss wni=4 lni=0.15 wnf=0.42 lnf=1 wpi=0.42 lpi=0.15 wpf=0.42 lpf=0.15 cw=3 cl=3
xset s q_b q vdd vss ta_nand2 wna={wni} lna={lni} wnb={wnf} lnb={lnf} wpa={wpi} lpa={lpi} wpb={wpf} lpb={lpf}
xreset r q q_b vdd vss ta_nand2 wna={wni} lna={lni} wnb={wnf} lnb={lnf} wpa={wpi} lpa={lpi} wpb={wpf} lpb={lpf}
xcq q vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
xcqb q_b vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
.ends ta_latch
