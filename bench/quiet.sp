* inputs_low against the chain inputs: pulses on both lines, on one line alone and overlapping

.include chain_fixture.spice
.include controls_idle.spice

.param rise=30p

* a and b together for 5 ns, a alone for 1 ns, b alone for 1 ns, then a and b overlapping
* from 25 to 29 ns, then a 0.5 ns pulse on a
vsa src_a 0 pwl(0 0 5n 0 {5n+rise} {vdd} 10n {vdd} {10n+rise} 0
+ 15n 0 {15n+rise} {vdd} 16n {vdd} {16n+rise} 0
+ 25n 0 {25n+rise} {vdd} 28n {vdd} {28n+rise} 0
+ 35n 0 {35n+rise} {vdd} 35.5n {vdd} {35.5n+rise} 0)
vsb src_b 0 pwl(0 0 5n 0 {5n+rise} {vdd} 10n {vdd} {10n+rise} 0
+ 20n 0 {20n+rise} {vdd} 21n {vdd} {21n+rise} 0
+ 26n 0 {26n+rise} {vdd} 29n {vdd} {29n+rise} 0)

.control
save in_a in_b inputs_low
tran 1p 40n 0 20p
set wr_singlescale
set wr_vecnames
wrdata quiet.txt in_a in_b inputs_low
.endc
.end
