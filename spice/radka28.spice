* radka28 top level

.subckt radka28 RFIN RFOUT VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN q=15

* Trim DAC and the two replica bias loops
xdac VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN itrim1 itrim2 nbias radka28_dac
xbias1 VDD VSS itrim1 nbias EN vbias1 radka28_bias
xbias2 VDD VSS itrim2 nbias EN vbias2 radka28_bias

* Amplifier stages
xstage1 VDD VSS RFIN vbias1 lbin1 base1 emitter1 collector1 radka28_stage1
xstage2 VDD VSS collector1 vbias2 lbin2 base2 VSS collector2 output2 radka28_stage2

* Supply decoupling
xdecap VDD VSS radka28_decap

* Inductors outside the core
xlb lbin1 base1 ind_q15 l=142p q={q}
xle emitter1 VSS ind_q15 l=120p q={q}
xlc1 VDD collector1 ind_q15 l=400p q={q}
xlb2 lbin2 base2 ind_q15 l=71.6p q={q}
xlc2 VDD collector2 ind_q15 l=303p q={q}
xlo output2 RFOUT ind_q15 l=38p q={q}

.ends radka28
