Biltrac supply current and X, disabled after an enabled period
.include cells.inc
.param vdd=3.3 vy=1.4 ix=100e-6 ton=200n toff=8u
.param range=0

vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 {ton} 0 {ton+2n} {vdd} {toff} {vdd} {toff+2n} 0)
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

* X charges 5 pF on IX alone once disabled, at 2 uA about 0.4 V/us, so the window is late
* trtol=20, three times the default, about halves the time of the first order (design notes);
* the step is bounded at 100 ns, since the 40 us run is quiet after the enabled period
.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.save v(x) v(y) i(vdd)
.control
set num_threads=1
tran 5n 40u 0 100n
let t_end = time[length(time) - 1]
if t_end < 39.999u
  echo "the transient stopped short of 40e-6 s, at $&t_end s"
else
  meas tran idd_avg avg i(vdd) from=35u to=40u
  meas tran vx_end find v(x) at=40u
  meas tran vy_end find v(y) at=40u
  let idd_ua = -idd_avg * 1e6
  let x_rest_mv = abs(vx_end - vy_end) * 1e3
  meas tran x_max max v(x)
  let x_headroom_mv = (vsup - x_max) * 1e3
  print idd_ua x_rest_mv vx_end x_headroom_mv
end
.endc
.end
