# device sizes as in spice/ta_stage1.spice: width and length in um, and fingers
set sizes {
  decode_inv_n  0.42 0.15 1
  decode_inv_p  0.84 0.15 1
  decode_nand_n 0.42 0.15 1
  decode_nand_p 0.42 0.15 1
  drive_n       0.42 0.15 1
  drive_p       0.84 0.15 1
  cross_n       8    0.15 2
  cross_p       2    0.15 2
  short_n       8    0.15 2
  short_p       2    0.15 2
  first_n       4    0.15 1
  first_p       0.84 0.15 1
  second_n      1    0.15 1
  second_p      8    0.15 2
  latch_in_n    6    0.2  2
  latch_fb_n    4.1  0.94 1
  latch_in_p    0.84 0.15 1
  latch_fb_p    3    0.15 1
  delay_in_n    9    0.2  2
  delay_fb_n    9.4  0.94 2
  delay_in_p    0.84 0.15 1
  delay_fb_p    3    0.15 1
  delay_inv_n   2    0.15 1
  delay_inv_p   8    0.15 2
  out_n         2    0.15 1
  out_p         16   0.3  4
  arb_first_n   4    0.4  1
  arb_first_p   0.84 0.15 1
  arb_second_n  0.84 0.15 1
  arb_second_p  6    0.3  2
  arb_latch_n   2    0.15 1
  arb_latch_p   1    0.5  1
  arb_filter_n  0.42 0.15 1
  arb_filter_p  0.84 0.15 1
  arb_out1_n    0.42 0.15 1
  arb_out1_p    0.84 0.15 1
  arb_out2_n    0.84 0.15 1
  arb_out2_p    1.68 0.15 1
}
# mim capacitors: width and length in um
set latch_cap {1 1}
set delay_cap {1 1}
# the latch dummies copy one input finger
set dummy_key latch_in_n

foreach {key w l nf} $sizes { set size($key) [list [expr {double($w) / $nf}] $l $nf] }

# spacings in um
set gap 0.5
set pitch 0.46
set edge_gap 0.33

# m3 lines near the centre line, distance from it in um; the mim capacitors keep 1.34 um
# clear of every m3 but their own, which sets how far out they sit
set line(win) 0.45
set line(lose) 1.75
set line(early) 2.55
set line(late) 5.2

# nets of the a side and their mirror images on the b side
set pairs {
  in_a in_b core_a core_b a_mid b_mid a_early b_early a_slow b_slow a_late b_late
  delay_stack_a delay_stack_b win_a win_b lose_a lose_b out_a out_b dummy_a dummy_b
  set_stack_a reset_stack_b reset_stack_a set_stack_b
  arb_in_a_b arb_in_b_b arb_race_a arb_race_b arb_q arb_q_b arb_won_a arb_won_b
  arb_won_a_b arb_won_b_b a_first b_first arb_sa arb_sb arb_ta arb_tb
  pass_a_en pass_b_en pass_a_en_b pass_b_en_b swap_a_en swap_b_en swap_a_en_b swap_b_en_b
  short_a_en short_b_en short_a_en_b short_b_en_b
}
foreach {a b} $pairs { set mirror($a) $b; set mirror($b) $a }
set shields {}
proc image {net} { global mirror; expr {[info exists mirror($net)] ? $mirror($net) : $net} }
proc net_of {side net} { expr {$side < 0 ? $net : [image $net]} }
proc suffix {side} { expr {$side < 0 ? "_a" : "_b"} }

drc off
snap internal
cellname rename (UNNAMED) ta_stage1
load ta_stage1

proc internal {v} { expr {int(round($v * 200.0))} }
proc rect {layer x1 y1 x2 y2 {net ""} {kind route}} {
  global shapes
  set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
  set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
  box values [internal $xa] [internal $ya] [internal $xb] [internal $yb]
  paint $layer
  if {$net ne ""} { lappend shapes($layer) [list $xa $ya $xb $yb $net $kind] }
}

proc via1 {x y net} {
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}] $net via
  rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}] $net via
}
proc via2 {x y net} {
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
  rect m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}] $net via
  rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}] $net via
}
proc via3 {x y net} {
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  rect m3 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}] $net via
  rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}] $net via
}

