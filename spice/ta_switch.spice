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

* gate drivers, one pair for each tgate
* an edge on one line lifts its own gate above the rail for about 100 ps; a gate node shared
* with the other line would pass that boost on and shorten the later edge's delay
* minimum size: the gates are static, and a small input keeps the boost off the decode
xpass_a_on straight_b pass_a_en vdd vss ta_inv wn=0.42 wp=0.84
xpass_a_off straight pass_a_en_b vdd vss ta_inv wn=0.42 wp=0.84
xpass_b_on straight_b pass_b_en vdd vss ta_inv wn=0.42 wp=0.84
xpass_b_off straight pass_b_en_b vdd vss ta_inv wn=0.42 wp=0.84
xswap_a_on cross_b swap_a_en vdd vss ta_inv wn=0.42 wp=0.84
xswap_a_off cross swap_a_en_b vdd vss ta_inv wn=0.42 wp=0.84
xswap_b_on cross_b swap_b_en vdd vss ta_inv wn=0.42 wp=0.84
xswap_b_off cross swap_b_en_b vdd vss ta_inv wn=0.42 wp=0.84
xshort_a_on test_b short_a_en vdd vss ta_inv wn=0.42 wp=0.84
xshort_a_off test short_a_en_b vdd vss ta_inv wn=0.42 wp=0.84
xshort_b_on test_b short_b_en vdd vss ta_inv wn=0.42 wp=0.84
xshort_b_off test short_b_en_b vdd vss ta_inv wn=0.42 wp=0.84

* crossbar
xpass_a in_a out_a pass_a_en pass_a_en_b vdd vss ta_tgate wn={wn} wp={wp} l={l}
xpass_b in_b out_b pass_b_en pass_b_en_b vdd vss ta_tgate wn={wn} wp={wp} l={l}
xswap_a in_a out_b swap_a_en swap_a_en_b vdd vss ta_tgate wn={wn} wp={wp} l={l}
xswap_b in_b out_a swap_b_en swap_b_en_b vdd vss ta_tgate wn={wn} wp={wp} l={l}

* test short, one edge node into both lines
xshort_a edge out_a short_a_en short_a_en_b vdd vss ta_tgate wn={sn} wp={sp} l={sl}
xshort_b edge out_b short_b_en short_b_en_b vdd vss ta_tgate wn={sn} wp={sp} l={sl}
.ends ta_switch
