v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wake-up aids of the conveyor, joined to its core at A1, B, C, D4, Cc's plate, X and ZO; idle after the handover} -1600 -300 0 0 0.35 0.35 {}
C {iopin.sym} -2100 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2100 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2100 100 0 0 {name=p3 lab=EN}
C {ipin.sym} -2100 140 0 0 {name=p4 lab=ENB}
C {ipin.sym} -2100 180 0 0 {name=p5 lab=RDY}
C {ipin.sym} -2100 220 0 0 {name=p6 lab=Y}
C {iopin.sym} -2100 260 0 0 {name=p7 lab=X}
C {ipin.sym} -2100 300 0 0 {name=p8 lab=XS}
C {iopin.sym} -2100 340 0 0 {name=p9 lab=ZO}
C {iopin.sym} -2100 380 0 0 {name=p10 lab=a1}
C {iopin.sym} -2100 420 0 0 {name=p11 lab=b}
C {iopin.sym} -2100 460 0 0 {name=p12 lab=c}
C {iopin.sym} -2100 500 0 0 {name=p13 lab=d4}
C {iopin.sym} -2100 540 0 0 {name=p14 lab=cz}
C {ipin.sym} -2100 600 0 0 {name=p15 lab=nb}
C {ipin.sym} -2100 640 0 0 {name=p16 lab=vnc}
C {ipin.sym} -2100 680 0 0 {name=p17 lab=vpc}
C {ipin.sym} -2100 720 0 0 {name=p18 lab=ib_tail}
C {ipin.sym} -2100 760 0 0 {name=p19 lab=ib_out}

T {release} -1600 -200 0 0 0.3 0.3 {}
N -1600 0 7200 0 {lab=VDD}
N -1600 760 7600 760 {lab=VSS}
C {lab_pin.sym} -1600 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1600 760 0 0 {name=l2 sig_type=std_logic lab=VSS}

