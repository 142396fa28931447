Biltrac transfer, OUT against IX x 10 kOhm
.include cells.inc
.param vdd=3.3 vy=1.4
.param range=0

* power-up: the supply ramps over 1 us, then EN rises at 2 us with a 2 ns edge
vdd vdd 0 pwl(0 0 1u {vdd})
ven en0 0 pwl(0 0 2u 0 2.002u {vdd})
ren en0 en 1k
* pin and wire capacitance at EN
cen en 0 1p
* range select, a static pin
vrange range0 0 {range*vdd}
rrange range0 range 1k
vyy yy 0 {vy}
ry yy y 10k
* IX in steps of 2, 5, 10, 20, 50 and 100 uA: the first held until 12 us after EN, each other
* for 6 us; OUT is read at the end of each step
iix 0 x pwl(0 2u 14u 2u 14.01u 5u 20u 5u 20.01u 10u 26u 10u 26.01u 20u 32u 20u
+ 32.01u 50u 38u 50u 38.01u 100u 44u 100u)
cpd x 0 5p
cout out 0 2p
xdut vdd 0 en y x out range biltrac


* static states from a transient, not from operating points: the ready latch and the start-up
* circuit leave Newton's method other states to find, and ngspice's transient operating point
* (optran) stopped with 'timestep too small' at some points with the extracted core
* trtol=20, three times the default, about halves the time of the first order (design notes)
.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
tran 5n 44u 0 20n uic
let t_end = time[length(time) - 1]
if t_end < 43.999u
  echo "the transient stopped short of 44e-6 s, at $&t_end s"
else
  meas tran out_2u find v(out) at=14u
  meas tran out_5u find v(out) at=20u
  meas tran out_10u find v(out) at=26u
  meas tran out_20u find v(out) at=32u
  meas tran out_50u find v(out) at=38u
  meas tran out_100u find v(out) at=44u
  echo "# ix out" > transfer.txt
  echo "2e-6 $&out_2u" >> transfer.txt
  echo "5e-6 $&out_5u" >> transfer.txt
  echo "10e-6 $&out_10u" >> transfer.txt
  echo "20e-6 $&out_20u" >> transfer.txt
  echo "50e-6 $&out_50u" >> transfer.txt
  echo "100e-6 $&out_100u" >> transfer.txt
end
.endc
.end
