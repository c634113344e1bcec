v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {radka28 output stage} -420 -260 0 0 0.3 0.3 {}
T {Lb2, Lc2 and Lo are lumped inductors outside the core, joined at the ports feed, base, collector, supply and output. Lb2 runs from the base to the decoupled feed node. The emitter returns at the core's VSS point} -420 -220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=input}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=feed}
C {iopin.sym} -400 -10 0 0 {name=p6 lab=base}
C {iopin.sym} -400 20 0 0 {name=p7 lab=collector}
C {iopin.sym} -400 50 0 0 {name=p8 lab=supply}
C {iopin.sym} -400 80 0 0 {name=p9 lab=output}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=11.03e-6 l=11.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p10 lab=input}
C {lab_pin.sym} 0 30 0 1 {name=p11 lab=base}
T {0.18 pF series arm of the high-pass interstage with Lb2. Small, so that C_N divides the supply ripple on the collector by 200} 20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN w=0.5e-6 l=17.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=p12 lab=vbias}
C {lab_pin.sym} 400 30 0 1 {name=p13 lab=feed}
T {9.3 kohm feed of node N. 8 (Rf + Rn) equals the replica's 94.4 kohm; with C_N, 0.35 us} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 -30 0 1 {name=p14 lab=collector}
C {lab_pin.sym} 780 0 0 0 {name=p15 lab=base}
C {lab_pin.sym} 820 30 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=p17 lab=VSS}
T {Eight emitters at the replica's current density, 2.7 mA} 820 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RP2 w=4e-6 l=1.116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=p18 lab=supply}
C {lab_pin.sym} 1200 30 0 1 {name=p19 lab=collector}
T {90 ohm across Lc2 sets the output's Q and its match to the line} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RD2 w=16e-6 l=4.31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=p20 lab=VDD}
C {lab_pin.sym} 0 290 0 1 {name=p21 lab=supply}
T {74 ohm feed drops 0.2 V at 2.7 mA, as RD1 does for stage 1} 20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 260 0 0 {name=CD2 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 230 0 1 {name=p22 lab=supply}
C {lab_pin.sym} 400 290 0 1 {name=p23 lab=VSS}
T {2 pF returns Lc2 to VSS beside Q2} 420 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=COUT model=cap_cmim w=11.83e-6 l=11.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=p24 lab=collector}
C {lab_pin.sym} 800 290 0 1 {name=p25 lab=output}
T {0.21 pF series capacitor of the output match with Lo} 820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=ROUT w=2e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 1 {name=p26 lab=output}
C {lab_pin.sym} 1200 290 0 1 {name=p27 lab=VSS}
T {298 ohm to VSS absorbs the output below the band, where the series capacitor leaves the port reflective} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=CN1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 490 0 1 {name=p42 lab=feed}
C {lab_pin.sym} 1600 550 0 1 {name=p43 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 520 0 0 {name=CN2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=p44 lab=feed}
C {lab_pin.sym} 1900 550 0 1 {name=p45 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 520 0 0 {name=CN3 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 490 0 1 {name=p46 lab=feed}
C {lab_pin.sym} 2200 550 0 1 {name=p47 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2500 520 0 0 {name=CN4 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 490 0 1 {name=p48 lab=feed}
C {lab_pin.sym} 2500 550 0 1 {name=p49 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 880 0 0 {name=CN5 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 850 0 1 {name=p50 lab=feed}
C {lab_pin.sym} 1600 910 0 1 {name=p51 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 880 0 0 {name=CN6 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 850 0 1 {name=p52 lab=feed}
C {lab_pin.sym} 1900 910 0 1 {name=p53 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 880 0 0 {name=CN7 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 850 0 1 {name=p54 lab=feed}
C {lab_pin.sym} 2200 910 0 1 {name=p55 lab=VSS}
T {C_N, seven plates of 5.4 pF (38 pF). Returns Lb2 to VSS at RF and holds N still at 10 MHz} 1600 1000 0 0 0.2 0.2 {}
