* radka28 top level

.subckt radka28 RFIN RFOUT VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN q=15 k_lb_lc1=0
+ k_lb_lc2=0 k_lb_lo=0

* Trim DAC
xdac VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN itrim1 itrim2 nbias radka28_dac

* Drawn core
xcore VDD VSS RFIN itrim1 itrim2 nbias EN lbin1 base1 emitter1 collector1 supply1
+ feed2 base2 collector2 supply2 output2 radka28_core

* Inductors outside the core
xind VSS lbin1 base1 emitter1 supply1 collector1 feed2 base2 supply2 collector2 output2 RFOUT
+ radka28_inductors q={q} k_lb_lc1={k_lb_lc1} k_lb_lc2={k_lb_lc2} k_lb_lo={k_lb_lo}

.ends radka28