T {cascode bias up: a copy of M11c
passes 0.74 uA against 0.37 uA} -1500 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 60 0 0 {name=MVS l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 60 0 0 {name=l3 sig_type=std_logic lab=ib_out}
N -1480 30 -1480 0 {lab=VDD}
N -1480 60 -1470 60 {lab=VDD}
N -1470 60 -1470 30 {lab=VDD}
N -1470 30 -1480 30 {lab=VDD}
N -1480 90 -1480 115 {lab=vs}
N -1480 115 -1480 140 {lab=vs}
C {lab_pin.sym} -1480 115 0 0 {name=l4 sig_type=std_logic lab=vs}
T {0.74 uA, a fifth of MB2} -1420 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -1500 170 0 0 {name=MVC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 170 0 0 {name=l5 sig_type=std_logic lab=vpc}
N -1480 170 -1410 170 {lab=VDD}
C {lab_pin.sym} -1410 170 0 1 {name=l6 sig_type=std_logic lab=VDD}
N -1480 200 -1480 400 {lab=vd}
N -1480 400 -1480 670 {lab=vd}
T {a tenth of M11c, cut
while vpc is high} -1340 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -1500 700 0 0 {name=MVK l=2u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1520 700 0 0 {name=l7 sig_type=std_logic lab=nb}
N -1480 730 -1480 760 {lab=VSS}
N -1480 700 -1470 700 {lab=VSS}
N -1470 700 -1470 730 {lab=VSS}
N -1470 730 -1480 730 {lab=VSS}
T {0.37 uA, a tenth
of MB6} -1420 660 0 0 0.2 0.2 {}

N -1480 400 -1180 400 {lab=vd}
N -1180 400 -1030 400 {lab=vd}
N -1030 400 -1030 670 {lab=vd}
N -1030 400 -930 400 {lab=vd}
C {lab_wire.sym} -1180 400 0 0 {name=l8 sig_type=std_logic lab=vd}
C {lab_pin.sym} -930 400 0 1 {name=l9 sig_type=std_logic lab=vd}
C {sg13g2_pr/sg13_hv_nmos.sym} -1050 700 0 0 {name=MVR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1070 700 0 0 {name=l10 sig_type=std_logic lab=ENB}
N -1030 730 -1030 760 {lab=VSS}
N -1030 700 -1020 700 {lab=VSS}
N -1020 700 -1020 730 {lab=VSS}
N -1020 730 -1030 730 {lab=VSS}
T {vd low while
disabled} -970 660 0 0 0.2 0.2 {}

T {guard level up: a half copy
of MGC beats 0.37 uA} -700 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 300 0 0 {name=MGD2 l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -720 300 0 0 {name=l11 sig_type=std_logic lab=ys}
N -680 270 -680 230 {lab=yb}
C {lab_pin.sym} -680 230 0 0 {name=l12 sig_type=std_logic lab=yb}
N -680 300 -670 300 {lab=yb}
N -670 300 -670 270 {lab=yb}
N -670 270 -680 270 {lab=yb}
N -680 330 -680 400 {lab=gd}
N -680 400 -680 670 {lab=gd}
T {half of MGC, on the
same gate and source} -620 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -700 700 0 0 {name=MGDK l=2u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 700 0 0 {name=l13 sig_type=std_logic lab=nb}
N -680 730 -680 760 {lab=VSS}
N -680 700 -670 700 {lab=VSS}
N -670 700 -670 730 {lab=VSS}
N -670 730 -680 730 {lab=VSS}
T {0.37 uA, a tenth
of MB6} -620 660 0 0 0.2 0.2 {}

N -680 400 -380 400 {lab=gd}
N -380 400 -230 400 {lab=gd}
N -230 400 -230 670 {lab=gd}
N -230 400 -130 400 {lab=gd}
C {lab_wire.sym} -380 400 0 0 {name=l14 sig_type=std_logic lab=gd}
C {lab_pin.sym} -130 400 0 1 {name=l15 sig_type=std_logic lab=gd}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 700 0 0 {name=MGDR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -270 700 0 0 {name=l16 sig_type=std_logic lab=ENB}
N -230 730 -230 760 {lab=VSS}
N -230 700 -220 700 {lab=VSS}
N -220 700 -220 730 {lab=VSS}
N -220 730 -230 730 {lab=VSS}
T {gd low while
disabled} -170 660 0 0 0.2 0.2 {}

T {pair alive: a 0.4 copy of the tail through a
copy of M1 beats 90 % of that copy} 100 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=MCR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 700 0 0 {name=l17 sig_type=std_logic lab=ENB}
N 120 670 120 130 {lab=cr}
N 120 130 520 130 {lab=cr}
N 520 130 920 130 {lab=cr}
C {lab_wire.sym} 520 130 0 0 {name=l18 sig_type=std_logic lab=cr}
N 120 730 120 760 {lab=VSS}
N 120 700 130 700 {lab=VSS}
N 130 700 130 730 {lab=VSS}
N 130 730 120 730 {lab=VSS}
T {cr starts from VSS, as
after a long power-down} 180 660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 60 0 0 {name=MTR l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 60 0 0 {name=l19 sig_type=std_logic lab=ib_tail}
N 920 30 920 0 {lab=VDD}
N 920 60 930 60 {lab=VDD}
N 930 60 930 30 {lab=VDD}
N 930 30 920 30 {lab=VDD}
N 920 90 920 130 {lab=cr}
N 920 130 920 170 {lab=cr}
T {a fifth of M10} 980 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPR l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l20 sig_type=std_logic lab=Y}
N 920 200 930 200 {lab=cr}
N 930 200 930 170 {lab=cr}
N 930 170 920 170 {lab=cr}
N 920 230 920 400 {lab=dr}
N 920 400 920 670 {lab=dr}
T {a quarter of M1, so cr
rises like the pair's tail} 980 180 0 0 0.2 0.2 {}

N 520 400 720 400 {lab=dr}
N 720 400 920 400 {lab=dr}
N 520 400 520 670 {lab=dr}
C {lab_wire.sym} 720 400 0 0 {name=l21 sig_type=std_logic lab=dr}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MCD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l22 sig_type=std_logic lab=ENB}
N 520 730 520 760 {lab=VSS}
N 520 700 530 700 {lab=VSS}
N 530 700 530 730 {lab=VSS}
N 530 730 520 730 {lab=VSS}
T {dr low while
disabled} 580 660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 940 700 0 1 {name=MTK l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 730 920 760 {lab=VSS}
N 920 700 910 700 {lab=VSS}
N 910 700 910 730 {lab=VSS}
N 910 730 920 730 {lab=VSS}
T {copy of MTD, dr rises
once MPR passes more} 880 480 0 1 0.2 0.2 {}

N 960 700 1140 700 {lab=tq}
N 1140 700 1280 700 {lab=tq}
N 1140 700 1140 600 {lab=tq}
N 1140 600 1230 600 {lab=tq}
N 1230 600 1320 600 {lab=tq}
C {lab_wire.sym} 1230 600 0 0 {name=l23 sig_type=std_logic lab=tq}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=MTD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 730 1320 760 {lab=VSS}
N 1320 700 1330 700 {lab=VSS}
N 1330 700 1330 730 {lab=VSS}
N 1330 730 1320 730 {lab=VSS}
T {diode for MTQ} 1380 680 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1300 60 0 0 {name=MTQ l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 60 0 0 {name=l24 sig_type=std_logic lab=ib_tail}
N 1320 30 1320 0 {lab=VDD}
N 1320 60 1330 60 {lab=VDD}
N 1330 60 1330 30 {lab=VDD}
N 1330 30 1320 30 {lab=VDD}
N 1320 90 1320 600 {lab=tq}
N 1320 600 1320 670 {lab=tq}
T {9/10 of MTR} 1380 40 0 0 0.2 0.2 {}

T {release: RDY and the three states at the left;
the starved fall of rdn only backs them up} 1700 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 50 0 0 {name=MRP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 20 1820 0 {lab=VDD}
N 1820 50 1830 50 {lab=VDD}
N 1830 50 1830 20 {lab=VDD}
N 1830 20 1820 20 {lab=VDD}
N 1820 80 1820 120 {lab=rdn}
N 1820 120 1820 150 {lab=rdn}
T {RDY inverter} 1900 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 180 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 180 1890 180 {lab=VSS}
C {lab_pin.sym} 1890 180 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 1820 210 1820 230 {lab=rt}
N 1820 230 1820 250 {lab=rt}
C {lab_pin.sym} 1820 230 0 0 {name=l26 sig_type=std_logic lab=rt}
T {fall starved} 1960 160 0 0 0.2 0.2 {}

N 1780 50 1740 50 {lab=RDY}
N 1740 50 1740 120 {lab=RDY}
N 1740 120 1740 180 {lab=RDY}
N 1740 180 1780 180 {lab=RDY}
N 1740 120 1700 120 {lab=RDY}
C {lab_pin.sym} 1700 120 0 0 {name=l27 sig_type=std_logic lab=RDY}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 280 0 0 {name=MRT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 280 0 0 {name=l28 sig_type=std_logic lab=dr}
N 1820 280 1890 280 {lab=VSS}
C {lab_pin.sym} 1890 280 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 1820 310 1820 330 {lab=rg}
N 1820 330 1820 350 {lab=rg}
C {lab_pin.sym} 1820 330 0 0 {name=l30 sig_type=std_logic lab=rg}
T {pair alive} 1960 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 380 0 0 {name=MRG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 380 0 0 {name=l31 sig_type=std_logic lab=gd}
N 1820 380 1890 380 {lab=VSS}
C {lab_pin.sym} 1890 380 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1820 410 1820 430 {lab=rv}
N 1820 430 1820 450 {lab=rv}
C {lab_pin.sym} 1820 430 0 0 {name=l33 sig_type=std_logic lab=rv}
T {guard level up} 1960 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 480 0 0 {name=MRV l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 480 0 0 {name=l34 sig_type=std_logic lab=vd}
N 1820 480 1890 480 {lab=VSS}
C {lab_pin.sym} 1890 480 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1820 510 1820 530 {lab=rk}
N 1820 530 1820 550 {lab=rk}
C {lab_pin.sym} 1820 530 0 0 {name=l36 sig_type=std_logic lab=rk}
T {cascode bias up} 1960 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 580 0 0 {name=MRK l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 580 0 0 {name=l37 sig_type=std_logic lab=vnc}
N 1820 610 1820 760 {lab=VSS}
N 1820 580 1830 580 {lab=VSS}
N 1830 580 1830 610 {lab=VSS}
N 1830 610 1820 610 {lab=VSS}
T {5 uA from the tail bias,
half of MB5} 1900 560 0 0 0.2 0.2 {}

N 1820 120 2000 120 {lab=rdn}
N 2000 120 2140 120 {lab=rdn}
N 2140 120 2340 120 {lab=rdn}
C {lab_wire.sym} 2000 120 0 0 {name=l38 sig_type=std_logic lab=rdn}
C {sg13g2_pr/cap_cmim.sym} 2140 300 0 0 {name=CRD w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
N 2140 120 2140 270 {lab=rdn}
N 2140 330 2140 760 {lab=VSS}
T {0.15 pF, about
0.05 us at 5 uA} 2160 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2400 50 0 0 {name=MDP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 20 2420 0 {lab=VDD}
N 2420 50 2430 50 {lab=VDD}
N 2430 50 2430 20 {lab=VDD}
N 2430 20 2420 20 {lab=VDD}
N 2420 80 2420 120 {lab=rdyd}
N 2420 120 2420 160 {lab=rdyd}
T {delayed RDY} 2500 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 190 0 0 {name=MDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 220 2420 300 {lab=VSS}
N 2420 300 2420 760 {lab=VSS}
N 2420 190 2430 190 {lab=VSS}
N 2430 190 2430 220 {lab=VSS}
N 2430 220 2420 220 {lab=VSS}
T {delayed RDY} 2500 170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2320 300 0 0 {name=MKA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 300 0 0 {name=l151 sig_type=std_logic lab=rdyd}
N 2340 300 2420 300 {lab=VSS}
N 2340 330 2340 350 {lab=rk2}
N 2340 350 2340 370 {lab=rk2}
C {lab_pin.sym} 2340 350 0 0 {name=l152 sig_type=std_logic lab=rk2}
T {keeper, holds rdn low
once released} 2480 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2320 400 0 0 {name=MKB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 400 0 0 {name=l153 sig_type=std_logic lab=RDY}
N 2340 430 2340 760 {lab=VSS}
N 2340 400 2350 400 {lab=VSS}
N 2350 400 2350 430 {lab=VSS}
N 2350 430 2340 430 {lab=VSS}
T {off once RDY falls, so
rdn can rise again} 2480 380 0 0 0.2 0.2 {}
N 2380 50 2340 50 {lab=rdn}
N 2340 50 2340 120 {lab=rdn}
N 2340 120 2340 190 {lab=rdn}
N 2340 190 2380 190 {lab=rdn}
N 2340 190 2340 270 {lab=rdn}

N 2420 120 2600 120 {lab=rdyd}
N 2600 120 2700 120 {lab=rdyd}
C {lab_wire.sym} 2600 120 0 0 {name=l39 sig_type=std_logic lab=rdyd}

C {sg13g2_pr/sg13_hv_pmos.sym} 2760 50 0 0 {name=MEP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2780 20 2780 0 {lab=VDD}
N 2780 50 2790 50 {lab=VDD}
N 2790 50 2790 20 {lab=VDD}
N 2790 20 2780 20 {lab=VDD}
N 2780 80 2780 120 {lab=rdyb}
N 2780 120 2780 160 {lab=rdyb}
T {delayed RDY, inverted} 2860 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 190 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2780 220 2780 760 {lab=VSS}
N 2780 190 2790 190 {lab=VSS}
N 2790 190 2790 220 {lab=VSS}
N 2790 220 2780 220 {lab=VSS}
T {delayed RDY, inverted} 2860 170 0 0 0.2 0.2 {}
N 2740 50 2700 50 {lab=rdyd}
N 2700 50 2700 120 {lab=rdyd}
N 2700 120 2700 190 {lab=rdyd}
N 2700 190 2740 190 {lab=rdyd}
N 2780 120 2840 120 {lab=rdyb}
C {lab_pin.sym} 2840 120 0 1 {name=l40 sig_type=std_logic lab=rdyb}

T {guard level: Y, up by the follower MGA, down by the diodes
MGB and MGC; every bulk on its own source, so that MXP
conducts 2 uA about 0.1 V above Y at every corner} 3300 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 60 0 0 {name=MGI l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 60 0 0 {name=l41 sig_type=std_logic lab=ib_out}
N 3420 30 3420 0 {lab=VDD}
N 3420 60 3430 60 {lab=VDD}
N 3430 60 3430 30 {lab=VDD}
N 3430 30 3420 30 {lab=VDD}
N 3420 90 3420 115 {lab=yi}
N 3420 115 3420 140 {lab=yi}
C {lab_pin.sym} 3420 115 0 0 {name=l42 sig_type=std_logic lab=yi}
T {1.6 times MB2} 3500 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3400 170 0 0 {name=MGE l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 170 0 0 {name=l43 sig_type=std_logic lab=ho}
N 3420 170 3490 170 {lab=VDD}
C {lab_pin.sym} 3490 170 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 3420 200 3420 240 {lab=ya}
N 3420 240 3420 270 {lab=ya}
T {off after the handover} 3560 150 0 0 0.2 0.2 {}

N 3420 240 3620 240 {lab=ya}
N 3620 240 3820 240 {lab=ya}
N 3820 240 3820 270 {lab=ya}
C {lab_wire.sym} 3620 240 0 0 {name=l45 sig_type=std_logic lab=ya}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 300 0 0 {name=MGA l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 300 0 0 {name=l46 sig_type=std_logic lab=Y}
N 3820 300 3830 300 {lab=ya}
N 3830 300 3830 270 {lab=ya}
N 3830 270 3820 270 {lab=ya}
N 3820 330 3820 760 {lab=VSS}
T {follower, ya a VSG
above Y} 3900 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3400 300 0 0 {name=MGB l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3420 300 3430 300 {lab=ya}
N 3430 300 3430 270 {lab=ya}
N 3430 270 3420 270 {lab=ya}
N 3380 300 3360 300 {lab=yb}
N 3360 300 3360 360 {lab=yb}
N 3360 360 3420 360 {lab=yb}
N 3420 330 3420 360 {lab=yb}
N 3420 360 3420 390 {lab=yb}
C {lab_pin.sym} 3360 360 0 0 {name=l47 sig_type=std_logic lab=yb}
T {diode, 2/3 of MGC} 3500 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3400 420 0 0 {name=MGC l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3420 420 3430 420 {lab=yb}
N 3430 420 3430 390 {lab=yb}
N 3430 390 3420 390 {lab=yb}
N 3380 420 3360 420 {lab=ys}
N 3360 420 3360 480 {lab=ys}
N 3360 480 3420 480 {lab=ys}
N 3420 450 3420 480 {lab=ys}
N 3420 480 3420 530 {lab=ys}
C {lab_pin.sym} 3360 480 0 0 {name=l48 sig_type=std_logic lab=ys}
T {diode, the clamp's gate
level, 1/2 of MXP} 3500 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3400 560 0 0 {name=MGK l=2u w=9.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 560 0 0 {name=l49 sig_type=std_logic lab=nb}
N 3420 560 3490 560 {lab=VSS}
C {lab_pin.sym} 3490 560 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 3420 590 3420 610 {lab=gk}
N 3420 610 3420 630 {lab=gk}
C {lab_pin.sym} 3420 610 0 0 {name=l51 sig_type=std_logic lab=gk}
T {0.8 of MB6} 3560 540 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3400 660 0 0 {name=MGS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 660 0 0 {name=l52 sig_type=std_logic lab=hob}
N 3420 690 3420 760 {lab=VSS}
N 3420 660 3430 660 {lab=VSS}
N 3430 660 3430 690 {lab=VSS}
N 3430 690 3420 690 {lab=VSS}
T {cut at the handover} 3500 640 0 0 0.2 0.2 {}

T {clamps on X, their copies into xq
and the clamp gate's switches} 4300 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 400 0 0 {name=MYN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 400 0 0 {name=l53 sig_type=std_logic lab=ENB}
N 4320 400 4390 400 {lab=VSS}
C {lab_pin.sym} 4390 400 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4560 400 2 1 {name=MYP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 400 0 0 {name=l55 sig_type=std_logic lab=EN}
N 4580 400 4650 400 {lab=VDD}
C {lab_pin.sym} 4650 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 4320 370 4320 320 {lab=ys}
N 4320 320 4450 320 {lab=ys}
N 4450 320 4580 320 {lab=ys}
N 4580 320 4580 370 {lab=ys}
N 4450 320 4450 280 {lab=ys}
C {lab_pin.sym} 4450 280 0 0 {name=l57 sig_type=std_logic lab=ys}
N 4320 430 4320 480 {lab=Y}
N 4320 480 4450 480 {lab=Y}
N 4450 480 4580 480 {lab=Y}
N 4580 480 4580 430 {lab=Y}
C {lab_wire.sym} 4450 480 0 0 {name=l58 sig_type=std_logic lab=Y}
T {clamp gate on Y while disabled,
through both switch types
(Y reaches 2.0 V)} 4280 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4300 560 2 1 {name=MYH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 560 0 0 {name=l154 sig_type=std_logic lab=ho}
N 4320 560 4390 560 {lab=VSS}
C {lab_pin.sym} 4390 560 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4560 560 0 0 {name=MYQ l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 560 0 0 {name=l156 sig_type=std_logic lab=hob}
N 4580 560 4650 560 {lab=VDD}
C {lab_pin.sym} 4650 560 0 1 {name=l157 sig_type=std_logic lab=VDD}
N 4320 480 4320 530 {lab=Y}
N 4580 480 4580 530 {lab=Y}
N 4320 590 4320 640 {lab=ys}
N 4320 640 4450 640 {lab=ys}
N 4450 640 4580 640 {lab=ys}
N 4580 640 4580 590 {lab=ys}
C {lab_wire.sym} 4450 640 0 0 {name=l158 sig_type=std_logic lab=ys}
T {ys back on Y after the handover,
so the clamp needs no drain switch} 4280 680 0 0 0.2 0.2 {}

N 4700 100 4760 100 {lab=X}
N 4760 100 4920 100 {lab=X}
N 4920 100 5320 100 {lab=X}
N 5320 100 5720 100 {lab=X}
C {lab_pin.sym} 4700 100 0 0 {name=l59 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4740 200 0 0 {name=MXGM l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 200 0 0 {name=l159 sig_type=std_logic lab=Y}
N 4760 170 4760 100 {lab=X}
N 4760 200 4770 200 {lab=X}
N 4770 200 4770 170 {lab=X}
N 4770 170 4760 170 {lab=X}
N 4760 230 4760 260 {lab=xq}
C {lab_pin.sym} 4760 260 0 0 {name=l160 sig_type=std_logic lab=xq}
T {copy of the guard
on Y, a third} 4700 310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4900 200 0 0 {name=MXG l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 200 0 0 {name=l60 sig_type=std_logic lab=Y}
N 4920 170 4920 100 {lab=X}
N 4920 200 4930 200 {lab=X}
N 4930 200 4930 170 {lab=X}
N 4930 170 4920 170 {lab=X}
N 4920 230 4920 760 {lab=VSS}
T {X guard, 320 um on Y with
MXGM: X 154 mV under VDD at
ss, -40 C, 120 uA, VY 2.0 V} 4980 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 5300 200 0 0 {name=MXP l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5280 200 0 0 {name=l61 sig_type=std_logic lab=ys}
N 5320 170 5320 100 {lab=X}
N 5320 200 5330 200 {lab=X}
N 5330 200 5330 170 {lab=X}
N 5330 170 5320 170 {lab=X}
N 5320 230 5320 760 {lab=VSS}
T {handover clamp, a second
guard on Y after it} 5380 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 5700 200 0 0 {name=MXPM l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5680 200 0 0 {name=l64 sig_type=std_logic lab=ys}
N 5720 170 5720 100 {lab=X}
N 5720 200 5730 200 {lab=X}
N 5730 200 5730 170 {lab=X}
N 5730 170 5720 170 {lab=X}
N 5720 230 5720 480 {lab=xq}
N 5720 480 5720 530 {lab=xq}
T {a third of MXP, so xq carries
a quarter of X's current
on both clamps} 5780 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 5740 560 0 1 {name=MXN l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5720 590 5720 760 {lab=VSS}
N 5720 560 5710 560 {lab=VSS}
N 5710 560 5710 590 {lab=VSS}
N 5710 590 5720 590 {lab=VSS}
N 5760 560 5800 560 {lab=xq}
N 5800 560 5800 480 {lab=xq}
N 5800 480 5720 480 {lab=xq}
N 5800 560 5900 560 {lab=xq}
C {lab_pin.sym} 5900 560 0 1 {name=l68 sig_type=std_logic lab=xq}
T {diode of the copy} 5660 600 0 1 0.2 0.2 {}

T {handover: the quarter copy xq under 0.37 uA, so both clamps
under 1.5 uA; MHL then holds it until rdyb resets hc} 6200 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 60 0 0 {name=MHP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 60 0 0 {name=l69 sig_type=std_logic lab=ib_out}
N 6220 30 6220 0 {lab=VDD}
N 6220 60 6230 60 {lab=VDD}
N 6230 60 6230 30 {lab=VDD}
N 6230 30 6220 30 {lab=VDD}
N 6220 90 6220 300 {lab=hc}
N 6220 300 6220 470 {lab=hc}
T {0.37 uA, a tenth of MB2} 6280 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 6500 180 0 0 {name=MHL l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6480 180 0 0 {name=l161 sig_type=std_logic lab=hob}
N 6520 150 6520 0 {lab=VDD}
N 6520 180 6530 180 {lab=VDD}
N 6530 180 6530 150 {lab=VDD}
N 6530 150 6520 150 {lab=VDD}
N 6520 210 6520 300 {lab=hc}
T {holds the
handover} 6600 160 0 0 0.2 0.2 {}

N 6220 300 6370 300 {lab=hc}
N 6370 300 6520 300 {lab=hc}
N 6520 300 6520 470 {lab=hc}
N 6520 300 6700 300 {lab=hc}
C {lab_wire.sym} 6370 300 0 0 {name=l70 sig_type=std_logic lab=hc}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 500 0 0 {name=MHX l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 500 0 0 {name=l71 sig_type=std_logic lab=xq}
N 6220 530 6220 760 {lab=VSS}
N 6220 500 6230 500 {lab=VSS}
N 6230 500 6230 530 {lab=VSS}
N 6230 530 6220 530 {lab=VSS}
T {copy of MXN} 6280 480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 6500 500 0 0 {name=MHR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6480 500 0 0 {name=l72 sig_type=std_logic lab=rdyb}
N 6520 530 6520 760 {lab=VSS}
N 6520 500 6530 500 {lab=VSS}
N 6530 500 6530 530 {lab=VSS}
N 6530 530 6520 530 {lab=VSS}
T {hc low until
release} 6600 480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 6760 230 0 0 {name=MHP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6780 200 6780 0 {lab=VDD}
N 6780 230 6790 230 {lab=VDD}
N 6790 230 6790 200 {lab=VDD}
N 6790 200 6780 200 {lab=VDD}
N 6780 260 6780 300 {lab=hob}
N 6780 300 6780 340 {lab=hob}
C {sg13g2_pr/sg13_hv_nmos.sym} 6760 370 0 0 {name=MHN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6780 400 6780 760 {lab=VSS}
N 6780 370 6790 370 {lab=VSS}
N 6790 370 6790 400 {lab=VSS}
N 6790 400 6780 400 {lab=VSS}
N 6740 230 6700 230 {lab=hc}
N 6700 230 6700 300 {lab=hc}
N 6700 300 6700 370 {lab=hc}
N 6700 370 6740 370 {lab=hc}
T {hob, high until
the handover} 6840 430 0 0 0.2 0.2 {}

N 6780 300 6960 300 {lab=hob}
N 6960 300 7060 300 {lab=hob}
C {lab_wire.sym} 6960 300 0 0 {name=l73 sig_type=std_logic lab=hob}
C {sg13g2_pr/sg13_hv_pmos.sym} 7120 230 0 0 {name=MHP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7140 200 7140 0 {lab=VDD}
N 7140 230 7150 230 {lab=VDD}
N 7150 230 7150 200 {lab=VDD}
N 7150 200 7140 200 {lab=VDD}
N 7140 260 7140 300 {lab=ho}
N 7140 300 7140 340 {lab=ho}
C {sg13g2_pr/sg13_hv_nmos.sym} 7120 370 0 0 {name=MHN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7140 400 7140 760 {lab=VSS}
N 7140 370 7150 370 {lab=VSS}
N 7150 370 7150 400 {lab=VSS}
N 7150 400 7140 400 {lab=VSS}
N 7100 230 7060 230 {lab=hob}
N 7060 230 7060 300 {lab=hob}
N 7060 300 7060 370 {lab=hob}
N 7060 370 7100 370 {lab=hob}
N 7140 300 7200 300 {lab=ho}
C {lab_pin.sym} 7200 300 0 1 {name=l74 sig_type=std_logic lab=ho}
T {ho, low until
the handover} 7200 430 0 0 0.2 0.2 {}

T {ZO sinks a full copy of the clamps'
current from enable to handover,
so the Z mirror sees IX throughout} 7500 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7500 300 0 0 {name=MZR l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7480 300 0 0 {name=l75 sig_type=std_logic lab=hob}
N 7520 270 7520 200 {lab=ZO}
C {lab_pin.sym} 7520 200 0 1 {name=l76 sig_type=std_logic lab=ZO}
N 7520 300 7590 300 {lab=VSS}
C {lab_pin.sym} 7590 300 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 7520 330 7520 350 {lab=ze}
N 7520 350 7520 370 {lab=ze}
C {lab_pin.sym} 7520 350 0 1 {name=l78 sig_type=std_logic lab=ze}
T {cut at the handover} 7660 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 7500 400 0 0 {name=MZE l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7480 400 0 0 {name=l79 sig_type=std_logic lab=EN}
N 7520 400 7590 400 {lab=VSS}
C {lab_pin.sym} 7590 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 7520 430 7520 450 {lab=zs}
N 7520 450 7520 470 {lab=zs}
C {lab_pin.sym} 7520 450 0 1 {name=l81 sig_type=std_logic lab=zs}
T {off while disabled, or the
Z mirror's diode would
pass it from VDD} 7660 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 7500 500 0 0 {name=MZS l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7480 500 0 0 {name=l82 sig_type=std_logic lab=xq}
N 7520 530 7520 760 {lab=VSS}
N 7520 500 7530 500 {lab=VSS}
N 7530 500 7530 530 {lab=VSS}
N 7530 530 7520 530 {lab=VSS}
T {the full current of both
clamps, four times MXN} 7660 500 0 0 0.2 0.2 {}

T {presets and replica} -1600 800 0 0 0.3 0.3 {}
N -1600 1000 7300 1000 {lab=VDD}
N -1600 1740 7400 1740 {lab=VSS}
C {lab_pin.sym} -1600 1000 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1600 1740 0 0 {name=l84 sig_type=std_logic lab=VSS}

T {B from a replica of M6 and RS6 at twice the scale, fed with 2.25 times the
clamp's current: 12 % over twice, for M8 running 10 to 13 % under M7
at its low drain voltage} -1500 880 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -1420 1080 0 0 {name=RS6R w=2e-6 l=30e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N -1420 1050 -1420 1000 {lab=VDD}
N -1420 1110 -1420 1130 {lab=s6r}
N -1420 1130 -1420 1150 {lab=s6r}
C {lab_pin.sym} -1420 1130 0 0 {name=l85 sig_type=std_logic lab=s6r}
T {half of RS6} -1340 1060 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -1440 1180 0 0 {name=M6R l=0.6u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1420 1180 -1350 1180 {lab=VDD}
C {lab_pin.sym} -1350 1180 0 1 {name=l86 sig_type=std_logic lab=VDD}
N -1460 1180 -1480 1180 {lab=br}
N -1480 1180 -1480 1250 {lab=br}
N -1480 1250 -1420 1250 {lab=br}
N -1420 1210 -1420 1250 {lab=br}
N -1420 1250 -1420 1300 {lab=br}
N -1420 1300 -1420 1370 {lab=br}
T {twice M6} -1280 1170 0 0 0.2 0.2 {}

N -1420 1300 -1120 1300 {lab=br}
N -1120 1300 -800 1300 {lab=br}
N -800 1300 -800 1440 {lab=br}
N -800 1440 -500 1440 {lab=br}
C {lab_wire.sym} -1120 1300 0 0 {name=l87 sig_type=std_logic lab=br}
C {sg13g2_pr/sg13_hv_nmos.sym} -1440 1400 0 0 {name=MXR l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1460 1400 0 0 {name=l88 sig_type=std_logic lab=rdyb}
N -1420 1400 -1350 1400 {lab=VSS}
C {lab_pin.sym} -1350 1400 0 1 {name=l89 sig_type=std_logic lab=VSS}
N -1420 1430 -1420 1450 {lab=xr}
N -1420 1450 -1420 1470 {lab=xr}
C {lab_pin.sym} -1420 1450 0 0 {name=l90 sig_type=std_logic lab=xr}
T {replica on until
release} -1280 1380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -1440 1500 0 0 {name=MXE l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1460 1500 0 0 {name=l91 sig_type=std_logic lab=EN}
N -1420 1500 -1350 1500 {lab=VSS}
C {lab_pin.sym} -1350 1500 0 1 {name=l92 sig_type=std_logic lab=VSS}
N -1420 1530 -1420 1550 {lab=xm}
N -1420 1550 -1420 1570 {lab=xm}
C {lab_pin.sym} -1420 1550 0 0 {name=l93 sig_type=std_logic lab=xm}
T {replica off while
disabled} -1280 1480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -1440 1600 0 0 {name=MXM l=1u w=144u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1460 1600 0 0 {name=l94 sig_type=std_logic lab=xq}
N -1420 1630 -1420 1740 {lab=VSS}
N -1420 1600 -1410 1600 {lab=VSS}
N -1410 1600 -1410 1630 {lab=VSS}
N -1410 1630 -1420 1630 {lab=VSS}
T {nine times MXN, 2.25
times the clamp current} -1360 1580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -700 1170 0 0 {name=MSBN l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 1170 0 0 {name=l95 sig_type=std_logic lab=rdyb}
N -680 1170 -610 1170 {lab=VSS}
C {lab_pin.sym} -610 1170 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {B held at the
replica until
release} -540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 1170 2 1 {name=MSBP l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 1170 0 0 {name=l97 sig_type=std_logic lab=rdyd}
N -300 1170 -290 1170 {lab=bq}
N -290 1170 -290 1200 {lab=bq}
N -290 1200 -300 1200 {lab=bq}
T {bulk at source, passes 0.2
to 2.5 V} -220 1150 0 0 0.2 0.2 {}
N -680 1140 -680 1120 {lab=b}
N -680 1120 -500 1120 {lab=b}
N -500 1120 -300 1120 {lab=b}
N -300 1120 -300 1140 {lab=b}
N -680 1200 -680 1220 {lab=bq}
N -680 1220 -500 1220 {lab=bq}
N -500 1220 -300 1220 {lab=bq}
N -300 1220 -300 1200 {lab=bq}

C {sg13g2_pr/sg13_hv_nmos.sym} -700 1330 0 0 {name=MSEN l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 1330 0 0 {name=l98 sig_type=std_logic lab=EN}
N -680 1330 -610 1330 {lab=VSS}
C {lab_pin.sym} -610 1330 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {open while
disabled} -540 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 1330 2 1 {name=MSEP l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 1330 0 0 {name=l100 sig_type=std_logic lab=ENB}
N -300 1330 -290 1330 {lab=br}
N -290 1330 -290 1360 {lab=br}
N -290 1360 -300 1360 {lab=br}
T {open while disabled} -220 1310 0 0 0.2 0.2 {}
N -680 1300 -680 1280 {lab=bq}
N -680 1280 -500 1280 {lab=bq}
N -500 1280 -300 1280 {lab=bq}
N -300 1280 -300 1300 {lab=bq}
N -680 1360 -680 1380 {lab=br}
N -680 1380 -500 1380 {lab=br}
N -500 1380 -300 1380 {lab=br}
N -300 1380 -300 1360 {lab=br}
N -500 1220 -500 1250 {lab=bq}
N -500 1250 -500 1280 {lab=bq}
C {lab_pin.sym} -500 1250 0 0 {name=l101 sig_type=std_logic lab=bq}
N -500 1380 -500 1440 {lab=br}

N -500 1120 -500 1100 {lab=b}
N -500 1100 120 1100 {lab=b}
N 120 1100 220 1100 {lab=b}
C {lab_pin.sym} 220 1100 0 1 {name=l102 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1240 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1240 0 0 {name=l103 sig_type=std_logic lab=ENB}
N 120 1210 120 1100 {lab=b}
N 120 1270 120 1740 {lab=VSS}
N 120 1240 130 1240 {lab=VSS}
N 130 1240 130 1270 {lab=VSS}
N 130 1270 120 1270 {lab=VSS}
T {B rests low, the replica
lifts it} 200 1220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MSC l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=l104 sig_type=std_logic lab=rdyb}
N 620 1570 620 1500 {lab=c}
C {lab_pin.sym} 620 1500 0 1 {name=l105 sig_type=std_logic lab=c}
N 620 1630 620 1740 {lab=VSS}
N 620 1600 630 1600 {lab=VSS}
N 630 1600 630 1630 {lab=VSS}
N 630 1630 620 1630 {lab=VSS}
T {C at VSS until release:
M7 to M9 off, takes I6} 700 1580 0 0 0.2 0.2 {}

T {A1, Cc's plate and D4 joined
until release, so that M5
matches M11 and Cc charges
directly} 1000 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1200 0 0 {name=MSZ l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1200 0 0 {name=l106 sig_type=std_logic lab=rdyb}
N 1120 1170 1120 1120 {lab=cz}
C {lab_pin.sym} 1120 1120 0 1 {name=l107 sig_type=std_logic lab=cz}
N 1120 1200 1190 1200 {lab=VSS}
C {lab_pin.sym} 1190 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
N 1120 1230 1120 1300 {lab=a1}
N 1120 1300 1120 1370 {lab=a1}
N 1120 1300 1050 1300 {lab=a1}
C {lab_pin.sym} 1050 1300 0 0 {name=l109 sig_type=std_logic lab=a1}
T {Cc's plate to A1} 1260 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1400 0 0 {name=MSA l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1400 0 0 {name=l110 sig_type=std_logic lab=rdyb}
N 1120 1400 1190 1400 {lab=VSS}
C {lab_pin.sym} 1190 1400 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 1120 1430 1120 1480 {lab=d4}
C {lab_pin.sym} 1120 1480 0 1 {name=l112 sig_type=std_logic lab=d4}
T {A1 to D4} 1260 1380 0 0 0.2 0.2 {}

T {catch for A1 from below
while B moves fast} 1700 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1060 0 0 {name=MFP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1060 0 0 {name=l113 sig_type=std_logic lab=ib_out}
N 1820 1030 1820 1000 {lab=VDD}
N 1820 1060 1830 1060 {lab=VDD}
N 1830 1060 1830 1030 {lab=VDD}
N 1830 1030 1820 1030 {lab=VDD}
N 1820 1090 1820 1200 {lab=fg}
N 1820 1200 1820 1340 {lab=fg}
N 1820 1340 1820 1370 {lab=fg}
T {0.37 uA, a tenth
of MB2} 1900 1040 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1400 0 0 {name=MFA l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 1400 1760 1400 {lab=fg}
N 1760 1400 1760 1340 {lab=fg}
N 1760 1340 1820 1340 {lab=fg}
N 1820 1400 1890 1400 {lab=VSS}
C {lab_pin.sym} 1890 1400 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 1820 1430 1820 1480 {lab=fl}
N 1820 1480 1820 1510 {lab=fl}
T {two diodes set fg,
a twelfth of MFS each} 1720 1440 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1540 0 0 {name=MFB l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 1540 1760 1540 {lab=fl}
N 1760 1540 1760 1480 {lab=fl}
N 1760 1480 1820 1480 {lab=fl}
C {lab_pin.sym} 1760 1480 0 0 {name=l115 sig_type=std_logic lab=fl}
N 1820 1570 1820 1740 {lab=VSS}
N 1820 1540 1830 1540 {lab=VSS}
N 1830 1540 1830 1570 {lab=VSS}
N 1830 1570 1820 1570 {lab=VSS}

N 1820 1200 1920 1200 {lab=fg}
N 1920 1200 2020 1200 {lab=fg}
N 2020 1200 2020 1100 {lab=fg}
N 2020 1100 2180 1100 {lab=fg}
N 2020 1200 2020 1510 {lab=fg}
C {lab_wire.sym} 1920 1200 0 0 {name=l116 sig_type=std_logic lab=fg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1540 0 0 {name=MFD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1540 0 0 {name=l117 sig_type=std_logic lab=ENB}
N 2020 1570 2020 1740 {lab=VSS}
N 2020 1540 2030 1540 {lab=VSS}
N 2030 1540 2030 1570 {lab=VSS}
N 2030 1570 2020 1570 {lab=VSS}
T {fg low while
disabled} 2080 1520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1100 0 0 {name=MFS l=1u w=144u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2220 1070 2220 1000 {lab=VDD}
N 2220 1100 2290 1100 {lab=VSS}
C {lab_pin.sym} 2290 1100 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 2220 1130 2220 1250 {lab=fs}
N 2220 1250 2220 1370 {lab=fs}
C {lab_pin.sym} 2220 1250 0 0 {name=l119 sig_type=std_logic lab=fs}
T {follower, twelve times MFA,
sources A1 while B falls} 2360 1080 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1400 0 0 {name=MFR l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1400 0 0 {name=l120 sig_type=std_logic lab=rdyb}
N 2220 1400 2290 1400 {lab=VSS}
C {lab_pin.sym} 2290 1400 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 2220 1430 2220 1480 {lab=a1}
C {lab_pin.sym} 2220 1480 0 1 {name=l122 sig_type=std_logic lab=a1}
T {on until release, wide
enough to pass MFS's current} 2360 1380 0 0 0.2 0.2 {}

T {slew boosters, off within about 0.15 V of balance, held off until the handover} 3300 880 0 0 0.3 0.3 {}
T {each pair senses only the side where X leaves it headroom at VY = 0.8 and 2.0 V} 3300 930 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3400 1090 0 1 {name=MBP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3380 1060 3380 1000 {lab=VDD}
N 3380 1090 3370 1090 {lab=VDD}
N 3370 1090 3370 1060 {lab=VDD}
N 3370 1060 3380 1060 {lab=VDD}
N 3420 1090 3460 1090 {lab=pa}
N 3460 1090 3580 1090 {lab=pa}
N 3460 1090 3460 1150 {lab=pa}
N 3460 1150 3380 1150 {lab=pa}
N 3380 1120 3380 1150 {lab=pa}
N 3380 1150 3380 1300 {lab=pa}
N 3380 1300 3380 1630 {lab=pa}
C {lab_pin.sym} 3380 1300 0 0 {name=l123 sig_type=std_logic lab=pa}
T {own diode for the tail, so no
shared bias carries its gate} 3280 1070 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1660 0 0 {name=MBN l=2u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 1660 0 0 {name=l124 sig_type=std_logic lab=nb}
N 3380 1690 3380 1740 {lab=VSS}
N 3380 1660 3390 1660 {lab=VSS}
N 3390 1660 3390 1690 {lab=VSS}
N 3390 1690 3380 1690 {lab=VSS}
T {5 uA, copy of MB6} 3280 1640 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1090 0 0 {name=MAT l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3620 1060 3620 1000 {lab=VDD}
N 3620 1090 3630 1090 {lab=VDD}
N 3630 1090 3630 1060 {lab=VDD}
N 3630 1060 3620 1060 {lab=VDD}
N 3620 1120 3620 1180 {lab=csa}
T {20 uA, 4 units of MBP at the
same l, tail and threshold
both follow nb} 3700 1060 0 0 0.2 0.2 {}
N 3560 1180 3620 1180 {lab=csa}
N 3620 1180 4040 1180 {lab=csa}
N 4040 1180 4500 1180 {lab=csa}
N 3560 1180 3560 1210 {lab=csa}
N 4500 1180 4500 1210 {lab=csa}
C {lab_wire.sym} 4040 1180 0 0 {name=l125 sig_type=std_logic lab=csa}

C {sg13g2_pr/rppd.sym} 3560 1240 0 0 {name=RA1 w=2e-6 l=54e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 3560 1270 3560 1300 {lab=sa1}
N 3560 1300 3560 1330 {lab=sa1}
C {lab_pin.sym} 3560 1300 0 0 {name=l126 sig_type=std_logic lab=sa1}
T {7 kOhm, sets the dead
zone} 3710 1230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3540 1360 0 0 {name=MA1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1360 0 0 {name=l127 sig_type=std_logic lab=Y}
N 3560 1360 3630 1360 {lab=csa}
C {lab_pin.sym} 3630 1360 0 1 {name=l128 sig_type=std_logic lab=csa}
N 3560 1390 3560 1740 {lab=VSS}
T {senses X below Y, where it
has room} 3680 1340 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 4500 1240 0 0 {name=RA2 w=2e-6 l=54e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 4500 1270 4500 1300 {lab=sa2}
N 4500 1300 4500 1330 {lab=sa2}
C {lab_pin.sym} 4500 1300 0 0 {name=l129 sig_type=std_logic lab=sa2}
T {matched to RA1} 4650 1230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4520 1360 0 1 {name=MA2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 1360 0 1 {name=l130 sig_type=std_logic lab=XS}
N 4500 1360 4430 1360 {lab=csa}
C {lab_pin.sym} 4430 1360 0 0 {name=l131 sig_type=std_logic lab=csa}
T {matched to MA1} 4590 1340 0 0 0.2 0.2 {}
N 4500 1390 4500 1500 {lab=na2}
N 4500 1500 4500 1630 {lab=na2}
N 4500 1500 4680 1500 {lab=na2}
N 4680 1500 4840 1500 {lab=na2}
N 4840 1500 5200 1500 {lab=na2}
C {lab_wire.sym} 4680 1500 0 0 {name=l132 sig_type=std_logic lab=na2}

C {sg13g2_pr/sg13_hv_nmos.sym} 4480 1660 0 0 {name=MT2 l=2u w=36u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4460 1660 0 0 {name=l133 sig_type=std_logic lab=nb}
N 4500 1690 4500 1740 {lab=VSS}
N 4500 1660 4510 1660 {lab=VSS}
N 4510 1660 4510 1690 {lab=VSS}
N 4510 1690 4500 1690 {lab=VSS}
T {threshold,
15 uA of the 20} 4580 1640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4820 1660 0 0 {name=MGD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 1660 0 0 {name=l134 sig_type=std_logic lab=hob}
N 4840 1630 4840 1500 {lab=na2}
N 4840 1690 4840 1740 {lab=VSS}
N 4840 1660 4850 1660 {lab=VSS}
N 4850 1660 4850 1690 {lab=VSS}
N 4850 1690 4840 1690 {lab=VSS}
T {off until the handover} 4920 1640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 5220 1660 0 1 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5200 1500 5200 1590 {lab=na2}
N 5200 1590 5200 1630 {lab=na2}
N 5200 1690 5200 1740 {lab=VSS}
N 5200 1660 5190 1660 {lab=VSS}
N 5190 1660 5190 1690 {lab=VSS}
N 5190 1690 5200 1690 {lab=VSS}
N 5240 1660 5280 1660 {lab=na2}
N 5280 1660 5380 1660 {lab=na2}
N 5280 1660 5280 1590 {lab=na2}
N 5280 1590 5200 1590 {lab=na2}
T {takes what MA2 passes
beyond the threshold} 5180 1530 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1660 0 0 {name=MO2 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5420 1630 5420 1580 {lab=a1}
C {lab_pin.sym} 5420 1580 0 1 {name=l135 sig_type=std_logic lab=a1}
N 5420 1690 5420 1740 {lab=VSS}
N 5420 1660 5430 1660 {lab=VSS}
N 5430 1660 5430 1690 {lab=VSS}
N 5430 1690 5420 1690 {lab=VSS}
T {3 times MD2, pulls A1 down
while X is below Y} 5500 1640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 5780 1300 0 0 {name=MNA1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5760 1300 0 0 {name=l136 sig_type=std_logic lab=Y}
N 5800 1270 5800 1000 {lab=VDD}
N 5800 1300 5870 1300 {lab=VSS}
C {lab_pin.sym} 5870 1300 0 1 {name=l137 sig_type=std_logic lab=VSS}
N 5800 1330 5800 1360 {lab=sn1}
N 5800 1360 5800 1400 {lab=sn1}
C {lab_pin.sym} 5800 1360 0 0 {name=l138 sig_type=std_logic lab=sn1}
T {senses X above Y, where it
has room} 5940 1230 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 5800 1430 0 1 {name=RNA1 w=2e-6 l=54e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 5800 1460 5800 1540 {lab=csn}
N 5800 1540 5920 1540 {lab=csn}
N 5920 1540 6010 1540 {lab=csn}
N 6010 1540 6220 1540 {lab=csn}
N 6220 1540 6220 1460 {lab=csn}
C {lab_wire.sym} 5920 1540 0 0 {name=l139 sig_type=std_logic lab=csn}
T {7 kOhm, sets the dead
zone} 5850 1410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 6240 1300 0 1 {name=MNA2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 1300 0 1 {name=l140 sig_type=std_logic lab=XS}
N 6220 1300 6150 1300 {lab=VSS}
C {lab_pin.sym} 6150 1300 0 0 {name=l141 sig_type=std_logic lab=VSS}
N 6220 1330 6220 1360 {lab=sn2}
N 6220 1360 6220 1400 {lab=sn2}
C {lab_pin.sym} 6220 1360 0 0 {name=l142 sig_type=std_logic lab=sn2}
T {matched to MNA1} 6320 1280 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 6220 1430 0 0 {name=RNA2 w=2e-6 l=54e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
T {matched to RNA1} 6380 1410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 5990 1660 0 0 {name=MNT l=2u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5970 1660 0 0 {name=l143 sig_type=std_logic lab=nb}
N 6010 1630 6010 1540 {lab=csn}
N 6010 1690 6010 1740 {lab=VSS}
N 6010 1660 6020 1660 {lab=VSS}
N 6020 1660 6020 1690 {lab=VSS}
N 6020 1690 6010 1690 {lab=VSS}
T {20 uA tail, 4 units of MB6} 6090 1640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 6200 1090 0 0 {name=MTU l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 1090 0 0 {name=l144 sig_type=std_logic lab=ib_out}
N 6220 1060 6220 1000 {lab=VDD}
N 6220 1090 6230 1090 {lab=VDD}
N 6230 1090 6230 1060 {lab=VDD}
N 6230 1060 6220 1060 {lab=VDD}
N 6220 1120 6220 1180 {lab=nu}
N 6220 1180 6220 1270 {lab=nu}
T {threshold,
15 uA of the 20} 6320 1070 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 6600 1090 0 0 {name=MGU l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 1090 0 0 {name=l145 sig_type=std_logic lab=ho}
N 6620 1060 6620 1000 {lab=VDD}
N 6620 1090 6630 1090 {lab=VDD}
N 6630 1090 6630 1060 {lab=VDD}
N 6630 1060 6620 1060 {lab=VDD}
N 6620 1120 6620 1180 {lab=nu}
T {off until the handover} 6720 1070 0 0 0.2 0.2 {}

N 6220 1180 6420 1180 {lab=nu}
N 6420 1180 6620 1180 {lab=nu}
N 6620 1180 7040 1180 {lab=nu}
C {lab_wire.sym} 6420 1180 0 0 {name=l146 sig_type=std_logic lab=nu}

C {sg13g2_pr/sg13_hv_pmos.sym} 7060 1090 0 1 {name=MPU l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7040 1060 7040 1000 {lab=VDD}
N 7040 1090 7030 1090 {lab=VDD}
N 7030 1090 7030 1060 {lab=VDD}
N 7030 1060 7040 1060 {lab=VDD}
N 7040 1120 7040 1150 {lab=nu}
N 7040 1150 7040 1180 {lab=nu}
N 7080 1090 7120 1090 {lab=nu}
N 7120 1090 7240 1090 {lab=nu}
N 7120 1090 7120 1150 {lab=nu}
N 7120 1150 7040 1150 {lab=nu}
T {takes what MNA2 passes
beyond the threshold} 7020 1200 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 7260 1090 0 0 {name=MOU l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7280 1060 7280 1000 {lab=VDD}
N 7280 1090 7290 1090 {lab=VDD}
N 7290 1090 7290 1060 {lab=VDD}
N 7290 1060 7280 1060 {lab=VDD}
N 7280 1120 7280 1200 {lab=pu}
N 7280 1200 7280 1270 {lab=pu}
C {lab_pin.sym} 7280 1200 0 0 {name=l147 sig_type=std_logic lab=pu}
T {3 times MPU, pushes A1 up
while X is above Y} 7380 1070 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 7260 1300 0 0 {name=MLU l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7240 1300 0 0 {name=l148 sig_type=std_logic lab=vpc}
N 7280 1300 7350 1300 {lab=VSS}
C {lab_pin.sym} 7350 1300 0 1 {name=l149 sig_type=std_logic lab=VSS}
N 7280 1330 7280 1380 {lab=a1}
N 7280 1380 7400 1380 {lab=a1}
C {lab_pin.sym} 7400 1380 0 1 {name=l150 sig_type=std_logic lab=a1}
T {push stops a VGS below vpc} 7420 1280 0 0 0.2 0.2 {}
