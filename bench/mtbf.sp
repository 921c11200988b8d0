clock to Q of a synchroniser flop of the sequencer against the data offset, for its MTBF

* run from its own folder, which receives mtbf_runs.txt. As written it is the tt corner and the
* flop that samples inputs_low, a_first and b_first, with rising data. make mtbf writes a copy
* for every corner and case with the lines below replaced: the .lib section, vdd, the
* temperature, rising, and the cell of both flops (sky130_fd_sc_hd__dfstp_1 for edge_flag)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.temp 27
.param rising=1

* the clock rises at first and at edge, and the data edge moves about the second one. The
* clock's own ramp stands for the edge of the upper clock tree (0.14 to 0.28 ns)
.param ramp=50p clock_ramp=150p first=0.2n edge=1.2n stop=4.2n
.param early=-400p late=100p searches=22 widest=1e-12 gaps=7
.csparam vdd_level={vdd}
.csparam rising={rising}
.csparam ramp={ramp}
.csparam edge={edge}
.csparam stop_time={stop}
.csparam early={early}
.csparam late={late}
.csparam searches={searches}
.csparam widest={widest}
.csparam gaps={gaps}

* these tolerances leave the solver's scatter of the balance point near 1e-15 s. With
* reltol=1e-5 it is near 1e-14 s, which leaves too few points for the fit
.option method=gear reltol=1e-6 trtol=1 abstol=1e-15 vntol=1e-9

vpwr vpwr 0 {vdd}
vreset reset 0 pwl(0 0 0.1n 0 {0.1n+ramp} {vdd})
vclock clock_source 0 pwl(0 0 {first} 0 {first+clock_ramp} {vdd} {first+0.5n} {vdd}
+ {first+0.5n+clock_ramp} 0 {edge} 0 {edge+clock_ramp} {vdd})
vdata data_source 0 pulse({vdd*(1-rising)} {vdd*rising} {edge} {ramp} {ramp} 10n 20n)

* clock leaf and input buffer as placed by the flow. edge_flag comes straight from a flop in the
* netlist, and is given the same buffer here for an edge of the same kind
xclock clock_source 0 0 vpwr vpwr clk sky130_fd_sc_hd__clkbuf_16
xinput data_source 0 0 vpwr vpwr d sky130_fd_sc_hd__clkdlybuf4s15_1

* first and second flop of the synchroniser
xmeta clk d reset 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
xsync clk q reset 0 0 vpwr vpwr q_sync sky130_fd_sc_hd__dfrtp_1

* wiring and the other pins of the routed nets: nine flops on a clock leaf (40 fF in the slow
* timing report) and the edge_flag clock pin on the inputs_low line
cclk clk 0 30f
cd d 0 5f
cq q 0 2f

.control
set num_threads=1
set numdgt=16
set out = mtbf_runs.txt

* the bracket and the source vector live in the const plot, which every run's plot can reach
setplot const
let half = vdd_level / 2
let low_level = 0.2 * vdd_level
let high_level = 0.8 * vdd_level
let new_level = rising * vdd_level
let wave = vector(7)
let wave[0] = (1 - rising) * vdd_level
let wave[1] = new_level
let wave[3] = ramp
let wave[4] = ramp
let wave[5] = 10e-9
let wave[6] = 20e-9
let lower = early
let upper = late
let gap = widest
let kind = 0
let offset_now = 0
let captured_now = 0

echo "vdd_level = $&vdd_level" > $out
echo "rising = $&rising" >> $out

* kind 1 is the run at the early offset and kind 2 the run at the late one. Kind 3 bisects
* for the balance point, and kind 4 sweeps the captured side with gaps that shrink by half a
* decade from widest
let runs = 2 + searches + gaps
set run = 0
repeat $&runs
  let next = $run + 1
  set run = "$&next"
  let const.kind = 1 + ($run gt 1) + ($run gt 2) + ($run gt 2 + searches)
  let middle = (const.lower + const.upper) / 2
  let const.offset_now = early
  let const.offset_now = (const.kind eq 2) ? late : const.offset_now
  let const.offset_now = (const.kind eq 3) ? middle : const.offset_now
  let const.offset_now = (const.kind eq 4) ? middle - const.gap : const.offset_now
  let const.wave[2] = edge + const.offset_now
  alter @vdata[pulse] = const.wave

  tran 10p $&stop_time

  * the second clock edge and the Q edge after it
  let last = length(time) - 1
  let finished = time[last] ge stop_time * 0.999
  let captured = abs(q[last] - new_level) lt half
  let settled = (q[last] lt 0.1 * vdd_level) or (q[last] gt 0.9 * vdd_level)
  let offset = const.offset_now
  let clock_to_q = 0
  let q_slew = 0
  meas tran clock_time when v(clk)=$&half rise=2
  meas tran clock_slew trig v(clk) val=$&low_level rise=2 targ v(clk) val=$&high_level rise=2

  * excursion: how far Q leaves its old level after the second clock edge
  if rising
    meas tran q_high max v(q) from=$&edge to=$&stop_time
    let excursion = q_high
    if captured
      meas tran q_time when v(q)=$&half rise=1 td=$&edge
      meas tran q_edge trig v(q) val=$&low_level rise=1 td=$&edge
      + targ v(q) val=$&high_level rise=1 td=$&edge
      let clock_to_q = q_time - clock_time
      let q_slew = q_edge
    end
  else
    meas tran q_low min v(q) from=$&edge to=$&stop_time
    let excursion = vdd_level - q_low
    if captured
      meas tran q_time when v(q)=$&half fall=1 td=$&edge
      meas tran q_edge trig v(q) val=$&high_level fall=1 td=$&edge
      + targ v(q) val=$&low_level fall=1 td=$&edge
      let clock_to_q = q_time - clock_time
      let q_slew = q_edge
    end
  end

  echo "run = $run" >> $out
  echo "kind = $&const.kind" >> $out
  print offset captured settled finished clock_to_q excursion clock_slew q_slew >> $out

  * the bracket moves only during the search
  let const.captured_now = captured
  let searching = const.kind eq 3
  let const.lower = (searching and const.captured_now) ? const.offset_now : const.lower
  let const.upper = (searching and not const.captured_now) ? const.offset_now : const.upper
  let const.gap = (const.kind eq 4) ? const.gap / sqrt(10) : const.gap
  destroy $curplot
end
.endc
.end
