* radka28 inductors

* Each inductor is written out as L in series with the R that gives it its Q at 28 GHz,
* so that a coupling can name it. The couplings are zero in the macro; the robustness
* bench sets one at a time.
.subckt radka28_inductors VSS lbin1 base1 emitter1 supply1 collector1 feed2 base2 supply2
+ collector2 output2 RFOUT q=15 k_lb_lc1=0 k_lb_lc2=0 k_lb_lo=0
.param lb=355.6p le=53.6p lc1=327.8p lb2=131.9p lc2=333.1p lo=45.8p
.param w28={2*3.14159265358979*28e9}

* Stage 1: base, emitter and load
Lb lbin1 lb_loss {lb}
Rb lb_loss base1 {w28*lb/q}
Le emitter1 le_loss {le}
Re le_loss VSS {w28*le/q}
Lc1 supply1 lc1_loss {lc1}
Rc1 lc1_loss collector1 {w28*lc1/q}

* Stage 2: the shunt inductor from the base to the decoupled node N, the load and the output
Lb2 feed2 lb2_loss {lb2}
Rb2 lb2_loss base2 {w28*lb2/q}
Lc2 supply2 lc2_loss {lc2}
Rc2 lc2_loss collector2 {w28*lc2/q}
Lo output2 lo_loss {lo}
Ro lo_loss RFOUT {w28*lo/q}

* Couplings of the input inductor to the others
Klb_lc1 Lb Lc1 {k_lb_lc1}
Klb_lc2 Lb Lc2 {k_lb_lc2}
Klb_lo Lb Lo {k_lb_lo}
.ends radka28_inductors
