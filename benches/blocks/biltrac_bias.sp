biltrac_bias block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.lib cornerHBT.lib hbt_typ
.include ../../build/spice/biltrac_bias.spice

.param vsupply=3.3
.temp 27
.option method=gear reltol=1e-4

* each copy of the cell has its own supply, so that supply current excludes the four outputs
* the consumer diodes hang on a separate source with the same waveform
.subckt loads vload ib_tail ib_out ib_zm ib_buf
vsense vload top dc 0
xtail ib_tail ib_tail top vload sg13_hv_pmos w=10u l=2u ng=1
xout ib_out ib_out vload vload sg13_hv_pmos w=10u l=2u ng=1
xzm ib_zm ib_zm vload vload sg13_hv_pmos w=10u l=2u ng=1
xbuf ib_buf ib_buf vload vload sg13_hv_pmos w=10u l=2u ng=1
.ends

* enable step at a steady supply
vdd1 vdd1 0 {vsupply}
vload1 vload1 0 {vsupply}
ven1 en1_src 0 pwl(0 0 5u 0 5.002u {vsupply})
ren1 en1_src en1 1k
x1 vdd1 0 en1 enb1 rdy1 tail1 out1 zm1 buf1 biltrac_bias
xl1 vload1 tail1 out1 zm1 buf1 loads
cenb1 enb1 0 100f
crdy1 rdy1 0 50f
vhalf half 0 {vsupply/2}

* 1 us supply ramp with enable high, then enable low and high again
vdd2 vdd2 0 pwl(0 0 1u {vsupply})
vload2 vload2 0 pwl(0 0 1u {vsupply})
ven2 en2_src 0 pwl(0 0 1u {vsupply} 6u {vsupply} 6.002u 0 11u 0 11.002u {vsupply})
ren2 en2_src en2 1k
x2 vdd2 0 en2 enb2 rdy2 tail2 out2 zm2 buf2 biltrac_bias
xl2 vload2 tail2 out2 zm2 buf2 loads
cenb2 enb2 0 100f
crdy2 rdy2 0 50f

* 1 ms supply ramp, same sequence after it
vdd3 vdd3 0 pwl(0 0 1m {vsupply})
vload3 vload3 0 pwl(0 0 1m {vsupply})
ven3 en3_src 0 pwl(0 0 1m {vsupply} 1.005m {vsupply} 1.005002m 0 1.01m 0 1.010002m {vsupply})
ren3 en3_src en3 1k
x3 vdd3 0 en3 enb3 rdy3 tail3 out3 zm3 buf3 biltrac_bias
xl3 vload3 tail3 out3 zm3 buf3 loads
cenb3 enb3 0 100f
crdy3 rdy3 0 50f

.control
set num_threads=1
save v(en1) v(rdy1) v(half) i(vdd1) i(v.xl1.vsense)
save v(vdd2) v(en2) v(rdy2) i(v.xl2.vsense)
save v(vdd3) v(en3) v(rdy3) i(v.xl3.vsense)

* enable step
tran 1n 10u
let iout = i(v.xl1.vsense)
let vs = 2*v(half)[0]
meas tran iref avg iout from=9u to=10u
meas tran idd_on avg i(vdd1) from=9u to=10u
meas tran idd_off avg i(vdd1) from=4u to=5u
let t_en = 0
let t_rdy = 0
meas tran t_en when v(en1)=v(half) rise=1
meas tran t_rdy when v(rdy1)=v(half) rise=1
let iref_ua = iref*1e6
let idd_on_ua = -idd_on*1e6
let idd_off_ua = -idd_off*1e6
let rdy_delay_us = (t_rdy - t_en)*1e6
meas tran i_at_rdy find iout at=t_rdy
let rdy_frac = i_at_rdy/iref
echo "iref_ua = $&iref_ua"
echo "rdy_delay_us = $&rdy_delay_us"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "rdy_frac = $&rdy_frac"

* 1 us ramp: up before enable falls, down while low, up again at the end
tran 1n 16u 0 2n
let iout = i(v.xl2.vsense)
let vs = 2*v(half)[0]
meas tran ifinal2 avg iout from=15u to=15.9u
meas tran iup2 find iout at=5.9u
meas tran ilow2 find iout at=10.9u
meas tran rdylow2 find v(rdy2) at=10.9u
let early = (v(rdy2) gt 0.5*v(vdd2)) * (v(en2) gt 0.5*v(vdd2)) * (v(vdd2) gt 0.8) * (iout lt 0.9*ifinal2)
meas tran early2 max early
let t_rdy2 = 0
meas tran t_rdy2 when v(rdy2)=v(half) rise=1
meas tran i_at_rdy2 find iout at=t_rdy2
let rdy_frac_1us = i_at_rdy2/ifinal2
echo "rdy_frac_1us = $&rdy_frac_1us"
let started_1us = (iup2 ge 0.9*ifinal2) * (ilow2 lt 0.1*ifinal2) * (rdylow2 lt 0.1*vs)
echo "started_1us = $&started_1us"
set started_1us = "$&started_1us"
set early_1us = "$&early2"

* 1 ms ramp, step scaled to it
tran 1u 1.015m 0 1u
let iout = i(v.xl3.vsense)
let vs = 2*v(half)[0]
meas tran ifinal3 avg iout from=1.012m to=1.015m
meas tran iup3 find iout at=1.0049m
meas tran ilow3 find iout at=1.0099m
meas tran rdylow3 find v(rdy3) at=1.0099m
let early = (v(rdy3) gt 0.5*v(vdd3)) * (v(en3) gt 0.5*v(vdd3)) * (v(vdd3) gt 0.8) * (iout lt 0.9*ifinal3)
meas tran early3 max early
let t_rdy3 = 0
meas tran t_rdy3 when v(rdy3)=v(half) rise=1
meas tran i_at_rdy3 find iout at=t_rdy3
let rdy_frac_1ms = i_at_rdy3/ifinal3
echo "rdy_frac_1ms = $&rdy_frac_1ms"
let started_1ms = (iup3 ge 0.9*ifinal3) * (ilow3 lt 0.1*ifinal3) * (rdylow3 lt 0.1*vs)
echo "started_1ms = $&started_1ms"

let started = $started_1us * started_1ms
let rdy_early = ($early_1us gt 0) + (early3 gt 0)
echo "started = $&started"
echo "rdy_early = $&rdy_early"
.endc
.end
