radka28 noise from 26 to 30 GHz

.include spice/inductor.spice
.include spice/radka28_inductors.spice
.include spice/radka28_core.spice
.include spice/radka28.spice
.include spice/fixture.spice

* 50 ohm source at the pad and a silent 50 ohm line returning in VSS
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
Rload rfout vss 50 noisy=0

.control
* Write every device's part; the reader drops the part names that PSP and rppd repeat
noise v(rfout,vss) Vsrc lin 9 26e9 30e9 1
setplot noise1
set filetype=ascii
write noise.raw all
.endc

.end
