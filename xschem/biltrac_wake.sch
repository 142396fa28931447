v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wake-up aids of the conveyor, joined to its core at A1, B, C and X; idle once released} -100 -200 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 100 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 140 0 0 {name=p4 lab=ENB}
C {ipin.sym} -400 180 0 0 {name=p5 lab=RDY}
C {ipin.sym} -400 220 0 0 {name=p6 lab=Y}
C {ipin.sym} -400 260 0 0 {name=p7 lab=XS}
C {ipin.sym} -400 300 0 0 {name=p8 lab=nb}
C {ipin.sym} -400 340 0 0 {name=p9 lab=vnc}
C {ipin.sym} -400 380 0 0 {name=p10 lab=vpc}
C {ipin.sym} -400 420 0 0 {name=p11 lab=ib_tail}
C {ipin.sym} -400 460 0 0 {name=p12 lab=ib_out}
C {iopin.sym} 5900 40 0 0 {name=p13 lab=X}
C {iopin.sym} 5900 100 0 0 {name=p14 lab=b}
C {iopin.sym} 5900 1080 0 0 {name=p15 lab=a1}
C {iopin.sym} 5900 1200 0 0 {name=p16 lab=c}

T {release after RDY and its own tail current} -100 -120 0 0 0.3 0.3 {}
N -100 0 2700 0 {lab=VDD}
N -100 440 4520 440 {lab=VSS}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 440 0 0 {name=l2 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} -80 360 0 0 {name=MCR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 360 0 0 {name=l3 sig_type=std_logic lab=ENB}
N -60 330 -60 130 {lab=cr}
N -60 130 200 130 {lab=cr}
N 200 130 300 130 {lab=cr}
C {lab_wire.sym} 200 130 0 0 {name=l4 sig_type=std_logic lab=cr}
N -60 390 -60 440 {lab=VSS}
N -60 360 -50 360 {lab=VSS}
N -50 360 -50 390 {lab=VSS}
N -50 390 -60 390 {lab=VSS}
T {cr starts from VSS, as after
a long power-down} 20 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 280 60 0 0 {name=MTR l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 60 0 0 {name=l5 sig_type=std_logic lab=ib_tail}
N 300 30 300 0 {lab=VDD}
N 300 60 310 60 {lab=VDD}
N 310 60 310 30 {lab=VDD}
N 310 30 300 30 {lab=VDD}
N 300 90 300 130 {lab=cr}
N 300 130 300 170 {lab=cr}
T {2 uA, a fifth of M10} 380 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 280 200 0 0 {name=MPR l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 200 0 0 {name=l6 sig_type=std_logic lab=Y}
N 300 200 310 200 {lab=cr}
N 310 200 310 170 {lab=cr}
N 310 170 300 170 {lab=cr}
N 300 230 300 280 {lab=dr}
N 300 280 300 330 {lab=dr}
T {a fifth of the M1 and M2 gate
area, so cr rises like the
pair's tail} 380 170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 280 360 0 0 {name=MTK l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 360 0 0 {name=l7 sig_type=std_logic lab=nb}
N 300 390 300 440 {lab=VSS}
N 300 360 310 360 {lab=VSS}
N 310 360 310 390 {lab=VSS}
N 310 390 300 390 {lab=VSS}
T {about 0.8 uA, dr rises once
MPR conducts} 380 340 0 0 0.2 0.2 {}

N 300 280 500 280 {lab=dr}
N 500 280 700 280 {lab=dr}
N 700 280 980 280 {lab=dr}
C {lab_wire.sym} 500 280 0 0 {name=l8 sig_type=std_logic lab=dr}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 360 0 0 {name=MCD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 360 0 0 {name=l9 sig_type=std_logic lab=ENB}
N 700 330 700 280 {lab=dr}
N 700 390 700 440 {lab=VSS}
N 700 360 710 360 {lab=VSS}
N 710 360 710 390 {lab=VSS}
N 710 390 700 390 {lab=VSS}
T {dr low while disabled} 780 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 50 0 0 {name=MRP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 20 1020 0 {lab=VDD}
N 1020 50 1030 50 {lab=VDD}
N 1030 50 1030 20 {lab=VDD}
N 1030 20 1020 20 {lab=VDD}
N 1020 80 1020 120 {lab=rdn}
N 1020 120 1020 150 {lab=rdn}
T {RDY inverter} 1100 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 180 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 180 1090 180 {lab=VSS}
C {lab_pin.sym} 1090 180 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 1020 210 1020 230 {lab=rt}
N 1020 230 1020 250 {lab=rt}
C {lab_pin.sym} 1020 230 0 0 {name=l11 sig_type=std_logic lab=rt}
T {RDY inverter,
fall starved} 1160 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 280 0 0 {name=MRT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 280 1090 280 {lab=VSS}
C {lab_pin.sym} 1090 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 1020 310 1020 330 {lab=rk}
N 1020 330 1020 350 {lab=rk}
C {lab_pin.sym} 1020 330 0 0 {name=l13 sig_type=std_logic lab=rk}
T {and held until the tail
replica conducts} 1160 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 380 0 0 {name=MRK l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 380 0 0 {name=l14 sig_type=std_logic lab=vnc}
N 1020 410 1020 440 {lab=VSS}
N 1020 380 1030 380 {lab=VSS}
N 1030 380 1030 410 {lab=VSS}
N 1030 410 1020 410 {lab=VSS}
T {5 uA from the tail bias,
half of MB5} 1100 360 0 0 0.2 0.2 {}

N 980 50 940 50 {lab=RDY}
N 940 50 940 120 {lab=RDY}
N 940 120 940 180 {lab=RDY}
N 940 180 980 180 {lab=RDY}
N 940 120 900 120 {lab=RDY}
C {lab_pin.sym} 900 120 0 0 {name=l15 sig_type=std_logic lab=RDY}

N 1020 120 1200 120 {lab=rdn}
N 1200 120 1340 120 {lab=rdn}
N 1340 120 1540 120 {lab=rdn}
C {lab_wire.sym} 1200 120 0 0 {name=l16 sig_type=std_logic lab=rdn}
C {sg13g2_pr/cap_cmim.sym} 1340 300 0 0 {name=CRD w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
N 1340 120 1340 270 {lab=rdn}
N 1340 330 1340 440 {lab=VSS}
T {0.15 pF, about 0.05 us at 5 uA} 1360 350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 50 0 0 {name=MDP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 20 1620 0 {lab=VDD}
N 1620 50 1630 50 {lab=VDD}
N 1630 50 1630 20 {lab=VDD}
N 1630 20 1620 20 {lab=VDD}
N 1620 80 1620 120 {lab=rdyd}
N 1620 120 1620 160 {lab=rdyd}
T {delayed RDY} 1700 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 190 0 0 {name=MDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 220 1620 440 {lab=VSS}
N 1620 190 1630 190 {lab=VSS}
N 1630 190 1630 220 {lab=VSS}
N 1630 220 1620 220 {lab=VSS}
T {delayed RDY} 1700 170 0 0 0.2 0.2 {}
N 1580 50 1540 50 {lab=rdn}
N 1540 50 1540 120 {lab=rdn}
N 1540 120 1540 190 {lab=rdn}
N 1540 190 1580 190 {lab=rdn}

N 1620 120 1800 120 {lab=rdyd}
N 1800 120 1900 120 {lab=rdyd}
C {lab_wire.sym} 1800 120 0 0 {name=l17 sig_type=std_logic lab=rdyd}

C {sg13g2_pr/sg13_hv_pmos.sym} 1960 50 0 0 {name=MEP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1980 20 1980 0 {lab=VDD}
N 1980 50 1990 50 {lab=VDD}
N 1990 50 1990 20 {lab=VDD}
N 1990 20 1980 20 {lab=VDD}
N 1980 80 1980 120 {lab=rdyb}
N 1980 120 1980 160 {lab=rdyb}
T {delayed RDY, inverted} 2060 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 190 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1980 220 1980 440 {lab=VSS}
N 1980 190 1990 190 {lab=VSS}
N 1990 190 1990 220 {lab=VSS}
N 1990 220 1980 220 {lab=VSS}
T {delayed RDY, inverted} 2060 170 0 0 0.2 0.2 {}
N 1940 50 1900 50 {lab=rdyd}
N 1900 50 1900 120 {lab=rdyd}
N 1900 120 1900 190 {lab=rdyd}
N 1900 190 1940 190 {lab=rdyd}
N 1980 120 2040 120 {lab=rdyb}
C {lab_pin.sym} 2040 120 0 1 {name=l18 sig_type=std_logic lab=rdyb}

C {sg13g2_pr/sg13_hv_pmos.sym} 2300 60 0 0 {name=MYU l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 60 0 0 {name=l19 sig_type=std_logic lab=rdyb}
N 2320 30 2320 0 {lab=VDD}
N 2320 60 2330 60 {lab=VDD}
N 2330 60 2330 30 {lab=VDD}
N 2330 30 2320 30 {lab=VDD}
N 2320 90 2320 150 {lab=ys}
N 2320 150 2320 210 {lab=ys}
T {clamp and replica hard off
after release} 2400 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2300 240 0 0 {name=MYN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 240 0 0 {name=l20 sig_type=std_logic lab=ENB}
N 2320 240 2390 240 {lab=VSS}
C {lab_pin.sym} 2390 240 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 2320 270 2320 300 {lab=Y}
C {lab_pin.sym} 2320 300 0 0 {name=l22 sig_type=std_logic lab=Y}
T {ys to Y while disabled, so
X rests a VSG above Y} 2440 220 0 0 0.2 0.2 {}

N 2320 150 2480 150 {lab=ys}
N 2480 150 2700 150 {lab=ys}
N 2700 150 3020 150 {lab=ys}
C {lab_wire.sym} 2480 150 0 0 {name=l23 sig_type=std_logic lab=ys}

C {sg13g2_pr/sg13_hv_nmos.sym} 2680 60 0 0 {name=MYF l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 60 0 0 {name=l24 sig_type=std_logic lab=Y}
N 2700 60 2770 60 {lab=VSS}
C {lab_pin.sym} 2770 60 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 2700 30 2700 0 {lab=VDD}
N 2700 90 2700 150 {lab=ys}
N 2700 150 2700 210 {lab=ys}
T {follower, Y less a VGS} 2840 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2680 240 0 0 {name=MYK l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 240 0 0 {name=l26 sig_type=std_logic lab=nb}
N 2700 240 2770 240 {lab=VSS}
C {lab_pin.sym} 2770 240 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 2700 270 2700 300 {lab=ysk}
N 2700 300 2700 330 {lab=ysk}
C {lab_pin.sym} 2700 300 0 0 {name=l28 sig_type=std_logic lab=ysk}
T {5 uA for the follower} 2840 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2680 360 0 0 {name=MYS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 360 0 0 {name=l29 sig_type=std_logic lab=rdyb}
N 2700 390 2700 440 {lab=VSS}
N 2700 360 2710 360 {lab=VSS}
N 2710 360 2710 390 {lab=VSS}
N 2710 390 2700 390 {lab=VSS}
T {follower on until release} 2800 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3040 150 0 0 {name=MXP l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3060 150 3070 150 {lab=X}
N 3070 150 3070 120 {lab=X}
N 3070 120 3060 120 {lab=X}
N 3060 120 3060 80 {lab=X}
C {lab_pin.sym} 3060 80 0 1 {name=l30 sig_type=std_logic lab=X}
N 3060 180 3060 260 {lab=xc}
N 3060 260 3060 330 {lab=xc}
C {lab_pin.sym} 3060 260 0 0 {name=l31 sig_type=std_logic lab=xc}
T {x clamp, X near Y until
release} 3140 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3040 360 0 0 {name=MXS l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 360 0 0 {name=l32 sig_type=std_logic lab=rdyb}
N 3060 390 3060 440 {lab=VSS}
N 3060 360 3070 360 {lab=VSS}
N 3070 360 3070 390 {lab=VSS}
N 3070 390 3060 390 {lab=VSS}
T {x clamp switch} 3140 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3400 240 0 0 {name=MSA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 240 0 0 {name=l33 sig_type=std_logic lab=rdyb}
N 3420 240 3490 240 {lab=VSS}
C {lab_pin.sym} 3490 240 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 3420 210 3420 180 {lab=a1}
C {lab_pin.sym} 3420 180 0 1 {name=l35 sig_type=std_logic lab=a1}
N 3420 270 3420 300 {lab=nb}
C {lab_pin.sym} 3420 300 0 1 {name=l36 sig_type=std_logic lab=nb}
T {A1 held at nb, its own
level, until release} 3560 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3700 170 0 0 {name=MSBN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 170 0 0 {name=l37 sig_type=std_logic lab=rdyb}
N 3720 170 3790 170 {lab=VSS}
C {lab_pin.sym} 3790 170 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {B held at the replica
until release} 3860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 170 2 1 {name=MSBP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 170 0 0 {name=l39 sig_type=std_logic lab=rdyd}
N 4100 170 4110 170 {lab=bq}
N 4110 170 4110 200 {lab=bq}
N 4110 200 4100 200 {lab=bq}
T {bulk at source, passes 0.2
to 2.5 V} 4180 150 0 0 0.2 0.2 {}
N 3720 140 3720 120 {lab=b}
N 3720 120 3900 120 {lab=b}
N 3900 120 4100 120 {lab=b}
N 4100 120 4100 140 {lab=b}
N 3720 200 3720 220 {lab=bq}
N 3720 220 3900 220 {lab=bq}
N 3900 220 4100 220 {lab=bq}
N 4100 220 4100 200 {lab=bq}

C {sg13g2_pr/sg13_hv_nmos.sym} 3700 330 0 0 {name=MSEN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 330 0 0 {name=l40 sig_type=std_logic lab=EN}
N 3720 330 3790 330 {lab=VSS}
C {lab_pin.sym} 3790 330 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {open while disabled} 3860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 330 2 1 {name=MSEP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 330 0 0 {name=l42 sig_type=std_logic lab=ENB}
N 4100 330 4110 330 {lab=br}
N 4110 330 4110 360 {lab=br}
N 4110 360 4100 360 {lab=br}
T {open while disabled} 4180 310 0 0 0.2 0.2 {}
N 3720 300 3720 280 {lab=bq}
N 3720 280 3900 280 {lab=bq}
N 3900 280 4100 280 {lab=bq}
N 4100 280 4100 300 {lab=bq}
N 3720 360 3720 380 {lab=br}
N 3720 380 3900 380 {lab=br}
N 3900 380 4100 380 {lab=br}
N 4100 380 4100 360 {lab=br}
N 3900 220 3900 250 {lab=bq}
N 3900 250 3900 280 {lab=bq}
C {lab_pin.sym} 3900 250 0 0 {name=l43 sig_type=std_logic lab=bq}
N 3900 380 3900 410 {lab=br}
C {lab_pin.sym} 3900 410 0 1 {name=l44 sig_type=std_logic lab=br}

N 3900 120 3900 100 {lab=b}
N 3900 100 4520 100 {lab=b}
N 4520 100 5900 100 {lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 240 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 240 0 0 {name=l45 sig_type=std_logic lab=ENB}
N 4520 210 4520 100 {lab=b}
N 4520 270 4520 440 {lab=VSS}
N 4520 240 4530 240 {lab=VSS}
N 4530 240 4530 270 {lab=VSS}
N 4530 270 4520 270 {lab=VSS}
T {B rests low, the replica
lifts it} 4600 220 0 0 0.2 0.2 {}

T {replica of the second stage for the start of B} -300 580 0 0 0.3 0.3 {}
N -300 700 5480 700 {lab=VDD}
N -300 1440 4210 1440 {lab=VSS}
C {lab_pin.sym} -300 700 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 1440 0 0 {name=l47 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 820 0 0 {name=MXPM l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 820 0 0 {name=l48 sig_type=std_logic lab=ys}
N 120 820 130 820 {lab=X}
N 130 820 130 790 {lab=X}
N 130 790 120 790 {lab=X}
N 120 790 120 760 {lab=X}
C {lab_pin.sym} 120 760 0 1 {name=l49 sig_type=std_logic lab=X}
N 120 850 120 950 {lab=xq}
N 120 950 120 1040 {lab=xq}
N 120 1040 120 1070 {lab=xq}
C {lab_pin.sym} 120 950 0 0 {name=l50 sig_type=std_logic lab=xq}
T {half of MXP, so a third of
the clamp current IX + IB} 220 800 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 140 1100 0 1 {name=MXN l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 1130 120 1440 {lab=VSS}
N 120 1100 110 1100 {lab=VSS}
N 110 1100 110 1130 {lab=VSS}
N 110 1130 120 1130 {lab=VSS}
N 160 1100 200 1100 {lab=xq}
N 200 1100 440 1100 {lab=xq}
N 200 1100 200 1040 {lab=xq}
N 200 1040 120 1040 {lab=xq}
T {diode for the replica current} 20 1080 0 1 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 480 780 0 0 {name=RS6R w=2e-6 l=120e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 480 750 480 700 {lab=VDD}
N 480 810 480 830 {lab=s6r}
N 480 830 480 850 {lab=s6r}
C {lab_pin.sym} 480 830 0 0 {name=l51 sig_type=std_logic lab=s6r}
T {twice RS6, 15.6 kOhm} 660 750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 460 880 0 0 {name=M6R l=0.6u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 880 530 880 {lab=VDD}
C {lab_pin.sym} 530 880 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 440 880 420 880 {lab=br}
N 420 880 420 950 {lab=br}
N 420 950 480 950 {lab=br}
N 480 910 480 950 {lab=br}
N 480 950 480 1000 {lab=br}
N 480 1000 480 1070 {lab=br}
N 480 1000 560 1000 {lab=br}
C {lab_pin.sym} 560 1000 0 1 {name=l53 sig_type=std_logic lab=br}
T {half of M6, so at half its
current br sits at B} 600 860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 460 1100 0 0 {name=MXM l=1u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 1100 530 1100 {lab=VSS}
C {lab_pin.sym} 530 1100 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 480 1130 480 1160 {lab=xm}
N 480 1160 480 1200 {lab=xm}
C {lab_pin.sym} 480 1160 0 0 {name=l55 sig_type=std_logic lab=xm}
T {3/2 of MXN, so br sinks
(IX + IB)/2} 600 1080 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 460 1230 0 0 {name=MXR l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l56 sig_type=std_logic lab=rdyb}
N 480 1230 530 1230 {lab=VSS}
C {lab_pin.sym} 530 1230 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 480 1260 480 1290 {lab=xe}
N 480 1290 480 1330 {lab=xe}
C {lab_pin.sym} 480 1290 0 0 {name=l58 sig_type=std_logic lab=xe}
T {replica on until release} 600 1210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 460 1360 0 0 {name=MXE l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1360 0 0 {name=l59 sig_type=std_logic lab=EN}
N 480 1390 480 1440 {lab=VSS}
N 480 1360 490 1360 {lab=VSS}
N 490 1360 490 1390 {lab=VSS}
N 490 1390 480 1390 {lab=VSS}
T {replica off while disabled} 600 1340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 840 1360 0 0 {name=MSC l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1360 0 0 {name=l60 sig_type=std_logic lab=rdyb}
N 860 1330 860 1290 {lab=c}
C {lab_pin.sym} 860 1290 0 1 {name=l61 sig_type=std_logic lab=c}
N 860 1390 860 1440 {lab=VSS}
N 860 1360 870 1360 {lab=VSS}
N 870 1360 870 1390 {lab=VSS}
N 870 1390 860 1390 {lab=VSS}
T {M7 to M9 off until release,
takes I6} 940 1340 0 0 0.2 0.2 {}

T {slew booster, off within about 0.15 V of balance} 1500 580 0 0 0.3 0.3 {}
T {each pair senses only the side where X leaves it headroom at VY = 0.8 and 2.0 V} 1500 630 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 790 0 1 {name=MBP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 760 1580 700 {lab=VDD}
N 1580 790 1570 790 {lab=VDD}
N 1570 790 1570 760 {lab=VDD}
N 1570 760 1580 760 {lab=VDD}
N 1620 790 1660 790 {lab=pa}
N 1660 790 1780 790 {lab=pa}
N 1660 790 1660 850 {lab=pa}
N 1660 850 1580 850 {lab=pa}
N 1580 820 1580 850 {lab=pa}
N 1580 850 1580 1000 {lab=pa}
N 1580 1000 1580 1330 {lab=pa}
C {lab_pin.sym} 1580 1000 0 0 {name=l62 sig_type=std_logic lab=pa}
T {own diode for the tail, so no
shared bias carries its gate} 1480 770 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1360 0 0 {name=MBN l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1360 0 0 {name=l63 sig_type=std_logic lab=nb}
N 1580 1390 1580 1440 {lab=VSS}
N 1580 1360 1590 1360 {lab=VSS}
N 1590 1360 1590 1390 {lab=VSS}
N 1590 1390 1580 1390 {lab=VSS}
T {5 uA, copy of MB6} 1680 1340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 790 0 0 {name=MAT l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 760 1820 700 {lab=VDD}
N 1820 790 1830 790 {lab=VDD}
N 1830 790 1830 760 {lab=VDD}
N 1830 760 1820 760 {lab=VDD}
N 1820 820 1820 880 {lab=csa}
T {20 uA, 4 units of MBP at the
same l, tail and threshold
both follow nb} 1900 760 0 0 0.2 0.2 {}
N 1760 880 1820 880 {lab=csa}
N 1820 880 2240 880 {lab=csa}
N 2240 880 2700 880 {lab=csa}
N 1760 880 1760 910 {lab=csa}
N 2700 880 2700 910 {lab=csa}
C {lab_wire.sym} 2240 880 0 0 {name=l64 sig_type=std_logic lab=csa}

C {sg13g2_pr/rppd.sym} 1760 940 0 0 {name=RA1 w=2e-6 l=54e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 1760 970 1760 1000 {lab=sa1}
N 1760 1000 1760 1030 {lab=sa1}
C {lab_pin.sym} 1760 1000 0 0 {name=l65 sig_type=std_logic lab=sa1}
T {7 kOhm, sets the dead
zone} 1910 930 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1740 1060 0 0 {name=MA1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1060 0 0 {name=l66 sig_type=std_logic lab=Y}
N 1760 1060 1830 1060 {lab=csa}
C {lab_pin.sym} 1830 1060 0 1 {name=l67 sig_type=std_logic lab=csa}
N 1760 1090 1760 1440 {lab=VSS}
T {senses X below Y, where it
has room} 1880 1040 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2700 940 0 0 {name=RA2 w=2e-6 l=54e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 2700 970 2700 1000 {lab=sa2}
N 2700 1000 2700 1030 {lab=sa2}
C {lab_pin.sym} 2700 1000 0 0 {name=l68 sig_type=std_logic lab=sa2}
T {matched to RA1} 2850 930 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2720 1060 0 1 {name=MA2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1060 0 1 {name=l69 sig_type=std_logic lab=XS}
N 2700 1060 2630 1060 {lab=csa}
C {lab_pin.sym} 2630 1060 0 0 {name=l70 sig_type=std_logic lab=csa}
T {matched to MA1} 2790 1040 0 0 0.2 0.2 {}
N 2700 1090 2700 1200 {lab=na2}
N 2700 1200 2700 1330 {lab=na2}
N 2700 1200 2880 1200 {lab=na2}
N 2880 1200 3040 1200 {lab=na2}
N 3040 1200 3400 1200 {lab=na2}
C {lab_wire.sym} 2880 1200 0 0 {name=l71 sig_type=std_logic lab=na2}

C {sg13g2_pr/sg13_hv_nmos.sym} 2680 1360 0 0 {name=MT2 l=2u w=36u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1360 0 0 {name=l72 sig_type=std_logic lab=nb}
N 2700 1390 2700 1440 {lab=VSS}
N 2700 1360 2710 1360 {lab=VSS}
N 2710 1360 2710 1390 {lab=VSS}
N 2710 1390 2700 1390 {lab=VSS}
T {threshold, 15 uA of the 20} 2780 1340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3020 1360 0 0 {name=MGD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 1360 0 0 {name=l73 sig_type=std_logic lab=rdyb}
N 3040 1330 3040 1200 {lab=na2}
N 3040 1390 3040 1440 {lab=VSS}
N 3040 1360 3050 1360 {lab=VSS}
N 3050 1360 3050 1390 {lab=VSS}
N 3050 1390 3040 1390 {lab=VSS}
T {off until release} 3120 1340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3420 1360 0 1 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3400 1200 3400 1290 {lab=na2}
N 3400 1290 3400 1330 {lab=na2}
N 3400 1390 3400 1440 {lab=VSS}
N 3400 1360 3390 1360 {lab=VSS}
N 3390 1360 3390 1390 {lab=VSS}
N 3390 1390 3400 1390 {lab=VSS}
N 3440 1360 3480 1360 {lab=na2}
N 3480 1360 3580 1360 {lab=na2}
N 3480 1360 3480 1290 {lab=na2}
N 3480 1290 3400 1290 {lab=na2}
T {takes what MA2 passes
beyond the threshold} 3380 1230 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1360 0 0 {name=MO2 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3620 1330 3620 1280 {lab=a1}
C {lab_pin.sym} 3620 1280 0 1 {name=l74 sig_type=std_logic lab=a1}
N 3620 1390 3620 1440 {lab=VSS}
N 3620 1360 3630 1360 {lab=VSS}
N 3630 1360 3630 1390 {lab=VSS}
N 3630 1390 3620 1390 {lab=VSS}
T {3 times MD2, pulls A1 down
while X is below Y} 3700 1340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3980 1000 0 0 {name=MNA1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 1000 0 0 {name=l75 sig_type=std_logic lab=Y}
N 4000 970 4000 700 {lab=VDD}
N 4000 1000 4070 1000 {lab=VSS}
C {lab_pin.sym} 4070 1000 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 4000 1030 4000 1060 {lab=sn1}
N 4000 1060 4000 1100 {lab=sn1}
C {lab_pin.sym} 4000 1060 0 0 {name=l77 sig_type=std_logic lab=sn1}
T {senses X above Y, where it
has room} 4140 980 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 4000 1130 0 1 {name=RNA1 w=2e-6 l=54e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 4000 1160 4000 1240 {lab=csn}
N 4000 1240 4120 1240 {lab=csn}
N 4120 1240 4210 1240 {lab=csn}
N 4210 1240 4420 1240 {lab=csn}
N 4420 1240 4420 1160 {lab=csn}
C {lab_wire.sym} 4120 1240 0 0 {name=l78 sig_type=std_logic lab=csn}
T {7 kOhm, sets the dead
zone} 4050 1110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4440 1000 0 1 {name=MNA2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4460 1000 0 1 {name=l79 sig_type=std_logic lab=XS}
N 4420 1000 4350 1000 {lab=VSS}
C {lab_pin.sym} 4350 1000 0 0 {name=l80 sig_type=std_logic lab=VSS}
N 4420 1030 4420 1060 {lab=sn2}
N 4420 1060 4420 1100 {lab=sn2}
C {lab_pin.sym} 4420 1060 0 0 {name=l81 sig_type=std_logic lab=sn2}
T {matched to MNA1} 4520 980 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 4420 1130 0 0 {name=RNA2 w=2e-6 l=54e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
T {matched to RNA1} 4580 1110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4190 1360 0 0 {name=MNT l=2u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4170 1360 0 0 {name=l82 sig_type=std_logic lab=nb}
N 4210 1330 4210 1240 {lab=csn}
N 4210 1390 4210 1440 {lab=VSS}
N 4210 1360 4220 1360 {lab=VSS}
N 4220 1360 4220 1390 {lab=VSS}
N 4220 1390 4210 1390 {lab=VSS}
T {20 uA tail, 4 units of MB6} 4290 1340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4400 790 0 0 {name=MTU l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 790 0 0 {name=l83 sig_type=std_logic lab=ib_out}
N 4420 760 4420 700 {lab=VDD}
N 4420 790 4430 790 {lab=VDD}
N 4430 790 4430 760 {lab=VDD}
N 4430 760 4420 760 {lab=VDD}
N 4420 820 4420 880 {lab=nu}
N 4420 880 4420 970 {lab=nu}
T {threshold, 15 uA of the 20} 4520 770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4800 790 0 0 {name=MGU l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 790 0 0 {name=l84 sig_type=std_logic lab=rdyd}
N 4820 760 4820 700 {lab=VDD}
N 4820 790 4830 790 {lab=VDD}
N 4830 790 4830 760 {lab=VDD}
N 4830 760 4820 760 {lab=VDD}
N 4820 820 4820 880 {lab=nu}
T {off until release} 4920 770 0 0 0.2 0.2 {}

N 4420 880 4620 880 {lab=nu}
N 4620 880 4820 880 {lab=nu}
N 4820 880 5240 880 {lab=nu}
C {lab_wire.sym} 4620 880 0 0 {name=l85 sig_type=std_logic lab=nu}

C {sg13g2_pr/sg13_hv_pmos.sym} 5260 790 0 1 {name=MPU l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5240 760 5240 700 {lab=VDD}
N 5240 790 5230 790 {lab=VDD}
N 5230 790 5230 760 {lab=VDD}
N 5230 760 5240 760 {lab=VDD}
N 5240 820 5240 850 {lab=nu}
N 5240 850 5240 880 {lab=nu}
N 5280 790 5320 790 {lab=nu}
N 5320 790 5440 790 {lab=nu}
N 5320 790 5320 850 {lab=nu}
N 5320 850 5240 850 {lab=nu}
T {takes what MNA2 passes
beyond the threshold} 5220 900 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 5460 790 0 0 {name=MOU l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5480 760 5480 700 {lab=VDD}
N 5480 790 5490 790 {lab=VDD}
N 5490 790 5490 760 {lab=VDD}
N 5490 760 5480 760 {lab=VDD}
N 5480 820 5480 900 {lab=pu}
N 5480 900 5480 970 {lab=pu}
C {lab_pin.sym} 5480 900 0 0 {name=l86 sig_type=std_logic lab=pu}
T {3 times MPU, pushes A1 up
while X is above Y} 5580 770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 5460 1000 0 0 {name=MLU l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5440 1000 0 0 {name=l87 sig_type=std_logic lab=vpc}
N 5480 1000 5550 1000 {lab=VSS}
C {lab_pin.sym} 5550 1000 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 5480 1030 5480 1080 {lab=a1}
N 5480 1080 5900 1080 {lab=a1}
T {push stops a VGS below vpc} 5620 980 0 0 0.2 0.2 {}
