* radka28 core

.subckt radka28_core VDD VSS rfin itrim1 itrim2 nbias EN lbin1 base1 emitter1 collector1
+ supply1 feed2 base2 collector2 supply2 output2

* Replica bias loops
xbias1 VDD VSS itrim1 nbias EN vbias1 radka28_bias
xbias2 VDD VSS itrim2 nbias EN vbias2 radka28_bias

* Amplifier stages
xstage1 VDD VSS rfin vbias1 lbin1 base1 emitter1 collector1 supply1 radka28_stage1
xstage2 VDD VSS collector1 vbias2 feed2 base2 collector2 supply2 output2 radka28_stage2

* Supply decoupling
xdecap VDD VSS radka28_decap

.ends radka28_core
