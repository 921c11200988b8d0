* supplies and idle control lines for the model bench, driven as the chain drives them

.include controls_idle.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

rtm ctl_tm test_mode 50
rte ctl_te test_edge 50
rtw1 ctl_tw1 twist1 50
rtw2 ctl_tw2 twist2 50
rtw3 ctl_tw3 twist3 50
rtw4 ctl_tw4 twist4 50
rae ctl_ae arb_en 50

* control line drivers, as in ta_chain
xdtm test_mode 0 0 vddd vddd tm sky130_fd_sc_hd__buf_2
xden test_mode 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
xdte test_edge 0 0 vddd vddd te sky130_fd_sc_hd__buf_2
xdtw1 twist1 0 0 vddd vddd tw1 sky130_fd_sc_hd__buf_2
xdtw2 twist2 0 0 vddd vddd tw2 sky130_fd_sc_hd__buf_2
xdtw3 twist3 0 0 vddd vddd tw3 sky130_fd_sc_hd__buf_2
xdtw4 twist4 0 0 vddd vddd tw4 sky130_fd_sc_hd__buf_2
xdae arb_en 0 0 vddd vddd ae sky130_fd_sc_hd__buf_2

* test edge drivers, as in ta_chain
xtp1 te tp1 vdda 0 ta_inv wn=4 wp=8
xtd1 tp1 te1 vdda 0 ta_inv wn=48 wp=96
xtp2 te tp2 vdda 0 ta_inv wn=0.42 wp=0.84
xtd2 tp2 te2 vdda 0 ta_inv wn=3 wp=24 plen=0.3
xtp3 te tp3 vdda 0 ta_inv wn=0.84 wp=1.68 nlen=0.2 plen=0.2
xtd3 tp3 te3 vdda 0 ta_inv wn=3 wp=12 nlen=0.3 plen=0.3
xtp4 te tp4 vdda 0 ta_inv wn=0.84 wp=1.68 nlen=0.35 plen=0.35
xtd4 tp4 te4 vdda 0 ta_inv wn=1.2 wp=6 nlen=0.45 plen=0.45

* estimated wire loads of the control lines, as in ta_chain
cwtm tm 0 15f
cwen en 0 2f
cwte te 0 15f
cwtp1 tp1 0 2f
cwtp2 tp2 0 1f
cwtp3 tp3 0 1f
cwtp4 tp4 0 1f
cwte1 te1 0 3f
cwte2 te2 0 2f
cwte3 te3 0 2f
cwte4 te4 0 2f
cwae ae 0 15f
cwt1 tw1 0 4f
cwt2 tw2 0 4f
cwt3 tw3 0 4f
cwt4 tw4 0 4f
