v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Undamped bank, 4 x 5.4 pF: sets the supply loop's rings near 1.3 GHz} 0 -140 0 0 0.25 0.25 {}
T {Damped bank, 12 x 5.4 pF behind about 5 ohm: at least 3 times the undamped bank, R near Z0 of the 0.6 nH loop} 500 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p1 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=p3 lab=VDD}
C {lab_pin.sym} 100 30 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=p5 lab=VDD}
C {lab_pin.sym} 200 30 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C4 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} 300 30 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C5 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=p11 lab=damp}
C {lab_pin.sym} 500 30 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C6 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=p13 lab=damp}
C {lab_pin.sym} 600 30 0 1 {name=p14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C7 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=p15 lab=damp}
C {lab_pin.sym} 700 30 0 1 {name=p16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C8 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p17 lab=damp}
C {lab_pin.sym} 800 30 0 1 {name=p18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C9 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=p19 lab=damp}
C {lab_pin.sym} 900 30 0 1 {name=p20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C10 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=p21 lab=damp}
C {lab_pin.sym} 1000 30 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C11 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=p23 lab=damp}
C {lab_pin.sym} 1100 30 0 1 {name=p24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C12 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=p25 lab=damp}
C {lab_pin.sym} 1200 30 0 1 {name=p26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C13 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=p27 lab=damp}
C {lab_pin.sym} 1300 30 0 1 {name=p28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C14 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=p29 lab=damp}
C {lab_pin.sym} 1400 30 0 1 {name=p30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C15 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=p31 lab=damp}
C {lab_pin.sym} 1500 30 0 1 {name=p32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C16 model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=p33 lab=damp}
C {lab_pin.sym} 1600 30 0 1 {name=p34 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R1 w=40.54e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Wide and short for about 5 ohm with its contacts. The PDK allows no rppd shorter than 0.5 um} 430 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -230 0 1 {name=p100 lab=VDD}
C {lab_pin.sym} 400 -170 0 1 {name=p101 lab=damp}
C {iopin.sym} -200 -250 0 0 {name=p102 lab=VDD}
C {iopin.sym} -200 -220 0 0 {name=p103 lab=VSS}
