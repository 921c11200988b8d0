* model bench, stage 4: driven through the output inverters of stage 3, loaded by the output buffer

.include model_controls.spice

* reach comes from the command, the half range of dT at the source
.param period=25n width=12.5n rise=30p start=5n points=11
.param step={2*reach/(points-1)}

* the sources fall so that the inverters rise, edge b one step later each period
vsa src_a 0 pulse({vdd} 0 {start} {rise} {rise} {width} {period} {points})
vsb src_b 0 pulse({vdd} 0 {start-reach} {rise} {rise} {width} {period+step} {points})
rsa src_a drive_a 50
rsb src_b drive_b 50

* output inverters of stage 3 as xcore places them, with the stage-3 arbiter on their outputs
xdrive_a drive_a in_a vdda 0 ta_inv wn=0.6 wp=3 nlen=0.45 plen=0.45
xdrive_b drive_b in_b vdda 0 ta_inv wn=0.6 wp=3 nlen=0.45 plen=0.45
xarbiter in_a in_b ae copy_af copy_bf c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdda 0 ta_arbiter
+ fwn=2 fln=1 fwp=0.42 flp=0.5 swn=0.42 swp=2 slp=0.15 lwn=2

xdut in_a in_b te4 tw4 tm ae out_a out_b af4 bf4 vdda 0 ta_stage4
xload out_a out_b next_a next_b vdda 0 ta_edge_out
cla next_a 0 20f
clb next_b 0 20f

* estimated wire loads between the blocks
cw_in_a in_a 0 2f
cw_in_b in_b 0 2f
cw_out_a out_a 0 2f
cw_out_b out_b 0 2f

* arbiter outputs to the sequencer's buffers
cfa4 af4 0 5f
cfb4 bf4 0 5f
cfa_copy copy_af 0 5f
cfb_copy copy_bf 0 5f

.control
* reltol 1e-4 rather than the project's 1e-5. At tt it moved alpha by +0.74 % and beta by
* 0.06 ps. trtol 7 as well moved alpha by +2.9 %, so trtol stays at 1 here.
option reltol=1e-4
save in_a in_b out_a out_b
tran 1p 265n 0 250p
set wr_singlescale
set wr_vecnames
wrdata model_stage4.txt in_a in_b out_a out_b
.endc
.end
