v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The six inductors as drawn, each the kit's inductor2 between its two ports. Their substrate terminals share
the net sub, which has no tap in this cell; in the macro the core's substrate taps tie it to VSS.} -200 -420 0 0 0.3 0.3 {}
T {Sizes come from radka28_inductor_sizes.spice, which make writes from layout/radka28_inductor_sizes.toml.} -200 -390 0 0 0.25 0.25 {}
T {Lb: two turns at the least d for w = 2 um;
with its leads and feeds, which run as a
pair to the PCell below the core, 388 pH by
hand estimate against 355.6 pH} -20 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=Lb w=\{lb_w\} s=\{lb_s\} d=\{lb_d\} nr_r=\{lb_nr_r\} m=1 device=inductor2}
C {lab_pin.sym} 0 -30 0 1 {name=p1 lab=lbin1}
C {lab_pin.sym} 0 30 0 1 {name=p2 lab=base1}
C {lab_pin.sym} 30 30 0 1 {name=p3 lab=sub}
T {Le: the least one-turn coil; its leads and
feeds alone come to 88 pH by hand estimate,
111 pH in all against 53.6 pH} 380 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/inductor.sym} 400 0 0 0 {name=Le w=\{le_w\} s=\{le_s\} d=\{le_d\} nr_r=\{le_nr_r\} m=1 device=inductor2}
C {lab_pin.sym} 400 -30 0 1 {name=p4 lab=emitter1}
C {lab_pin.sym} 400 30 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 430 30 0 1 {name=p6 lab=sub}
T {Lc1: one turn of w = 5 um, d = 40 um; with
its leads and feeds, 330 pH by hand estimate
against 327.8 pH} 780 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/inductor.sym} 800 0 0 0 {name=Lc1 w=\{lc1_w\} s=\{lc1_s\} d=\{lc1_d\} nr_r=\{lc1_nr_r\} m=1 device=inductor2}
C {lab_pin.sym} 800 -30 0 1 {name=p7 lab=supply1}
C {lab_pin.sym} 800 30 0 1 {name=p8 lab=collector1}
C {lab_pin.sym} 830 30 0 1 {name=p9 lab=sub}
T {Lb2: the least one-turn coil; the leads and
the feeds from base2 to node N alone come to
324 pH by hand estimate, 347 pH in all
against 131.9 pH} 1180 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/inductor.sym} 1200 0 0 0 {name=Lb2 w=\{lb2_w\} s=\{lb2_s\} d=\{lb2_d\} nr_r=\{lb2_nr_r\} m=1 device=inductor2}
C {lab_pin.sym} 1200 -30 0 1 {name=p10 lab=feed2}
C {lab_pin.sym} 1200 30 0 1 {name=p11 lab=base2}
C {lab_pin.sym} 1230 30 0 1 {name=p12 lab=sub}
T {Lc2: one turn of w = 5 um, d = 52 um; with
its leads and feeds, 324 pH by hand estimate
against 333.1 pH} 1580 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/inductor.sym} 1600 0 0 0 {name=Lc2 w=\{lc2_w\} s=\{lc2_s\} d=\{lc2_d\} nr_r=\{lc2_nr_r\} m=1 device=inductor2}
C {lab_pin.sym} 1600 -30 0 1 {name=p13 lab=supply2}
C {lab_pin.sym} 1600 30 0 1 {name=p14 lab=collector2}
C {lab_pin.sym} 1630 30 0 1 {name=p15 lab=sub}
T {Lo: the least one-turn coil; the leads and
the run from output2 to the floor plan's
edge alone come to 221 pH by hand estimate,
244 pH in all against 45.8 pH} 1980 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/inductor.sym} 2000 0 0 0 {name=Lo w=\{lo_w\} s=\{lo_s\} d=\{lo_d\} nr_r=\{lo_nr_r\} m=1 device=inductor2}
C {lab_pin.sym} 2000 -30 0 1 {name=p16 lab=output2}
C {lab_pin.sym} 2000 30 0 1 {name=p17 lab=RFOUT}
C {lab_pin.sym} 2030 30 0 1 {name=p18 lab=sub}
C {iopin.sym} -200 -340 0 0 {name=p19 lab=VSS}
C {iopin.sym} -200 -320 0 0 {name=p20 lab=lbin1}
C {iopin.sym} -200 -300 0 0 {name=p21 lab=base1}
C {iopin.sym} -200 -280 0 0 {name=p22 lab=emitter1}
C {iopin.sym} -200 -260 0 0 {name=p23 lab=supply1}
C {iopin.sym} -200 -240 0 0 {name=p24 lab=collector1}
C {iopin.sym} -200 -220 0 0 {name=p25 lab=feed2}
C {iopin.sym} -200 -200 0 0 {name=p26 lab=base2}
C {iopin.sym} -200 -180 0 0 {name=p27 lab=supply2}
C {iopin.sym} -200 -160 0 0 {name=p28 lab=collector2}
C {iopin.sym} -200 -140 0 0 {name=p29 lab=output2}
C {iopin.sym} -200 -120 0 0 {name=p30 lab=RFOUT}
C {code.sym} 2600 -340 0 0 {name=sizes only_toplevel=false value=".include radka28_inductor_sizes.spice"}
