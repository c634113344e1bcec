* radka28 top level

.subckt radka28 RFIN RFOUT VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN q=15

* Trim DAC
xdac VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN itrim1 itrim2 nbias radka28_dac

* Drawn core
xcore VDD VSS RFIN itrim1 itrim2 nbias EN lbin1 base1 emitter1 collector1 supply1
+ lbin2 base2 collector2 supply2 output2 radka28_core

* Inductors outside the core
xlb lbin1 base1 ind_q15 l=162.9p q={q}
xle emitter1 VSS ind_q15 l=70.9p q={q}
xlc1 supply1 collector1 ind_q15 l=275.6p q={q}
xlb2 lbin2 base2 ind_q15 l=58.0p q={q}
xlc2 supply2 collector2 ind_q15 l=271.1p q={q}
xlo output2 RFOUT ind_q15 l=24.7p q={q}

.ends radka28
