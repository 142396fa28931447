Biltrac model block run: Z mirror, IZ step into S
.include ../cells.inc
.param vdd=3.3 ix=20e-6 range=0

vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 200n 0 202n {vdd})
ren en0 en 1k
cen en 0 1p
xinv vdd 0 en enb inverter_bench

* the reference's copy, up by 0.4 us
ibz ib_zm 0 pwl(0 0 200n 0 400n 5u)
* the conveyor's Z copy, drawn from ZI at 1 us
iz zi 0 pwl(0 0 1u 0 1.002u {ix})
vrange range0 0 {range*vdd}
rrange range0 range 1k
* RDY as the reference gives it, 0.3 us after EN
vrdy rdy0 0 pwl(0 0 500n 0 502n {vdd})
rrdy rdy0 rdy 1k
xzm vdd 0 en enb zi ib_zm s range rdy biltrac_zmirror
* buffer input pair and wiring at S
cs s 0 100f

.subckt inverter_bench vdd vss a y
xmp y a vdd vdd sg13_hv_pmos w=8u l=0.4u
xmn y a vss vss sg13_hv_nmos w=4u l=0.45u
.ends

.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
tran 0.5n 3u 0 1n
let t_end = time[length(time) - 1]
if t_end < 2.999u
  echo "the transient stopped short of 3e-6 s, at $&t_end s"
else
  wrdata zmirror.txt v(s)
end
.endc
.end