# kit devices, one cell per size
proc proto {kind w l} {
  global protos
  set key $kind/$w/$l
  if {![info exists protos($key)]} {
    set type [expr {$kind eq "n" ? "nfet" : "pfet"}]
    set contacts [expr {$kind eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 proto w $w l $l nf 1 guard 0 {*}$contacts
    select cell proto
    set protos($key) [instance list celldef proto]
    delete
  }
  return $protos($key)
}
proc halfwidth {l} { expr {$l / 2.0 + 0.29} }
proc padhalf {l} { expr {max(0.17, $l - 0.16) / 2.0 + 0.06} }

# yb is the diffusion edge away from the channel, side +1 puts the channel above; the kit
# generator sets the diffusion 0.155 um (n) or 0.18 um (p) off centre, away from its gate contact
proc place {name kind w l x yb side} {
  global dev
  set offset [expr {$kind eq "n" ? 0.155 : 0.18}]
  set yo [expr {$yb + $side * ($w / 2.0 + $offset)}]
  set def [proto $kind $w $l]
  if {($kind eq "n") == ($side > 0)} {
    getcell $def child 0 0 parent [internal $x] [internal $yo]
  } else {
    getcell $def v child 0 0 parent [internal $x] [internal $yo]
  }
  identify $name
  set dev($name) [dict create kind $kind w $w l $l x $x yb $yb s $side]
}
proc prop {name key} { global dev; dict get $dev($name) $key }
proc stripex {name d} { expr {[prop $name x] + $d * ([prop $name l] / 2.0 + 0.145)} }
proc edgey {name} { expr {[prop $name yb] + [prop $name s] * [prop $name w]} }
proc padreach {kind} { expr {$kind eq "n" ? 0.39 : 0.435} }

# device m1 for the short check
proc record {name lnet rnet gnet} {
  global shapes
  set yb [prop $name yb]; set ye [edgey $name]; set s [prop $name s]
  foreach d {-1 1} net [list $lnet $rnet] {
    set xs [stripex $name $d]
    lappend shapes(m1) [list [expr {$xs-0.115}] [expr {min($yb,$ye)}] [expr {$xs+0.115}] [expr {max($yb,$ye)}] $net device]
  }
  set x [prop $name x]; set ph [padhalf [prop $name l]]
  set y1 [expr {$ye + $s * ([prop $name kind] eq "n" ? 0.16 : 0.205)}]
  set y2 [expr {$ye + $s * [padreach [prop $name kind]]}]
  lappend shapes(m1) [list [expr {$x-$ph}] [expr {min($y1,$y2)}] [expr {$x+$ph}] [expr {max($y1,$y2)}] $gnet device]
}

# gate line into the channel
proc padline {name y net} {
  set x [prop $name x]; set s [prop $name s]
  set y0 [expr {[edgey $name] + $s * ([prop $name kind] eq "n" ? 0.2 : 0.245)}]
  rect m1 [expr {$x-0.07}] $y0 [expr {$x+0.07}] $y $net
  return $x
}
# stripe line into the channel, stepped outward past the gate contact
proc extline {name d y net} {
  set x [prop $name x]; set s [prop $name s]; set ph [padhalf [prop $name l]]
  set x1 [expr {$x + $d * ($ph + 0.14)}]; set x2 [expr {$x + $d * ($ph + 0.28)}]
  set overlap [expr {min(0.3, [prop $name w] - 0.27)}]
  rect m1 $x1 [expr {[edgey $name] - $s * $overlap}] $x2 $y $net
  return [expr {($x1 + $x2) / 2.0}]
}
# stripe line to the rail
proc railline {name d yr net} {
  set xs [stripex $name $d]
  rect m1 [expr {$xs-0.115}] [expr {[prop $name yb] + [prop $name s] * 0.1}] [expr {$xs+0.115}] $yr $net
}
# m1 across the ends of two facing stripes, away from the channel, at the base of the wider
# device so that it stays clear of lines leaving the narrower one
proc jumper {n1 d1 n2 d2 net} {
  set s [prop $n1 s]
  set yb [expr {$s > 0 ? min([prop $n1 yb], [prop $n2 yb]) : max([prop $n1 yb], [prop $n2 yb])}]
  set xa [stripex $n1 $d1]; set xb [stripex $n2 $d2]
  foreach name [list $n1 $n2] x [list $xa $xb] {
    if {[prop $name yb] != $yb} { rect m1 [expr {$x-0.115}] $yb [expr {$x+0.115}] [prop $name yb] $net }
  }
  rect m1 [expr {min($xa,$xb)-0.115}] [expr {$yb - $s*0.17}] [expr {max($xa,$xb)+0.115}] [expr {$yb + $s*0.06}] $net
}

# a dummy gate tied to its rail around the outer side of the device
proc tie {name d yr net} {
  set x [prop $name x]; set s [prop $name s]
  set yp [expr {[edgey $name] + $s * 0.62}]
  set xo [expr {$x + $d * ([halfwidth [prop $name l]] + 0.3)}]
  rect m1 [expr {$x-0.07}] [expr {[edgey $name] + $s*0.2}] [expr {$x+0.07}] $yp $net
  rect m1 [expr {$x-0.07*$d}] [expr {$yp-0.07}] [expr {$xo+0.07*$d}] [expr {$yp+0.07}] $net
  rect m1 [expr {$xo-0.07}] $yp [expr {$xo+0.07}] $yr $net
}

# taps under a rail; p taps on vss, n taps on vdd
proc rail {yr x1 x2 t1 t2 kind net} {
  rect m1 $x1 [expr {$yr-0.24}] $x2 [expr {$yr+0.24}] $net
  if {$kind eq "p"} { set diff psubdiff; set cont psc } else { set diff nsubdiff; set cont nsc }
  rect $diff $t1 [expr {$yr-0.21}] $t2 [expr {$yr+0.21}]
  rect locali $t1 [expr {$yr-0.085}] $t2 [expr {$yr+0.085}]
  rect $cont [expr {$t1+0.13}] [expr {$yr-0.085}] [expr {$t2-0.13}] [expr {$yr+0.085}]
  rect viali [expr {$t1+0.13}] [expr {$yr-0.085}] [expr {$t2-0.13}] [expr {$yr+0.085}]
}

# declarations: a device finger, by side (-1 a side, +1 b side) and distance from the centre line
proc sdev {side name key row dist outer omode inner imode gate gmode} {
  global cur band
  if {$side < 0} {
    set spec [list $outer $omode $inner $imode]
  } else {
    set spec [list $inner $imode $outer $omode]
  }
  lappend band($cur,devs) [list $name $key $row [expr {$side * $dist}] {*}$spec $gate $gmode]
}
proc sjoin {side n1 w1 n2 w2 net} {
  global cur band
  set d1 [expr {($w1 eq "outer") ? $side : -$side}]
  set d2 [expr {($w2 eq "outer") ? $side : -$side}]
  lappend band($cur,joins) [list $n1 $d1 $n2 $d2 $net]
}
# column centres packed outward from start; each column lists the size keys of its devices.
# diffusions of one type keep the gap but are never 0.60 to 0.66 um apart, because the
# implant that magic grows around each would leave a gap just under the psdm and nsdm rule
proc colx {start cols} {
  global gap size
  set out {}
  foreach keys $cols {
    array unset hw
    foreach key $keys {
      set row [string index $key end]
      set h [halfwidth [lindex $size($key) 1]]
      if {![info exists hw($row)] || $h > $hw($row)} { set hw($row) $h }
    }
    if {![llength $out]} {
      set x [expr {$start + [tcl::mathfunc::max {*}[lmap r [array names hw] {set hw($r)}]]}]
    } else {
      set x $prev
      foreach row [array names hw] {
        if {[info exists last($row)]} {
          set x [expr {max($x, $last($row) + $lasthw($row) + $gap + $hw($row))}]
        }
      }
      foreach row [array names hw] {
        if {[info exists last($row)]} {
          set spacing [expr {$x - $last($row) - $lasthw($row) - $hw($row)}]
          if {$spacing > 0.599 && $spacing < 0.66} { set x [expr {$x + 0.66 - $spacing}] }
        }
      }
    }
    foreach row [array names hw] { set last($row) $x; set lasthw($row) $hw($row) }
    lappend out $x
    set prev $x
  }
  return $out
}

# an inverter: nmos under the first column, pmos fingers along the columns
proc inv {side name nkey pkey cols in out} {
  global size
  sdev $side ${name}_n $nkey n [lindex $cols 0] $out ch vss rail $in ch
  set nf [lindex $size($pkey) 2]
  for {set i 0} {$i < $nf} {incr i} {
    set f ${name}_p$i
    if {$i % 2 == 0} {
      sdev $side $f $pkey p [lindex $cols $i] $out ch vdd rail $in ch
    } else {
      sdev $side $f $pkey p [lindex $cols $i] vdd rail $out - $in ch
      sjoin $side ${name}_p[expr {$i-1}] outer $f inner $out
    }
  }
}
# a nand: feedback input on the first column, input fingers outward
proc nand {side name nin nfb pin pfb cols in fb out stack} {
  global size
  sdev $side ${name}_nfb $nfb n [lindex $cols 0] $stack - vss rail $fb ch
  sdev $side ${name}_pfb $pfb p [lindex $cols 0] $out ch vdd rail $fb ch
  sdev $side ${name}_pin $pin p [lindex $cols 1] vdd rail $out - $in ch
  sjoin $side ${name}_pfb outer ${name}_pin inner $out
  set nf [lindex $size($nin) 2]
  set imode [expr {$nf > 1 ? "ch" : "-"}]
  for {set i 0} {$i < $nf} {incr i} {
    set f ${name}_nin$i
    if {$i % 2 == 0} {
      sdev $side $f $nin n [lindex $cols [expr {$i+1}]] $out ch $stack $imode $in ch
    } else {
      sdev $side $f $nin n [lindex $cols [expr {$i+1}]] $stack ch $out - $in ch
      sjoin $side ${name}_nin[expr {$i-1}] outer $f inner $out
    }
  }
  sjoin $side ${name}_nfb outer ${name}_nin0 inner $stack
}

# a band: one rail at y0, a row of devices with their gates toward a channel of tracks,
# the other row and its rail; orient +1 puts the nmos row at the bottom
proc band_begin {name orient y0} {
  global cur band
  set cur $name
  set band($name,orient) $orient
  set band($name,y0) $y0
  set band($name,devs) {}
  set band($name,joins) {}
}
proc band_end {tracks} {
  global cur band size pitch edge_gap track
  set o $band($cur,orient)
  set y $band($cur,y0)
  set rows [expr {$o > 0 ? {n p} : {p n}}]
  foreach row $rows { set wmax($row) 0.42 }
  foreach d $band($cur,devs) {
    lassign $d name key row
    set wmax($row) [expr {max($wmax($row), [lindex $size($key) 0])}]
  }

  # rows, channel and rails from the bottom up
  set r1 [lindex $rows 0]; set r2 [lindex $rows 1]
  set rail($r1) $y
  set base($r1) [expr {$y + 0.55}]; set side($r1) 1
  set t0 [expr {$base($r1) + $wmax($r1) + [padreach $r1] + $edge_gap}]
  # a shield is a vdd line across the band, drawn once the straps are placed
  global shields
  set i 0
  foreach entry $tracks {
    set y [expr {$t0 + $i * $pitch}]
    if {$entry eq "shield"} {
      lappend shields $y
    } else {
      foreach net $entry { set track($cur,$net) $y }
    }
    incr i
  }
  set tlast [expr {$t0 + ($i - 1) * $pitch}]
  set base($r2) [expr {$tlast + $edge_gap + [padreach $r2] + $wmax($r2)}]; set side($r2) -1
  set rail($r2) [expr {$base($r2) + 0.55}]
  set band($cur,top) $rail($r2)

  # devices
  set xmin 0; set xmax 0
  foreach d $band($cur,devs) {
    lassign $d name key row x lnet lmode rnet rmode gnet gmode
    lassign $size($key) w l
    # every device meets the channel at one edge; the rail lines take up the difference in width
    set yb [expr {$base($row) + $side($row) * ($wmax($row) - $w)}]
    place $name $row $w $l $x $yb $side($row)
    record $name $lnet $rnet $gnet
    set hw [halfwidth $l]
    set xmin [expr {min($xmin, $x - $hw)}]; set xmax [expr {max($xmax, $x + $hw)}]
  }
  set band($cur,xmin) $xmin; set band($cur,xmax) $xmax

  # rails are drawn once the straps are placed; taps and well
  global rails
  lappend rails [list $rail(n) vss [expr {$xmin-0.2}] [expr {$xmax+0.2}]]
  lappend rails [list $rail(p) vdd [expr {$xmin-0.2}] [expr {$xmax+0.2}]]
  set wy1 [expr {$base(p) + $side(p) * ($wmax(p) + 0.6)}]
  set wy2 [expr {$rail(p) - $side(p) * 0.6}]
  rect nwell [expr {$xmin-0.6}] $wy1 [expr {$xmax+0.6}] $wy2

  # access from stripes and gates to the tracks and rails
  foreach d $band($cur,devs) {
    lassign $d name key row x lnet lmode rnet rmode gnet gmode
    foreach dir {-1 1} net [list $lnet $rnet] mode [list $lmode $rmode] {
      switch -- $mode {
        rail { railline $name $dir $rail($row) $net }
        ch { via1 [extline $name $dir [reach $net $row] $net] $track($cur,$net) $net; point $cur $net [extx $name $dir] v1 }
      }
    }
    switch -- $gmode {
      ch { via1 [padline $name [reach $gnet $row] $gnet] $track($cur,$gnet) $gnet; point $cur $gnet $x v1 }
      tie { tie $name [expr {$x < 0 ? -1 : 1}] $rail($row) $gnet }
    }
  }
  foreach j $band($cur,joins) { jumper {*}$j }
}
proc extx {name d} {
  set ph [padhalf [prop $name l]]
  expr {[prop $name x] + $d * ($ph + 0.21)}
}
# an access line of a crossing net runs as far as its mirror's, so that both carry the same m1
proc reach {net row} {
  global cur track band
  set y $track($cur,$net)
  set mnet [image $net]
  if {$mnet ne $net && [info exists track($cur,$mnet)]} {
    set ym $track($cur,$mnet)
    set toward [expr {(($row eq "n") == ($band($cur,orient) > 0)) ? 1 : -1}]
    set y [expr {$toward > 0 ? max($y, $ym) : min($y, $ym)}]
    return [expr {$y + $toward * 0.16}]
  }
  return $y
}
# a via on a track, which sets how far the track runs
proc point {b net x kind} {
  global points
  lappend points($b,$net) [list $x $kind]
}

# m3 line through the tracks of one net in several bands; pairs share their extent
proc vline {net x bands {extent {}}} {
  global track
  set ys {}
  foreach b $bands { lappend ys $track($b,$net); point $b $net $x v2 }
  if {$extent eq ""} { set extent [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]] }
  lassign $extent y1 y2
  rect m3 [expr {$x-0.15}] [expr {$y1-0.165}] [expr {$x+0.15}] [expr {$y2+0.165}] $net
  foreach y $ys { via2 $x $y $net }
}
proc vpair {net dist bands {low ""} {high ""}} {
  global track
  set ys {}
  foreach b $bands { lappend ys $track($b,$net) $track($b,[image $net]) }
  set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
  if {$low ne ""} { set y1 $low }
  if {$high ne ""} { set y2 $high }
  vline $net -$dist $bands [list $y1 $y2]
  vline [image $net] $dist $bands [list $y1 $y2]
}

# m2 tracks from their leftmost to their rightmost connection, ending flush with the end pads
proc draw_tracks {} {
  global points track
  foreach key [array names points] {
    lassign [split $key ,] b net
    set ends [lsort -real -index 0 $points($key)]
    lassign [lindex $ends 0] x1 k1
    lassign [lindex $ends end] x2 k2
    set y $track($b,$net)
    set e1 [expr {$k1 eq "v2" ? 0.185 : 0.16}]
    set e2 [expr {$k2 eq "v2" ? 0.185 : 0.16}]
    rect m2 [expr {$x1-$e1}] [expr {$y-0.07}] [expr {$x2+$e2}] [expr {$y+0.07}] $net
    # pads closer than the m2 spacing would leave a notch between them
    foreach p [lrange $ends 0 end-1] q [lrange $ends 1 end] {
      set xp [lindex $p 0]; set xq [lindex $q 0]
      if {$xq - $xp < 0.7} { rect m2 [expr {$xp-0.16}] [expr {$y-0.14}] [expr {$xq+0.16}] [expr {$y+0.14}] $net via }
    }
  }
}

# crossbar and short: a common-centroid array of six columns, each a tgate finger whose nmos
# and pmos stripes run through between the rows; the top rows hold the fingers in the order
# below and the bottom rows the reverse, so every tgate's two fingers sit on a diagonal
proc crossbar {y0} {
  global size pitch edge_gap gap track band
  set top {short_a pass_a swap_a swap_b pass_b short_b}
  set nets(short_a) {edge core_a short_a_en short_a_en_b}
  set nets(pass_a)  {core_a in_a pass_a_en pass_a_en_b}
  set nets(swap_a)  {in_a core_b swap_a_en swap_a_en_b}
  set nets(swap_b)  {core_a in_b swap_b_en swap_b_en_b}
  set nets(pass_b)  {in_b core_b pass_b_en pass_b_en_b}
  set nets(short_b) {core_b edge short_b_en short_b_en_b}
  set ngates {pass_a_en pass_b_en swap_a_en swap_b_en short_a_en short_b_en}
  set pgates {pass_a_en_b pass_b_en_b swap_a_en_b swap_b_en_b short_a_en_b short_b_en_b}
  set hw 0
  foreach key {cross_n cross_p short_n short_p} {
    set hw [expr {max($hw, [halfwidth [lindex $size($key) 1]])}]
  }
  set pc [expr {2 * $hw + $gap}]
  set wp 0; set wn 0; set wnmin 100
  foreach kind {cross short} {
    set wp [expr {max($wp, [lindex $size(${kind}_p) 0])}]
    set wn [expr {max($wn, [lindex $size(${kind}_n) 0])}]
    set wnmin [expr {min($wnmin, [lindex $size(${kind}_n) 0])}]
  }

  # rows from the bottom: pmos gate channel, pmos, nmos, nmos gate channel, nmos, pmos, pmos gate channel
  set y [expr {$y0 + 0.54}]
  foreach net $pgates { set track(xpb,$net) $y; set y [expr {$y + $pitch}] }
  set pbase(b) [expr {$y - $pitch + $edge_gap + [padreach p] + $wp}]
  set nbase(b) [expr {$pbase(b) + 0.8}]
  set y [expr {$nbase(b) + $wn + [padreach n] + $edge_gap}]
  foreach net $ngates { set track(xc,$net) $y; set y [expr {$y + $pitch}] }
  set yjog [expr {$y - $pitch + 0.4}]
  set ytap [expr {$y - $pitch + 0.6}]
  set nbase(t) [expr {$ytap + 0.21 + 0.45 + [padreach n] + $wn}]
  set pbase(t) [expr {$nbase(t) + 0.8}]
  set y [expr {$pbase(t) + $wp + [padreach p] + $edge_gap}]
  foreach net $pgates { set track(xpt,$net) $y; set y [expr {$y + $pitch}] }
  set band(x,top) [expr {$y - $pitch + 0.54}]

  # tracks over the nmos rows carry the stripes; the order is reversed between the rows
  set pt [expr {($wnmin - 0.8) / 4.0}]
  foreach net {in_a core_a edge core_b in_b} k {0 1 2 3 4} {
    set track(xb,$net) [expr {$nbase(b) + 0.4 + $k * $pt}]
    set track(xt,[image $net]) [expr {$nbase(t) - 0.4 - $k * $pt}]
  }

  set xa [expr {3 * $pc}]
  foreach row {t b} {
    set order [expr {$row eq "t" ? $top : [lreverse $top]}]
    set ns [expr {$row eq "t" ? -1 : 1}]
    for {set k 0} {$k < 6} {incr k} {
      set gate [lindex $order $k]
      lassign $nets($gate) lnet rnet ngate pgate
      if {$row eq "b"} { lassign [list $rnet $lnet] lnet rnet }
      set right($k) $rnet
      set x [expr {($k - 2.5) * $pc}]
      set kind [expr {[string match short* $gate] ? "short" : "cross"}]
      lassign $size(${kind}_n) w l
      lassign $size(${kind}_p) wpf
      place x${row}_${gate}_n n $w $l $x $nbase($row) $ns
      place x${row}_${gate}_p p $wpf $l $x $pbase($row) [expr {-$ns}]
      record x${row}_${gate}_n $lnet $rnet $ngate
      record x${row}_${gate}_p $lnet $rnet $pgate
      foreach d {-1 1} net [list $lnet $rnet] {
        set xs [stripex x${row}_${gate}_n $d]
        rect m1 [expr {$xs-0.115}] $nbase($row) [expr {$xs+0.115}] $pbase($row) $net
        via1 $xs $track(x$row,$net) $net
        point x$row $net $xs v1
      }
      # gate lines: nmos into the shared channel, pmos into their own channels. The two nmos
      # of a column have gates of their own, so the top one steps inward above the tracks
      # and every column keeps the same shape whatever the track order.
      if {$row eq "b"} {
        rect m1 [expr {$x-0.07}] [expr {$nbase(b) + $w + 0.2}] [expr {$x+0.07}] $track(xc,$ngate) $ngate
        set xg $x
      } else {
        set xg [expr {$x + ($x < 0 ? 0.4 : -0.4)}]
        rect m1 [expr {$x-0.07}] [expr {$yjog-0.07}] [expr {$x+0.07}] [expr {$nbase(t) - $w - 0.2}] $ngate
        rect m1 [expr {min($x,$xg)-0.07}] [expr {$yjog-0.07}] [expr {max($x,$xg)+0.07}] [expr {$yjog+0.07}] $ngate
        rect m1 [expr {$xg-0.07}] $track(xc,$ngate) [expr {$xg+0.07}] [expr {$yjog+0.07}] $ngate
      }
      via1 $xg $track(xc,$ngate) $ngate
      point xc $ngate $xg v1
      set yp [expr {$pbase($row) - $ns * ($wpf + 0.245)}]
      rect m1 [expr {$x-0.07}] $yp [expr {$x+0.07}] $track(xp$row,$pgate) $pgate
      via1 $x $track(xp$row,$pgate) $pgate
      point xp$row $pgate $x v1
    }
    # facing stripes of one net are joined in the gap
    set ym [expr {($nbase($row) + $pbase($row)) / 2.0}]
    foreach k {0 1 3 4} {
      set g1 x${row}_[lindex $order $k]_n; set g2 x${row}_[lindex $order [expr {$k+1}]]_n
      set net $right($k)
      rect m1 [expr {[stripex $g1 1]-0.115}] [expr {$ym-0.1}] [expr {[stripex $g2 -1]+0.115}] [expr {$ym+0.1}] $net
    }
  }

  # vdd shield between the facing core stripes of the middle columns, tied to the rails of the
  # bands on either side; without it core_a and core_b couple by 1.5 fF, which pulls the later
  # input edge forward
  rect m1 -0.07 $y0 0.07 [expr {$nbase(b) + $wn}] vdd
  rect m1 -0.07 [expr {$nbase(t) - $wn}] 0.07 $band(x,top) vdd

  # wells and the substrate tap between the nmos rows
  set xw [expr {$xa + 0.6}]
  rect nwell -$xw [expr {$y0 - 0.6}] $xw [expr {$pbase(b) + 0.35}]
  rect nwell -$xw [expr {$pbase(t) - 0.35}] $xw [expr {$band(x,top) + 0.6}]
  set xt [expr {$xa + 0.4}]
  rect psubdiff -$xt [expr {$ytap-0.21}] $xt [expr {$ytap+0.21}]
  rect locali -$xt [expr {$ytap-0.085}] $xt [expr {$ytap+0.085}]
  rect psc [expr {-$xt+0.13}] [expr {$ytap-0.085}] [expr {$xt-0.13}] [expr {$ytap+0.085}]
  foreach d {-1 1} {
    rect viali [expr {$d*($xa - 0.1)}] [expr {$ytap-0.085}] [expr {$d*($xt-0.13)}] [expr {$ytap+0.085}]
  }
  set band(x,tap) $ytap
  set band(x,xa) $xa
}

# decode: nand and inverters of the twist path on the a side, of the cross path on the b side
band_begin d 1 0
set cols [colx 0.3 [concat [lrepeat 4 {decode_inv_n decode_inv_p decode_nand_n decode_nand_p}] [lrepeat 6 {drive_n drive_p}]]]
set line(twist) [expr {round(([lindex $cols 1] + [lindex $cols 2]) * 50) / 100.0}]
nand -1 snand decode_nand_n decode_nand_n decode_nand_p decode_nand_p [lrange $cols 0 1] twist_b test_b straight_b straight_stack
inv -1 sinv decode_inv_n decode_inv_p [lrange $cols 2 2] straight_b straight
inv -1 tinv decode_inv_n decode_inv_p [lrange $cols 3 3] twist twist_b
nand 1 cnand decode_nand_n decode_nand_n decode_nand_p decode_nand_p [lrange $cols 0 1] twist test_b cross_b cross_stack
inv 1 cinv decode_inv_n decode_inv_p [lrange $cols 2 2] cross_b cross
inv 1 einv decode_inv_n decode_inv_p [lrange $cols 3 3] test test_b

# gate drivers, a pair for each tgate, outside the decode on its own side
foreach s {-1 1} {
  set k 4
  foreach {gate on off} {pass straight_b straight swap cross_b cross short test_b test} {
    set net [net_of $s ${gate}_a_en]
    inv $s ${gate}_on[suffix $s] drive_n drive_p [lrange $cols $k $k] $on $net
    inv $s ${gate}_off[suffix $s] drive_n drive_p [lrange $cols [expr {$k+1}] [expr {$k+1}]] $off ${net}_b
    incr k 2
  }
}
band_end {twist test twist_b test_b straight_b cross_b straight cross {pass_a_en pass_b_en} {pass_a_en_b pass_b_en_b}
  {swap_a_en swap_b_en} {swap_a_en_b swap_b_en_b} {short_a_en short_b_en} {short_a_en_b short_b_en_b}}

crossbar $band(d,top)

# input buffers
band_begin b -1 $band(x,top)
set cols [colx 0.3 {{second_n second_p} {second_p} {first_n first_p}}]
foreach s {-1 1} {
  inv $s second[suffix $s] second_n second_p [lrange $cols 0 1] [net_of $s a_mid] [net_of $s a_early]
  inv $s first[suffix $s] first_n first_p [lrange $cols 2 2] [net_of $s core_a] [net_of $s a_mid]
}
band_end {{core_a core_b} {a_mid b_mid} {a_early b_early}}

# delays: the two nand stacks interleave as a b a b across the centre line
band_begin t 1 $band(b,top)
if {[lindex $size(delay_in_n) 2] != 2 || [lindex $size(delay_fb_n) 2] != 2} {
  error "the delay interleave is drawn for two input and two feedback fingers"
}
lassign [colx 0.25 {{delay_in_n} {delay_fb_n delay_fb_p} {delay_in_n delay_in_p} {delay_fb_n delay_inv_p}
  {delay_inv_n delay_inv_p}}] d4 d3 d2 d1 dinv
foreach s {-1 1} {
  set own [net_of $s delay_stack_a]
  # outer pair on the own side, inner pair across the centre line
  sdev $s dfb_out[suffix $s] delay_fb_n n $d1 vss rail $own - vdd ch
  sdev $s din_out[suffix $s] delay_in_n n $d2 $own ch [net_of $s a_slow] ch [net_of $s a_early] ch
  sjoin $s dfb_out[suffix $s] inner din_out[suffix $s] outer $own
  sdev [expr {-$s}] din_in[suffix $s] delay_in_n n $d4 $own ch [net_of $s a_slow] ch [net_of $s a_early] ch
  sdev [expr {-$s}] dfb_in[suffix $s] delay_fb_n n $d3 vss rail $own - vdd ch
  sjoin [expr {-$s}] din_in[suffix $s] outer dfb_in[suffix $s] inner $own
  # the nand pmos over the outer input finger, the inverter outside
  sdev $s dpin[suffix $s] delay_in_p p $d2 vdd rail [net_of $s a_slow] ch [net_of $s a_early] ch
  sdev $s dpfb[suffix $s] delay_fb_p p $d3 [net_of $s a_slow] - vdd rail vdd ch
  sjoin $s dpin[suffix $s] inner dpfb[suffix $s] outer [net_of $s a_slow]
  sdev $s dinv_n[suffix $s] delay_inv_n n $dinv [net_of $s a_late] ch vss rail [net_of $s a_slow] ch
  set nf [lindex $size(delay_inv_p) 2]
  set pcols [list $d1 $dinv]
  for {set i 0} {$i < $nf} {incr i} {
    set f dinv_p$i[suffix $s]
    if {$i % 2 == 0} {
      sdev $s $f delay_inv_p p [lindex $pcols $i] [net_of $s a_late] ch vdd rail [net_of $s a_slow] ch
    } else {
      sdev $s $f delay_inv_p p [lindex $pcols $i] vdd rail [net_of $s a_late] - [net_of $s a_slow] ch
      sjoin $s dinv_p[expr {$i-1}][suffix $s] outer $f inner [net_of $s a_late]
    }
  }
}
band_end {vdd a_early delay_stack_b a_slow b_slow delay_stack_a b_early shield {a_late b_late}}

# latches: a cross-coupled quad, each latch with its set gate in one band and its reset gate
# diagonally across in the other, with a dummy input finger at each end
set lcols [colx 0.6 [list {latch_fb_n latch_fb_p} {latch_in_n latch_in_p} {latch_in_n} $dummy_key]]
set ldummy [lindex $lcols end]
set lcols [lrange $lcols 0 end-1]

band_begin l1 -1 $band(t,top)
foreach s {-1 1} {
  nand $s g3[suffix $s] latch_in_n latch_fb_n latch_in_p latch_fb_p $lcols \
    [net_of $s a_late] [net_of $s win_b] [net_of $s lose_b] [net_of $s set_stack_b]
  sdev $s l1_dummy[suffix $s] $dummy_key n $ldummy vss rail vss rail vss tie
}
band_end {{a_late b_late} {set_stack_b reset_stack_a} shield win_a win_b shield {lose_b lose_a}}

band_begin l2 1 $band(l1,top)
foreach s {-1 1} {
  nand $s g1[suffix $s] latch_in_n latch_fb_n latch_in_p latch_fb_p $lcols \
    [net_of $s a_early] [net_of $s lose_a] [net_of $s win_a] [net_of $s set_stack_a]
  sdev $s l2_dummy[suffix $s] $dummy_key n $ldummy vss rail vss rail vss tie
}
band_end {{a_early b_early} {set_stack_a reset_stack_b} {win_a win_b} shield lose_b lose_a shield}

# output inverters, with the dummies on the losing nodes
band_begin o -1 $band(l2,top)
set nf [lindex $size(out_p) 2]
set cols [colx 0.6 [lmap i [lsearch -all [lrepeat [expr {2 * $nf}] x] x] {
  expr {$i % $nf ? "out_p" : "out_n out_p"}}]]
foreach s {-1 1} {
  inv $s out[suffix $s] out_n out_p [lrange $cols 0 [expr {$nf-1}]] [net_of $s win_a] [net_of $s out_a]
  inv $s dummy[suffix [expr {-$s}]] out_n out_p [lrange $cols $nf end] [net_of $s lose_b] [net_of $s dummy_b]
}
band_end {{win_a win_b} {lose_b lose_a} {out_a out_b} {dummy_b dummy_a}}

# arbiter: nand3 latch, filter, input and output buffers
band_begin a 1 $band(o,top)
set cols [colx 0.3 {{arb_latch_n arb_latch_p} {arb_latch_n arb_latch_p} {arb_latch_n arb_latch_p}
  {arb_filter_n arb_filter_p} {arb_second_n arb_second_p} {arb_second_p} {arb_first_n arb_first_p}
  {arb_out1_n arb_out1_p} {arb_out2_n arb_out2_p}}]
lassign $cols c1 c2 c3 c4 c5 c6 c7 c8 c9
set line(out) [expr {round(($c6 + $c7) * 50) / 100.0}]
set line(first) [expr {round(($c8 + $c9) * 50) / 100.0}]
foreach s {-1 1} {
  set q [net_of $s arb_q]; set qb [net_of $s arb_q_b]
  sdev $s na3[suffix $s] arb_latch_n n $c1 [net_of $s arb_ta] - vss rail arb_en ch
  sdev $s na2[suffix $s] arb_latch_n n $c2 [net_of $s arb_sa] - [net_of $s arb_ta] - $qb ch
  sdev $s na1[suffix $s] arb_latch_n n $c3 $q ch [net_of $s arb_sa] - [net_of $s arb_race_a] ch
  sjoin $s na3[suffix $s] outer na2[suffix $s] inner [net_of $s arb_ta]
  sjoin $s na2[suffix $s] outer na1[suffix $s] inner [net_of $s arb_sa]
  sdev $s pa3[suffix $s] arb_latch_p p $c1 $q ch vdd rail arb_en ch
  sdev $s pa2[suffix $s] arb_latch_p p $c2 vdd rail $q - $qb ch
  sdev $s pa1[suffix $s] arb_latch_p p $c3 $q ch vdd rail [net_of $s arb_race_a] ch
  sjoin $s pa3[suffix $s] outer pa2[suffix $s] inner $q
  sdev $s fn[suffix $s] arb_filter_n n $c4 vss rail [net_of $s arb_won_a] ch $q ch
  sdev $s fp[suffix $s] arb_filter_p p $c4 $qb ch [net_of $s arb_won_a] ch $q ch
  inv $s buf2[suffix $s] arb_second_n arb_second_p [list $c5 $c6] [net_of $s arb_in_a_b] [net_of $s arb_race_a]
  inv $s buf1[suffix $s] arb_first_n arb_first_p [list $c7] [net_of $s out_a] [net_of $s arb_in_a_b]
  inv $s drv1[suffix $s] arb_out1_n arb_out1_p [list $c8] [net_of $s arb_won_a] [net_of $s arb_won_a_b]
  inv $s drv2[suffix $s] arb_out2_n arb_out2_p [list $c9] [net_of $s arb_won_a_b] [net_of $s a_first]
}
band_end {arb_en {arb_race_a arb_race_b} {arb_in_a_b arb_in_b_b} shield arb_q arb_q_b shield
  {arb_won_a arb_won_b} {arb_won_a_b arb_won_b_b} {out_a out_b} {a_first b_first}}

# mim capacitors, top plate toward the centre line; the b side ones are mirrored
proc mim {name dims x y side} {
  global protos
  lassign $dims w l
  if {![info exists protos(mim/$w/$l)]} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 proto w $w l $l wmin $w lmin $l
    select cell proto
    set protos(mim/$w/$l) [instance list celldef proto]
    delete
  }
  if {$side < 0} {
    getcell $protos(mim/$w/$l) h child 0 0 parent [internal $x] [internal $y]
  } else {
    getcell $protos(mim/$w/$l) child 0 0 parent [internal $x] [internal $y]
  }
  identify $name
}
# the cell's plate spans 1.43 um either side of its origin and its top contact sits 0.73 um
# off centre, on the far side from the bottom plate's via; the top plate reaches its line on m4
proc mim_pair {name dims dist y net line {rail 1}} {
  foreach s {-1 1} {
    set xo [expr {$s * $dist}]
    mim $name[suffix $s] $dims $xo $y $s
    set xt [expr {$xo - $s * 0.73}]
    rect m4 $xt [expr {$y-0.15}] [expr {$s * $line}] [expr {$y+0.15}] [net_of $s $net]
    via3 [expr {$s * $line}] $y [net_of $s $net]
    if {$rail} { foreach v {via1 via2} { $v [expr {$xo + $s * 0.8}] $y vss } }
  }
}

