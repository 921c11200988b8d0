* arbiter copies with a skew staircase, one of each size

* edge shape: the source drives a scaled copy of the stage's own output inverter with its
* load scaled alike, which gives the rise time of that stage's output in the chain at tt
* (170 ps at stage 1, 690 ps at stage 3, 10 to 90 %) with less skew of its own
.subckt stage_edge a y vdd vss wn=0.42 wp=0.84 nlen=0.15 plen=0.15 load=1
xdrive a y vdd vss ta_inv wn={wn} wp={wp} nlen={nlen} plen={plen}
xload y vss sky130_fd_pr__cap_mim_m3_1 w={load} l={load}
cw_y y vss 2f
.ends stage_edge

.subckt arbiter_wires in_a_b in_b_b race_a race_b q q_b won_a won_b won_a_b won_b_b vss
cw1 in_a_b vss 1f
cw2 in_b_b vss 1f
cw3 race_a vss 1f
cw4 race_b vss 1f
cw5 q vss 1f
cw6 q_b vss 1f
cw7 won_a vss 1f
cw8 won_b vss 1f
cw9 won_a_b vss 1f
cw10 won_b_b vss 1f
.ends arbiter_wires

* the sources fall, so that the inverters give rising edges. Source b runs one step later
* each slot, so slot j has dT = first + j*step at the sources.
vca1 src_ca1 0 pulse({vdd} 0 {slot_start} {rise} {rise} {slot_high} {slot} {slots})
vcb1 src_cb1 0 pulse({vdd} 0 {slot_start+first1} {rise} {rise} {slot_high} {slot+step1} {slots})
vca3 src_ca3 0 pulse({vdd} 0 {slot_start} {rise} {rise} {slot_high} {slot} {slots})
vcb3 src_cb3 0 pulse({vdd} 0 {slot_start+first3} {rise} {rise} {slot_high} {slot+step3} {slots})
vcen src_cen 0 {vdd}
rca1 src_ca1 ca1 50
rcb1 src_cb1 cb1 50
rca3 src_ca3 ca3 50
rcb3 src_cb3 cb3 50
rcen src_cen copy_en 50

* four times the stage-1 output inverter, eight times the stage-3 one
xea1 ca1 copy1a vdda 0 stage_edge wn=8 wp=64 nlen=0.15 plen=0.3 load=13.6
xeb1 cb1 copy1b vdda 0 stage_edge wn=8 wp=64 nlen=0.15 plen=0.3 load=13.6
xea3 ca3 copy3a vdda 0 stage_edge wn=3.36 wp=16 nlen=0.35 plen=0.35 load=13.6
xeb3 cb3 copy3b vdda 0 stage_edge wn=3.36 wp=16 nlen=0.35 plen=0.35 load=13.6

* default arbiter, as in stages 1 and 2, and the small buffers of stages 3 and 4
xcopy1 copy1a copy1b copy_en copy1_af copy1_bf c1n1 c1n2 c1n3 c1n4 c1n5 c1n6 c1n7 c1n8 c1n9 c1n10
+ vdda 0 ta_arbiter
xcopy3 copy3a copy3b copy_en copy3_af copy3_bf c3n1 c3n2 c3n3 c3n4 c3n5 c3n6 c3n7 c3n8 c3n9 c3n10
+ vdda 0 ta_arbiter
+ fwn=0.84 fln=0.15 fwp=0.84 swn=0.42 swp=2 slp=0.15 lwn=1

* estimated wire loads
xw1 c1n1 c1n2 c1n3 c1n4 c1n5 c1n6 c1n7 c1n8 c1n9 c1n10 0 arbiter_wires
xw3 c3n1 c3n2 c3n3 c3n4 c3n5 c3n6 c3n7 c3n8 c3n9 c3n10 0 arbiter_wires
cwen copy_en 0 5f
cwa1 copy1_af 0 5f
cwb1 copy1_bf 0 5f
cwa3 copy3_af 0 5f
cwb3 copy3_bf 0 5f
