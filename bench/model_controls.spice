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
xtq1 te tq1 vdda 0 ta_inv wn=2 wp=4
xtr1 tq1 tr1 vdda 0 ta_inv wn=8 wp=16
xtp1 tr1 tp1 vdda 0 ta_inv wn=32 wp=64
xtd1 tp1 te1 vdda 0 ta_inv wn=48 wp=96
xtp2 te tp2 vdda 0 ta_inv wn=0.42 wp=0.84
xtd2 tp2 te2 vdda 0 ta_inv wn=2 wp=16 plen=0.3
xtp3 te tp3 vdda 0 ta_inv wn=2 wp=4
xtd3 tp3 te3 vdda 0 ta_inv wn=3.4 wp=10
xtp4 te tp4 vdda 0 ta_inv wn=2 wp=4
xtd4 tp4 te4 vdda 0 ta_inv wn=3.4 wp=10

* estimated wire loads of the control lines, as in ta_chain
cwtm tm 0 15f
cwen en 0 2f
cwte te 0 15f
cwtp1 tp1 0 2f
cwtq1 tq1 0 1f
cwtr1 tr1 0 1f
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
