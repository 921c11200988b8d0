.include ta_latch.spice
.include ta_delay.spice
.include ta_inv.spice

* the timing nets are ports, so that each stage loads them with its own planned or drawn routes
.subckt ta_core in_a in_b out_a out_b a_mid b_mid a_early b_early a_slow b_slow a_late b_late
+ win_a win_b lose_a lose_b vdd vss
+ wni=4 lni=0.15 wnf=0.42 lnf=1 wpi=0.42 lpi=0.15 wpf=0.42 lpf=0.15 cw=3 cl=3
+ dni=4 dnf=0.42 dcw=2 dcl=2 dwn=1 dwp=2 dln=0.15 dlp=0.15 own=1 owp=2 oln=0.15 olp=0.15
+ fwn=0.84 fwp=1.68 fln=0.15 flp=0.15 swn=2 swp=4 sln=0.15 slp=0.15

* input buffers, so that latches and delays see their own edge shape whatever drives the stage
xfirst_a in_a a_mid vdd vss ta_inv wn={fwn} wp={fwp} nlen={fln} plen={flp}
xfirst_b in_b b_mid vdd vss ta_inv wn={fwn} wp={fwp} nlen={fln} plen={flp}
xsecond_a a_mid a_early vdd vss ta_inv wn={swn} wp={swp} nlen={sln} plen={slp}
xsecond_b b_mid b_early vdd vss ta_inv wn={swn} wp={swp} nlen={sln} plen={slp}

* offset delays
xdelay_a a_early a_slow a_late vdd vss ta_delay wni={dni} lni={lni} wnf={dnf} lnf={lnf} wpi={wpi} lpi={lpi} wpf={wpf} lpf={lpf} cw={dcw} cl={dcl} wn={dwn} wp={dwp} iln={dln} ilp={dlp}
xdelay_b b_early b_slow b_late vdd vss ta_delay wni={dni} lni={lni} wnf={dnf} lnf={lnf} wpi={wpi} lpi={lpi} wpf={wpf} lpf={lpf} cw={dcw} cl={dcl} wn={dwn} wp={dwp} iln={dln} ilp={dlp}

* latch a races a against late b, latch b races late a against b
xlatch_a a_early b_late win_a lose_a vdd vss ta_latch wni={wni} lni={lni} wnf={wnf} lnf={lnf} wpi={wpi} lpi={lpi} wpf={wpf} lpf={lpf} cw={cw} cl={cl}
xlatch_b a_late b_early lose_b win_b vdd vss ta_latch wni={wni} lni={lni} wnf={wnf} lnf={lnf} wpi={wpi} lpi={lpi} wpf={wpf} lpf={lpf} cw={cw} cl={cl}

* output inverters, with dummies on the losing nodes to keep each latch balanced
xout_a win_a out_a vdd vss ta_inv wn={own} wp={owp} nlen={oln} plen={olp}
xout_b win_b out_b vdd vss ta_inv wn={own} wp={owp} nlen={oln} plen={olp}
xdummy_a lose_a dummy_a vdd vss ta_inv wn={own} wp={owp} nlen={oln} plen={olp}
xdummy_b lose_b dummy_b vdd vss ta_inv wn={own} wp={owp} nlen={oln} plen={olp}
.ends ta_core
