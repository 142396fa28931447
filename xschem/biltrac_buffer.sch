v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias from ib_buf} 0 -80 0 0 0.35 0.35 {}
T {input pair and folded cascode} 1700 -80 0 0 0.35 0.35 {}
T {output stage} 3300 -80 0 0 0.35 0.35 {}
T {power-down (M22 to M26)} -300 920 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 1 {name=p0 lab=VDD}
C {iopin.sym} -300 880 0 1 {name=p1 lab=VSS}
C {ipin.sym} -300 240 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 300 0 0 {name=p3 lab=ENB}
C {ipin.sym} -300 360 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 420 0 0 {name=p5 lab=FB}
C {ipin.sym} -300 480 0 0 {name=p6 lab=ib_buf}
C {opin.sym} 4320 400 0 0 {name=p7 lab=OUT}
N -300 0 3440 0 {}
N -300 880 3800 880 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l1 sig_type=std_logic lab=pbias}
N 20 80 20 50 {}
N 20 50 20 0 {}
N 20 110 20 400 {}
N 20 400 20 740 {}
N 20 740 20 770 {}
C {lab_pin.sym} 20 400 0 1 {name=l2 sig_type=std_logic lab=vcn}
T {half of reference, 2.5 uA} 120 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 740 -40 740 {}
N -40 740 -40 800 {}
N -40 800 -20 800 {}
N 20 800 20 830 {}
N 20 830 20 880 {}
N 20 740 380 740 {}
T {long diode sets folding
nodes near 0.2 V} 120 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 800 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 800 0 0 {name=l3 sig_type=std_logic lab=ENB}
N 380 770 380 740 {}
N 380 740 660 740 {}
N 660 740 660 800 {}
N 660 800 680 800 {}
N 380 800 380 830 {}
N 380 830 380 880 {}
T {holds vcn at VSS} 480 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 80 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 80 0 0 {name=l4 sig_type=std_logic lab=ENB}
N 720 80 720 50 {}
N 720 50 720 0 {}
N 720 110 720 140 {}
N 720 140 720 170 {}
C {lab_pin.sym} 720 140 0 0 {name=l5 sig_type=std_logic lab=psrc}
T {opens M7 when off, so M22
can hold vcp low} 820 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 200 730 200 {}
N 730 200 730 160 {}
C {lab_pin.sym} 730 160 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 720 230 720 260 {}
N 720 260 660 260 {}
N 660 260 660 200 {}
N 660 200 680 200 {}
N 720 260 720 500 {}
N 720 500 720 740 {}
N 720 740 720 770 {}
C {lab_pin.sym} 720 500 0 1 {name=l7 sig_type=std_logic lab=vcp}
T {long diode, top sources
get about 0.5 V} 820 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 800 720 830 {}
N 720 830 720 880 {}
T {copy of M5, 2.5 uA} 820 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 800 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 800 0 0 {name=l8 sig_type=std_logic lab=ENB}
N 1080 770 1080 740 {}
N 1080 740 720 740 {}
N 1080 800 1080 830 {}
N 1080 830 1080 880 {}
T {holds vcp at VSS, so the
cascodes start fully on} 1180 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 80 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 80 0 0 {name=l9 sig_type=std_logic lab=EN}
N 1080 80 1080 50 {}
N 1080 50 1080 0 {}
N 1080 110 1080 140 {}
N 1080 140 1560 140 {}
C {lab_pin.sym} 1080 140 0 0 {name=l10 sig_type=std_logic lab=pbias}
T {holds pbias at
VDD when off} 1180 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 80 0 1 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 80 1560 50 {}
N 1560 50 1560 0 {}
N 1560 110 1560 140 {}
N 1560 140 1620 140 {}
N 1620 140 1620 80 {}
N 1600 80 1620 80 {}
N 1620 80 1760 80 {}
T {reference diode, 5 uA} 1460 55 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 200 0 1 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 200 0 1 {name=l11 sig_type=std_logic lab=ENB}
N 1560 140 1560 170 {}
N 1560 200 1550 200 {}
N 1550 200 1550 160 {}
C {lab_pin.sym} 1550 160 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 1560 230 1560 260 {}
C {lab_pin.sym} 1560 260 0 0 {name=l13 sig_type=std_logic lab=ib_buf}
T {series switch, opens ib_buf
when off} 1460 175 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 80 0 0 {name=M18 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 80 1800 50 {}
N 1800 50 1800 0 {}
N 1800 110 1800 140 {}
N 1800 140 1800 170 {}
C {lab_pin.sym} 1800 140 0 0 {name=l14 sig_type=std_logic lab=top1}
T {top source 7.5 uA, sets
the slew into gate2} 1900 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 200 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 200 0 0 {name=l15 sig_type=std_logic lab=vcp}
N 1800 200 1810 200 {}
N 1810 200 1810 160 {}
C {lab_pin.sym} 1810 160 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 1800 230 1800 260 {}
N 1800 260 1800 290 {}
C {lab_pin.sym} 1800 260 0 0 {name=l17 sig_type=std_logic lab=nmir}
T {cascode} 1900 175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 320 0 1 {name=R2 w=2e-6 l=110e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 1800 350 1800 440 {}
N 1800 440 1800 530 {}
C {lab_pin.sym} 1800 440 0 0 {name=l18 sig_type=std_logic lab=ndrop}
T {14 kOhm drop puts M14
drain level with gate2} 1650 295 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 560 0 0 {name=M14 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 560 0 0 {name=l19 sig_type=std_logic lab=vcn}
N 1800 560 1810 560 {}
N 1810 560 1810 520 {}
C {lab_pin.sym} 1810 520 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1800 590 1800 680 {}
N 1800 680 1800 770 {}
C {lab_pin.sym} 1800 680 0 0 {name=l21 sig_type=std_logic lab=fold1}
T {cascode, long for gain, wide
for headroom at ff_hot} 1900 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 800 0 0 {name=M12 l=1.5u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 740 1720 800 {}
N 1720 800 1760 800 {}
C {lab_pin.sym} 1720 740 0 1 {name=l22 sig_type=std_logic lab=nmir}
N 1800 800 1800 830 {}
N 1800 830 1800 880 {}
T {sink 12.5 uA, long for
output resistance} 1900 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 800 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 800 0 0 {name=l23 sig_type=std_logic lab=ENB}
N 1440 770 1440 740 {}
N 1440 740 1720 740 {}
N 1440 800 1440 830 {}
N 1440 830 1440 880 {}
T {holds nmir at VSS} 1540 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 200 0 0 {name=M9 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 200 0 0 {name=l24 sig_type=std_logic lab=pbias}
N 2400 200 2400 170 {}
N 2400 170 2400 0 {}
N 2400 230 2400 300 {}
N 2400 300 2400 380 {}
C {lab_pin.sym} 2400 300 0 1 {name=l25 sig_type=std_logic lab=tail}
N 2180 380 2400 380 {}
N 2400 380 2620 380 {}
T {tail, twice the reference} 2500 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 440 0 0 {name=M10 l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 440 0 0 {name=l26 sig_type=std_logic lab=FB}
N 2180 380 2180 410 {}
N 2180 440 2180 410 {}
N 2180 470 2180 680 {}
N 2180 680 1800 680 {}
T {wide for gm near
weak inversion} 2280 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 440 0 1 {name=M11 l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 440 0 1 {name=l27 sig_type=std_logic lab=INP}
N 2620 380 2620 410 {}
N 2620 440 2620 410 {}
N 2620 470 2620 680 {}
N 2620 680 2920 680 {}
T {matches M10} 2520 415 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 80 0 1 {name=M19 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 80 0 1 {name=l28 sig_type=std_logic lab=pbias}
N 2920 80 2920 50 {}
N 2920 50 2920 0 {}
N 2920 110 2920 140 {}
N 2920 140 2920 170 {}
C {lab_pin.sym} 2920 140 0 1 {name=l29 sig_type=std_logic lab=top2}
T {matches M18} 2820 55 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 200 0 1 {name=M17 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 200 0 1 {name=l30 sig_type=std_logic lab=vcp}
N 2920 200 2910 200 {}
N 2910 200 2910 160 {}
C {lab_pin.sym} 2910 160 0 0 {name=l31 sig_type=std_logic lab=VDD}
N 2920 230 2920 360 {}
N 2920 360 2920 440 {}
N 2920 440 2920 530 {}
C {lab_pin.sym} 2920 360 0 1 {name=l32 sig_type=std_logic lab=gate2}
N 2920 440 3120 440 {}
N 3120 440 3380 440 {}
N 3380 440 3380 800 {}
N 3380 800 3400 800 {}
T {matches M16} 2820 175 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 560 0 1 {name=M15 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 560 0 1 {name=l33 sig_type=std_logic lab=vcn}
N 2920 560 2910 560 {}
N 2910 560 2910 520 {}
C {lab_pin.sym} 2910 520 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 2920 590 2920 680 {}
N 2920 680 2920 720 {}
N 2920 720 2920 770 {}
C {lab_pin.sym} 2920 720 0 1 {name=l35 sig_type=std_logic lab=fold2}
T {matches M14} 2820 535 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 800 0 1 {name=M13 l=1.5u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 800 0 1 {name=l36 sig_type=std_logic lab=nmir}
N 2920 800 2920 830 {}
N 2920 830 2920 880 {}
T {matches M12} 2820 775 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 800 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 800 0 0 {name=l37 sig_type=std_logic lab=ENB}
N 3120 770 3120 440 {}
N 3120 800 3120 830 {}
N 3120 830 3120 880 {}
T {holds gate2 at VSS} 3220 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 80 0 0 {name=M21 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 80 0 0 {name=l38 sig_type=std_logic lab=pbias}
N 3440 80 3440 50 {}
N 3440 50 3440 0 {}
N 3440 110 3440 400 {}
N 3440 400 3440 680 {}
N 3440 680 3440 740 {}
N 3440 740 3440 770 {}
C {lab_pin.sym} 3440 400 0 1 {name=l39 sig_type=std_logic lab=OUT}
T {load, five references} 3540 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 800 0 0 {name=M20 l=0.5u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3440 800 3440 830 {}
N 3440 830 3440 880 {}
T {weak inversion at 25 uA,
keeps gate swing small} 3540 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3580 500 0 0 {name=C1 w=26e-6 l=26e-6 model=cap_cmim spiceprefix=X m=1}
N 3580 470 3580 440 {}
C {lab_pin.sym} 3580 440 0 0 {name=l40 sig_type=std_logic lab=gate2}
N 3580 530 3580 540 {}
N 3580 540 3580 560 {}
C {lab_pin.sym} 3580 540 0 0 {name=l41 sig_type=std_logic lab=zero}
T {miller, about 1 pF} 3700 475 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3580 590 0 0 {name=R1 w=2e-6 l=62e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 3580 620 3580 680 {}
N 3580 680 3440 680 {}
T {about 8 kOhm, zero just above
the unity-gain frequency} 3730 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 800 0 0 {name=M26 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 800 0 0 {name=l42 sig_type=std_logic lab=ENB}
N 3800 770 3800 740 {}
N 3800 740 3440 740 {}
N 3800 800 3800 830 {}
N 3800 830 3800 880 {}
T {discharges the 2 pF load} 3900 775 0 0 0.2 0.2 {}
