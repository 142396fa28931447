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
T {MR is on while disabled, when M9 holds S at VSS,
and off in the low range once the range input
below has taken RANGE high.} 2040 -60 0 0 0.2 0.2 {}
T {range input} 3440 -180 0 0 0.35 0.35 {}
T {latch, open while RDY is low} 4780 -180 0 0 0.35 0.35 {}
T {weak pull-down, 2.7 uA
at most, none while
disabled} 3380 420 0 0 0.2 0.2 {}
T {sampling pull-down, only
while EN is high and RDY
low: takes an open pin
that floated high below
the falling threshold
before RDY rises} 3380 800 0 0 0.2 0.2 {}
T {long, 40 to 64 uA} 3560 600 0 0 0.2 0.2 {}
T {long, so that RANGE at
mid-supply adds 5.3 uA
at most, pull-down
included} 3880 -20 0 0 0.2 0.2 {}
T {short, switches only} 3880 100 0 0 0.2 0.2 {}
T {short, switches only} 3880 220 0 0 0.2 0.2 {}
T {long, as MT1} 3880 340 0 0 0.2 0.2 {}
T {no path from VDD
while disabled} 3880 460 0 0 0.2 0.2 {}
T {falling threshold,
0.34 VDD at tt} 4380 -20 0 0 0.2 0.2 {}
T {rising threshold,
0.54 VDD at tt} 4380 220 0 0 0.2 0.2 {}
T {st high, the first
range, while disabled} 4380 460 0 0 0.2 0.2 {}
T {RDY inverted; NMOS
2 um long, so that it
leaks little while
disabled} 4880 -20 0 0 0.2 0.2 {}
T {pass st while RDY
is low, minimum size} 4880 240 0 0 0.2 0.2 {}
T {latch; PMOS 2 um
long, leaks little
while disabled} 5280 -20 0 0 0.2 0.2 {}
T {close the latch from
RDY rising until EN
falls, minimum size} 5280 220 0 0 0.2 0.2 {}
T {latch; NMOS 2 um
long, leaks little
while disabled} 5680 -20 0 0 0.2 0.2 {}
T {MR's gate 10 to 17 ns
after EN; NMOS 2 um
long, leaks little
while disabled} 6080 -20 0 0 0.2 0.2 {}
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
N 2060 560 2580 560 {}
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
N 3820 30 3820 90 {}
N 3820 150 3820 210 {}
N 3820 270 3820 330 {}
N 3820 390 3820 450 {}
N 4820 30 4820 70 {}
N 5220 30 5220 70 {}
N 5620 30 5620 70 {}
N 6020 30 6020 70 {}
N 3520 650 3520 710 {}
C {iopin.sym} -200 -500 0 1 {name=p0 lab=VDD}
C {iopin.sym} -200 560 0 1 {name=p1 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=EN}
C {ipin.sym} -200 200 0 0 {name=p3 lab=ENB}
C {iopin.sym} -200 0 0 1 {name=p4 lab=ZI}
C {ipin.sym} -200 -150 0 0 {name=p5 lab=ib_zm}
C {opin.sym} 2700 0 0 0 {name=p6 lab=S}
C {ipin.sym} -200 440 0 0 {name=p7 lab=RANGE}
C {ipin.sym} -200 480 0 0 {name=p8 lab=RDY}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 360 0 0 {name=MPD l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 360 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3520 360 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 330 0 1 {name=l32 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 3520 390 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 620 0 0 {name=MPB1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 620 0 0 {name=l106 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 3520 620 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 590 0 1 {name=l108 sig_type=std_logic lab=RANGE}
C {lab_wire.sym} 3520 680 1 0 {name=l109 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 740 0 0 {name=MPB2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 740 0 0 {name=l110 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3520 740 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 770 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 0 0 0 {name=MT1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 0 0 0 {name=l34 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 3820 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -30 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3820 60 1 0 {name=l37 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 120 0 0 {name=MT2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 120 0 0 {name=l38 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 3820 120 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3820 180 1 0 {name=l40 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 240 0 0 {name=MT4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 240 0 0 {name=l41 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 3820 240 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3820 300 1 0 {name=l43 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 360 0 0 {name=MT5 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 360 0 0 {name=l44 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 3820 360 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3820 420 1 0 {name=l46 sig_type=std_logic lab=tf}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 480 0 0 {name=MTE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 480 0 0 {name=l47 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3820 480 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 510 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 0 0 0 {name=MT3 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4280 0 0 0 {name=l50 sig_type=std_logic lab=st}
C {lab_pin.sym} 4320 0 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 -30 0 1 {name=l52 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4320 30 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 240 0 0 {name=MT6 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 240 0 0 {name=l54 sig_type=std_logic lab=st}
C {lab_pin.sym} 4320 240 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 210 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 270 0 1 {name=l57 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 480 0 0 {name=MTP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4280 480 0 0 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4320 480 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 450 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 510 0 1 {name=l61 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 0 0 0 {name=MLI1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l62 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 4820 0 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -30 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 4820 50 1 0 {name=l65 sig_type=std_logic lab=rdyb}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 100 0 0 {name=MLI2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 100 0 0 {name=l66 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 4820 100 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 130 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 300 0 0 {name=MLN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 300 0 0 {name=l69 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 4820 300 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 270 0 1 {name=l71 sig_type=std_logic lab=st}
C {lab_pin.sym} 4820 330 0 1 {name=l72 sig_type=std_logic lab=lt}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 420 0 0 {name=MLP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 420 0 0 {name=l73 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 4820 420 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 390 0 1 {name=l75 sig_type=std_logic lab=st}
C {lab_pin.sym} 4820 450 0 1 {name=l76 sig_type=std_logic lab=lt}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 0 0 0 {name=MLP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5180 0 0 0 {name=l77 sig_type=std_logic lab=lt}
C {lab_pin.sym} 5220 0 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5220 -30 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 5220 50 1 0 {name=l80 sig_type=std_logic lab=lq}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 100 0 0 {name=MLN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5180 100 0 0 {name=l81 sig_type=std_logic lab=lt}
C {lab_pin.sym} 5220 100 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 130 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 300 0 0 {name=MLN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5180 300 0 0 {name=l84 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 5220 300 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 270 0 1 {name=l86 sig_type=std_logic lab=lf}
C {lab_pin.sym} 5220 330 0 1 {name=l87 sig_type=std_logic lab=lt}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 420 0 0 {name=MLP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5180 420 0 0 {name=l88 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 5220 420 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5220 390 0 1 {name=l90 sig_type=std_logic lab=lf}
C {lab_pin.sym} 5220 450 0 1 {name=l91 sig_type=std_logic lab=lt}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 0 0 0 {name=MLP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 0 0 0 {name=l92 sig_type=std_logic lab=lq}
C {lab_pin.sym} 5620 0 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5620 -30 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 5620 50 1 0 {name=l95 sig_type=std_logic lab=lf}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 100 0 0 {name=MLN3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 100 0 0 {name=l96 sig_type=std_logic lab=lq}
C {lab_pin.sym} 5620 100 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 130 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 0 0 0 {name=MRP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 0 0 0 {name=l99 sig_type=std_logic lab=lq}
C {lab_pin.sym} 6020 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6020 -30 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 6020 50 1 0 {name=l102 sig_type=std_logic lab=rg}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 100 0 0 {name=MRN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 100 0 0 {name=l103 sig_type=std_logic lab=lq}
C {lab_pin.sym} 6020 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 130 0 1 {name=l105 sig_type=std_logic lab=VSS}