set ybot -1.0
set ytop [expr {$band(a,top) + 1.0}]
set xa $band(x,xa)

# delay capacitors under the delay channel; the top plate rises on m4 to a via stack on the
# a_slow track, which sits 1.34 um clear of the plate as the mim rules ask of any other m3
set dcap [expr {$line(early) + 0.15 + 1.34 + 1.43}]
foreach s {-1 1} {
  set net [net_of $s a_slow]
  set dcap_y [expr {$track(t,$net) - 0.25 - 1.34 - 0.7 - 0.05}]
  set xo [expr {$s * $dcap}]
  mim dcap[suffix $s] $delay_cap $xo $dcap_y $s
  set xt [expr {$xo - $s * 0.73}]
  rect m4 [expr {$xt-0.15}] $dcap_y [expr {$xt+0.15}] $track(t,$net) $net
  via3 $xt $track(t,$net) $net
  via2 $xt $track(t,$net) $net
  rect m3 [expr {$xt-0.25}] [expr {$track(t,$net)-0.25}] [expr {$xt+0.25}] [expr {$track(t,$net)+0.25}] $net via
  point t $net $xt v2
  # bottom plate down to the rail on m2
  set xv [expr {$xo + $s * 0.8}]
  via2 $xv $dcap_y vss
  rect m2 [expr {$xv-0.14}] $band(t,y0) [expr {$xv+0.14}] $dcap_y vss
  via1 $xv $band(t,y0) vss
}

