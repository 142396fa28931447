Biltrac conveyor core alone, systematic offset and drain balance
.include ../build/spice/biltrac_ccii.spice
.include ../build/spice/biltrac_zmirror.spice
.param vdd=3.3 vy=1.4 ix=20e-6
.param range=0

* power-up: the supply ramps over 1 us, then EN rises at 2 us with a 2 ns edge
vdd vdd 0 pwl(0 0 1u {vdd})

* bias currents and enables from the bench; the sinks start with EN
iitail ib_tail 0 pwl(0 0 2u 0 2.002u 5u)
iiout ib_out 0 pwl(0 0 2u 0 2.002u 5u)
ven en0 0 pwl(0 0 2u 0 2.002u {vdd})
ren en0 en 1k
* pin and wire capacitance at EN
cen en 0 1p
* range select, a static pin
vrange range0 0 {range*vdd}
rrange range0 range 1k
venb enb0 0 0
renb enb0 enb 1k
cenb enb 0 1p

vyy yy 0 {vy}
ry yy y 10k
iix 0 x {ix}
cpd x 0 5p

* x sensed at x, and zo into the z mirror with its 10 kOhm sense resistor
xdut vdd 0 en enb y x x zo ib_tail ib_out a1 b c nb vnc vpc d4 cz biltrac_ccii
iizm ib_zm 0 pwl(0 0 2u 0 2.002u 5u)
* RDY as the reference gives it, 0.3 us after EN
vrdy rdy0 0 pwl(0 0 2.3u 0 2.302u {vdd})
rrdy rdy0 rdy 1k
xzm vdd 0 en enb zo ib_zm s range rdy biltrac_zmirror

* the static state is read 12 us after EN rises in a transient from power-up, as in the
* channel's benches, with gear at first order (maxord=1)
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
  let balance_mv = abs(v(a1)[k] - v(d4)[k]) * 1e3
  print offset_mv balance_mv
end
.endc
.end
