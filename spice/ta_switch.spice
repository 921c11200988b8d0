.include ta_tgate.spice
.include ta_inv.spice
.include ta_nand2.spice

.subckt ta_switch in_a in_b edge twist test out_a out_b twist_b test_b straight straight_b cross cross_b vdd vss
+ wn=4 wp=4 l=0.15 sn=4 sp=4 sl=0.15

* local decode
xtwist_inv twist twist_b vdd vss ta_inv wn=0.42 wp=0.84
xtest_inv test test_b vdd vss ta_inv wn=0.42 wp=0.84
xstraight_nand twist_b test_b straight_b vdd vss ta_nand2 wna=0.42 wnb=0.42 wpa=0.42 wpb=0.42
xcross_nand twist test_b cross_b vdd vss ta_nand2 wna=0.42 wnb=0.42 wpa=0.42 wpb=0.42
xstraight_inv straight_b straight vdd vss ta_inv wn=0.42 wp=0.84
xcross_inv cross_b cross vdd vss ta_inv wn=0.42 wp=0.84

* crossbar
xpass_a in_a out_a straight straight_b vdd vss ta_tgate wn={wn} wp={wp} l={l}
xpass_b in_b out_b straight straight_b vdd vss ta_tgate wn={wn} wp={wp} l={l}
xswap_a in_a out_b cross cross_b vdd vss ta_tgate wn={wn} wp={wp} l={l}
xswap_b in_b out_a cross cross_b vdd vss ta_tgate wn={wn} wp={wp} l={l}

* test short, one edge node into both lines
xshort_a edge out_a test test_b vdd vss ta_tgate wn={sn} wp={sp} l={sl}
xshort_b edge out_b test test_b vdd vss ta_tgate wn={sn} wp={sp} l={sl}
.ends ta_switch
