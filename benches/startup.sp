Biltrac reference start-up on a supply ramp, then on enable
.include cells.inc
.param vdd=3.3 vy=1.4 ix=100e-6 ramp_us=1
.param range=0
.param ramp={ramp_us*1u} toff={ramp+10u} ton={toff+10u} tend={ton+10u}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en0 0 pwl(0 0 {ramp} {vdd} {toff} {vdd} {toff+2n} 0 {ton} 0 {ton+2n} {vdd})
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

* the step is at most a 2000th of the ramp, but the bound goes no lower than 1 ns: with steps of
* up to 2 us on the 1 ms ramp, and up to 2 ns on the 1 us ramp, ngspice stopped ('timestep too
* small') where the ready latch and the release flip
.tran {ramp_us*2n} {tend} 0 {max(1n, ramp_us*0.5n)}
* the same flips need the default truncation tolerance (trtol=7): the other benches' trtol=20
* stopped on the 1 ms ramp; 1 fF at every node, since with 0.1 fF sf_cold_low stopped at 0.34 ms
* on the 1 ms ramp. 1 TOhm from every node to ground as in every bench, at most 3.6 pA a node, so
* that only the start-up injector starts the reference: the 100 MOhm once used here, 36 nA a
* node, seeds it, and with the injector dead brought RDY up 3.89 us after EN (review R27)
.option method=gear maxord=1 trtol=7 reltol=1e-4 rshunt=1e12 cshunt=1e-15
.save @n.xdut.xopen.xbias.xmo1.nsg13_hv_nmos[ids] v(en) v(vdd) v(x) v(out) v(xdut.xopen.rdy)
.control
set num_threads=1
run
let iref = @n.xdut.xopen.xbias.xmo1.nsg13_hv_nmos[ids]
wrdata startup.txt iref v(en) v(vdd) v(x) v(out) v(xdut.xopen.rdy)

let level = v(vdd)[length(v(vdd)) - 1]
* the static value of OUT is its value from power-up, just before EN first falls
let half = level / 2
meas tran t_fall when v(en)=$&half fall=1
let t_read = t_fall - 10n
meas tran out_static find v(out) at=$&t_read
echo "$&out_static" > static.txt
.endc
.end
