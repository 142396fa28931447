v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 150 0 0 {name=p3 lab=EN}
C {opin.sym} 3900 100 0 0 {name=p4 lab=ENB}
C {opin.sym} 3900 180 0 0 {name=p5 lab=ib_tail}
C {opin.sym} 3900 220 0 0 {name=p6 lab=ib_out}
C {opin.sym} 3900 260 0 0 {name=p7 lab=ib_zm}
C {opin.sym} 3900 300 0 0 {name=p8 lab=ib_buf}
C {opin.sym} 3900 1060 0 0 {name=p9 lab=RDY}

N -100 0 2120 0 {lab=VDD}
N -100 560 3520 560 {lab=VSS}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 560 0 0 {name=l2 sig_type=std_logic lab=VSS}

T {enable} -100 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MI5 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 50 20 0 {lab=VDD}
N 20 80 30 80 {lab=VDD}
N 30 80 30 50 {lab=VDD}
N 30 50 20 50 {lab=VDD}
N 20 110 20 150 {lab=ENB}
N 20 150 20 190 {lab=ENB}
T {drives 100 fF in a few ns} 120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MI6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 250 20 560 {lab=VSS}
N 20 220 30 220 {lab=VSS}
N 30 220 30 250 {lab=VSS}
N 30 250 20 250 {lab=VSS}
T {drives 100 fF in a few ns} 120 200 0 0 0.2 0.2 {}
N -200 150 -60 150 {lab=EN}
N -20 80 -60 80 {lab=EN}
N -60 80 -60 150 {lab=EN}
N -60 150 -60 220 {lab=EN}
N -60 220 -20 220 {lab=EN}
N 20 150 100 150 {lab=ENB}
C {lab_pin.sym} 100 150 0 1 {name=l3 sig_type=std_logic lab=ENB}

