Biltrac supply current, enabled
.include cells.inc
.param vdd=3.3 vy=1.4 ix=100e-6
.param range=0

vdd vdd 0 {vdd}
ven en0 0 {vdd}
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

* trtol=20, three times the default, about halves the time of the first order (design notes)
.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
tran 5n 6u 0 20n uic
let t_end = time[length(time) - 1]
if t_end < 5.999u
  echo "the transient stopped short of 6e-6 s, at $&t_end s"
else
  meas tran idd_avg avg i(vdd) from=5u to=6u
  let idd_ma = -idd_avg * 1e3
  print idd_ma
end
.endc
.end