# latch capacitors: lose_b over the rail between the latch bands and win_a above it, so each
# latch has its two capacitors on a diagonal
set ylr $band(l1,top)
set lcap $dcap
mim_pair lcap_low $latch_cap $lcap $ylr lose_b $line(lose)
mim_pair lcap_high $latch_cap $lcap [expr {$ylr + 1.9}] win_a $line(win) 0
foreach s {-1 1} {
  rect m3 [expr {$s*($lcap-1.43)}] [expr {$ylr+0.7}] [expr {$s*($lcap+1.43)}] [expr {$ylr+1.2}] vss
}

# vertical lines between bands
vline edge 0 {xb xt} [list $ybot $track(xt,edge)]
vpair in_a [expr {$xa + 1.15}] {xb xt} $ybot
vpair core_a [expr {$xa + 0.45}] {xb xt b}
vline twist -$line(twist) {d} [list $ybot $track(d,twist)]
vline test [expr {$xa + 3.25}] {d} [list $ybot $track(d,test)]
foreach gate {pass swap short} dist {1.85 2.55 3.95} {
  vpair ${gate}_a_en [expr {$xa + $dist}] {d xc}
  vpair ${gate}_a_en_b [expr {$xa + $dist + 2.8}] {d xpb xpt}
}
vpair a_early $line(early) {b t l2}
vpair a_late $line(late) {t l1}
vpair win_a $line(win) {l1 l2 o}
vpair lose_b $line(lose) {l1 l2 o}
vpair out_a $line(out) {o a} "" $ytop
vpair a_first $line(first) {a} "" $ytop
vline arb_en 0 {a} [list $track(a,arb_en) $ytop]