T {start-up} 460 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 80 0 0 {name=MS1 l=16u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 80 0 0 {name=l4 sig_type=std_logic lab=ENB}
N 800 50 800 0 {lab=VDD}
N 800 80 810 80 {lab=VDD}
N 810 80 810 50 {lab=VDD}
N 810 50 800 50 {lab=VDD}
N 800 110 800 180 {lab=su}
N 800 180 800 240 {lab=su}
N 800 240 800 370 {lab=su}
C {lab_pin.sym} 800 180 0 0 {name=l5 sig_type=std_logic lab=su}
T {about 2 uA pull-up, small
gate charge} 900 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=ME3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 400 0 0 {name=l6 sig_type=std_logic lab=ENB}
N 500 370 500 240 {lab=su}
N 500 240 800 240 {lab=su}
N 500 430 500 560 {lab=VSS}
N 500 400 510 400 {lab=VSS}
N 510 400 510 430 {lab=VSS}
N 510 430 500 430 {lab=VSS}
T {keeps the
injector off} 600 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 820 400 0 1 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 430 800 560 {lab=VSS}
N 800 400 790 400 {lab=VSS}
N 790 400 790 430 {lab=VSS}
N 790 430 800 430 {lab=VSS}
N 840 400 1060 400 {lab=n1}
T {sense, many times MS1 once
n1 is up} 860 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1040 460 0 0 {name=ME2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 460 0 0 {name=l7 sig_type=std_logic lab=ENB}
N 1060 430 1060 400 {lab=n1}
N 1060 400 1060 200 {lab=n1}
N 1060 200 1200 200 {lab=n1}
N 1200 200 1380 200 {lab=n1}
C {lab_wire.sym} 1200 200 0 0 {name=l8 sig_type=std_logic lab=n1}
N 1060 490 1060 560 {lab=VSS}
N 1060 460 1070 460 {lab=VSS}
N 1070 460 1070 490 {lab=VSS}
N 1070 490 1060 490 {lab=VSS}
T {n1 to VSS when off} 1160 440 0 0 0.2 0.2 {}

T {beta multiplier} 1300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 80 0 1 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1380 50 1380 0 {lab=VDD}
N 1380 80 1370 80 {lab=VDD}
N 1370 80 1370 50 {lab=VDD}
N 1370 50 1380 50 {lab=VDD}
N 1380 110 1380 200 {lab=n1}
N 1380 200 1380 260 {lab=n1}
N 1380 260 1380 310 {lab=n1}
T {mirror, 64 um2 pair
for matching} 1480 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1700 80 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1720 50 1720 0 {lab=VDD}
N 1720 80 1730 80 {lab=VDD}
N 1730 80 1730 50 {lab=VDD}
N 1730 50 1720 50 {lab=VDD}
N 1420 80 1640 80 {lab=pg}
N 1640 80 1680 80 {lab=pg}
N 1640 80 1640 150 {lab=pg}
N 1640 150 1720 150 {lab=pg}
N 1720 110 1720 150 {lab=pg}
N 1720 150 1720 200 {lab=pg}
N 1720 200 1720 310 {lab=pg}
T {mirror diode, matches MP1} 1820 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 340 0 1 {name=M1 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 370 1380 560 {lab=VSS}
N 1380 340 1370 340 {lab=VSS}
N 1370 340 1370 370 {lab=VSS}
N 1370 370 1380 370 {lab=VSS}
N 1420 340 1460 340 {lab=n1}
N 1460 340 1680 340 {lab=n1}
N 1460 340 1460 260 {lab=n1}
N 1460 260 1380 260 {lab=n1}
T {unit diode, long for
output resistance} 1480 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1700 340 0 0 {name=M2 l=6u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 340 1790 340 {lab=VSS}
C {lab_pin.sym} 1790 340 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 1720 370 1720 390 {lab=nr}
N 1720 390 1720 410 {lab=nr}
C {lab_pin.sym} 1720 390 0 0 {name=l10 sig_type=std_logic lab=nr}
T {K = 4, four unit fingers} 1860 320 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1720 440 0 0 {name=R1 w=2e-6 l=350e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 1720 470 1720 560 {lab=VSS}
T {about 45 kOhm, 5 uA at tt} 1880 430 0 0 0.2 0.2 {}

N 1720 200 1860 200 {lab=pg}
N 1860 200 2120 200 {lab=pg}
C {lab_wire.sym} 1860 200 0 0 {name=l11 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 80 0 0 {name=ME1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 80 0 0 {name=l12 sig_type=std_logic lab=EN}
N 2120 50 2120 0 {lab=VDD}
N 2120 80 2130 80 {lab=VDD}
N 2130 80 2130 50 {lab=VDD}
N 2130 50 2120 50 {lab=VDD}
N 2120 110 2120 200 {lab=pg}
T {pg to VDD when off} 2200 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MS3 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l13 sig_type=std_logic lab=su}
N 2120 270 2120 200 {lab=pg}
N 2120 300 2130 300 {lab=VSS}
N 2130 300 2130 330 {lab=VSS}
N 2130 330 2120 330 {lab=VSS}
N 2120 330 2120 360 {lab=VSS}
C {lab_pin.sym} 2120 360 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {injector, about 20 uA peak,
little overshoot} 2200 280 0 0 0.2 0.2 {}

T {outputs} 2700 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 1 {name=MO1 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2780 430 2780 560 {lab=VSS}
N 2780 400 2770 400 {lab=VSS}
N 2770 400 2770 430 {lab=VSS}
N 2770 430 2780 430 {lab=VSS}
N 2780 370 2780 180 {lab=ib_tail}
N 2780 180 3900 180 {lab=ib_tail}
T {unit, 5 uA} 2840 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 400 0 0 {name=MO2 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3020 430 3020 560 {lab=VSS}
N 3020 400 3030 400 {lab=VSS}
N 3030 400 3030 430 {lab=VSS}
N 3030 430 3020 430 {lab=VSS}
N 3020 370 3020 220 {lab=ib_out}
N 3020 220 3900 220 {lab=ib_out}
T {unit, 5 uA} 3120 380 0 0 0.2 0.2 {}
N 2820 400 2900 400 {lab=n1}
N 2900 400 2980 400 {lab=n1}
C {lab_wire.sym} 2900 400 0 0 {name=l15 sig_type=std_logic lab=n1}

C {sg13g2_pr/sg13_hv_nmos.sym} 3300 400 0 1 {name=MO3 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3280 430 3280 560 {lab=VSS}
N 3280 400 3270 400 {lab=VSS}
N 3270 400 3270 430 {lab=VSS}
N 3270 430 3280 430 {lab=VSS}
N 3280 370 3280 260 {lab=ib_zm}
N 3280 260 3900 260 {lab=ib_zm}
T {unit, 5 uA} 3340 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 400 0 0 {name=MO4 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3520 430 3520 560 {lab=VSS}
N 3520 400 3530 400 {lab=VSS}
N 3530 400 3530 430 {lab=VSS}
N 3530 430 3520 430 {lab=VSS}
N 3520 370 3520 300 {lab=ib_buf}
N 3520 300 3900 300 {lab=ib_buf}
T {unit, 5 uA} 3620 380 0 0 0.2 0.2 {}
N 3320 400 3400 400 {lab=n1}
N 3400 400 3480 400 {lab=n1}
C {lab_wire.sym} 3400 400 0 0 {name=l16 sig_type=std_logic lab=n1}

T {ready detector} -300 660 0 0 0.3 0.3 {}
N -300 800 2720 800 {lab=VDD}
N -300 1400 2720 1400 {lab=VSS}
C {lab_pin.sym} -300 800 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 1400 0 0 {name=l18 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 880 0 0 {name=ME4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 880 0 0 {name=l19 sig_type=std_logic lab=EN}
N -180 850 -180 800 {lab=VDD}
N -180 880 -170 880 {lab=VDD}
N -170 880 -170 850 {lab=VDD}
N -170 850 -180 850 {lab=VDD}
N -180 910 -180 1040 {lab=cm}
N -180 1040 280 1040 {lab=cm}
T {cm to VDD when off} -100 860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 880 0 1 {name=MC2 l=3u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 850 280 800 {lab=VDD}
N 280 880 270 880 {lab=VDD}
N 270 880 270 850 {lab=VDD}
N 270 850 280 850 {lab=VDD}
N 280 910 280 960 {lab=cm}
N 280 960 280 1040 {lab=cm}
N 280 1040 280 1120 {lab=cm}
N 280 1120 280 1250 {lab=cm}
C {lab_pin.sym} 280 1120 0 0 {name=l20 sig_type=std_logic lab=cm}
N 320 880 360 880 {lab=cm}
N 360 880 580 880 {lab=cm}
N 360 880 360 960 {lab=cm}
N 360 960 280 960 {lab=cm}
T {diode, small gate
for speed} 190 860 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 260 1280 0 0 {name=MC1 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1280 0 0 {name=l21 sig_type=std_logic lab=n1}
N 280 1310 280 1400 {lab=VSS}
N 280 1280 290 1280 {lab=VSS}
N 290 1280 290 1310 {lab=VSS}
N 290 1310 280 1310 {lab=VSS}
T {half unit, same l as M1} 380 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 880 0 0 {name=MC3 l=3u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 850 620 800 {lab=VDD}
N 620 880 630 880 {lab=VDD}
N 630 880 630 850 {lab=VDD}
N 630 850 620 850 {lab=VDD}
N 620 910 620 1060 {lab=cmp}
N 620 1060 620 1130 {lab=cmp}
T {pull-up, matches MC2} 700 860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 1160 0 0 {name=MC4 l=6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1160 0 0 {name=l22 sig_type=std_logic lab=n1}
N 620 1160 690 1160 {lab=VSS}
C {lab_pin.sym} 690 1160 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 620 1190 620 1210 {lab=nc}
N 620 1210 620 1230 {lab=nc}
C {lab_pin.sym} 620 1210 0 0 {name=l24 sig_type=std_logic lab=nc}
T {half of M2} 740 1140 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 620 1260 0 0 {name=RC w=2e-6 l=817e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 620 1290 620 1400 {lab=VSS}
T {sets the trip, about 0.8
of final} 780 1250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 880 0 0 {name=MC5 l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 880 0 0 {name=l25 sig_type=std_logic lab=cm}
N 920 850 920 800 {lab=VDD}
N 920 880 930 880 {lab=VDD}
N 930 880 930 850 {lab=VDD}
N 930 850 920 850 {lab=VDD}
N 920 910 920 940 {lab=hys}
N 920 940 920 970 {lab=hys}
C {lab_pin.sym} 920 940 0 0 {name=l26 sig_type=std_logic lab=hys}
T {hysteresis, quarter of MC3} 1020 860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MC6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l27 sig_type=std_logic lab=rdyb}
N 920 1000 990 1000 {lab=VDD}
C {lab_pin.sym} 990 1000 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 920 1030 920 1060 {lab=cmp}
T {hysteresis switch} 1040 980 0 0 0.2 0.2 {}

N 620 1060 920 1060 {lab=cmp}
N 920 1060 1200 1060 {lab=cmp}
N 1200 1060 1580 1060 {lab=cmp}
N 1580 1060 1880 1060 {lab=cmp}
N 1880 1060 2240 1060 {lab=cmp}
C {lab_wire.sym} 1200 1060 0 0 {name=l29 sig_type=std_logic lab=cmp}

C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1160 0 0 {name=ME5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1160 0 0 {name=l30 sig_type=std_logic lab=ENB}
N 1580 1130 1580 1060 {lab=cmp}
N 1580 1190 1580 1400 {lab=VSS}
N 1580 1160 1590 1160 {lab=VSS}
N 1590 1160 1590 1190 {lab=VSS}
N 1590 1190 1580 1190 {lab=VSS}
T {RDY low when off} 1680 1140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1860 1160 0 0 {name=MS4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1160 0 0 {name=l31 sig_type=std_logic lab=su}
N 1880 1130 1880 1060 {lab=cmp}
N 1880 1190 1880 1400 {lab=VSS}
N 1880 1160 1890 1160 {lab=VSS}
N 1890 1160 1890 1190 {lab=VSS}
N 1890 1190 1880 1190 {lab=VSS}
T {holds cmp low until the
loop runs} 1980 1140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2300 900 0 0 {name=MI1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 870 2320 800 {lab=VDD}
N 2320 900 2330 900 {lab=VDD}
N 2330 900 2330 870 {lab=VDD}
N 2330 870 2320 870 {lab=VDD}
N 2320 930 2320 1060 {lab=rdyb}
N 2320 1060 2320 1190 {lab=rdyb}
T {threshold above mid-supply} 2420 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1220 0 0 {name=MI2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 1250 2320 1400 {lab=VSS}
N 2320 1220 2330 1220 {lab=VSS}
N 2330 1220 2330 1250 {lab=VSS}
N 2330 1250 2320 1250 {lab=VSS}
T {weak, against supply
coupling on cmp} 2420 1200 0 0 0.2 0.2 {}
N 2280 900 2240 900 {lab=cmp}
N 2240 900 2240 1060 {lab=cmp}
N 2240 1060 2240 1220 {lab=cmp}
N 2240 1220 2280 1220 {lab=cmp}

N 2320 1060 2480 1060 {lab=rdyb}
N 2480 1060 2640 1060 {lab=rdyb}
C {lab_wire.sym} 2480 1060 0 0 {name=l32 sig_type=std_logic lab=rdyb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 900 0 0 {name=MI3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2720 870 2720 800 {lab=VDD}
N 2720 900 2730 900 {lab=VDD}
N 2730 900 2730 870 {lab=VDD}
N 2730 870 2720 870 {lab=VDD}
N 2720 930 2720 1060 {lab=RDY}
N 2720 1060 2720 1190 {lab=RDY}
T {drives 50 fF} 2820 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1220 0 0 {name=MI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2720 1250 2720 1400 {lab=VSS}
N 2720 1220 2730 1220 {lab=VSS}
N 2730 1220 2730 1250 {lab=VSS}
N 2730 1250 2720 1250 {lab=VSS}
T {drives 50 fF} 2820 1200 0 0 0.2 0.2 {}
N 2680 900 2640 900 {lab=rdyb}
N 2640 900 2640 1060 {lab=rdyb}
N 2640 1060 2640 1220 {lab=rdyb}
N 2640 1220 2680 1220 {lab=rdyb}
N 2720 1060 3900 1060 {lab=RDY}

T {RDY compares a PMOS copy of the MC1 current (unit type) with MC4 and RC,
a half-scale copy of M2 and R1 with RC about 2.3 R1. Both depend on n1 alone,
so the flag rises at one n1 level, about 0.8 of the final current,
whatever the supply or start-up is doing.} -300 1480 0 0 0.25 0.25 {}
