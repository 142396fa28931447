biltrac_buffer block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include ../../build/spice/biltrac_buffer.spice

.param vdd=3.3 ib=5u
.temp 27
* the powered-down copies leave nodes held only by leakage, which stops the operating point at -40 C
* without rshunt; 1e15 Ohm adds a few fA to the supply current
.option method=gear reltol=1e-4 itl1=1000 itl6=100 rshunt=1e15

vsup vdd 0 {vdd}

* bias cell stand-in, a 5 uA diode mirrored into every copy
iref vdd nref {ib}
xnref nref nref 0 0 sg13_hv_nmos w=2u l=4u
xnb20 ib20 nref 0 0 sg13_hv_nmos w=2u l=4u
xnb1v ib1v nref 0 0 sg13_hv_nmos w=2u l=4u
xnbv20 ibv20 nref 0 0 sg13_hv_nmos w=2u l=4u
xnbi20 ibi20 nref 0 0 sg13_hv_nmos w=2u l=4u
xnbv1v ibv1v nref 0 0 sg13_hv_nmos w=2u l=4u
xnbi1v ibi1v nref 0 0 sg13_hv_nmos w=2u l=4u
xnbt20 ibt20 nref 0 0 sg13_hv_nmos w=2u l=4u
xnbt1v ibt1v nref 0 0 sg13_hv_nmos w=2u l=4u
xnbs ibs nref 0 0 sg13_hv_nmos w=2u l=4u

* enables through 1 kOhm, held on or rising at 1 us
venon enon_s 0 {vdd}
renon enon_s enon 1k
venbon enbon_s 0 0
renbon enbon_s enbon 1k
ven en_s 0 pulse(0 {vdd} 1u 2n 2n 20u 40u)
ren en_s en 1k
venb enb_s 0 pulse({vdd} 0 1u 2n 2n 20u 40u)
renb enb_s enb 1k

* sense resistor inputs
vin20 in20_s 0 20m
vin1v in1v_s 0 1.0
vstep step_s 0 pulse(20m 1.0 4u 2n 2n 20u 40u)

* followers at 20 mV and 1 V
rin20 in20_s inp20 10k
x20 vdd 0 enon enbon inp20 out20 ib20 out20 biltrac_buffer
cl20 out20 0 2p
rin1v in1v_s inp1v 10k
x1v vdd 0 enon enbon inp1v out1v ib1v out1v biltrac_buffer
cl1v out1v 0 2p

* loop broken between OUT and FB, one copy for voltage and one for current injection
* (Middlebrook), combined as T = (Tv*Ti - 1)/(Tv + Ti + 2)
rinv20 in20_s inpv20 10k
xv20 vdd 0 enon enbon inpv20 fbv20 ibv20 outv20 biltrac_buffer
clv20 outv20 0 2p
vinjv20 fbv20 outv20 dc 0 ac 1
rini20 in20_s inpi20 10k
xi20 vdd 0 enon enbon inpi20 fbi20 ibi20 outi20 biltrac_buffer
cli20 outi20 0 2p
vouti20 outi20 ji20 0
vfbi20 ji20 fbi20 0
iinji20 0 ji20 dc 0 ac 1
rinv1v in1v_s inpv1v 10k
xv1v vdd 0 enon enbon inpv1v fbv1v ibv1v outv1v biltrac_buffer
clv1v outv1v 0 2p
vinjv1v fbv1v outv1v dc 0 ac 1
rini1v in1v_s inpi1v 10k
xi1v vdd 0 enon enbon inpi1v fbi1v ibi1v outi1v biltrac_buffer
cli1v outi1v 0 2p
vouti1v outi1v ji1v 0
vfbi1v ji1v fbi1v 0
iinji1v 0 ji1v dc 0 ac 1

* enable rising with the input already applied
rint20 in20_s inpt20 10k
xt20 vdd 0 en enb inpt20 outt20 ibt20 outt20 biltrac_buffer
clt20 outt20 0 2p
vmt1v vdd vddt1v 0
rint1v in1v_s inpt1v 10k
xt1v vddt1v 0 en enb inpt1v outt1v ibt1v outt1v biltrac_buffer
clt1v outt1v 0 2p

* input step from 20 mV to 1 V at 4 us
rins step_s inps 10k
xs vdd 0 enon enbon inps outs ibs outs biltrac_buffer
cls outs 0 2p

.control
set num_threads=1
set wr_singlescale

op
let err20 = 1e3*(v(out20) - v(inp20))
let err1v = 1e3*(v(out1v) - v(inp1v))
echo "err_mv_20m = $&err20"
echo "err_mv_1v = $&err1v"
let swing = 1e3*(v(x20.gate2) - v(x1v.gate2))
echo "gate_swing_mv = $&swing"

ac dec 40 1 1g
let tv20 = -v(outv20)/v(fbv20)
let ti20 = -i(vouti20)/i(vfbi20)
let tl20 = (tv20*ti20 - 1)/(tv20 + ti20 + 2)
let tv1v = -v(outv1v)/v(fbv1v)
let ti1v = -i(vouti1v)/i(vfbi1v)
let tl1v = (tv1v*ti1v - 1)/(tv1v + ti1v + 2)
let tdb20 = db(tl20)
let tdb1v = db(tl1v)
let tph20 = 180/pi*cph(tl20)
let tph1v = 180/pi*cph(tl1v)
meas ac ugf20 when tdb20=0 fall=1
meas ac ugf1v when tdb1v=0 fall=1
meas ac ph20 find tph20 at=ugf20
meas ac ph1v find tph1v at=ugf1v
meas ac a0db20 find tdb20 at=10
meas ac a0db1v find tdb1v at=10
let pm20 = 180 + ph20
let pm1v = 180 + ph1v
let ugfm20 = ugf20/1e6
let ugfm1v = ugf1v/1e6
echo "pm_deg_20m = $&pm20"
echo "pm_deg_1v = $&pm1v"
echo "ugf_mhz_20m = $&ugfm20"
echo "ugf_mhz_1v = $&ugfm1v"
echo "loop_gain_db_20m = $&a0db20"
echo "loop_gain_db_1v = $&a0db1v"

tran 0.5n 6u 0 1n
let ten = 1u + 1n
meas tran fin20 find v(outt20) at=3.9u
meas tran fin1v find v(outt1v) at=3.9u
meas tran fins find v(outs) at=5.9u
let bad20 = abs(v(outt20) - fin20) gt 0.01*fin20
let bad1v = abs(v(outt1v) - fin1v) gt 0.01*fin1v
let bads = (abs(v(outs) - fins) gt 0.01*fins) * (time lt 5.9u)
let ts20 = (vecmax(bad20*time) - ten)*1e6
let ts1v = (vecmax(bad1v*time) - ten)*1e6
let ts = (ts20 gt ts1v)*ts20 + (ts20 le ts1v)*ts1v
let tss = (vecmax(bads*time) - 4u - 1n)*1e6
meas tran ioff avg i(vmt1v) from=0.5u to=0.95u
meas tran ion avg i(vmt1v) from=3.5u to=3.9u
let idd_on = 1e6*ion
let idd_off = 1e6*ioff
echo "t_settle_us = $&ts"
echo "t_settle_us_20m = $&ts20"
echo "t_settle_us_1v = $&ts1v"
echo "t_step_us = $&tss"
echo "idd_on_ua = $&idd_on"
echo "idd_off_ua = $&idd_off"
.endc
.end
