* added jitter, estimated from .noise at each timing node biased at its crossing and the slew there

.include chain_fixture.spice
.include controls_idle.spice

.param period=25n width=12.5n rise=30p start=5n
.param step=4p first=-2p

* two pulses at -2 and +2 ps give each stage's gain and the slews
vsa src_a 0 pulse(0 {vdd} {start} {rise} {rise} {width} {period} 2)
vsb src_b 0 pulse(0 {vdd} {start+first} {rise} {rise} {width} {period+step} 2)

* static copies: stages with both inputs high, so that each latch can rest at its metastable
* point. Node sets do not hold a latch there, because the first Newton iterations leave it, so
* each copy's latch outputs are fed from a source through a large inductor. The inductor sets
* the operating point and is open across the noise band, and the source is moved to the point
* where the two latch outputs are equal, so that it carries no current. Every copy has its own
* supply, which is switched off for the transient
vcopies copies 0 dc {vdd}
vhigh high 0 dc {vdd} ac 1
xcopy1 high high 0 0 0 0 c1a c1b c1f c1g copies 0 ta_stage1
xcopy2 high high 0 0 0 0 c2a c2b c2f c2g copies 0 ta_stage2
xcopy3 high high 0 0 0 0 c3a c3b c3f c3g copies 0 ta_stage3
xcopy4 high high 0 0 0 0 c4a c4b c4f c4g copies 0 ta_stage4
vmeta1 meta1 0 dc {vdd/2}
vmeta2 meta2 0 dc {vdd/2}
vmeta3 meta3 0 dc {vdd/2}
vmeta4 meta4 0 dc {vdd/2}
lmeta1a meta1 xcopy1.win_a 1k
lmeta1b meta1 xcopy1.win_b 1k
lmeta2a meta2 xcopy2.win_a 1k
lmeta2b meta2 xcopy2.win_b 1k
lmeta3a meta3 xcopy3.win_a 1k
lmeta3b meta3 xcopy3.win_b 1k
lmeta4a meta4 xcopy4.win_a 1k
lmeta4b meta4 xcopy4.win_b 1k

* static copies of the edge buffers, inputs at the threshold found below, loaded as in the chain.
* The input copy's enable latch is opaque once its inputs are high, so its stored level is held
* at the enabled rail the same way
vbias_in bias_in 0 dc {vdd/2} ac 1
xcopy_in bias_in bias_in copies e0a e0b quiet_in copies 0 ta_edge_in
vheld held 0 dc {vdd}
lheld held xcopy_in.held 1k
xload_in e0a e0b 0 0 0 0 l1a l1b l1f l1g copies 0 ta_stage1
vbias_out bias_out 0 dc {vdd/2} ac 1
xcopy_out bias_out bias_out e5a e5b copies 0 ta_edge_out
ce5a e5a 0 20f
ce5b e5b 0 20f

* ngspice runs no noise analysis under KLU, so this deck keeps the sparse solver
.options sparse

.control
* buffer thresholds and the metastable point of each stage copy, all six in one bisection,
* because every operating point needs gmin stepping at ff_cold. The bounds live in global
* variables because each op opens a plot
let top = @vdda[dc]
let half = top / 2
set half_volts = "$&half"
set top_volts = "$&top"
set low_in = 0
set high_in = $top_volts
set low_out = 0
set high_out = $top_volts
set low1 = 0
set high1 = $top_volts
set low2 = 0
set high2 = $top_volts
set low3 = 0
set high3 = $top_volts
set low4 = 0
set high4 = $top_volts
repeat 16
  let middle = ($low_in + $high_in) / 2
  set input_threshold = "$&middle"
  alter vbias_in dc = $input_threshold
  let middle = ($low_out + $high_out) / 2
  set output_threshold = "$&middle"
  alter vbias_out dc = $output_threshold
  let middle = ($low1 + $high1) / 2
  set middle1 = "$&middle"
  alter vmeta1 dc = $middle1
  let middle = ($low2 + $high2) / 2
  set middle2 = "$&middle"
  alter vmeta2 dc = $middle2
  let middle = ($low3 + $high3) / 2
  set middle3 = "$&middle"
  alter vmeta3 dc = $middle3
  let middle = ($low4 + $high4) / 2
  set middle4 = "$&middle"
  alter vmeta4 dc = $middle4
  op
  let level = v(e0a)
  if level gt $half_volts
    set high_in = $input_threshold
  else
    set low_in = $input_threshold
  end
  let level = v(e5a)
  if level gt $half_volts
    set high_out = $output_threshold
  else
    set low_out = $output_threshold
  end
  * below its metastable point a copy's losing output sits above the winning one
  let above = v(xcopy1.lose_a) - v(xcopy1.win_a)
  if above gt 0
    set low1 = $middle1
  else
    set high1 = $middle1
  end
  let above = v(xcopy2.lose_a) - v(xcopy2.win_a)
  if above gt 0
    set low2 = $middle2
  else
    set high2 = $middle2
  end
  let above = v(xcopy3.lose_a) - v(xcopy3.win_a)
  if above gt 0
    set low3 = $middle3
  else
    set high3 = $middle3
  end
  let above = v(xcopy4.lose_a) - v(xcopy4.win_a)
  if above gt 0
    set low4 = $middle4
  else
    set high4 = $middle4
  end