# supply straps on m2 at both sides, rails on m1 across
set xw 0
foreach key [array names band *,xmax] { set xw [expr {max($xw, $band($key))}] }
set xw [expr {max($xw, $line(first) + 0.5) + 0.6}]
foreach s {-1 1} {
  rect m2 [expr {$s*$xw}] $ybot [expr {$s*($xw+0.5)}] $ytop vdd
  rect m2 [expr {$s*($xw+0.8)}] $ybot [expr {$s*($xw+1.3)}] $ytop vss
}
foreach r $rails {
  lassign $r y net t1 t2
  set kind [expr {$net eq "vss" ? "p" : "n"}]
  set xr [expr {$net eq "vss" ? $xw + 1.3 : $xw + 0.5}]
  rail $y -$xr $xr $t1 $t2 $kind $net
  foreach s {-1 1} { via1 [expr {$s * ($xr - 0.25)}] $y $net }
}
foreach y $shields { rect m2 [expr {-($xw + 0.25)}] [expr {$y-0.07}] [expr {$xw + 0.25}] [expr {$y+0.07}] vdd }
foreach s {-1 1} {
  rect m1 [expr {$s*($xa-0.1)}] [expr {$band(x,tap)-0.12}] [expr {$s*($xw+1.3)}] [expr {$band(x,tap)+0.12}] vss
  via1 [expr {$s*($xw+1.05)}] $band(x,tap) vss
  point t vdd [expr {$s*($xw+0.25)}] v2
}

