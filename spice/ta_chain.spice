* the analog macro: input buffer, four stages, output buffer and the control line drivers

.include ta_edge_in.spice
.include ta_stage1.spice
.include ta_stage2.spice
.include ta_stage3.spice
.include ta_stage4.spice
.include ta_edge_out.spice
.include ta_inv.spice

.subckt ta_chain in_a in_b out_a out_b test_mode test_edge twist1 twist2 twist3 twist4 arb_en
+ a_first1 a_first2 a_first3 a_first4 b_first1 b_first2 b_first3 b_first4 inputs_low
+ vdda vssa vddd vssd

* control line drivers on the digital supply
xdtm test_mode vssd vssd vddd vddd tm sky130_fd_sc_hd__buf_2
xden test_mode vssd vssd vddd vddd en sky130_fd_sc_hd__inv_2
xdte test_edge vssd vssd vddd vddd te sky130_fd_sc_hd__buf_2
xdtw1 twist1 vssd vssd vddd vddd tw1 sky130_fd_sc_hd__buf_2
xdtw2 twist2 vssd vssd vddd vddd tw2 sky130_fd_sc_hd__buf_2
xdtw3 twist3 vssd vssd vddd vddd tw3 sky130_fd_sc_hd__buf_2
xdtw4 twist4 vssd vssd vddd vddd tw4 sky130_fd_sc_hd__buf_2
xdae arb_en vssd vssd vddd vddd ae sky130_fd_sc_hd__buf_2

* test edge drivers, one a stage, sized so that each core input rises in test mode as it does
* in normal use, because a core's offset depends on the shape of its input edge. At tt the 20
* to 80 % rise at the core inputs of stages 2 to 4 is within 7 % of normal use. xtp3 and xtd3
* copy the stage-2 output buffer, wider because they drive both lines but narrower than twice
* because the arbiter loads the buffer in normal use. Stage 1's driver is reached through a
* taper (xtq1, xtr1), which brings its rise from 3.7 to 2.4 times that of normal use
xtp1 tr1 tp1 vdda vssa ta_inv wn=32 wp=64
xtd1 tp1 te1 vdda vssa ta_inv wn=48 wp=96
xtp2 te tp2 vdda vssa ta_inv wn=0.42 wp=0.84
xtd2 tp2 te2 vdda vssa ta_inv wn=2 wp=16 plen=0.3
xtp3 te tp3 vdda vssa ta_inv wn=2 wp=4
xtd3 tp3 te3 vdda vssa ta_inv wn=3.4 wp=10
xtp4 te tp4 vdda vssa ta_inv wn=2 wp=4
xtd4 tp4 te4 vdda vssa ta_inv wn=3.4 wp=10

* signal path
xin in_a in_b en n0a n0b quiet vdda vssa ta_edge_in
xs1 n0a n0b te1 tw1 tm ae n1a n1b af1 bf1 vdda vssa ta_stage1
xs2 n1a n1b te2 tw2 tm ae n2a n2b af2 bf2 vdda vssa ta_stage2
xs3 n2a n2b te3 tw3 tm ae n3a n3b af3 bf3 vdda vssa ta_stage3
xs4 n3a n3b te4 tw4 tm ae n4a n4b af4 bf4 vdda vssa ta_stage4
xout n4a n4b out_a out_b vdda vssa ta_edge_out

* arbiter outputs to the digital side
xda1 af1 vssd vssd vddd vddd a_first1 sky130_fd_sc_hd__buf_2
xda2 af2 vssd vssd vddd vddd a_first2 sky130_fd_sc_hd__buf_2
xda3 af3 vssd vssd vddd vddd a_first3 sky130_fd_sc_hd__buf_2
xda4 af4 vssd vssd vddd vddd a_first4 sky130_fd_sc_hd__buf_2
xdb1 bf1 vssd vssd vddd vddd b_first1 sky130_fd_sc_hd__buf_2
xdb2 bf2 vssd vssd vddd vddd b_first2 sky130_fd_sc_hd__buf_2
xdb3 bf3 vssd vssd vddd vddd b_first3 sky130_fd_sc_hd__buf_2
xdb4 bf4 vssd vssd vddd vddd b_first4 sky130_fd_sc_hd__buf_2
xdq quiet vssd vssd vddd vddd inputs_low sky130_fd_sc_hd__buf_2

* taper ahead of the stage-1 test edge driver. It is placed after the signal path, so that
* adding it left the mismatch draws of the stages as they were
xtq1 te tq1 vdda vssa ta_inv wn=2 wp=4
xtr1 tq1 tr1 vdda vssa ta_inv wn=8 wp=16

* estimated wire loads: 20 um between stages, 150 um for each control line across the macro
cw0a n0a vssa 2f
cw0b n0b vssa 2f
cw1a n1a vssa 2f
cw1b n1b vssa 2f
cw2a n2a vssa 2f
cw2b n2b vssa 2f
cw3a n3a vssa 2f
cw3b n3b vssa 2f
cw4a n4a vssa 2f
cw4b n4b vssa 2f
cwtm tm vssa 15f
cwen en vssa 2f
cwte te vssa 15f
cwtp1 tp1 vssa 2f
cwtq1 tq1 vssa 1f
cwtr1 tr1 vssa 1f
cwtp2 tp2 vssa 1f
cwtp3 tp3 vssa 1f
cwtp4 tp4 vssa 1f
cwte1 te1 vssa 3f
cwte2 te2 vssa 2f
cwte3 te3 vssa 2f
cwte4 te4 vssa 2f
cwae ae vssa 15f
cwt1 tw1 vssa 4f
cwt2 tw2 vssa 4f
cwt3 tw3 vssa 4f
cwt4 tw4 vssa 4f
cwa1 af1 vssa 5f
cwa2 af2 vssa 5f
cwa3 af3 vssa 5f
cwa4 af4 vssa 5f
cwb1 bf1 vssa 5f
cwb2 bf2 vssa 5f
cwb3 bf3 vssa 5f
cwb4 bf4 vssa 5f
cwq quiet vssa 5f
.ends ta_chain
