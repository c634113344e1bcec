v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=itrim}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=EN}
C {opin.sym} -400 0 0 0 {name=p5 lab=vbias}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QREP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=base}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {replica, one emitter at the stages' current density, 0.355 mA at code 16} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RC w=2e-6 l=6.269u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 700 30 0 1 {name=l5 lab=x}
T {850 ohm, 0.3 V at 0.35 mA. Code 16 then gives 9 mA at 27 C, and the untrimmed current stays inside 7.5 to 10.5 mA over the corners} 640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -2000 -720 0 0 {name=RZS1 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2000 -750 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} -2000 -690 0 1 {name=l61 lab=zs1}
C {sg13g2_pr/rsil.sym} -1800 -720 0 0 {name=RZS2 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1800 -750 0 1 {name=l62 lab=zs1}
C {lab_pin.sym} -1800 -690 0 1 {name=l63 lab=zs2}
C {sg13g2_pr/rsil.sym} -1600 -720 0 0 {name=RZS3 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1600 -750 0 1 {name=l64 lab=zs2}
C {lab_pin.sym} -1600 -690 0 1 {name=l65 lab=zs3}
C {sg13g2_pr/rsil.sym} -1400 -720 0 0 {name=RZS4 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 -750 0 1 {name=l66 lab=zs3}
C {lab_pin.sym} -1400 -690 0 1 {name=l67 lab=zs4}
C {sg13g2_pr/rsil.sym} -1200 -720 0 0 {name=RZS5 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -750 0 1 {name=l68 lab=zs4}
C {lab_pin.sym} -1200 -690 0 1 {name=l69 lab=zs5}
C {sg13g2_pr/rsil.sym} -1000 -720 0 0 {name=RZS6 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -750 0 1 {name=l70 lab=zs5}
C {lab_pin.sym} -1000 -690 0 1 {name=l71 lab=zs6}
C {sg13g2_pr/rsil.sym} -800 -720 0 0 {name=RZS7 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -750 0 1 {name=l72 lab=zs6}
C {lab_pin.sym} -800 -690 0 1 {name=l73 lab=zs7}
C {sg13g2_pr/rsil.sym} -600 -720 0 0 {name=RZS8 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -750 0 1 {name=l74 lab=zs7}
C {lab_pin.sym} -600 -690 0 1 {name=l75 lab=zs8}
C {sg13g2_pr/rsil.sym} -400 -720 0 0 {name=RZS9 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -750 0 1 {name=l76 lab=zs8}
C {lab_pin.sym} -400 -690 0 1 {name=l77 lab=zs9}
C {sg13g2_pr/rsil.sym} -200 -720 0 0 {name=RZS10 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -750 0 1 {name=l78 lab=zs9}
C {lab_pin.sym} -200 -690 0 1 {name=l79 lab=zs10}
C {sg13g2_pr/rsil.sym} 0 -720 0 0 {name=RZS11 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -750 0 1 {name=l80 lab=zs10}
C {lab_pin.sym} 0 -690 0 1 {name=l81 lab=zs11}
C {sg13g2_pr/rsil.sym} 200 -720 0 0 {name=RZS12 w=0.5e-6 l=52.985u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -750 0 1 {name=l82 lab=zs11}
C {lab_pin.sym} 200 -690 0 1 {name=l83 lab=zmid}
T {8.8 kohm of rsil in twelve repeated segments, drawn as they are. Its +3100 ppm/K against rppd's +170 makes RZ / RC, and the stage currents, rise by about 1500 ppm/K} -2000 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -360 0 0 {name=RZP w=2e-6 l=47.42u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -390 0 1 {name=l50 lab=zmid}
C {lab_pin.sym} 1400 -330 0 1 {name=l51 lab=itrim}
T {6.2 kohm of rppd, the same width as RC} 1340 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l8 lab=mir}
C {lab_pin.sym} 2080 0 0 0 {name=l9 lab=itrim}
C {lab_pin.sym} 2120 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 2120 0 0 1 {name=l11 lab=VSS}
T {weak inversion leaves the tail 0.37 V at ss, 1.08 V, -40 C} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l12 lab=gate}
C {lab_pin.sym} 2780 0 0 0 {name=l13 lab=x}
C {lab_pin.sym} 2820 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 2820 0 0 1 {name=l15 lab=VSS}
T {matches M1, 16 um2 for offset} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=M3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l16 lab=mir}
C {lab_pin.sym} 3480 0 0 0 {name=l17 lab=mir}
C {lab_pin.sym} 3520 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 3520 0 0 1 {name=l19 lab=VDD}
T {gate-source voltage equal to MO's, so both pair drains sit alike} 3440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M4 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l20 lab=gate}
C {lab_pin.sym} -20 360 0 0 {name=l21 lab=mir}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 20 360 0 1 {name=l23 lab=VDD}
T {matches M3} -60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MT l=10u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 680 360 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 720 390 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 720 360 0 1 {name=l27 lab=VSS}
T {8 DAC units, 6.4 uA. Less slews too slowly and overshoots at start-up} 640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 360 0 0 {name=MO l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 390 0 1 {name=l28 lab=b}
C {lab_pin.sym} 1380 360 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 1420 330 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1420 360 0 1 {name=l31 lab=VDD}
T {wide, since only 0.09 V is left at ss, 1.08 V, 85 C} 1340 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 360 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l32 lab=gate}
C {lab_pin.sym} 2080 360 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 2120 330 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 2120 360 0 1 {name=l35 lab=VDD}
T {holds MO off when disabled} 2040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 360 0 0 {name=RPD w=0.5e-6 l=354.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 330 0 1 {name=l36 lab=b}
C {lab_pin.sym} 2800 390 0 1 {name=l37 lab=VSS}
T {180 kohm, 5 uA. Discharges B and vbias when disabled} 2740 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 360 0 0 {name=RREP w=0.5e-6 l=181.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 330 0 1 {name=l38 lab=b}
C {lab_pin.sym} 3500 390 0 1 {name=l39 lab=base}
T {94.4 kohm = 16 (Rf + Rb1) = 8 (Rf + Rn)} 3440 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CREP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 1 {name=l40 lab=b}
C {lab_pin.sym} 0 750 0 1 {name=l41 lab=base}
T {0.1 pF lead across RREP. The base pole falls near the crossover when beta is high} -60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 720 0 0 {name=RF w=0.5e-6 l=4.54u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 690 0 1 {name=l42 lab=b}
C {lab_pin.sym} 700 750 0 1 {name=l43 lab=vbias}
T {2.5 kohm, same width as RREP and Rb1} 640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 720 0 0 {name=CFA model=cap_cmim w=68.8u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 690 0 1 {name=l44 lab=vbias}
C {lab_pin.sym} 1400 750 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1080 0 0 {name=CFB model=cap_cmim w=68.8u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1050 0 1 {name=l52 lab=vbias}
C {lab_pin.sym} 1400 1110 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1440 0 0 {name=CFC model=cap_cmim w=68.8u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1410 0 1 {name=l54 lab=vbias}
C {lab_pin.sym} 1400 1470 0 1 {name=l55 lab=VSS}
T {three plates of 8.4 pF (25 pF), 2.5 MHz with Rf. Less lets the supply ripple through B reach stage 1 at ff, -40 C and ss, 85 C} 1340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 720 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 690 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2100 750 0 1 {name=l47 lab=gate}
T {2.4 pF dominant pole. Tied to VDD so that MO's gate follows supply ripple} 2040 780 0 0 0.2 0.2 {}
T {radka28 replica bias cell} -400 -500 0 0 0.3 0.3 {}
