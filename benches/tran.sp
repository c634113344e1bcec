radka28 transient gain of a 28 GHz tone

.include spice/inductor.spice
.include spice/radka28_inductors.spice
.include spice/radka28_core.spice
.include spice/radka28.spice
.include spice/fixture.spice

* Start from rest with EN low, raise it at 100 ns
.param en0=0 ten=100n

* -40 dBm available from a 50 ohm source, tone from 4 us
Vsrc src 0 dc 0 sin(0 6.32456m 28e9 4u)
Rsrc src rfin 50
Rload rfout vss 50

* Force steps of 0.5 ps once the tone starts; before it the step stays coarse
Vstep stepguard 0 pulse(0 1 4u 0.5p 0.5p 0.5p 2p)
Rstep stepguard 0 1k

.options method=gear reltol=1e-4

.control
save v(rfout) v(vss) v(src) i(vsup)
tran 20n 4.0006u
set filetype=ascii
write tran.raw v(rfout) v(vss) v(src) i(vsup)
.endc

.end
