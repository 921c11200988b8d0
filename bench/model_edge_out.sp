* model bench, output buffer: driven through the output inverters of stage 4, loaded by 20 fF

.include model_controls.spice

* reach comes from the command, the half range of dT at the source
.param period=25n width=12.5n rise=30p start=5n points=11
.param step={2*reach/(points-1)}

* the sources fall so that the inverters rise, edge b one step later each period
vsa src_a 0 pulse({vdd} 0 {start} {rise} {rise} {width} {period} {points})
vsb src_b 0 pulse({vdd} 0 {start-reach} {rise} {rise} {width} {period+step} {points})
rsa src_a drive_a 50
rsb src_b drive_b 50

* output inverters of stage 4 as xcore places them, with the stage-4 arbiter on their outputs
xdrive_a drive_a in_a vdda 0 ta_inv wn=0.6 wp=3 nlen=0.6 plen=0.6
xdrive_b drive_b in_b vdda 0 ta_inv wn=0.6 wp=3 nlen=0.6 plen=0.6
xarbiter in_a in_b ae copy_af copy_bf c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdda 0 ta_arbiter
+ fwn=2 fln=1 fwp=0.42 flp=0.5 swn=0.42 swp=2 slp=0.15 lwn=2

xdut in_a in_b out_a out_b vdda 0 ta_edge_out
cla out_a 0 20f
clb out_b 0 20f

* estimated wire loads between the blocks
cw_in_a in_a 0 2f
cw_in_b in_b 0 2f

* arbiter outputs to the sequencer's buffers
cfa_copy copy_af 0 5f
cfb_copy copy_bf 0 5f

.control
* reltol 1e-4 and trtol 7 rather than the project's 1e-5 and 1, to keep the model bench
* within its time. At tt they moved alpha by +0.08 % and beta by 0.02 ps.
option reltol=1e-4 trtol=7
save in_a in_b out_a out_b
tran 1p 265n 0 250p
set wr_singlescale
set wr_vecnames
wrdata model_edge_out.txt in_a in_b out_a out_b
.endc
.end
