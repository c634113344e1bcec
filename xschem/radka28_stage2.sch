v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {radka28 output stage} -420 -260 0 0 0.3 0.3 {}
T {Lb2, Lc2 and Lo are lumped inductors outside the core, joined at the ports lbin, base, collector, supply and output. The emitter returns at the core's VSS point} -420 -220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=input}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=lbin}
C {iopin.sym} -400 -10 0 0 {name=p6 lab=base}
C {iopin.sym} -400 20 0 0 {name=p7 lab=collector}
C {iopin.sym} -400 50 0 0 {name=p8 lab=supply}
C {iopin.sym} -400 80 0 0 {name=p9 lab=output}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p10 lab=input}
C {lab_pin.sym} 0 30 0 1 {name=p11 lab=lbin}
T {2 pF interstage DC block, 2.8 ohm at 28 GHz} 20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB2 w=0.5e-6 l=27.29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=p12 lab=vbias}
C {lab_pin.sym} 400 30 0 1 {name=p13 lab=lbin}
T {14 kohm base feed. 8 (Rf + Rb2) equals the replica's 160 kohm} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 -30 0 1 {name=p14 lab=collector}
C {lab_pin.sym} 780 0 0 0 {name=p15 lab=base}
C {lab_pin.sym} 820 30 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=p17 lab=VSS}
T {Eight emitters at the replica's current density, 2.7 mA} 820 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RP2 w=4e-6 l=1.98e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=p18 lab=supply}
C {lab_pin.sym} 1200 30 0 1 {name=p19 lab=collector}
T {145 ohm across Lc2 sets the output's Q and its match to the line} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RD2 w=16e-6 l=4.31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=p20 lab=VDD}
C {lab_pin.sym} 0 290 0 1 {name=p21 lab=supply}
T {74 ohm feed drops 0.2 V at 2.7 mA, as RD1 does for stage 1} 20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 260 0 0 {name=CD2 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 230 0 1 {name=p22 lab=supply}
C {lab_pin.sym} 400 290 0 1 {name=p23 lab=VSS}
T {2 pF returns Lc2 to VSS beside Q2} 420 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=COUT model=cap_cmim w=15.14e-6 l=15.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=p24 lab=collector}
C {lab_pin.sym} 800 290 0 1 {name=p25 lab=output}
T {0.35 pF series capacitor of the output match with Lo} 820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=ROUT w=2e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 1 {name=p26 lab=output}
C {lab_pin.sym} 1200 290 0 1 {name=p27 lab=VSS}
T {298 ohm to VSS absorbs the output below the band, where the series capacitor leaves the port reflective} 1220 310 0 0 0.2 0.2 {}
