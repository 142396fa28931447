v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the complement of Fig. 2 of "New high accuracy CMOS current conveyors":
PMOS pair, NMOS mirror, device names kept} 2440 -200 0 0 0.25 0.25 {}
T {bias from the reference} 0 -80 0 0 0.35 0.35 {}
T {input pair and mirror} 2440 -80 0 0 0.35 0.35 {}
T {first gain stage and offset cancellation} 3620 -80 0 0 0.35 0.35 {}
T {second gain stage} 4760 -80 0 0 0.35 0.35 {}
T {x and z outputs} 5800 -80 0 0 0.35 0.35 {}
T {power-down (MP1 to MP3, MN1 to MN3)} -240 920 0 0 0.35 0.35 {}
C {iopin.sym} -240 0 0 1 {name=p0 lab=VDD}
C {iopin.sym} -240 880 0 1 {name=p1 lab=VSS}
C {ipin.sym} -240 240 0 0 {name=p2 lab=EN}
C {ipin.sym} -240 300 0 0 {name=p3 lab=ENB}
C {ipin.sym} -240 360 0 0 {name=p4 lab=Y}
C {iopin.sym} 7400 240 0 0 {name=p5 lab=X}
C {ipin.sym} -240 420 0 0 {name=p6 lab=XS}
C {iopin.sym} 7400 300 0 0 {name=p7 lab=ZO}
C {ipin.sym} -240 480 0 0 {name=p8 lab=ib_tail}
C {ipin.sym} -240 540 0 0 {name=p9 lab=ib_out}
C {iopin.sym} 7400 360 0 0 {name=p10 lab=a1}
C {iopin.sym} 7400 420 0 0 {name=p11 lab=b}
C {iopin.sym} 7400 480 0 0 {name=p12 lab=c}
C {opin.sym} 7400 540 0 0 {name=p13 lab=nb}
C {opin.sym} 7400 600 0 0 {name=p14 lab=vnc}
C {opin.sym} 7400 660 0 0 {name=p15 lab=vpc}
C {iopin.sym} 7400 720 0 0 {name=p16 lab=d4}
C {iopin.sym} 7400 780 0 0 {name=p17 lab=cz}
N -240 0 7000 0 {}
N -240 880 7000 880 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l1 sig_type=std_logic lab=ENB}
N 20 770 20 740 {}
N 20 740 320 740 {}
N 20 800 20 830 {}
N 20 830 20 880 {}
T {nmos bias off} 120 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 80 0 0 {name=MB4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 80 0 0 {name=l2 sig_type=std_logic lab=ib_out}
N 380 80 380 50 {}
N 380 50 380 0 {}
N 380 110 380 400 {}
N 380 400 380 740 {}
N 380 740 380 770 {}
C {lab_pin.sym} 380 400 0 1 {name=l3 sig_type=std_logic lab=nb}
T {5 uA into the nmos
bias diode} 480 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 800 0 0 {name=MB6 l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 740 320 740 {}
N 320 740 320 800 {}
N 320 800 340 800 {}
N 380 800 380 830 {}
N 380 830 380 880 {}
N 380 740 680 740 {}
T {5 uA diode, unit of MB7} 480 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 80 0 0 {name=MB8A l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 80 740 50 {}
N 740 50 740 0 {}
N 740 110 740 140 {}
N 740 140 740 170 {}
C {lab_pin.sym} 740 140 0 0 {name=l4 sig_type=std_logic lab=m8a}
T {triode, about 0.2 V, room
left to M11 to M13} 840 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MB8 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 200 750 200 {}
N 750 200 750 160 {}
C {lab_pin.sym} 750 160 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 740 230 740 260 {}
N 740 260 680 260 {}
N 680 260 680 200 {}
N 680 200 700 200 {}
N 680 200 680 80 {}
N 680 80 700 80 {}
N 740 260 740 500 {}
N 740 500 740 770 {}
C {lab_pin.sym} 740 500 0 1 {name=l6 sig_type=std_logic lab=vpc}
T {4 times the density of M12c,
leaves M12 and M13 0.1 to
0.17 V above saturation} 840 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MB7 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 740 680 800 {}
N 680 800 700 800 {}
N 740 800 740 830 {}
N 740 830 740 880 {}
T {10 uA, for a fast
wake-up of vpc} 840 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 80 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 80 0 0 {name=l7 sig_type=std_logic lab=EN}
N 1120 80 1120 50 {}
N 1120 50 1120 0 {}
N 1120 110 1120 260 {}
N 1120 260 740 260 {}
T {pmos cascodes off} 1220 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 80 0 0 {name=MB3 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 80 0 0 {name=l8 sig_type=std_logic lab=ib_tail}
N 1460 80 1460 50 {}
N 1460 50 1460 0 {}
N 1460 110 1460 500 {}
N 1460 500 1460 740 {}
N 1460 740 1460 770 {}
C {lab_pin.sym} 1460 500 0 1 {name=l9 sig_type=std_logic lab=vnc}
T {10 uA, charges 1.5 pF of
cascode gates at wake-up} 1560 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 800 0 0 {name=MB5 l=5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1460 740 1400 740 {}
N 1400 740 1400 800 {}
N 1400 800 1420 800 {}
N 1460 800 1460 830 {}
N 1460 830 1460 880 {}
N 1460 740 1820 740 {}
T {about 1.1 V, leaves M8
0.12 to 0.46 V} 1560 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 80 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 80 0 0 {name=l10 sig_type=std_logic lab=EN}
N 1820 80 1820 50 {}
N 1820 50 1820 0 {}
N 1820 110 1820 140 {}
N 1820 140 2260 140 {}
C {lab_pin.sym} 1820 140 0 0 {name=l11 sig_type=std_logic lab=ib_tail}
T {tail off} 1920 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l12 sig_type=std_logic lab=ENB}
N 1820 770 1820 740 {}
N 1820 800 1820 830 {}
N 1820 830 1820 880 {}
T {nmos cascodes off} 1920 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 80 0 1 {name=MB1 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2260 80 2260 50 {}
N 2260 50 2260 0 {}
N 2260 110 2260 140 {}
N 2260 140 2320 140 {}
N 2320 140 2320 80 {}
N 2300 80 2320 80 {}
N 2320 80 2790 80 {}
T {tail diode, 5 uA, moderate
inversion for headroom} 2160 55 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2810 80 0 0 {name=M10 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2830 80 2830 50 {}
N 2830 50 2830 0 {}
N 2830 110 2830 140 {}
N 2480 140 2830 140 {}
N 2830 140 3180 140 {}
C {lab_wire.sym} 2830 140 0 0 {name=l13 sig_type=std_logic lab=cs}
T {tail, 10 uA, near weak
inversion for VY = 2.0 V} 2930 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2480 200 0 1 {name=R2 w=2e-6 l=26e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 2480 140 2480 170 {}
N 2480 230 2480 260 {}
N 2480 260 2480 290 {}
C {lab_pin.sym} 2480 260 0 0 {name=l14 sig_type=std_logic lab=s2}
T {matched to R1} 2330 175 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 320 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 320 0 0 {name=l15 sig_type=std_logic lab=XS}
N 2480 320 2490 320 {}
N 2490 320 2490 280 {}
C {lab_pin.sym} 2490 280 0 1 {name=l16 sig_type=std_logic lab=cs}
N 2480 350 2480 560 {}
N 2480 560 2480 740 {}
N 2480 740 2480 770 {}
C {lab_pin.sym} 2480 560 0 0 {name=l17 sig_type=std_logic lab=d4}
T {pair, matched to M1} 2580 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 800 0 1 {name=M4 l=3u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2480 740 2540 740 {}
N 2540 740 2540 800 {}
N 2520 800 2540 800 {}
N 2540 800 3140 800 {}
N 2480 800 2480 830 {}
N 2480 830 2480 880 {}
T {mirror diode, unit u, 54 um2
at the density of MB6} 2380 775 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3180 200 0 1 {name=R1 w=2e-6 l=26e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 3180 140 3180 170 {}
N 3180 230 3180 260 {}
N 3180 260 3180 290 {}
C {lab_pin.sym} 3180 260 0 1 {name=l18 sig_type=std_logic lab=s1}
T {3.3 kOhm, gm1 R near 0.5,
more lifts the mirror offset} 3030 175 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 320 0 1 {name=M1 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 320 0 1 {name=l19 sig_type=std_logic lab=Y}
N 3180 320 3170 320 {}
N 3170 320 3170 280 {}
C {lab_pin.sym} 3170 280 0 0 {name=l20 sig_type=std_logic lab=cs}
N 3180 350 3180 410 {}
N 3180 410 3180 560 {}
N 3180 560 3180 740 {}
N 3180 740 3180 770 {}
C {lab_pin.sym} 3180 560 0 1 {name=l21 sig_type=std_logic lab=a1}
T {pair, near weak inversion,
160 um2 for offset} 3080 295 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 800 0 0 {name=M3 l=3u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3180 800 3180 830 {}
N 3180 830 3180 880 {}
T {mirror output, unit u} 3280 775 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3880 470 0 1 {name=RZ w=2e-6 l=260e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 3180 410 3880 410 {}
N 3880 410 3880 440 {}
N 3880 500 3880 530 {}
N 3880 530 3880 560 {}
C {lab_pin.sym} 3880 530 0 1 {name=l22 sig_type=std_logic lab=cz}
T {34 kOhm, zero well
below the crossover} 3720 445 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3880 590 0 0 {name=CC w=70e-6 l=70e-6 model=cap_cmim spiceprefix=X m=1}
N 3880 620 3880 680 {}
N 3880 680 4080 680 {}
T {miller capacitor,
about 7.4 pF} 3780 560 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 80 0 1 {name=M11 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4080 80 4080 50 {}
N 4080 50 4080 0 {}
N 4080 110 4080 140 {}
N 4080 140 4080 170 {}
C {lab_pin.sym} 4080 140 0 1 {name=l23 sig_type=std_logic lab=p11}
N 4120 80 4260 80 {}
N 4260 80 4400 80 {}
T {4 units of M15, so I11 = 4 I4} 3980 55 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 200 0 1 {name=M11c l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 200 0 1 {name=l24 sig_type=std_logic lab=vpc}
N 4080 200 4070 200 {}
N 4070 200 4070 160 {}
C {lab_pin.sym} 4070 160 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 4080 230 4080 560 {}
N 4080 560 4080 680 {}
N 4080 680 4080 770 {}
C {lab_pin.sym} 4080 560 0 1 {name=l26 sig_type=std_logic lab=b}
T {cascode, holds the drain
of M11 at that of M15} 3980 175 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 800 0 0 {name=M5 l=3u w=72u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3180 740 4020 740 {}
N 4020 740 4020 800 {}
N 4020 800 4040 800 {}
N 4080 800 4080 830 {}
N 4080 830 4080 880 {}
T {4 units u at 4 times
the current, VGS5 = VGS4} 4180 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 80 0 0 {name=M15 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4440 80 4440 50 {}
N 4440 50 4440 0 {}
N 4440 110 4440 140 {}
N 4440 140 4440 170 {}
C {lab_pin.sym} 4440 140 0 0 {name=l27 sig_type=std_logic lab=p15}
T {diode unit of the
cancellation mirror} 4540 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 200 0 0 {name=M15c l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4400 200 0 0 {name=l28 sig_type=std_logic lab=vpc}
N 4440 200 4450 200 {}
N 4450 200 4450 160 {}
C {lab_pin.sym} 4450 160 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 4440 230 4440 260 {}
N 4440 260 4260 260 {}
N 4260 260 4260 80 {}
N 4440 260 4440 560 {}
N 4440 560 4440 770 {}
C {lab_pin.sym} 4440 560 0 1 {name=l30 sig_type=std_logic lab=g15}
T {cascode of M15, gate
joined below it} 4540 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 800 0 0 {name=M14 l=3u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 800 0 0 {name=l31 sig_type=std_logic lab=d4}
N 4440 800 4440 830 {}
N 4440 830 4440 880 {}
T {unit u, copies the
current of M4} 4540 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4820 80 0 0 {name=MS6 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 80 0 0 {name=l32 sig_type=std_logic lab=ENB}
N 4840 80 4840 50 {}
N 4840 50 4840 0 {}
N 4840 110 4840 140 {}
N 4840 140 4840 170 {}
C {lab_pin.sym} 4840 140 0 0 {name=l33 sig_type=std_logic lab=s6t}
T {off while disabled,
when B rests low} 4940 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4840 200 0 0 {name=RS6 w=2e-6 l=60e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 4840 230 4840 260 {}
N 4840 260 4840 290 {}
C {lab_pin.sym} 4840 260 0 0 {name=l34 sig_type=std_logic lab=s6}
T {7.8 kOhm, leaves B room
at 120 uA, ss_cold} 4990 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4820 320 0 0 {name=M6 l=0.6u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 320 0 0 {name=l35 sig_type=std_logic lab=b}
N 4840 320 4850 320 {}
N 4850 320 4850 280 {}
C {lab_pin.sym} 4850 280 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 4840 350 4840 560 {}
N 4840 560 4840 740 {}
N 4840 740 4840 770 {}
C {lab_pin.sym} 4840 560 0 1 {name=l37 sig_type=std_logic lab=c}
T {short and wide for a
low VSG at 140 uA} 4940 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4820 800 0 0 {name=M7 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4840 740 4780 740 {}
N 4780 740 4780 800 {}
N 4780 800 4800 800 {}
N 4840 800 4840 830 {}
N 4840 830 4840 880 {}
N 4840 740 5220 740 {}
T {N = 1, small gate keeps
the pole at c high} 4940 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 800 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5180 800 0 0 {name=l38 sig_type=std_logic lab=ENB}
N 5220 770 5220 740 {}
N 5220 800 5220 830 {}
N 5220 830 5220 880 {}
T {M8 and M9 off} 5320 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 80 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5180 80 0 0 {name=l39 sig_type=std_logic lab=EN}
N 5220 80 5220 50 {}
N 5220 50 5220 0 {}
N 5220 110 5220 140 {}
N 5220 140 5660 140 {}
C {lab_pin.sym} 5220 140 0 0 {name=l40 sig_type=std_logic lab=ib_out}
T {ib sources off} 5320 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5680 80 0 1 {name=MB2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5660 80 5660 50 {}
N 5660 50 5660 0 {}
N 5660 110 5660 140 {}
N 5660 140 5720 140 {}
N 5720 140 5720 80 {}
N 5700 80 5720 80 {}
N 5720 80 5840 80 {}
T {ib diode, 5 uA,
unit of M12 and M13} 5560 55 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5860 80 0 0 {name=M12 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5880 80 5880 50 {}
N 5880 50 5880 0 {}
N 5880 110 5880 140 {}
N 5880 140 5880 170 {}
C {lab_pin.sym} 5880 140 0 0 {name=l41 sig_type=std_logic lab=p12}
T {IB = 20 uA into X, wide
for 0.2 V at ff_hot} 5980 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5860 200 0 0 {name=M12c l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5840 200 0 0 {name=l42 sig_type=std_logic lab=vpc}
N 5880 200 5890 200 {}
N 5890 200 5890 160 {}
C {lab_pin.sym} 5890 160 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 5880 230 5880 260 {}
N 5880 260 5880 290 {}
C {lab_pin.sym} 5880 260 0 0 {name=l44 sig_type=std_logic lab=n12}
T {cascode, saturates
in 0.18 V at 95 C} 5980 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5860 320 0 0 {name=M12cc l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5840 320 0 0 {name=l45 sig_type=std_logic lab=g12}
N 5880 320 5890 320 {}
N 5890 320 5890 280 {}
C {lab_pin.sym} 5890 280 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 5880 350 5880 440 {}
N 5880 440 5880 560 {}
N 5880 560 5880 650 {}
C {lab_pin.sym} 5880 440 0 0 {name=l47 sig_type=std_logic lab=X}
N 5880 560 6240 560 {}
T {holds M12c drain near V(ZO),
0.02 to 0.1 V above at tt} 5980 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5860 680 0 0 {name=M8c l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5840 680 0 0 {name=l48 sig_type=std_logic lab=vnc}
N 5880 680 5890 680 {}
N 5890 680 5890 640 {}
C {lab_pin.sym} 5890 640 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 5880 710 5880 740 {}
N 5880 740 5880 770 {}
C {lab_pin.sym} 5880 740 0 0 {name=l50 sig_type=std_logic lab=n8}
T {cascode, small gate so
vnc charges fast} 5980 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5860 800 0 0 {name=M8 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5840 800 0 0 {name=l51 sig_type=std_logic lab=c}
N 5880 800 5880 830 {}
N 5880 830 5880 880 {}
T {IB + IX from X, 0.2 V
at 120 uA, ss_cold} 5980 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6260 80 0 0 {name=MFB l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6240 80 0 0 {name=l52 sig_type=std_logic lab=ib_out}
N 6280 80 6280 50 {}
N 6280 50 6280 0 {}
N 6280 110 6280 300 {}
N 6280 300 6280 500 {}
N 6280 500 6280 530 {}
C {lab_pin.sym} 6280 300 0 1 {name=l53 sig_type=std_logic lab=fz}
N 6280 500 6580 500 {}
N 6580 500 6580 560 {}
N 6580 560 6600 560 {}
T {10 uA, drives the
gate of M9cc} 6380 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6260 560 0 0 {name=MF l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6280 560 6280 530 {}
N 6280 590 6280 880 {}
T {follower, X plus about
the VGS of M9cc} 6380 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6620 80 0 0 {name=M13 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6600 80 0 0 {name=l54 sig_type=std_logic lab=ib_out}
N 6640 80 6640 50 {}
N 6640 50 6640 0 {}
N 6640 110 6640 140 {}
N 6640 140 6640 170 {}
C {lab_pin.sym} 6640 140 0 0 {name=l55 sig_type=std_logic lab=p13}
T {matched to M12, IB into ZO} 6740 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6620 200 0 0 {name=M13c l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6600 200 0 0 {name=l56 sig_type=std_logic lab=vpc}
N 6640 200 6650 200 {}
N 6650 200 6650 160 {}
C {lab_pin.sym} 6650 160 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 6640 230 6640 400 {}
N 6640 400 6640 460 {}
N 6640 460 6640 530 {}
C {lab_pin.sym} 6640 460 0 0 {name=l58 sig_type=std_logic lab=ZO}
N 6640 400 6960 400 {}
T {matched to M12c} 6740 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6620 560 0 0 {name=M9cc l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6640 560 6650 560 {}
N 6650 560 6650 520 {}
C {lab_pin.sym} 6650 520 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 6640 590 6640 620 {}
N 6640 620 6640 650 {}
C {lab_pin.sym} 6640 620 0 0 {name=l60 sig_type=std_logic lab=n9b}
T {holds M9c drain near
V(X), 0.2 V below at tt} 6740 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6620 680 0 0 {name=M9c l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6600 680 0 0 {name=l61 sig_type=std_logic lab=vnc}
N 6640 680 6650 680 {}
N 6650 680 6650 640 {}
C {lab_pin.sym} 6650 640 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 6640 710 6640 740 {}
N 6640 740 6640 770 {}
C {lab_pin.sym} 6640 740 0 0 {name=l63 sig_type=std_logic lab=n9}
T {matched to M8c} 6740 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6620 800 0 0 {name=M9 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6600 800 0 0 {name=l64 sig_type=std_logic lab=c}
N 6640 800 6640 830 {}
N 6640 830 6640 880 {}
T {matched to M8, sinks
IB + IZ from ZO} 6740 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6980 400 0 0 {name=MZF l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7000 370 7000 0 {}
N 7000 400 7010 400 {}
N 7010 400 7010 360 {}
C {lab_pin.sym} 7010 360 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 7000 430 7000 600 {}
N 7000 600 7000 770 {}
C {lab_pin.sym} 7000 600 0 1 {name=l66 sig_type=std_logic lab=g12}
T {follower, ZO less about
the VSG of M12cc} 7100 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6980 800 0 0 {name=MZK l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6960 800 0 0 {name=l67 sig_type=std_logic lab=nb}
N 7000 800 7000 830 {}
N 7000 830 7000 880 {}
T {5 uA for the follower} 7100 775 0 0 0.2 0.2 {}
