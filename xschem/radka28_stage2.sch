v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {radka28 output stage} -420 -260 0 0 0.3 0.3 {}
T {Lb2, Le2, Lc2 and Lo are lumped inductors outside the core, joined at the ports lbin, base, emitter, collector and output} -420 -220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=input}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=lbin}
C {iopin.sym} -400 -10 0 0 {name=p6 lab=base}
C {iopin.sym} -400 20 0 0 {name=p7 lab=emitter}
C {iopin.sym} -400 50 0 0 {name=p8 lab=collector}
C {iopin.sym} -400 80 0 0 {name=p9 lab=output}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p10 lab=input}
C {lab_pin.sym} 0 30 0 1 {name=p11 lab=lbin}
T {1.95 pF interstage DC block} 20 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB2 w=0.5e-6 l=27.29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=p12 lab=vbias}
C {lab_pin.sym} 0 230 0 1 {name=p13 lab=lbin}
T {14 kohm base feed; 8 (Rf + Rb2) equals the replica's 160 kohm} 20 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 -30 0 1 {name=p14 lab=collector}
C {lab_pin.sym} 380 0 0 0 {name=p15 lab=base}
C {lab_pin.sym} 420 30 0 1 {name=p16 lab=emitter}
C {lab_pin.sym} 420 0 0 1 {name=p17 lab=VSS}
T {Eight emitters at the replica's current density, 2.88 mA at code 16} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RFB w=1e-6 l=2.05e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=p18 lab=collector}
C {lab_pin.sym} 800 30 0 1 {name=p19 lab=feedback}
T {600 ohm shunt feedback flattens the gain and lowers the stage Q} 820 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CFB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=p20 lab=feedback}
C {lab_pin.sym} 800 230 0 1 {name=p21 lab=base}
T {1.95 pF DC block of the feedback} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=COUT model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=p22 lab=collector}
C {lab_pin.sym} 1100 30 0 1 {name=p23 lab=output}
T {1.95 pF output DC block} 1120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=p24 lab=base}
C {lab_pin.sym} 1400 30 0 1 {name=p25 lab=VSS}
T {estimated wire load, 15 fF} 1420 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=p26 lab=collector}
C {lab_pin.sym} 1400 230 0 1 {name=p27 lab=VSS}
T {estimated wire load, 20 fF} 1420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=p28 lab=lbin}
C {lab_pin.sym} 1400 430 0 1 {name=p29 lab=VSS}
T {estimated wire load, 10 fF} 1420 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=p30 lab=output}
C {lab_pin.sym} 1700 30 0 1 {name=p31 lab=VSS}
T {estimated wire load, 10 fF} 1720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=p32 lab=emitter}
C {lab_pin.sym} 1700 230 0 1 {name=p33 lab=VSS}
T {estimated wire load, 5 fF} 1720 180 0 0 0.2 0.2 {}
