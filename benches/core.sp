Biltrac conveyor core alone, systematic offset
.include ../build/spice/biltrac_ccii.spice
.include ../build/spice/biltrac_zmirror.spice
.param vdd=3.3 vy=1.4 ix=20e-6

vdd vdd 0 {vdd}

* bias currents and enables from the bench
* The enables are levels because optran holds every source at its value at time zero,
* so an edge there would leave the core disabled.
iitail ib_tail 0 5u
iiout ib_out 0 5u
ven en0 0 {vdd}
ren en0 en 1k
* pin and wire at EN; without it the operating point can go to NaN
cen en 0 1p
venb enb0 0 0
renb enb0 enb 1k
cenb enb 0 1p

vyy yy 0 {vy}
ry yy y 10k
iix 0 x {ix}
cpd x 0 5p

* x sensed at x, and zo into the z mirror with its 10 kOhm sense resistor
xdut vdd 0 en enb y x x zo ib_tail ib_out a1 b c nb vnc vpc biltrac_ccii
iizm ib_zm 0 5u
xzm vdd 0 en enb zo ib_zm s biltrac_zmirror

* the operating point is the end of a 10 us transient from power-up
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
optran 0 0 0 5n 10u 0
op
let offset_mv = abs(v(x) - v(y)) * 1e3
print offset_mv
.endc
.end
