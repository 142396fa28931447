Biltrac systematic offset and drain balance
.include cells.inc
.param vdd=3.3 vy=1.4 ix=20e-6

vdd vdd 0 {vdd}
ven en0 0 {vdd}
ren en0 en 1k
* pin and wire at EN; without it the operating point can go to NaN
cen en 0 1p
vyy yy 0 {vy}
ry yy y 10k
iix 0 x {ix}
cpd x 0 5p
cout out 0 2p
xdut vdd 0 en y x out biltrac


* the operating point is the end of a 10 us transient from power-up, because the ready latch
* and the start-up circuit leave Newton's method other states to find
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
optran 0 0 0 5n 10u 0
op
let offset_mv = abs(v(x) - v(y)) * 1e3
let balance_mv = abs(v(xdut.xopen.a1) - v(xdut.xopen.xccii.d4)) * 1e3
let cancel_mv = abs(v(xdut.xopen.xccii.p11) - v(xdut.xopen.xccii.p15)) * 1e3
print offset_mv balance_mv cancel_mv
.endc
.end
