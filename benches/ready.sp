Biltrac reference alone: enable to RDY
.include cells.inc
.param vdd=3.3

vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 200n 0 202n {vdd})
ren en0 en 1k
cen en 0 1p
xbias vdd 0 en enb rdy ib_tail ib_out ib_zm ib_buf biltrac_bias

* receiving diodes of the four copies
xmtail ib_tail ib_tail vdd vdd sg13_hv_pmos w=50u l=1u ng=5
xmout ib_out ib_out vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xmzm ib_zm ib_zm vdd vdd sg13_hv_pmos w=80u l=1u ng=8
xmbuf ib_buf ib_buf vdd vdd sg13_hv_pmos w=4u l=1u
* ENB fans out to every cell, RDY to the wake cell
cenb enb 0 100f
crdy rdy 0 50f

* 20 us, so that a reference that starts only on leakage (about 7 us at ss_cold) still gives a time
.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
tran 1n 20u 0 5n
let t_end = time[length(time) - 1]
if t_end < 19.999u
  echo "the transient stopped short of 20e-6 s, at $&t_end s"
else
  wrdata ready.txt v(en) v(rdy)
end
.endc
.end
