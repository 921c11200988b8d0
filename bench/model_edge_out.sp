* model bench, output buffer: driven through stage 4, loaded by 20 fF

.include model_controls.spice

* reach comes from the command, the half range of dT at the source
.param period=25n width=12.5n rise=30p start=5n points=11
.param step={2*reach/(points-1)}

* the sources fall so that the inverters rise, edge b one step later each period
vsa src_a 0 pulse({vdd} 0 {start} {rise} {rise} {width} {period} {points})
vsb src_b 0 pulse({vdd} 0 {start-reach} {rise} {rise} {width} {period+step} {points})
rsa src_a drive_a 50
rsb src_b drive_b 50

* the whole of stage 4 drives the buffer, as the stages are driven by the stage before
* stage 4 itself is fed by copies of the last inverters of the stage-3 output buffer and its
* arbiter
xinv_a drive_a pre_a vdda 0 ta_inv wn=2 wp=6 nlen=0.15 plen=0.15
xinv_b drive_b pre_b vdda 0 ta_inv wn=2 wp=6 nlen=0.15 plen=0.15
xarbiter pre_a pre_b ae copy_af copy_bf c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdda 0 ta_arbiter
+ fwn=1 fln=0.3 fwp=0.42 flp=0.15 swn=0.42 swp=2 slp=0.15
xdrive pre_a pre_b te4 tw4 tm ae in_a in_b af4 bf4 vdda 0 ta_stage4

xdut in_a in_b out_a out_b vdda 0 ta_edge_out
cla out_a 0 20f
clb out_b 0 20f

* estimated wire loads between the blocks
cw_pre_a pre_a 0 2f
cw_pre_b pre_b 0 2f
cw_in_a in_a 0 2f
cw_in_b in_b 0 2f

* arbiter outputs to the sequencer's buffers
cfa4 af4 0 5f
cfb4 bf4 0 5f
cfa_copy copy_af 0 5f
cfb_copy copy_bf 0 5f

.control
* ngspice's default trtol of 7, as in the chain's sweep that the model is judged against
option trtol=7
save in_a in_b out_a out_b
* 15 ns past the last source edge, because stages 3 and 4 together resolve in up to 11 ns
* at ss_hot
tran 1p 280n 0 250p
set wr_singlescale
set wr_vecnames
wrdata model_edge_out.txt in_a in_b out_a out_b
.endc
.end
