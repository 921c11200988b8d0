* supplies, source resistance, the chain and its loads, shared by the chain benches

.include ../spice/ta_chain.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

rsa src_a in_a 50
rsb src_b in_b 50
rtm ctl_tm test_mode 50
rte ctl_te test_edge 50
rtw1 ctl_tw1 twist1 50
rtw2 ctl_tw2 twist2 50
rtw3 ctl_tw3 twist3 50
rtw4 ctl_tw4 twist4 50
rae ctl_ae arb_en 50

xchain in_a in_b out_a out_b test_mode test_edge twist1 twist2 twist3 twist4 arb_en
+ af1 af2 af3 af4 bf1 bf2 bf3 bf4 inputs_low vdda 0 vddd 0 ta_chain

* pad and sequencer input loads
cla out_a 0 20f
clb out_b 0 20f
cfa1 af1 0 5f
cfa2 af2 0 5f
cfa3 af3 0 5f
cfa4 af4 0 5f
cfb1 bf1 0 5f
cfb2 bf2 0 5f
cfb3 bf3 0 5f
cfb4 bf4 0 5f
cfq inputs_low 0 5f
