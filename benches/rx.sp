Biltrac small-signal resistance at X
.include cells.inc
.param vdd=3.3 vy=1.4 ix=20e-6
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
iix 0 x dc {ix} ac 1
cpd x 0 5p
cout out 0 2p
xdut vdd 0 en y x out range biltrac


* The state is first reached by a transient from power-up, read 12 us after EN rises. The
* small-signal run needs an operating point, which Newton's method, gmin and source stepping do
* not find here, so ngspice's transient operating point (optran) finds it with supply and enable
* held at their levels. The ac run keeps it (keepopinfo, plot op1), and the figure is written
* only when it is the state from power-up (X within 0.1 mV, OUT within 1 mV, RDY within 10 mV).
* Every deck runs gear at first order (maxord=1): at the second order ngspice stopped on some
* power-ups ('timestep too small').
* trtol=20, three times the default, about halves the time of the first order (design notes)
.option method=gear maxord=1 trtol=20 reltol=1e-4 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1
tran 5n 14u 0 20n uic
let t_end = time[length(time) - 1]
if t_end < 13.999u
  echo "the transient stopped short of 14e-6 s, at $&t_end s"
else
  let k = length(time) - 1
  let x_end = v(x)[k]
  let out_end = v(out)[k]
  let rdy_end = v(xdut.xopen.rdy)[k]
  set x_up = "$&x_end"
  set out_up = "$&out_end"
  set rdy_up = "$&rdy_end"
  let level = v(vdd)[k]
  alter @vdd[pwl] = [ 0 $&level 1 $&level ]
  alter @ven[pwl] = [ 0 $&level 1 $&level ]
  * the transient operating point steps at the default truncation tolerance, where it ran at
  * every point; at trtol=20 it stopped at some
  option trtol=7
  optran 0 0 0 5n 5u 0
  option keepopinfo
  ac lin 1 1 1
  strcmp done $curplot ac1
  if $done <> 0
    echo "the ac run found no operating point"
  else
    setplot op1
    if abs(v(x) - $x_up) < 1e-4 & abs(v(out) - $out_up) < 1e-3 & abs(v(xdut.xopen.rdy) - $rdy_up) < 1e-2
      setplot ac1
      let rx_ohm = mag(v(x))
      print rx_ohm
    else
      echo "the operating point is not the state from power-up:"
      echo "X $&v(x) against $x_up, OUT $&v(out) against $out_up"
    end
  end
end
.endc
.end
