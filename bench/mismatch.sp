* one mismatch sample: untwisted pulses, the test-mode read, the twist rule, the 0 ps pulse twisted and crossed

.include chain_fixture.spice

.param period=25n width=12.5n rise=30p start=5n
.param step=2p first=-2p
.param test_at=76n edge_at=80n

.csparam vdd_level = {vdd}
.csparam rise_time = {rise}

* three pulses at dT = -2, 0, +2 ps, then inputs low
vsa src_a 0 pulse(0 {vdd} {start} {rise} {rise} {width} {period} 3)
vsb src_b 0 pulse(0 {vdd} {start+first} {rise} {rise} {width} {period+step} 3)

* test mode and arbiters on while the inputs are low, then one test edge
vtm ctl_tm 0 pwl(0 0 {test_at} 0 {test_at+rise} {vdd})
vae ctl_ae 0 pwl(0 0 {test_at} 0 {test_at+rise} {vdd})
vte ctl_te 0 pwl(0 0 {edge_at} 0 {edge_at+rise} {vdd})
vtw1 ctl_tw1 0 0
vtw2 ctl_tw2 0 0
vtw3 ctl_tw3 0 0
vtw4 ctl_tw4 0 0

.control
* reltol 1e-4 rather than the project's 1e-5 halves the run time. Against 1e-5 on this deck at
* tt, samples 1 to 3, it moved the input-referred offsets by at most 0.008 ps, the gain by 0.7 %,
* a stage-output beta by at most 0.17 ps, a crossbar skew by at most 0.15 ps and a sample's
* 0.81 x before^2 - after^2 by at most 196 ps2, and left every arbiter read and pattern unchanged.
option reltol=1e-4
save in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b test_edge af1 af2 af3 af4 bf1 bf2 bf3 bf4
+ xchain.xs1.core_a xchain.xs1.core_b xchain.xs2.core_a xchain.xs2.core_b
+ xchain.xs3.core_a xchain.xs3.core_b xchain.xs4.core_a xchain.xs4.core_b
tran 1p 92n 0 20p
set wr_singlescale
set wr_vecnames
wrdata mm_untwisted.txt in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b
+ xchain.xs1.core_a xchain.xs1.core_b xchain.xs2.core_a xchain.xs2.core_b
+ xchain.xs3.core_a xchain.xs3.core_b xchain.xs4.core_a xchain.xs4.core_b
wrdata mm_test.txt test_edge xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b af1 af2 af3 af4 bf1 bf2 bf3 bf4

* arbiter reads and the twist rule
meas tran read_a1 find v(af1) at=91.5n
meas tran read_a2 find v(af2) at=91.5n
meas tran read_a3 find v(af3) at=91.5n
meas tran read_a4 find v(af4) at=91.5n
let vdd_half = @vdda[dc] / 2
let p1 = read_a1 gt vdd_half
let p2 = read_a2 gt vdd_half
let p3 = read_a3 gt vdd_half
let p4 = read_a4 gt vdd_half
let t2 = p1 eq p2
let t3 = p2 eq p3
let t4 = p3 eq p4
let t1 = t2 ne (t3 ne t4)
echo twist_applied_1 = $&t1
echo twist_applied_2 = $&t2
echo twist_applied_3 = $&t3
echo twist_applied_4 = $&t4
let level1 = t1 * vdd_half * 2
let level2 = t2 * vdd_half * 2
let level3 = t3 * vdd_half * 2
let level4 = t4 * vdd_half * 2
alter vtw1 dc = $&level1
alter vtw2 dc = $&level2
alter vtw3 dc = $&level3
alter vtw4 dc = $&level4

* the 0 ps pulse alone opens each later run, which ends 2 ns after the later output edge of the
* untwisted 0 ps pulse, so that the window follows the corner's latency
meas tran zero_out_a when v(out_a)=$&vdd_half rise=2
meas tran zero_out_b when v(out_b)=$&vdd_half rise=2
let latest = (zero_out_a + zero_out_b + abs(zero_out_a - zero_out_b)) / 2
let stop_at = latest - 30e-9 + 5e-9 + 2e-9
let window_ns = stop_at * 1e9
echo window_ns = $&window_ns
* a variable rather than a vector, because each run opens a plot of its own
set stop_time = "$&stop_at"
alter @vsa[pulse] = [ 0 $&vdd_level 5n $&rise_time $&rise_time 12.5n 25n 1 ]
alter @vsb[pulse] = [ 0 $&vdd_level 5n $&rise_time $&rise_time 12.5n 25n 1 ]

* twisted by the rule
tran 1p $stop_time 0 20p
wrdata mm_twisted.txt in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b

* every stage crossed, for the skew of the crossed gate pairs
alter vtw1 dc = $&vdd_level
alter vtw2 dc = $&vdd_level
alter vtw3 dc = $&vdd_level
alter vtw4 dc = $&vdd_level
tran 1p $stop_time 0 20p
wrdata mm_crossed.txt in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b
+ xchain.xs1.core_a xchain.xs1.core_b xchain.xs2.core_a xchain.xs2.core_b
+ xchain.xs3.core_a xchain.xs3.core_b xchain.xs4.core_a xchain.xs4.core_b
.endc
.end
