Biltrac systematic offset and drain balance
.include cells.inc
.param vdd=3.3 vy=1.4 ix=20e-6
.param range=0

* power-up: the supply ramps over 1 us, then EN rises at 2 us with a 2 ns edge
vdd vdd 0 pwl(0 0 1u {vdd})
ven en0 0 pwl(0 0 2u 0 2.002u {vdd})
ren en0 en 1k
* pin and wire capacitance at EN
cen en 0 1p
* range select, a static pin
vrange range0 0 {range*vdd}
rrange range0 range 1k
vyy yy 0 {vy}
ry yy y 10k
iix 0 x {ix}
cpd x 0 5p
cout out 0 2p
xdut vdd 0 en y x out range biltrac


* the static state is read 12 us after EN rises in a transient from power-up: the ready latch
* and the start-up circuit leave Newton's method other states to find, and ngspice's transient
* operating point (optran) stopped with 'timestep too small' at some points with the extracted
* core; gear runs at first order (maxord=1), since at the second order some power-ups stopped
* trtol=20, three times the default, about halves the time of the first order (design notes)
.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
tran 5n 14u 0 20n uic
let t_end = time[length(time) - 1]
if t_end < 13.999u
  echo "the transient stopped short of 14e-6 s, at $&t_end s"
else
  let k = length(time) - 1
  let offset_mv = abs(v(x)[k] - v(y)[k]) * 1e3
  let balance_mv = abs(v(xdut.xopen.a1)[k] - v(xdut.xopen.d4)[k]) * 1e3
  let cancel_mv = abs(v(xdut.xopen.xccii.p11)[k] - v(xdut.xopen.xccii.p15)[k]) * 1e3
  print offset_mv balance_mv cancel_mv
end
.endc
.end
