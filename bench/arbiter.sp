* arbiter offset of every stage, from a copy of its arbiter searched by bisection over short runs

.include ../spice/ta_arbiter.spice

.param rise=30p start=0.5n stop=5n reach=128p runs=13
.csparam vdd_level = {vdd}
.csparam rise_time = {rise}
.csparam start_time = {start}
.csparam stop_time = {stop}
.csparam reach = {reach}
.csparam runs = {runs}

* edge shape: a scaled copy of the stage's output inverter with its load scaled alike gives
* the rise time of that stage's output in the chain, with less skew of its own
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

vdda vdda 0 {vdd}
vcen src_cen 0 {vdd}
rcen src_cen copy_en 50
cwen copy_en 0 5f

* one edge a run: the sources fall so that the drivers rise, and the search moves source b
vca1 src_ca1 0 pulse({vdd} 0 {start} {rise} {rise} {stop} {2*stop} 1)
vcb1 src_cb1 0 pulse({vdd} 0 {start} {rise} {rise} {stop} {2*stop} 1)
vca2 src_ca2 0 pulse({vdd} 0 {start} {rise} {rise} {stop} {2*stop} 1)
vcb2 src_cb2 0 pulse({vdd} 0 {start} {rise} {rise} {stop} {2*stop} 1)
vca3 src_ca3 0 pulse({vdd} 0 {start} {rise} {rise} {stop} {2*stop} 1)
vcb3 src_cb3 0 pulse({vdd} 0 {start} {rise} {rise} {stop} {2*stop} 1)
vca4 src_ca4 0 pulse({vdd} 0 {start} {rise} {rise} {stop} {2*stop} 1)
vcb4 src_cb4 0 pulse({vdd} 0 {start} {rise} {rise} {stop} {2*stop} 1)
rca1 src_ca1 ca1 50
rcb1 src_cb1 cb1 50
rca2 src_ca2 ca2 50
rcb2 src_cb2 cb2 50
rca3 src_ca3 ca3 50
rcb3 src_cb3 cb3 50
rca4 src_ca4 ca4 50
rcb4 src_cb4 cb4 50

* output inverter of stage 1 four times and the last inverter of the output buffer of stages 2
* to 4 three times, at the channel lengths of each stage, so that each copy sees an edge near
* the slew of its own stage output (55, 58 and 46 ps from 20 to 80 % at the outputs of stages
* 2, 3 and 4 at tt). Stage 1 keeps the rise of its schematic, which is faster than that of the
* drawn stage.
xea1 ca1 copy1a vdda 0 stage_edge wn=8 wp=64 nlen=0.15 plen=0.3 load=13.6
xeb1 cb1 copy1b vdda 0 stage_edge wn=8 wp=64 nlen=0.15 plen=0.3 load=13.6
xea2 ca2 copy2a vdda 0 stage_edge wn=6 wp=18 nlen=0.15 plen=0.15 load=7
xeb2 cb2 copy2b vdda 0 stage_edge wn=6 wp=18 nlen=0.15 plen=0.15 load=7
xea3 ca3 copy3a vdda 0 stage_edge wn=6 wp=18 nlen=0.15 plen=0.15 load=7.2
xeb3 cb3 copy3b vdda 0 stage_edge wn=6 wp=18 nlen=0.15 plen=0.15 load=7.2
xea4 ca4 copy4a vdda 0 stage_edge wn=6 wp=18 nlen=0.15 plen=0.15 load=6.2
xeb4 cb4 copy4b vdda 0 stage_edge wn=6 wp=18 nlen=0.15 plen=0.15 load=6.2

* input load of the arbiters that the scaled load stands for, less the copy itself: one
* inverter at the first buffer's lengths with the summed widths. It must follow the first
* buffer sizes of each xcopy line, because a wide first nmos slows the stage edge that it reads.
xia1 copy1a load1a vdda 0 ta_inv wn=12 wp=2.52 nlen=0.4 plen=0.15
xib1 copy1b load1b vdda 0 ta_inv wn=12 wp=2.52 nlen=0.4 plen=0.15
xia2 copy2a load2a vdda 0 ta_inv wn=2 wp=0.84 nlen=0.3 plen=0.15
xib2 copy2b load2b vdda 0 ta_inv wn=2 wp=0.84 nlen=0.3 plen=0.15
xia3 copy3a load3a vdda 0 ta_inv wn=2 wp=0.84 nlen=0.3 plen=0.15
xib3 copy3b load3b vdda 0 ta_inv wn=2 wp=0.84 nlen=0.3 plen=0.15
xia4 copy4a load4a vdda 0 ta_inv wn=2 wp=0.84 nlen=0.3 plen=0.15
xib4 copy4b load4b vdda 0 ta_inv wn=2 wp=0.84 nlen=0.3 plen=0.15

