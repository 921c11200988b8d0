* input edge buffer with an enable that is latched only while both inputs are low

.subckt ta_edge_in a b en ya yb quiet vdd vss

* gate a: na = not(a and (en_l or ya)), then a driver
* wide devices hold the a to b skew near 0.1 ps rms, at about 90 fF on the 50 ohm source
* ya holds a started pulse until a falls, so that an enable change which slips past the
* latch as the input rises cannot cut the pulse short
xna1 pa en_l vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna5 na ya pa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna2 na a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.960 as=6.960 pd=48.58 ps=48.58
xna3 na a sa vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.280 as=9.280 pd=64.58 ps=64.58
xna4 sa en_l vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.280 as=9.280 pd=64.58 ps=64.58
xna6 sa ya vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* driver for the stage-1 switch and core, about 60 fF; the 128 um pmos gives a rising edge
* stiff enough that the other line reaches it only weakly through the stage-1 crossbar, and
* 192 um gives a flatter slope over the corners for about 60 uW more
xya1 ya na vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=256.58 ps=256.58
xya2 ya na vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.960 as=6.960 pd=48.58 ps=48.58

* gate b, a mirror of gate a
xnb1 pb en_l vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5 nb yb pb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 nb b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.960 as=6.960 pd=48.58 ps=48.58
xnb3 nb b sb vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.280 as=9.280 pd=64.58 ps=64.58
xnb4 sb en_l vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.280 as=9.280 pd=64.58 ps=64.58
xnb6 sb yb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xyb1 yb nb vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=256.58 ps=256.58
xyb2 yb nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.960 as=6.960 pd=48.58 ps=48.58

* both inputs low: nor of a and b opens the enable latch
* the nor is taken from the inputs through minimum devices so that both sides see the same small load
xo1 o1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2 open b o1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo3 open a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo4 open b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo5 open_b open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo6 open_b open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable latch, transparent while open is high
xl1 en open_b held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2 en open held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl3 held_b held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl4 held_b held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* enable driver, tapered by about 5 into the 68 um of enable gates so that the enable
* settles in about 0.1 ns rather than 2 ns, or a pulse arriving just after a change of
* test_mode leaves a runt
xl5 en_1 held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl6 en_1 held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl11 en_2 en_1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl12 en_2 en_1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl13 en_l en_2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl14 en_l en_2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* feedback closes the loop while the latch is opaque
xl7 fb held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl8 fb held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl9 fb open held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl10 fb open_b held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* quiet: high while both inputs are low, for the sequencer's re-twist. One minimum inverter on
* open_b, so that the enable latch sees under 1 fF more
xq1 quiet open_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2 quiet open_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cw1 na vss 4f
cw2 nb vss 4f
cw3 sa vss 1f
cw4 sb vss 1f
cw14 pa vss 1f
cw15 pb vss 1f
cw5 o1 vss 1f
cw6 open vss 1f
cw7 open_b vss 1.5f
cw8 held vss 1f
cw9 held_b vss 1f
cw10 en_l vss 2f
cw12 en_1 vss 1f
cw13 en_2 vss 1f
cw11 fb vss 1f

* planned coupling: ya runs beside nb and yb beside na, as parallel metal when the block is drawn.
* The drawn stage-1 crossbar couples each input line to the other by about 4.9 fF (mostly the
* source to drain metal of the off swap gates), which pulls the later edge forward. nb falls
* as yb rises, so this coupling pulls ya back by about as much. Wiring and not mim, so that it
* tracks the wiring it cancels over the corners
cn1 ya nb 5.75f
cn2 yb na 5.75f
.ends ta_edge_in
