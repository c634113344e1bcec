* Hand-written in the form of the kit's KLayout LVS netlist, with unequal sizes
.SUBCKT radka28_inductors LA|lbin1 LB|base1 LB|collector1 LA|supply1 LB|VSS
+ LA|emitter1 LB|base2 LA|output2 LB|RFOUT LB|collector2 LA|supply2 LA|feed2
1$1 LA|lbin1 LB|base1 \$1 inductor w=2u s=2.097u d=25.866u nr_r=2
2$2 LB|collector1 LA|supply1 \$1 inductor w=5u s=2.1u d=52u nr_r=1
3$3 LB|VSS LA|emitter1 \$1 inductor w=2u s=2.1u d=14.76u nr_r=1
4$4 LA|output2 LB|RFOUT \$1 inductor w=3u s=2.5u d=20u nr_r=1
5$5 LB|base2 LA|feed2 \$1 inductor w=2u s=2.1u d=14.76u nr_r=1
6$6 LA|supply2 LB|collector2 \$1
+ inductor w=6u s=2.1u d=60u nr_r=1
.ENDS radka28_inductors