end
echo metastable_1 = $middle1
echo metastable_2 = $middle2
echo metastable_3 = $middle3
echo metastable_4 = $middle4
echo threshold_in = $input_threshold
echo threshold_out = $output_threshold

* a bisection that ends at a rail found no threshold, so the run must not count
foreach found $input_threshold $output_threshold
  let margin = $found - 0.001
  let headroom = $top_volts - 0.001 - $found
  if margin lt 0
    echo Error: a buffer copy never crossed half supply
  end
  if headroom lt 0
    echo Error: a buffer copy never crossed half supply
  end
end
alter vbias_in dc = $input_threshold
alter vbias_out dc = $output_threshold

* spectra: each noise run leaves its integral as the current plot and its density just before it
set wr_singlescale
set wr_vecnames
noise v(e0a) vbias_in dec 20 1e6 1e11
setplot previous
wrdata noise_edge_in.txt onoise_spectrum
noise v(e5a) vbias_out dec 20 1e6 1e11
setplot previous
wrdata noise_edge_out.txt onoise_spectrum
noise v(xcopy1.win_a) vhigh dec 20 1e6 1e11
setplot previous
wrdata noise_latch1.txt onoise_spectrum
noise v(c1a) vhigh dec 20 1e6 1e11
setplot previous
wrdata noise_out1.txt onoise_spectrum
noise v(xcopy2.win_a) vhigh dec 20 1e6 1e11
setplot previous
wrdata noise_latch2.txt onoise_spectrum
noise v(c2a) vhigh dec 20 1e6 1e11
setplot previous
wrdata noise_out2.txt onoise_spectrum
noise v(xcopy3.win_a) vhigh dec 20 1e6 1e11
setplot previous
wrdata noise_latch3.txt onoise_spectrum
noise v(c3a) vhigh dec 20 1e6 1e11
setplot previous
wrdata noise_out3.txt onoise_spectrum
noise v(xcopy4.win_a) vhigh dec 20 1e6 1e11
setplot previous
wrdata noise_latch4.txt onoise_spectrum
noise v(c4a) vhigh dec 20 1e6 1e11
setplot previous
wrdata noise_out4.txt onoise_spectrum

* slews and stage gains from the chain, with the copies at rest
* ngspice's default trtol of 7, as in the sweep bench, where it moved the gain by 0.3 %
option trtol=7
alter vcopies dc = 0
alter vhigh dc = 0
alter vheld dc = 0
alter vbias_in dc = 0
alter vbias_out dc = 0
alter vmeta1 dc = 0
alter vmeta2 dc = 0
alter vmeta3 dc = 0
alter vmeta4 dc = 0
save in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b
+ xchain.xs1.win_a xchain.xs2.win_a xchain.xs3.win_a xchain.xs4.win_a
tran 1p 52n 0 20p
let win1 = v(xchain.xs1.win_a)
let win2 = v(xchain.xs2.win_a)
let win3 = v(xchain.xs3.win_a)
let win4 = v(xchain.xs4.win_a)
wrdata noise_tran.txt in_a in_b xchain.n0a xchain.n0b xchain.n1a xchain.n1b xchain.n2a xchain.n2b
+ xchain.n3a xchain.n3b xchain.n4a xchain.n4b out_a out_b win1 win2 win3 win4
.endc
.end
