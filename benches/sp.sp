radka28 S-parameters from 1 to 90 GHz

.include spice/inductor.spice
.include spice/radka28_inductors.spice
.include spice/radka28_core.spice
.include spice/radka28.spice
.include spice/fixture.spice

* 50 ohm ports: the source at the pad's ground, the line returning in VSS
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout vss dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.options method=gear reltol=1e-4

.control
* Sweep at the inductors' nominal Q, then at twice that
sp lin 179 1e9 90e9
wrs2p sp_q15.s2p
alterparam qind=30
reset
sp lin 179 1e9 90e9
wrs2p sp_q30.s2p
.endc

.end
