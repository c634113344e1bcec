radka28 start-up from a supply ramp

.include spice/inductor.spice
.include spice/radka28_inductors.spice
.include spice/radka28_core.spice
.include spice/radka28.spice
.include spice/fixture.spice

* Start from rest: every node at 0 V, the supply ramps in 1 us, EN stays low until 4 us
.param supply0=0 tramp=1u en0=0 ten=4u

.options method=gear reltol=1e-4

.control
save i(vsup) v(iref) v(en)
tran 5n 10u uic
set filetype=ascii
write startup.raw i(vsup) v(iref) v(en)
.endc

.end