* as xarbiter in spice/ta_stage1.spice
xcopy1 copy1a copy1b copy_en copy1_af copy1_bf c1n1 c1n2 c1n3 c1n4 c1n5 c1n6 c1n7 c1n8 c1n9 c1n10
+ vdda 0 ta_arbiter

* as xarbiter in spice/ta_stage2.spice
xcopy2 copy2a copy2b copy_en copy2_af copy2_bf c2n1 c2n2 c2n3 c2n4 c2n5 c2n6 c2n7 c2n8 c2n9 c2n10
+ vdda 0 ta_arbiter
+ fwn=1 fln=0.3 fwp=0.42 flp=0.15 swn=0.42 swp=2 slp=0.15

* as xarbiter in spice/ta_stage3.spice
xcopy3 copy3a copy3b copy_en copy3_af copy3_bf c3n1 c3n2 c3n3 c3n4 c3n5 c3n6 c3n7 c3n8 c3n9 c3n10
+ vdda 0 ta_arbiter
+ fwn=1 fln=0.3 fwp=0.42 flp=0.15 swn=0.42 swp=2 slp=0.15

* as xarbiter in spice/ta_stage4.spice
xcopy4 copy4a copy4b copy_en copy4_af copy4_bf c4n1 c4n2 c4n3 c4n4 c4n5 c4n6 c4n7 c4n8 c4n9 c4n10
+ vdda 0 ta_arbiter
+ fwn=1 fln=0.3 fwp=0.42 flp=0.15 swn=0.42 swp=2 slp=0.15

* estimated wire loads and the sequencer inputs
xw1 c1n1 c1n2 c1n3 c1n4 c1n5 c1n6 c1n7 c1n8 c1n9 c1n10 0 arbiter_wires
xw2 c2n1 c2n2 c2n3 c2n4 c2n5 c2n6 c2n7 c2n8 c2n9 c2n10 0 arbiter_wires
xw3 c3n1 c3n2 c3n3 c3n4 c3n5 c3n6 c3n7 c3n8 c3n9 c3n10 0 arbiter_wires
xw4 c4n1 c4n2 c4n3 c4n4 c4n5 c4n6 c4n7 c4n8 c4n9 c4n10 0 arbiter_wires
cwa1 copy1_af 0 5f
cwb1 copy1_bf 0 5f
cwa2 copy2_af 0 5f
cwb2 copy2_bf 0 5f
cwa3 copy3_af 0 5f
cwb3 copy3_bf 0 5f
cwa4 copy4_af 0 5f
cwb4 copy4_bf 0 5f

.control
save copy1a copy1b copy1_af copy1_bf copy2a copy2b copy2_af copy2_bf
+ copy3a copy3b copy3_af copy3_bf copy4a copy4b copy4_af copy4_bf
set wr_singlescale
set wr_vecnames
echo search_runs = $&runs

* bracket of every copy, source b less source a. The brackets are kept in the const plot,
* because vectors made in a run's own plot are out of reach once the next run starts.
setplot const
let low = -reach * unitvec(4)
let high = reach * unitvec(4)
let won = 0 * unitvec(4)

set run = 0
repeat $&runs
  let next = $run + 1
  set run = "$&next"

  let middle = (const.low + const.high) / 2
  let delay1 = start_time + middle[0]
  let delay2 = start_time + middle[1]
  let delay3 = start_time + middle[2]
  let delay4 = start_time + middle[3]
  let period = 2 * stop_time
  alter @vcb1[pulse] = [ $&vdd_level 0 $&delay1 $&rise_time $&rise_time $&stop_time $&period 1 ]
  alter @vcb2[pulse] = [ $&vdd_level 0 $&delay2 $&rise_time $&rise_time $&stop_time $&period 1 ]
  alter @vcb3[pulse] = [ $&vdd_level 0 $&delay3 $&rise_time $&rise_time $&stop_time $&period 1 ]
  alter @vcb4[pulse] = [ $&vdd_level 0 $&delay4 $&rise_time $&rise_time $&stop_time $&period 1 ]

  tran 1p $&stop_time 0 2p
  wrdata arbiter_{$run}.txt copy1a copy1b copy1_af copy1_bf copy2a copy2b copy2_af copy2_bf
+ copy3a copy3b copy3_af copy3_bf copy4a copy4b copy4_af copy4_bf

  * a read of a puts the offset below the middle, and an undecided read counts as b
  let middle = (const.low + const.high) / 2
  let last = length(copy1_af) - 1
  let vdd_half = vdd_level / 2
  let const.won[0] = copy1_af[last] gt vdd_half
  let const.won[1] = copy2_af[last] gt vdd_half
  let const.won[2] = copy3_af[last] gt vdd_half
  let const.won[3] = copy4_af[last] gt vdd_half
  let const.high = const.won * middle + (1 - const.won) * const.high
  let const.low = const.won * const.low + (1 - const.won) * middle
end
.endc
.end
