* radka28 inductors

.subckt radka28_inductors VSS lbin1 base1 emitter1 supply1 collector1 lbin2 base2 supply2
+ collector2 output2 RFOUT q=15
xlb lbin1 base1 ind_q15 l=188.8p q={q}
xle emitter1 VSS ind_q15 l=42.4p q={q}
xlc1 supply1 collector1 ind_q15 l=264.8p q={q}
xlb2 lbin2 base2 ind_q15 l=62.3p q={q}
xlc2 supply2 collector2 ind_q15 l=260.4p q={q}
xlo output2 RFOUT ind_q15 l=29.2p q={q}
.ends radka28_inductors
