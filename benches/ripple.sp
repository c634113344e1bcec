radka28 supply ripple at the stages' base-emitter junctions

.include spice/inductor.spice
.include spice/radka28_inductors.spice
.include spice/radka28_core.spice
.include spice/radka28.spice
.include spice/fixture.spice

* A 1 V AC ripple on the supply source; the terminated RF ports carry none
.param ripple=1
Rsource rfin 0 50
Rload rfout vss 50

.options method=gear reltol=1e-4

.control
ac lin 1 10e6 10e6

* Refer each junction's ripple to the ripple between the macro's own supply pins
let supply = v(vdd) - v(vss)
let vbe1_ripple = mag((v(xdut.base1) - v(xdut.emitter1)) / supply)
let vbe2_ripple = mag((v(xdut.base2) - v(vss)) / supply)
let vbe_ripple = vbe1_ripple + vbe2_ripple
print vbe1_ripple vbe2_ripple vbe_ripple
.endc

.end
