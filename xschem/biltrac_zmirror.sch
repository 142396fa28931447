v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode bias} -20 -600 0 0 0.35 0.35 {}
T {standing current} 600 -600 0 0 0.35 0.35 {}
T {input side} 1080 -600 0 0 0.35 0.35 {}
T {output copy} 1660 -600 0 0 0.35 0.35 {}
T {cascodes off,
no path from VDD} 100 -280 0 0 0.2 0.2 {}
T {density of M1
at 5 uA} 410 -440 0 1 0.2 0.2 {}
T {own well,
VDD - 1.3 V at tt} 410 -280 0 1 0.2 0.2 {}
T {about half the
cascode gate swing} 280 -110 0 0 0.2 0.2 {}
T {ENB falling pulls the cascode gates most of the way
down at once, because 5 uA alone needs about 0.3 us
to slew them at ss_cold.} -180 20 0 0 0.2 0.2 {}
T {copy of M6} 800 -420 0 0 0.2 0.2 {}
T {copy of M7, 5 uA} 800 -260 0 0 0.2 0.2 {}
T {MS1 pulls a standing current through M1
beside IZ, which holds ZI at least 0.65 V
below VDD at small IZ when hot, the room
that M13 and M13c of the conveyor need.
MS2 takes it out before M4.} 750 -90 0 0 0.2 0.2 {}
T {standing current off} 460 250 0 1 0.2 0.2 {}
T {diode, unit of
MS1 and MS2} 640 250 0 1 0.2 0.2 {}
T {20 uA at tt, lowers ZI
only 0.02 V at 100 uA,
ss_cold} 1060 180 0 0 0.2 0.2 {}
T {keeps M1 a
diode on ZI} 1060 -200 0 1 0.2 0.2 {}
T {ZI stays above 1.9 V
at 100 uA, ss_cold} 1320 -440 0 1 0.2 0.2 {}
T {wide so VSG moves
little from 2 to 100 uA} 1320 -200 0 1 0.2 0.2 {}
T {matches M1} 1800 -420 0 0 0.2 0.2 {}
T {matches M3} 1800 -260 0 0 0.2 0.2 {}
T {matches MS1, long for
65 nA sigma at 20 uA} 1560 250 0 1 0.2 0.2 {}
T {10 kOhm at tt} 1760 105 0 0 0.2 0.2 {}
T {holds S at VSS} 1850 250 0 0 0.2 0.2 {}
T {range} 2040 -100 0 0 0.35 0.35 {}
T {unit of RS, so the
ratio holds to matching} 3100 140 0 0 0.2 0.2 {}
T {unit of RS} 3100 230 0 0 0.2 0.2 {}
T {unit of RS} 3100 320 0 0 0.2 0.2 {}
T {unit of RS} 3100 410 0 0 0.2 0.2 {}
T {8.7 Ohm at tt against
10 kOhm, 0.46 nA off
at ff_hot} 2040 300 0 1 0.2 0.2 {}
T {RANGE reaches MR only while EN is high, so MR is
on and RANGE may float while disabled, with no path
from VDD.} 2040 -60 0 0 0.2 0.2 {}
T {minimum size} 2380 500 0 0 0.2 0.2 {}
N -200 -500 20 -500 {}
N 20 -500 480 -500 {}
N 480 -500 720 -500 {}
N 720 -500 1400 -500 {}
N 1400 -500 1740 -500 {}
N -200 560 520 560 {}
N 520 560 720 560 {}
N 720 560 980 560 {}
N 980 560 1620 560 {}
N 1620 560 1840 560 {}
N 1840 560 2060 560 {}
N 2060 560 2340 560 {}
N 2340 560 2580 560 {}
N 20 -500 20 -270 {}
N 20 -270 20 -240 {}
N 480 -500 480 -430 {}
N 480 -430 480 -400 {}
N 720 -500 720 -430 {}
N 720 -430 720 -400 {}
N 1400 -500 1400 -430 {}
N 1400 -430 1400 -400 {}
N 1740 -500 1740 -430 {}
N 1740 -430 1740 -400 {}
N -200 -240 -20 -240 {}
N -200 -150 20 -150 {}
N 20 -210 20 -150 {}
N 20 -150 200 -150 {}
N 200 -150 480 -150 {}
N 480 -210 480 -150 {}
N 480 -150 540 -150 {}
N 540 -150 540 -240 {}
N 520 -240 540 -240 {}
N 540 -240 680 -240 {}
N 200 -150 200 -120 {}
N 200 -60 200 200 {}
N -200 200 200 200 {}
N 200 200 480 200 {}
N 480 -370 480 -310 {}
N 480 -310 480 -270 {}
N 480 -270 480 -240 {}
N 480 -310 540 -310 {}
N 540 -310 540 -400 {}
N 520 -400 540 -400 {}
N 540 -400 600 -400 {}
N 600 -400 680 -400 {}
N 720 -370 720 -320 {}
N 720 -320 720 -270 {}
N 720 -270 720 -240 {}
N 720 -210 720 0 {}
N 720 0 720 80 {}
N 720 80 720 120 {}
N 720 120 720 170 {}
N 520 170 520 80 {}
N 520 80 720 80 {}
N 720 120 780 120 {}
N 780 120 780 200 {}
N 760 200 780 200 {}
N 780 200 940 200 {}
N 520 200 520 230 {}
N 520 230 520 560 {}
N 720 200 720 230 {}
N 720 230 720 560 {}
N 980 200 980 230 {}
N 980 230 980 560 {}
N 1620 200 1620 230 {}
N 1620 230 1620 560 {}
N 1840 200 1840 230 {}
N 1840 230 1840 560 {}
N 980 170 980 -310 {}
N 980 -310 1120 -310 {}
N 1120 -270 1120 -310 {}
N 1120 -310 1260 -310 {}
N 1260 -310 1400 -310 {}
N 1400 -370 1400 -310 {}
N 1400 -310 1400 -270 {}
N 1400 -210 1400 -150 {}
N 1120 -210 1120 -150 {}
N 1120 -150 1400 -150 {}
N 1400 -150 1480 -150 {}
N 1480 -150 1480 -400 {}
N 1440 -400 1480 -400 {}
N 1480 -400 1700 -400 {}
N 1400 -150 1400 -100 {}
N 1440 -240 1580 -240 {}
N 1580 -240 1700 -240 {}
N 1740 -370 1740 -310 {}
N 1740 -310 1740 -270 {}
N 1620 170 1620 -310 {}
N 1620 -310 1680 -310 {}
N 1680 -310 1740 -310 {}
N 1740 -210 1740 0 {}
N 1740 0 1740 30 {}
N 1840 170 1840 0 {}
N 1740 0 1840 0 {}
N 1840 0 2700 0 {}
N 1740 90 1740 110 {}
N 1740 110 2060 110 {}
N 2060 110 2500 110 {}
N 2500 110 2580 110 {}
N 2580 110 2580 130 {}
N 2580 190 2580 200 {}
N 2580 200 2580 210 {}
N 2580 270 2580 280 {}
N 2580 280 2580 290 {}
N 2580 350 2580 360 {}
N 2580 360 2580 370 {}
N 2580 430 2580 560 {}
N 2060 110 2060 170 {}
N 2060 200 2060 230 {}
N 2060 230 2060 560 {}
N 2100 200 2140 200 {}
N 2140 200 2140 290 {}
N 2140 290 2200 290 {}
N 2200 290 2260 290 {}
N 2260 200 2260 230 {}
N 2420 200 2420 230 {}
N 2260 200 2260 170 {}
N 2420 200 2420 170 {}
N 2260 170 2340 170 {}
N 2340 170 2420 170 {}
N 2420 170 2460 170 {}
N 2260 260 2260 290 {}
N 2420 260 2420 290 {}
N 2260 290 2340 290 {}
N 2340 290 2420 290 {}
N 2340 290 2340 320 {}
N 2340 380 2340 400 {}
N 2340 400 2340 420 {}
N 2340 450 2340 480 {}
N 2340 480 2340 560 {}
C {iopin.sym} -200 -500 0 1 {name=p0 lab=VDD}
C {iopin.sym} -200 560 0 1 {name=p1 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=EN}
C {ipin.sym} -200 200 0 0 {name=p3 lab=ENB}
C {iopin.sym} -200 0 0 1 {name=p4 lab=ZI}
C {ipin.sym} -200 -150 0 0 {name=p5 lab=ib_zm}
C {opin.sym} 2700 0 0 0 {name=p6 lab=S}
C {ipin.sym} -200 440 0 0 {name=p7 lab=RANGE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -400 0 1 {name=M1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -240 0 1 {name=M3 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -240 1 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1260 -310 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1400 -100 0 1 {name=l3 sig_type=std_logic lab=ZI}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -400 0 0 {name=M2 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -240 0 0 {name=M4 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -240 3 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1580 -240 0 0 {name=l5 sig_type=std_logic lab=ib_zm}
C {lab_wire.sym} 1680 -310 0 0 {name=l6 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 1740 60 0 0 {name=RS w=2e-6 l=77.11e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 1 {name=M6 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -240 0 1 {name=M7 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 600 -400 0 0 {name=l7 sig_type=std_logic lab=mid}
C {sg13g2_pr/cap_cmim.sym} 200 -90 0 0 {name=CK w=16e-6 l=16e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MSA l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -240 0 0 {name=MSB l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 720 -320 1 0 {name=l8 sig_type=std_logic lab=sa}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 200 0 1 {name=MSD l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 720 0 1 0 {name=l9 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MS1 l=10u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MS2 l=10u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l10 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=M8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -240 0 0 {name=MH l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -240 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1120 -240 3 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 200 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MSX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2580 160 0 0 {name=RL1 w=2e-6 l=77.11e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 2580 240 0 0 {name=RL2 w=2e-6 l=77.11e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 2580 320 0 0 {name=RL3 w=2e-6 l=77.11e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 2580 400 0 0 {name=RL4 w=2e-6 l=77.11e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {lab_wire.sym} 2500 110 0 0 {name=l14 sig_type=std_logic lab=sl}
C {lab_wire.sym} 2580 200 1 0 {name=l15 sig_type=std_logic lab=sl1}
C {lab_wire.sym} 2580 280 1 0 {name=l16 sig_type=std_logic lab=sl2}
C {lab_wire.sym} 2580 360 1 0 {name=l17 sig_type=std_logic lab=sl3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 200 0 1 {name=MR l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 2200 290 0 0 {name=l18 sig_type=std_logic lab=rg}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 230 0 0 {name=MRP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 230 0 1 {name=MRP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 230 0 0 {name=l20 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2460 230 0 1 {name=l21 sig_type=std_logic lab=RANGE}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 350 0 0 {name=MRN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 350 0 0 {name=l22 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 2340 350 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2340 400 0 0 {name=l24 sig_type=std_logic lab=rn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 450 0 0 {name=MRN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 450 0 0 {name=l25 sig_type=std_logic lab=EN}
