Biltrac RANGE between the rails: OUT and supply current against RANGE at the rail of the range read
.include cells.inc
.param vdd=3.3 vy=1.4 ix=10e-6 ten=200n
* RANGE in percent of VDD, or open; ramp=1 sweeps it once up to VDD and back while enabled
.param open=-1 level=0 ramp=0
.param vlevel={level < 0 ? vdd : level*vdd/100} tramp=4u tr0=3u

vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren en0 en 1k
* pin and wire capacitance at EN
cen en 0 1p
* RANGE through 1 kOhm, a static level or the ramp; the open pin is held at VDD while disabled,
* as if it had floated high, and let go 10 ns before EN rises, so that only the pull-downs and
* the shunt set its level from there (the switch is 1e18 Ohm open, a million times rshunt)
vrange range0 0 pwl(0 {vlevel} {tr0} {vlevel} {tr0+tramp} {vlevel+ramp*vdd} {tr0+2*tramp} {vlevel})
vhold hold 0 pwl(0 1 {ten-10n} 1 {ten-9n} {level < 0 ? 0 : 1})
srange range0 range hold 0 pinswitch
.model pinswitch sw vt=0.5 vh=0.2 ron=1k roff=1e18
* pin and wire capacitance at RANGE
crange range 0 1p
vyy yy 0 {vy}
ry yy y 10k
iix 0 x {ix}
cpd x 0 5p
cout out 0 2p
xdut vdd 0 en y x out range biltrac

* trtol=20, three times the default, about halves the time of the first order (design notes)
.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.save v(vdd) v(out) v(range) v(xdut.xopen.xzm.st) i(vdd) i(vrange)
.control
set num_threads=1
set worst_dev = 0
set worst_rise = 0

* both rails first, which the other cases are compared with; OUT and the supply current (VDD and
* the RANGE driver together) are averaged over the last 0.2 us, 3.1 us after EN
foreach case 0 100 30 45 60 open
  alterparam level=$case
  alterparam ramp=0
  reset
  tran 2n 3.5u 0 4n
  let t_end = time[length(time) - 1]
  if t_end < 3.499u
    echo "the transient with RANGE at $case stopped short of 3.5e-6 s, at $&t_end s"
    set stopped
  end
  let itotal = -(i(vdd) + i(vrange))
  meas tran out_end avg v(out) from=3.3u to=3.5u
  meas tran i_end avg itotal from=3.3u to=3.5u
  meas tran range_end avg v(range) from=3.3u to=3.5u
  meas tran range_start find v(range) at=180n
  let ipin = -i(vrange)
  meas tran pin_end avg ipin from=3.3u to=3.5u
  set out_{$case} = "$&out_end"
  set i_{$case} = "$&i_end"
  set v_{$case} = "$&range_end"
  set pin_{$case} = "$&pin_end"
  set start_{$case} = "$&range_start"

  * the range read is that of the rail whose OUT lies nearer
  if $?out_100
    let dev_first = abs(out_end / $out_0 - 1) * 100
    let dev_low = abs(out_end / $out_100 - 1) * 100
    if dev_low < dev_first
      let dev = dev_low
      let rise = (i_end - $i_100) * 1e6
      set reads_{$case} = 1
    else
      let dev = dev_first
      let rise = (i_end - $i_0) * 1e6
      set reads_{$case} = 0
    end
    set dev_{$case} = "$&dev"
    set rise_{$case} = "$&rise"
    if dev > $worst_dev
      set worst_dev = "$&dev"
    end
    if rise > $worst_rise
      set worst_rise = "$&rise"
    end
  end
  destroy all
end

* RANGE from 0 up to VDD and back over 4 us each way from 3 us, 2.8 us after EN: OUT holds the
* first range throughout, and the Schmitt input's output st gives its thresholds
alterparam level=0
alterparam ramp=1
reset
tran 2n 11.5u 0 4n
let t_end = time[length(time) - 1]
if t_end < 11.499u
  echo "the transient with RANGE ramped stopped short of 11.5e-6 s, at $&t_end s"
  set stopped
end
let vdd_now = v(vdd)[0]
let half = 0.5 * vdd_now
meas tran range_rise find v(range) when v(xdut.xopen.xzm.st)=$&half fall=1
meas tran range_fall find v(range) when v(xdut.xopen.xzm.st)=$&half rise=1
let range_rise_pct = range_rise / vdd_now * 100
let range_fall_pct = range_fall / vdd_now * 100
let dev_ramp_all = abs(v(out) / $out_0 - 1) * 100
meas tran dev_ramp max dev_ramp_all from=2.9u to=11.5u
set dev_ramp = "$&dev_ramp"
if dev_ramp > $worst_dev
  set worst_dev = "$&dev_ramp"
end

if $?stopped
  echo "no figures, since a transient stopped short"
else
  let pin_ua = $pin_100 * 1e6
  echo "range_30 = $reads_30"
  echo "range_45 = $reads_45"
  echo "range_60 = $reads_60"
  echo "range_open = $reads_open"
  echo "range_open_start_v = $start_open"
  echo "range_open_v = $v_open"
  echo "out_dev_30_pct = $dev_30"
  echo "out_dev_45_pct = $dev_45"
  echo "out_dev_60_pct = $dev_60"
  echo "out_dev_open_pct = $dev_open"
  echo "out_dev_ramp_pct = $dev_ramp"
  echo "idd_rise_30_ua = $rise_30"
  echo "idd_rise_45_ua = $rise_45"
  echo "idd_rise_60_ua = $rise_60"
  echo "idd_rise_open_ua = $rise_open"
  echo "range_pin_ua = $&pin_ua"
  echo "range_rise_pct = $&range_rise_pct"
  echo "range_fall_pct = $&range_fall_pct"
  echo "out_dev_pct = $worst_dev"
  echo "idd_rise_ua = $worst_rise"
end
.endc
.end
