Biltrac transfer, OUT against IX x the range's nominal resistance
.include cells.inc
.param vdd=3.3 vy=1.4
.param range=0
* the first range spans 2 to 100 uA into 10 kOhm, the low range (range=1) 0.4 to 20 uA into 50 kOhm
.param ifull={range > 0.5 ? 20e-6 : 100e-6} rnominal={range > 0.5 ? 50e3 : 10e3}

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
* IX in steps of 2, 5, 10, 20, 50 and 100 % of full scale: the first held until 12 us after EN,
* each other for 6 us; OUT is read at the end of each step
iix 0 x pwl(0 {0.02*ifull} 14u {0.02*ifull} 14.01u {0.05*ifull} 20u {0.05*ifull} 20.01u {0.1*ifull}
+ 26u {0.1*ifull} 26.01u {0.2*ifull} 32u {0.2*ifull} 32.01u {0.5*ifull} 38u {0.5*ifull}
+ 38.01u {ifull} 44u {ifull})
* the nominal resistance and the reference current of linearity, read back for the measurement
vnominal nominal 0 {rnominal}
vreference reference 0 {0.5*ifull}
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
  meas tran out_2 find v(out) at=14u
  meas tran out_5 find v(out) at=20u
  meas tran out_10 find v(out) at=26u
  meas tran out_20 find v(out) at=32u
  meas tran out_50 find v(out) at=38u
  meas tran out_100 find v(out) at=44u
  let ifull = v(reference)[0] * 2
  let ix_2 = 0.02 * ifull
  let ix_5 = 0.05 * ifull
  let ix_10 = 0.1 * ifull
  let ix_20 = 0.2 * ifull
  let ix_50 = 0.5 * ifull
  echo "# ix out" > transfer.txt
  echo "$&ix_2 $&out_2" >> transfer.txt
  echo "$&ix_5 $&out_5" >> transfer.txt
  echo "$&ix_10 $&out_10" >> transfer.txt
  echo "$&ix_20 $&out_20" >> transfer.txt
  echo "$&ix_50 $&out_50" >> transfer.txt
  echo "$&ifull $&out_100" >> transfer.txt
  let resistance = v(nominal)[0]
  let reference = v(reference)[0]
  echo "$&resistance $&reference" > transfer_nominal.txt
end
.endc
.end
