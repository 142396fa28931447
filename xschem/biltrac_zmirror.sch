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
T {MS1 pulls a standing current through M1 beside IZ,
which holds ZI at least 0.65 V below VDD at small IZ
when hot, the room that M13 and M13c of the conveyor
need. MS2 takes it out before M4.} 760 -80 0 0 0.2 0.2 {}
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
T {holds S at VSS} 1920 180 0 0 0.2 0.2 {}
N -200 -500 20 -500 {}
N 20 -500 480 -500 {}
N 480 -500 720 -500 {}
N 720 -500 1400 -500 {}
N 1400 -500 1740 -500 {}
N -200 320 520 320 {}
N 520 320 720 320 {}
N 720 320 980 320 {}
N 980 320 1620 320 {}
N 1620 320 1740 320 {}
N 1740 320 1840 320 {}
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
N 520 230 520 320 {}
N 720 200 720 230 {}
N 720 230 720 320 {}
N 980 200 980 230 {}
N 980 230 980 320 {}
N 1620 200 1620 230 {}
N 1620 230 1620 320 {}
N 1840 200 1840 230 {}
N 1840 230 1840 320 {}
N 1740 90 1740 320 {}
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
N 1840 0 2000 0 {}
C {iopin.sym} -200 -500 0 1 {name=p0 lab=VDD}
C {iopin.sym} -200 320 0 1 {name=p1 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=EN}
C {ipin.sym} -200 200 0 0 {name=p3 lab=ENB}
C {iopin.sym} -200 0 0 1 {name=p4 lab=ZI}
C {ipin.sym} -200 -150 0 0 {name=p5 lab=ib_zm}
C {opin.sym} 2000 0 0 0 {name=p6 lab=S}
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
