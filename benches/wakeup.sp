Biltrac wake-up from power-down
.include cells.inc
.param vdd=3.3 vy=1.4 ix=20e-6 ten=200n
.param range=0

vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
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

* the supply level, for the headroom of X
.csparam vsup={vdd}

* trtol=20, three times the default, about halves the time of the first order (design notes)
.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.save v(out) v(x) v(xdut.zo) v(xdut.xopen.s) v(xdut.xopen.rdy) v(xdut.xopen.a1) v(xdut.xopen.b) v(xdut.xopen.c)
.control
set num_threads=1
tran 2n 4u 0 4n
let t_end = time[length(time) - 1]
if t_end < 3.999u
  echo "the transient stopped short of 4e-6 s, at $&t_end s"
else
  wrdata wakeup.txt v(out)
  meas tran x_max max v(x)
  let x_headroom_mv = (vsup - x_max) * 1e3
  print x_headroom_mv
  wrdata wakeup_nodes.txt v(out) v(x) v(xdut.zo) v(xdut.xopen.s) v(xdut.xopen.rdy) v(xdut.xopen.a1) v(xdut.xopen.b) v(xdut.xopen.c)
end
.endc
.end
