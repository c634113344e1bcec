v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=IREF}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=TRIM4}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -400 0 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -400 40 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -400 80 0 0 {name=p7 lab=TRIM0}
C {ipin.sym} -400 120 0 0 {name=p8 lab=EN}
C {iopin.sym} -400 160 0 0 {name=p9 lab=itrim1}
C {iopin.sym} -400 200 0 0 {name=p10 lab=itrim2}
C {opin.sym} -400 240 0 0 {name=p11 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=10u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {25 units of 1u/10u at 0.8 uA, pin 0.42 V. Never switched, so the reference always has a path} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l4 lab=enb}
C {lab_pin.sym} 680 0 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 720 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l7 lab=VDD}
T {enable inverter} 640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l8 lab=enb}
C {lab_pin.sym} 1380 0 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 1420 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l11 lab=VSS}
T {enable inverter} 1340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MENTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l12 lab=nbias}
C {lab_pin.sym} 2080 0 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 2120 30 0 1 {name=l14 lab=IREF}
C {lab_pin.sym} 2120 0 0 1 {name=l15 lab=VSS}
T {gate switch, static, carries no DC current} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MENTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l16 lab=nbias}
C {lab_pin.sym} 2780 0 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 2820 -30 0 1 {name=l18 lab=IREF}
C {lab_pin.sym} 2820 0 0 1 {name=l19 lab=VDD}
T {gate switch, PMOS half} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MENPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l20 lab=nbias}
C {lab_pin.sym} 3480 0 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 3520 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 3520 0 0 1 {name=l23 lab=VSS}
T {grounds every mirror gate and both tails when disabled} 3440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l24 lab=trim0_n}
C {lab_pin.sym} -20 360 0 0 {name=l25 lab=TRIM0}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 360 0 1 {name=l27 lab=VDD}
T {bit 0 inverter} -60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l28 lab=trim0_n}
C {lab_pin.sym} 680 360 0 0 {name=l29 lab=TRIM0}
C {lab_pin.sym} 720 390 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 720 360 0 1 {name=l31 lab=VSS}
T {bit 0 inverter} 640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MS0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l32 lab=g0}
C {lab_pin.sym} 1380 360 0 0 {name=l33 lab=TRIM0}
C {lab_pin.sym} 1420 390 0 1 {name=l34 lab=nbias}
C {lab_pin.sym} 1420 360 0 1 {name=l35 lab=VSS}
T {bit 0 gate switch} 1340 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 360 0 0 {name=MS0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l36 lab=g0}
C {lab_pin.sym} 2080 360 0 0 {name=l37 lab=trim0_n}
C {lab_pin.sym} 2120 330 0 1 {name=l38 lab=nbias}
C {lab_pin.sym} 2120 360 0 1 {name=l39 lab=VDD}
T {bit 0 gate switch, PMOS half} 2040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 360 0 0 {name=MS0D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l40 lab=g0}
C {lab_pin.sym} 2780 360 0 0 {name=l41 lab=trim0_n}
C {lab_pin.sym} 2820 390 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2820 360 0 1 {name=l43 lab=VSS}
T {leg gate 0 to VSS when the bit is low} 2740 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 360 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 390 0 1 {name=l44 lab=trim1_n}
C {lab_pin.sym} 3480 360 0 0 {name=l45 lab=TRIM1}
C {lab_pin.sym} 3520 330 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 3520 360 0 1 {name=l47 lab=VDD}
T {bit 1 inverter} 3440 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l48 lab=trim1_n}
C {lab_pin.sym} -20 720 0 0 {name=l49 lab=TRIM1}
C {lab_pin.sym} 20 750 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l51 lab=VSS}
T {bit 1 inverter} -60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=MS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l52 lab=g1}
C {lab_pin.sym} 680 720 0 0 {name=l53 lab=TRIM1}
C {lab_pin.sym} 720 750 0 1 {name=l54 lab=nbias}
C {lab_pin.sym} 720 720 0 1 {name=l55 lab=VSS}
T {bit 1 gate switch} 640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l56 lab=g1}
C {lab_pin.sym} 1380 720 0 0 {name=l57 lab=trim1_n}
C {lab_pin.sym} 1420 690 0 1 {name=l58 lab=nbias}
C {lab_pin.sym} 1420 720 0 1 {name=l59 lab=VDD}
T {bit 1 gate switch, PMOS half} 1340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=MS1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 1 {name=l60 lab=g1}
C {lab_pin.sym} 2080 720 0 0 {name=l61 lab=trim1_n}
C {lab_pin.sym} 2120 750 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2120 720 0 1 {name=l63 lab=VSS}
T {leg gate 1 to VSS when the bit is low} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 720 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l64 lab=trim2_n}
C {lab_pin.sym} 2780 720 0 0 {name=l65 lab=TRIM2}
C {lab_pin.sym} 2820 690 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 2820 720 0 1 {name=l67 lab=VDD}
T {bit 2 inverter} 2740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 720 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 690 0 1 {name=l68 lab=trim2_n}
C {lab_pin.sym} 3480 720 0 0 {name=l69 lab=TRIM2}
C {lab_pin.sym} 3520 750 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 3520 720 0 1 {name=l71 lab=VSS}
T {bit 2 inverter} 3440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l72 lab=g2}
C {lab_pin.sym} -20 1080 0 0 {name=l73 lab=TRIM2}
C {lab_pin.sym} 20 1110 0 1 {name=l74 lab=nbias}
C {lab_pin.sym} 20 1080 0 1 {name=l75 lab=VSS}
T {bit 2 gate switch} -60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1080 0 0 {name=MS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1110 0 1 {name=l76 lab=g2}
C {lab_pin.sym} 680 1080 0 0 {name=l77 lab=trim2_n}
C {lab_pin.sym} 720 1050 0 1 {name=l78 lab=nbias}
C {lab_pin.sym} 720 1080 0 1 {name=l79 lab=VDD}
T {bit 2 gate switch, PMOS half} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1080 0 0 {name=MS2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1050 0 1 {name=l80 lab=g2}
C {lab_pin.sym} 1380 1080 0 0 {name=l81 lab=trim2_n}
C {lab_pin.sym} 1420 1110 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1420 1080 0 1 {name=l83 lab=VSS}
T {leg gate 2 to VSS when the bit is low} 1340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1080 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1110 0 1 {name=l84 lab=trim3_n}
C {lab_pin.sym} 2080 1080 0 0 {name=l85 lab=TRIM3}
C {lab_pin.sym} 2120 1050 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2120 1080 0 1 {name=l87 lab=VDD}
T {bit 3 inverter} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1080 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1050 0 1 {name=l88 lab=trim3_n}
C {lab_pin.sym} 2780 1080 0 0 {name=l89 lab=TRIM3}
C {lab_pin.sym} 2820 1110 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2820 1080 0 1 {name=l91 lab=VSS}
T {bit 3 inverter} 2740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1080 0 0 {name=MS3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1050 0 1 {name=l92 lab=g3}
C {lab_pin.sym} 3480 1080 0 0 {name=l93 lab=TRIM3}
C {lab_pin.sym} 3520 1110 0 1 {name=l94 lab=nbias}
C {lab_pin.sym} 3520 1080 0 1 {name=l95 lab=VSS}
T {bit 3 gate switch} 3440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l96 lab=g3}
C {lab_pin.sym} -20 1440 0 0 {name=l97 lab=trim3_n}
C {lab_pin.sym} 20 1410 0 1 {name=l98 lab=nbias}
C {lab_pin.sym} 20 1440 0 1 {name=l99 lab=VDD}
T {bit 3 gate switch, PMOS half} -60 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1440 0 0 {name=MS3D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1410 0 1 {name=l100 lab=g3}
C {lab_pin.sym} 680 1440 0 0 {name=l101 lab=trim3_n}
C {lab_pin.sym} 720 1470 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 720 1440 0 1 {name=l103 lab=VSS}
T {leg gate 3 to VSS when the bit is low} 640 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1440 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l104 lab=trim4_n}
C {lab_pin.sym} 1380 1440 0 0 {name=l105 lab=TRIM4}
C {lab_pin.sym} 1420 1410 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1420 1440 0 1 {name=l107 lab=VDD}
T {bit 4 inverter} 1340 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1440 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 1 {name=l108 lab=trim4_n}
C {lab_pin.sym} 2080 1440 0 0 {name=l109 lab=TRIM4}
C {lab_pin.sym} 2120 1470 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2120 1440 0 1 {name=l111 lab=VSS}
T {bit 4 inverter} 2040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1440 0 0 {name=MS4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 1 {name=l112 lab=g4}
C {lab_pin.sym} 2780 1440 0 0 {name=l113 lab=TRIM4}
C {lab_pin.sym} 2820 1470 0 1 {name=l114 lab=nbias}
C {lab_pin.sym} 2820 1440 0 1 {name=l115 lab=VSS}
T {bit 4 gate switch} 2740 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1440 0 0 {name=MS4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 1 {name=l116 lab=g4}
C {lab_pin.sym} 3480 1440 0 0 {name=l117 lab=trim4_n}
C {lab_pin.sym} 3520 1410 0 1 {name=l118 lab=nbias}
C {lab_pin.sym} 3520 1440 0 1 {name=l119 lab=VDD}
T {bit 4 gate switch, PMOS half} 3440 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MS4D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l120 lab=g4}
C {lab_pin.sym} -20 1800 0 0 {name=l121 lab=trim4_n}
C {lab_pin.sym} 20 1830 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l123 lab=VSS}
T {leg gate 4 to VSS when the bit is low} -60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=M1LF l=10u w=21u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l124 lab=s1}
C {lab_pin.sym} 680 1800 0 0 {name=l125 lab=nbias}
C {lab_pin.sym} 720 1830 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 720 1800 0 1 {name=l127 lab=VSS}
T {84 percent, 21 units, always on} 640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=M1L4 l=10u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l128 lab=s1}
C {lab_pin.sym} 1380 1800 0 0 {name=l129 lab=g4}
C {lab_pin.sym} 1420 1830 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1420 1800 0 1 {name=l131 lab=VSS}
T {16 percent, 4 units} 1340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=M1L3 l=10u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l132 lab=s1}
C {lab_pin.sym} 2080 1800 0 0 {name=l133 lab=g3}
C {lab_pin.sym} 2120 1830 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2120 1800 0 1 {name=l135 lab=VSS}
T {8 percent, 2 units} 2040 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=M1L2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l136 lab=s1}
C {lab_pin.sym} 2780 1800 0 0 {name=l137 lab=g2}
C {lab_pin.sym} 2820 1830 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 2820 1800 0 1 {name=l139 lab=VSS}
T {4 percent, 1 unit} 2740 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1800 0 0 {name=M1L1S0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1770 0 1 {name=l140 lab=s1}
C {lab_pin.sym} 3480 1800 0 0 {name=l141 lab=g1}
C {lab_pin.sym} 3520 1830 0 1 {name=l142 lab=s1b1_1}
C {lab_pin.sym} 3520 1800 0 1 {name=l143 lab=VSS}
T {2 percent, 2 units in series. One long device would run 19 percent high} 3440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=M1L1S1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l144 lab=s1b1_1}
C {lab_pin.sym} -20 2160 0 0 {name=l145 lab=g1}
C {lab_pin.sym} 20 2190 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 20 2160 0 1 {name=l147 lab=VSS}
T {2 percent, series unit} -60 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2160 0 0 {name=M1L0S0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2130 0 1 {name=l148 lab=s1}
C {lab_pin.sym} 680 2160 0 0 {name=l149 lab=g0}
C {lab_pin.sym} 720 2190 0 1 {name=l150 lab=s1b0_1}
C {lab_pin.sym} 720 2160 0 1 {name=l151 lab=VSS}
T {1 percent, 4 units in series. One long device would run 19 percent high} 640 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2160 0 0 {name=M1L0S1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2130 0 1 {name=l152 lab=s1b0_1}
C {lab_pin.sym} 1380 2160 0 0 {name=l153 lab=g0}
C {lab_pin.sym} 1420 2190 0 1 {name=l154 lab=s1b0_2}
C {lab_pin.sym} 1420 2160 0 1 {name=l155 lab=VSS}
T {1 percent, series unit} 1340 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2160 0 0 {name=M1L0S2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 1 {name=l156 lab=s1b0_2}
C {lab_pin.sym} 2080 2160 0 0 {name=l157 lab=g0}
C {lab_pin.sym} 2120 2190 0 1 {name=l158 lab=s1b0_3}
C {lab_pin.sym} 2120 2160 0 1 {name=l159 lab=VSS}
T {1 percent, series unit} 2040 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2160 0 0 {name=M1L0S3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2130 0 1 {name=l160 lab=s1b0_3}
C {lab_pin.sym} 2780 2160 0 0 {name=l161 lab=g0}
C {lab_pin.sym} 2820 2190 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 2820 2160 0 1 {name=l163 lab=VSS}
T {1 percent, series unit} 2740 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2160 0 0 {name=MC1 l=0.5u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2130 0 1 {name=l164 lab=itrim1}
C {lab_pin.sym} 3480 2160 0 0 {name=l165 lab=vcasc}
C {lab_pin.sym} 3520 2190 0 1 {name=l166 lab=s1}
C {lab_pin.sym} 3520 2160 0 1 {name=l167 lab=VSS}
T {cascode for all legs, 12 fingers of 1u/0.5u. itrim moves 0.3 percent from 0.78 to 1.02 V} 3440 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=M2LF l=10u w=21u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l168 lab=s2}
C {lab_pin.sym} -20 2520 0 0 {name=l169 lab=nbias}
C {lab_pin.sym} 20 2550 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 20 2520 0 1 {name=l171 lab=VSS}
T {84 percent, 21 units, always on} -60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2520 0 0 {name=M2L4 l=10u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2490 0 1 {name=l172 lab=s2}
C {lab_pin.sym} 680 2520 0 0 {name=l173 lab=g4}
C {lab_pin.sym} 720 2550 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 720 2520 0 1 {name=l175 lab=VSS}
T {16 percent, 4 units} 640 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2520 0 0 {name=M2L3 l=10u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2490 0 1 {name=l176 lab=s2}
C {lab_pin.sym} 1380 2520 0 0 {name=l177 lab=g3}
C {lab_pin.sym} 1420 2550 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1420 2520 0 1 {name=l179 lab=VSS}
T {8 percent, 2 units} 1340 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2520 0 0 {name=M2L2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2490 0 1 {name=l180 lab=s2}
C {lab_pin.sym} 2080 2520 0 0 {name=l181 lab=g2}
C {lab_pin.sym} 2120 2550 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 2120 2520 0 1 {name=l183 lab=VSS}
T {4 percent, 1 unit} 2040 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2520 0 0 {name=M2L1S0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2490 0 1 {name=l184 lab=s2}
C {lab_pin.sym} 2780 2520 0 0 {name=l185 lab=g1}
C {lab_pin.sym} 2820 2550 0 1 {name=l186 lab=s2b1_1}
C {lab_pin.sym} 2820 2520 0 1 {name=l187 lab=VSS}
T {2 percent, 2 units in series. One long device would run 19 percent high} 2740 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2520 0 0 {name=M2L1S1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2490 0 1 {name=l188 lab=s2b1_1}
C {lab_pin.sym} 3480 2520 0 0 {name=l189 lab=g1}
C {lab_pin.sym} 3520 2550 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 3520 2520 0 1 {name=l191 lab=VSS}
T {2 percent, series unit} 3440 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=M2L0S0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l192 lab=s2}
C {lab_pin.sym} -20 2880 0 0 {name=l193 lab=g0}
C {lab_pin.sym} 20 2910 0 1 {name=l194 lab=s2b0_1}
C {lab_pin.sym} 20 2880 0 1 {name=l195 lab=VSS}
T {1 percent, 4 units in series. One long device would run 19 percent high} -60 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2880 0 0 {name=M2L0S1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2850 0 1 {name=l196 lab=s2b0_1}
C {lab_pin.sym} 680 2880 0 0 {name=l197 lab=g0}
C {lab_pin.sym} 720 2910 0 1 {name=l198 lab=s2b0_2}
C {lab_pin.sym} 720 2880 0 1 {name=l199 lab=VSS}
T {1 percent, series unit} 640 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2880 0 0 {name=M2L0S2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2850 0 1 {name=l200 lab=s2b0_2}
C {lab_pin.sym} 1380 2880 0 0 {name=l201 lab=g0}
C {lab_pin.sym} 1420 2910 0 1 {name=l202 lab=s2b0_3}
C {lab_pin.sym} 1420 2880 0 1 {name=l203 lab=VSS}
T {1 percent, series unit} 1340 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2880 0 0 {name=M2L0S3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2850 0 1 {name=l204 lab=s2b0_3}
C {lab_pin.sym} 2080 2880 0 0 {name=l205 lab=g0}
C {lab_pin.sym} 2120 2910 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 2120 2880 0 1 {name=l207 lab=VSS}
T {1 percent, series unit} 2040 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2880 0 0 {name=MC2 l=0.5u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2850 0 1 {name=l208 lab=itrim2}
C {lab_pin.sym} 2780 2880 0 0 {name=l209 lab=vcasc}
C {lab_pin.sym} 2820 2910 0 1 {name=l210 lab=s2}
C {lab_pin.sym} 2820 2880 0 1 {name=l211 lab=VSS}
T {cascode for all legs, 12 fingers of 1u/0.5u. itrim moves 0.3 percent from 0.78 to 1.02 V} 2740 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2880 0 0 {name=MVN l=10u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2850 0 1 {name=l212 lab=pcas}
C {lab_pin.sym} 3480 2880 0 0 {name=l213 lab=nbias}
C {lab_pin.sym} 3520 2910 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 3520 2880 0 1 {name=l215 lab=VSS}
T {2 units, 1.6 uA for the cascode bias} 3440 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3240 0 0 {name=MVP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l216 lab=pcas}
C {lab_pin.sym} -20 3240 0 0 {name=l217 lab=pcas}
C {lab_pin.sym} 20 3210 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 20 3240 0 1 {name=l219 lab=VDD}
T {cascode bias mirror} -60 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3240 0 0 {name=MVP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3270 0 1 {name=l220 lab=vcasc}
C {lab_pin.sym} 680 3240 0 0 {name=l221 lab=pcas}
C {lab_pin.sym} 720 3210 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 720 3240 0 1 {name=l223 lab=VDD}
T {wide for the 0.15 V left at ss, 1.08 V, -40 C} 640 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3240 0 0 {name=MVD1 l=10u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3210 0 1 {name=l224 lab=vmid}
C {lab_pin.sym} 1380 3240 0 0 {name=l225 lab=vmid}
C {lab_pin.sym} 1420 3270 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 1420 3240 0 1 {name=l227 lab=VSS}
T {2 units at the IREF density, so the legs run at the IREF pin voltage} 1340 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3240 0 0 {name=MVD2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3210 0 1 {name=l228 lab=vcasc}
C {lab_pin.sym} 2080 3240 0 0 {name=l229 lab=vcasc}
C {lab_pin.sym} 2120 3270 0 1 {name=l230 lab=vmid}
C {lab_pin.sym} 2120 3240 0 1 {name=l231 lab=VSS}
T {one cascode finger at the cascode density} 2040 3300 0 0 0.2 0.2 {}
T {radka28 trim DAC} -400 -500 0 0 0.3 0.3 {}
