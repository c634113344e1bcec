* radka28 inductors

.subckt radka28_inductors VSS lbin1 base1 emitter1 supply1 collector1 lbin2 base2 supply2
+ collector2 output2 RFOUT q=15
xlb lbin1 base1 ind_q15 l=162.9p q={q}
xle emitter1 VSS ind_q15 l=70.9p q={q}
xlc1 supply1 collector1 ind_q15 l=275.6p q={q}
xlb2 lbin2 base2 ind_q15 l=58.0p q={q}
xlc2 supply2 collector2 ind_q15 l=271.1p q={q}
xlo output2 RFOUT ind_q15 l=24.7p q={q}
.ends radka28_inductors
