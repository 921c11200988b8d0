ta_sequencer trim through d_cosim with emulated arbiters

* run from the repository root after `make cosim`

.param vddd = 1.8
.param period = 10n

* beta sign per stage (+1 output a leads, -1 output b leads, 0 no answer)
.param sign1 = 1
.param sign2 = 1
.param sign3 = -1
.param sign4 = 0
.csparam sign1 = {sign1}
.csparam sign2 = {sign2}
.csparam sign3 = {sign3}
.csparam sign4 = {sign4}
.csparam period = {period}

* clock, reset, start
vclk clk 0 pulse(0 {vddd} {period/2} 50p 50p {period/2-50p} {period})
vrst rst_n 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 22n 0 22.05n {vddd})
vstart trim_start 0 pwl(0 0 40n 0 40.05n {vddd} 60n {vddd} 60.05n 0)

* arbiter emulation
* the line is matched at the source and open at the far end, so the far
* end swings fully 4 ns after test_edge and returns to 0 when it falls
rline edge_out edge_feed 50
tarbiter edge_feed 0 edge_late 0 z0=50 td=4n
rlate edge_late 0 1g
ba1 a_first1 0 v = (sign1 > 0) * v(edge_late)
ba2 a_first2 0 v = (sign2 > 0) * v(edge_late)
ba3 a_first3 0 v = (sign3 > 0) * v(edge_late)
ba4 a_first4 0 v = (sign4 > 0) * v(edge_late)
bb1 b_first1 0 v = (sign1 < 0) * v(edge_late)
bb2 b_first2 0 v = (sign2 < 0) * v(edge_late)
bb3 b_first3 0 v = (sign3 < 0) * v(edge_late)
bb4 b_first4 0 v = (sign4 < 0) * v(edge_late)

* analog to digital, in the bit order of din from the top
ain [b_first4 b_first3 b_first2 b_first1 a_first4 a_first3 a_first2 a_first1
+ trim_start rst_n clk]
+ [d_b4 d_b3 d_b2 d_b1 d_a4 d_a3 d_a2 d_a1 d_start d_rst_n d_clk] to_digital
.model to_digital adc_bridge(in_low = {vddd/2} in_high = {vddd/2}
+ rise_delay = 10p fall_delay = 10p)

* sequencer, outputs in the bit order of dout from the top
asequencer [d_b4 d_b3 d_b2 d_b1 d_a4 d_a3 d_a2 d_a1 d_start d_rst_n d_clk]
+ [d_done d_u4 d_u3 d_u2 d_u1 d_p4 d_p3 d_p2 d_p1 d_t4 d_t3 d_t2 d_t1
+ d_arb_en d_edge d_mode] sequencer
.model sequencer d_cosim simulation = "build/cosim/ta_sequencer_cosim.so" delay = 100p

* digital to analog
aout [d_done d_u4 d_u3 d_u2 d_u1 d_p4 d_p3 d_p2 d_p1 d_t4 d_t3 d_t2 d_t1
+ d_arb_en d_edge d_mode]
+ [trim_done undecided4 undecided3 undecided2 undecided1
+ polarity4 polarity3 polarity2 polarity1 twist4 twist3 twist2 twist1
+ arb_en edge_out test_mode] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {vddd} out_undef = {vddd/2}
+ input_load = 1f t_rise = 50p t_fall = 50p)

.control
set num_threads = 1
option noinit
save trim_done test_mode edge_out
+ polarity1 polarity2 polarity3 polarity4 twist1 twist2 twist3 twist4
+ undecided1 undecided2 undecided3 undecided4
tran 20p 800n 0 100p

* unmeasured values stay at -1, because a failed meas keeps the old one
let t_seen = -1
let t_done = -1
meas tran t_seen when v(test_mode) = 0.9 rise = 1
meas tran t_done when v(trim_done) = 0.9 rise = 1
let failures = 0
if t_seen lt 0 or t_done lt 0
  echo "error: test_mode or trim_done never rose"
  let failures = failures + 1
end
let trim_cycles = floor((t_done - t_seen) / period + 0.5)

* count the test edges
let n = length(v(edge_out))
let early = v(edge_out)[0,n-2]
let late = v(edge_out)[1,n-1]
let test_edges = mean((early lt 0.9) and (late ge 0.9)) * (n - 1)
let failures = failures + (trim_cycles ne 67) + (test_edges ne 9)

* expected bits from the sign pattern
let x_polarity1 = sign1 gt 0
let x_polarity2 = sign2 gt 0
let x_polarity3 = sign3 gt 0
let x_polarity4 = sign4 gt 0
let x_undecided1 = sign1 eq 0
let x_undecided2 = sign2 eq 0
let x_undecided3 = sign3 eq 0
let x_undecided4 = sign4 eq 0
let x_twist2 = x_polarity1 eq x_polarity2
let x_twist3 = x_polarity2 eq x_polarity3
let x_twist4 = x_polarity3 eq x_polarity4
let x_twist1 = (x_twist2 + x_twist3 + x_twist4) % 2

* read and compare the final bits
foreach name polarity twist undecided
  let stage = 1
  while stage le 4
    let level = -1
    meas tran level find v($name$&stage) at = 790n
    if level lt 0
      echo "error: no level on $name$&stage"
      let failures = failures + 1
    end
    let bit = level gt 0.9
    echo "$name$&stage = $&bit"
    let failures = failures + (bit ne x_$name$&stage)
    let stage = stage + 1
  end
end
echo "test_edges = $&test_edges"
echo "trim_cycles = $&trim_cycles"
echo "failures = $&failures"
quit
.endc

.end
