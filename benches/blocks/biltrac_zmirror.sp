biltrac_zmirror block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vsup=3.3 ibias=5u
.param range=0

.include ../../build/spice/biltrac_zmirror.spice

.param iz=2u ten=0.5u tedge=2n
.option method=gear reltol=1e-4

vdd vdd 0 {vsup}

* enable, dc values are the enabled state for .op
ven en_drive 0 dc {vsup} pwl(0 0 {ten} 0 {ten+tedge} {vsup})
venb enb_drive 0 dc 0 pwl(0 {vsup} {ten} {vsup} {ten+tedge} 0)
ren en_drive en 1k
renb enb_drive enb 1k
vrange range_drive 0 {range*vsup}
rrange range_drive range 1k
* RDY low for .op, so that the range latch follows RANGE
vrdy rdy_drive 0 dc 0 pwl(0 0 {ten+0.3u} 0 {ten+0.3u+tedge} {vsup})
rrdy rdy_drive rdy 1k

* conveyor z output, cascoded nmos sink at a 1:10 copy of a fast reference,
* whose ratio kz is trimmed in the control section so that iz is exact
.param kz=10
izref 0 zref dc {kz*iz} pwl(0 0 {ten} 0 {ten+tedge} {kz*iz})
xzd zref zref 0 0 sg13_hv_nmos w=40u l=1u ng=10 m=1
xzs zc zref 0 0 sg13_hv_nmos w=4u l=1u m=1
xzc zd zcas zc 0 sg13_hv_nmos w=8u l=0.5u m=1
vzcas zcas 0 1.8
vzi zi zd 0

* bias cell output, nmos mirror of 5 ua
ibref 0 bref dc {ibias} pwl(0 0 {ten} 0 {ten+tedge} {ibias})
xbd bref bref 0 0 sg13_hv_nmos w=4u l=2u m=1
xbo ib_zm bref 0 0 sg13_hv_nmos w=4u l=2u m=1

xdut vdd 0 en enb zi ib_zm s range rdy biltrac_zmirror

* buffer input gate and wire
cgate s 0 50f
cwire s 0 50f

.control
set num_threads=1

* accuracy at both ends of iz, enabled operating point
foreach case 100 2
  alterparam iz={$case}u
  alterparam kz=10
  reset
  option reltol=1e-6
  op
  let kz = 10*{$case}e-6/i(vzi)
  set kzv = "$&kz"
  alterparam kz=$kzv
  reset
  option reltol=1e-6
  op
  let izv = i(vzi)
  let irs = abs(@n.xdut.xrs.nr1[ibody])
  let err = 100*(v(s)/(izv*10k) - 1)
  let ratio = 100*(irs/izv - 1)
  let vz = v(zi)
  let izua = izv*1e6
  let idd = -i(vdd)*1e6
  echo "iz_ua_{$case}u = $&izua"
  echo "err_pct_{$case}u = $&err"
  echo "ratio_err_pct_{$case}u = $&ratio"
  echo "vzi_{$case}u = $&vz"
  echo "idd_on_ua_{$case}u = $&idd"
  destroy all
end

* wake-up at 2 ua with the trim of the last case, idle figures just before enable
alterparam iz=2u
alterparam kz=$kzv
reset
option reltol=1e-4
save v(s) v(zi) i(vdd)
tran 0.5n 3u 0 2n
meas tran idd_off avg i(vdd) from=0.3u to=0.5u
meas tran vzi_off find v(zi) at=0.5u
meas tran sfin avg v(s) from=2.9u to=3u
let band = abs(v(s) - sfin) - 0.01*sfin
meas tran tlast when band=0 fall=last
let idd_off_ua = -idd_off*1e6
let t_settle_us_2u = (tlast - 0.5u - 1n)*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "vzi_off = $&vzi_off"
echo "t_settle_us_2u = $&t_settle_us_2u"
.endc
.end
