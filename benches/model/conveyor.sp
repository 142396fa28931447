Biltrac model block run: conveyor with its wake cell, biased by the reference, into the Z mirror
.include ../cells.inc
.param vdd=3.3 vy=1.4 ix=20e-6 range=0

vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 200n 0 202n {vdd})
ren en0 en 1k
cen en 0 1p

* Y steps 10 mV at 3.5 us for the loop
vyy yy 0 pwl(0 {vy} 3.5u {vy} 3.502u {vy+0.01})
ry yy y 10k
iix 0 x {ix}
cpd x 0 5p

xbias vdd 0 en enb rdy ib_tail ib_out ib_zm ib_buf biltrac_bias
xccii vdd 0 en enb y x x zo ib_tail ib_out a1 b c nb vnc vpc d4 cz biltrac_ccii
xwake vdd 0 en enb rdy y x x zo a1 b c d4 cz nb vnc vpc ib_tail ib_out biltrac_wake
vz zi zo 0
vrange range0 0 {range*vdd}
rrange range0 range 1k
xzm vdd 0 en enb zi ib_zm s range rdy biltrac_zmirror
* the buffer's own bias diode on ib_buf
xmbuf ib_buf ib_buf vdd vdd sg13_hv_pmos w=4u l=1u

.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.save v(en) v(x) v(y) v(c) v(rdy) i(vz)
.control
set num_threads=1
tran 1n 4.5u 0 4n
let t_end = time[length(time) - 1]
if t_end < 4.499u
  echo "the transient stopped short of 4.5e-6 s, at $&t_end s"
else
  wrdata conveyor.txt v(en) v(x) v(y) v(c) v(rdy) i(vz)
end
.endc
.end