draw_tracks

# ports on metal at the edges, and names of the inner timing nets
proc pin {name layer x y {port 1}} {
  box values [internal [expr {$x-0.15}]] [internal [expr {$y-0.15}]] [internal [expr {$x+0.15}]] [internal [expr {$y+0.15}]]
  label $name c $layer
  if {$port} { port make }
}
pin in_a m3 [expr {-($xa + 1.15)}] [expr {$ybot + 0.15}]
pin in_b m3 [expr {$xa + 1.15}] [expr {$ybot + 0.15}]
pin edge m3 0 [expr {$ybot + 0.15}]
pin twist m3 -$line(twist) [expr {$ybot + 0.15}]
pin test m3 [expr {$xa + 3.25}] [expr {$ybot + 0.15}]
pin arb_en m3 0 [expr {$ytop - 0.15}]
pin out_a m3 -$line(out) [expr {$ytop - 0.15}]
pin out_b m3 $line(out) [expr {$ytop - 0.15}]
pin a_first m3 -$line(first) [expr {$ytop - 0.15}]
pin b_first m3 $line(first) [expr {$ytop - 0.15}]
pin vdd m2 [expr {-($xw + 0.25)}] [expr {$ytop - 0.15}]
pin vss m2 [expr {-($xw + 1.05)}] [expr {$ytop - 0.15}]
foreach {net x b} [list core_a [expr {$xa + 0.45}] b a_early $line(early) t a_late $line(late) t \
  win_a $line(win) l2 lose_b $line(lose) l2] {
  pin $net m3 -$x $track($b,$net) 0
}

