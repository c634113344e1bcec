Two pi networks swept as the sp bench sweeps, written to sp_q15.s2p and sp_q30.s2p by tests/cases/generate.py (ngspice -b sp.cir)

* A resistive pi with 50 fF across its series arm, so that K falls with frequency, then the
* same with a -200 ohm shunt at its input, so that K lies under 1 and rises with frequency
.param rin=150 rmid=37.5 rout=150
vport1 in 0 dc 0 ac 1 portnum=1 z0=50
rshunt1 in 0 {rin}
rseries in out {rmid}
rshunt2 out 0 {rout}
cseries in out 50f
vport2 out 0 dc 0 ac 0 portnum=2 z0=50

.csparam Rbase=50

.control
set filetype=ascii
sp lin 179 1e9 90e9 0
wrs2p sp_q15.s2p
alterparam rin=-200
alterparam rmid=50
alterparam rout=1k
reset
sp lin 179 1e9 90e9 0
wrs2p sp_q30.s2p
.endc

.end
