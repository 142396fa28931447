Biltrac recovery from an overrange current of 150 uA
.include cells.inc
.param vdd=3.3 vy=1.4 ix=20e-6 iover=150e-6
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
* a turn-on overshoot of 2 us with 10 ns edges, once the channel has woken
iix 0 x pwl(0 {ix} 10u {ix} 10.01u {iover} 12u {iover} 12.01u {ix})
cpd x 0 5p
cout out 0 2p
xdut vdd 0 en y x out range biltrac

* trtol=20, three times the default, about halves the time of the first order (design notes)
.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
tran 4n 20u 0 10n
let t_end = time[length(time) - 1]
if t_end < 19.999u
  echo "the transient stopped short of 20e-6 s, at $&t_end s"
else
  wrdata recovery.txt v(out)
  wrdata recovery_nodes.txt v(out) v(x) v(xdut.xopen.b)
end
.endc
.end
