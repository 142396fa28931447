Biltrac small-signal resistance at X
.include cells.inc
.param vdd=3.3 vy=1.4 ix=20e-6

vdd vdd 0 {vdd}
ven en0 0 {vdd}
ren en0 en 1k
* pin and wire at EN; without it the operating point can go to NaN
cen en 0 1p
vyy yy 0 {vy}
ry yy y 10k
iix 0 x dc {ix} ac 1
cpd x 0 5p
cout out 0 2p
xdut vdd 0 en y x out biltrac


* the operating point is the end of a 10 us transient from power-up, because the ready latch
* and the start-up circuit leave Newton's method other states to find
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
optran 0 0 0 5n 10u 0
ac lin 1 1 1
let rx_ohm = mag(v(x))
print rx_ohm
.endc
.end
