Biltrac IZ/IX gain error at the Z joint
.include cells.inc
.param vdd=3.3 vy=1.4 ix=20e-6

vdd vdd 0 {vdd}
ven en0 0 {vdd}
ren en0 en 1k
* pin and wire at EN; without it the operating point can go to NaN
cen en 0 1p
vyy yy 0 {vy}
ry yy y 10k
iix 0 xi {ix}
vix xi x 0
cpd x 0 5p
vz zi zo 0
cout out 0 2p
xdut vdd 0 en y x x zo zi out out biltrac_open


* the operating point is the end of a 10 us transient from power-up, because the ready latch
* and the start-up circuit leave Newton's method other states to find
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
optran 0 0 0 5n 10u 0
op
let gain_err_pct = abs(i(vz) / i(vix) - 1) * 100
print gain_err_pct
.endc
.end
