Biltrac model block run: output buffer, step at its input into 2 pF
.include ../cells.inc
.param vdd=3.3 ix=20e-6 range=0
.param rsense={range > 0.5 ? 50e3 : 10e3}

vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 200n 0 202n {vdd})
ren en0 en 1k
cen en 0 1p
xinv vdd 0 en enb inverter_bench

* the reference's copy, up by 0.4 us
ibb ib_buf 0 pwl(0 0 200n 0 400n 5u)
* S through the sense resistor, stepping to IX times it at 1 us
vs s0 0 pwl(0 0 1u 0 1.002u {ix*rsense})
rs s0 inp {rsense}
xbuf vdd 0 en enb inp out ib_buf out biltrac_buffer
cout out 0 2p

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
  wrdata buffer.txt v(inp) v(out)
end
.endc
.end