# a size change can push routes of different nets together: stop before writing anything
set clashes {}
foreach {layer space} {m1 0.14 m2 0.14 m3 0.3 m4 0.3} {
  set list [lsort -real -index 0 $shapes($layer)]
  set count [llength $list]
  for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $list $i] ax1 ay1 ax2 ay2 anet
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
      lassign [lindex $list $j] bx1 by1 bx2 by2 bnet
      if {$bx1 > $ax2 + $space - 0.001} break
      if {$anet ne $bnet && $by1 < $ay2 + $space - 0.001 && $ay1 < $by2 + $space - 0.001} {
        lappend clashes [format "%s %s and %s at %.3f %.3f (%s / %s)" $layer $anet $bnet $bx1 $by1 [lrange [lindex $list $i] 0 3] [lrange [lindex $list $j] 0 3]]
      }
    }
  }
}
if {[llength $clashes]} {
  puts stderr [join [lrange $clashes 0 29] \n]
  error "[llength $clashes] routes of different nets too close"
}

# route length of every net by layer, from the drawn lines without vias and device metal
set file [open ta_stage1_routes.txt w]
foreach layer {m1 m2 m3 m4} {
  array unset length
  foreach shape $shapes($layer) {
    lassign $shape x1 y1 x2 y2 net kind
    if {$kind ne "route"} continue
    set length($net) [expr {([info exists length($net)] ? $length($net) : 0) + max($x2 - $x1, $y2 - $y1)}]
  }
  foreach net [lsort [array names length]] { puts $file [format "%s %s %.2f" $net $layer $length($net)] }
}
close $file

select top cell
gds write ta_stage1.gds
quit -noprompt
