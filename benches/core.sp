radka28 core supply current at code 16

.include spice/inductor.spice
.include spice/radka28_inductors.spice
.include spice/radka28_core.spice

* Supply behind 0.3 nH in each rail, the RF reference 50 pH from VSS
Vsup vs vr dc {vdd}
Lsup vs vdd 0.3n
Lret vss vr 0.3n
Lstrap vss 0 50p
Rrail vr 0 1meg

* Enable from a driver on the same supply, raised at 100 ns
Ven en_drive vr dc 0 pwl(0 0 100n 0 101n {vdd})
Ren en_drive en 200

* Trim currents of code 16 from cascoded DAC legs, about 10 Mohm and 0.1 pF each
Itrim1 itrim1 vr dc 20u
Rtrim1 itrim1 vr 10meg
Ctrim1 itrim1 vr 0.1p
Itrim2 itrim2 vr dc 20u
Rtrim2 itrim2 vr 10meg
Ctrim2 itrim2 vr 0.1p

* Tail bias from a diode like the DAC's reference, behind its enable switch, fed
* from a supply of its own so that vsup carries the core's current alone
Vbench vb vr dc {vdd}
Iref vb ndiode dc 20u
Xdiode ndiode ndiode vr vr sg13_lv_nmos w=25u l=10u ng=25 m=1
Rswitch ndiode nbias 5k

* Terminated RF ports and the inductors
Rsource rfin 0 50
Rload rfout vss 50
Xcore vdd vss rfin itrim1 itrim2 nbias en lbin1 base1 emitter1 collector1 supply1
+ lbin2 base2 collector2 supply2 output2 radka28_core
Xind vss lbin1 base1 emitter1 supply1 collector1 lbin2 base2 supply2 collector2 output2 rfout
+ radka28_inductors

.options method=gear reltol=1e-4

.control
save i(vsup) i(iref)
tran 10n 5u
meas tran supply avg i(vsup) from=4u to=5u
let idd_ma = -1e3 * supply
print idd_ma
.endc

.end
