* model bench, stage 1: driven through a copy of the input buffer, loaded by stage 2

.include model_controls.spice

* reach comes from the command, the half range of dT at the source
.param period=25n width=12.5n rise=30p start=5n points=11
.param step={2*reach/(points-1)}

* edge b runs one step later each period, so pulse j has dT = -reach + j*step
vsa src_a 0 pulse(0 {vdd} {start} {rise} {rise} {width} {period} {points})
vsb src_b 0 pulse(0 {vdd} {start-reach} {rise} {rise} {width} {period+step} {points})
rsa src_a drive_a 50
rsb src_b drive_b 50

xdrive drive_a drive_b en in_a in_b quiet vdda 0 ta_edge_in
xdut in_a in_b te1 tw1 tm ae out_a out_b af1 bf1 vdda 0 ta_stage1
xload out_a out_b te2 tw2 tm ae next_a next_b af2 bf2 vdda 0 ta_stage2

* estimated wire loads between the blocks
cw_in_a in_a 0 2f
cw_in_b in_b 0 2f
cw_out_a out_a 0 2f
cw_out_b out_b 0 2f
cw_next_a next_a 0 2f
cw_next_b next_b 0 2f

* arbiter outputs to the sequencer's buffers
cfa1 af1 0 5f
cfb1 bf1 0 5f
cfa2 af2 0 5f
cfb2 bf2 0 5f

* quiet line, its wire and the buffer to the sequencer
cq quiet 0 7f

.control
* ngspice's default trtol of 7, as in the chain's sweep that the model is judged against
option trtol=7
save in_a in_b out_a out_b
tran 1p 265n 0 250p
set wr_singlescale
set wr_vecnames
wrdata model_stage1.txt in_a in_b out_a out_b
.endc
.end
