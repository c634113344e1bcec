v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {radka28 input stage} -420 -260 0 0 0.3 0.3 {}
T {Lb, Le and Lc1 are lumped inductors outside the core, joined at the ports lbin, base, emitter, collector and supply} -420 -220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=rfin}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=lbin}
C {iopin.sym} -400 -10 0 0 {name=p6 lab=base}
C {iopin.sym} -400 20 0 0 {name=p7 lab=emitter}
C {iopin.sym} -400 50 0 0 {name=p8 lab=collector}
C {iopin.sym} -400 80 0 0 {name=p9 lab=supply}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN model=cap_cmim w=35.53e-6 l=35.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p10 lab=rfin}
C {lab_pin.sym} 0 30 0 1 {name=p11 lab=lbin}
T {1.9 pF, part of the input match with Lb and the pad} 20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB1 w=0.5e-6 l=6.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=p12 lab=vbias}
C {lab_pin.sym} 400 30 0 1 {name=p13 lab=lbin}
T {3.4 kohm base feed. 16 (Rf + Rb1) equals the replica's 94.4 kohm. Enters ahead of Lb to keep its noise off the base, and sets the base impedance that the collector ripple meets through Cmu} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 -30 0 1 {name=p14 lab=collector}
C {lab_pin.sym} 780 0 0 0 {name=p15 lab=base}
C {lab_pin.sym} 820 30 0 1 {name=p16 lab=emitter}
C {lab_pin.sym} 820 0 0 1 {name=p17 lab=VSS}
T {Two repeated Nx = 8 devices, 16 emitters at 0.34 mA each, noise optimum near 60 ohm} 820 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1220 -30 0 1 {name=p18 lab=collector}
C {lab_pin.sym} 1180 0 0 0 {name=p19 lab=base}
C {lab_pin.sym} 1220 30 0 1 {name=p20 lab=emitter}
C {lab_pin.sym} 1220 0 0 1 {name=p21 lab=VSS}
T {second half of Q1} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RP1 w=4e-6 l=0.733e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=p22 lab=supply}
C {lab_pin.sym} 0 290 0 1 {name=p23 lab=collector}
T {65 ohm across Lc1 sets the load's Q, so the input keeps a positive resistance above the band} 20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 260 0 0 {name=RD1 w=30e-6 l=4.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 230 0 1 {name=p24 lab=VDD}
C {lab_pin.sym} 400 290 0 1 {name=p25 lab=supply}
T {37 ohm feed drops 0.2 V at 5.4 mA, so the collector sits within 0.1 V of the replica's. Also damps Lc1 below the band. 30 um for the current} 420 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=CD1 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=p26 lab=supply}
C {lab_pin.sym} 800 290 0 1 {name=p27 lab=VSS}
T {2 pF returns Lc1 to VSS at RF} 820 310 0 0 0.2 0.2 {}
