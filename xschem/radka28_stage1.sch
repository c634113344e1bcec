v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {radka28 input stage} -420 -260 0 0 0.3 0.3 {}
T {Lb, Le and Lc1 are lumped inductors outside the core, joined at the ports lbin, base, emitter and collector} -420 -220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=rfin}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=lbin}
C {iopin.sym} -400 -10 0 0 {name=p6 lab=base}
C {iopin.sym} -400 20 0 0 {name=p7 lab=emitter}
C {iopin.sym} -400 50 0 0 {name=p8 lab=collector}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p9 lab=rfin}
C {lab_pin.sym} 0 30 0 1 {name=p10 lab=lbin}
T {1.95 pF DC block, 2.9 ohm at 28 GHz} 20 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB1 w=0.5e-6 l=7.60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=p11 lab=vbias}
C {lab_pin.sym} 0 230 0 1 {name=p12 lab=lbin}
T {4 kohm base feed; 16 (Rf + Rb1) equals the replica's 160 kohm. Enters ahead of Lb to keep its noise off the base} 20 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 -30 0 1 {name=p13 lab=collector}
C {lab_pin.sym} 380 0 0 0 {name=p14 lab=base}
C {lab_pin.sym} 420 30 0 1 {name=p15 lab=emitter}
C {lab_pin.sym} 420 0 0 1 {name=p16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 170 0 1 {name=p17 lab=collector}
C {lab_pin.sym} 380 200 0 0 {name=p18 lab=base}
C {lab_pin.sym} 420 230 0 1 {name=p19 lab=emitter}
C {lab_pin.sym} 420 200 0 1 {name=p20 lab=VSS}
T {Two repeated Nx = 8 devices, 16 emitters at 0.34 mA each. The noise optimum source resistance of 16 emitters is near 60 ohm} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RP1 w=10e-6 l=1.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=p21 lab=VDD}
C {lab_pin.sym} 800 30 0 1 {name=p22 lab=collector}
T {46 ohm across Lc1 sets a low-Q broadband load, which keeps the two stages from regenerating through the shared ground strap} 820 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=p23 lab=base}
C {lab_pin.sym} 1100 30 0 1 {name=p24 lab=VSS}
T {estimated wire load, 20 fF} 1120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=p25 lab=collector}
C {lab_pin.sym} 1100 230 0 1 {name=p26 lab=VSS}
T {estimated wire load, 20 fF} 1120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=p27 lab=lbin}
C {lab_pin.sym} 1100 430 0 1 {name=p28 lab=VSS}
T {estimated wire load, 10 fF} 1120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=p29 lab=emitter}
C {lab_pin.sym} 1400 30 0 1 {name=p30 lab=VSS}
T {estimated wire load, 10 fF} 1420 -20 0 0 0.2 0.2 {}
