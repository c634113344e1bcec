A resistor and a capacitor pi as the switch bench sweeps them, written to switch_on.s2p and switch_off.s2p by tests/cases/generate.py (ngspice -b switch.cir)

* On: 20 ohm alone. Off: 8 fF across, with 10 fF at port 1 and 12 fF at port 2.
.param rseries=20 cseries=0 cport1=0 cport2=0
vport1 in 0 dc 0 ac 1 portnum=1 z0=50
rseries in out {rseries}
cseries in out {cseries}
cport1 in 0 {cport1}
cport2 out 0 {cport2}
vport2 out 0 dc 0 ac 0 portnum=2 z0=50

.csparam Rbase=50

.control
set filetype=ascii
sp lin 5 26e9 30e9 0
wrs2p switch_on.s2p
alterparam rseries=1e15
alterparam cseries=8f
alterparam cport1=10f
alterparam cport2=12f
reset
sp lin 5 26e9 30e9 0
wrs2p switch_off.s2p
.endc

.end
