.include ta_nand2.spice
.include ta_inv.spice

* the first gate is a latch gate with its feedback input held high, so it
* discharges its capacitor the way a latch output does before the race
* slow is a port so that the stage can load it with its route
.subckt ta_delay a slow y vdd vss wni=4 lni=0.15 wnf=0.42 lnf=1 wpi=0.42 lpi=0.15 wpf=0.42 lpf=0.15 cw=3 cl=3 wn=1 wp=2 iln=0.15 ilp=0.15
xgate a vdd slow vdd vss ta_nand2 wna={wni} lna={lni} wnb={wnf} lnb={lnf} wpa={wpi} lpa={lpi} wpb={wpf} lpb={lpf}
xcap slow vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
xout slow y vdd vss ta_inv wn={wn} wp={wp} nlen={iln} plen={ilp}
.ends ta_delay
