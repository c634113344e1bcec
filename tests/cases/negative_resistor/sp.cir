Pi network with a negative shunt resistor, written to negative_resistor.s2p by tests/cases/generate.py (ngspice -b sp.cir)

* Y11 = 15 mS, Y22 = 21 mS, Y12 = Y21 = -20 mS, so K = (2 Y11 Y22 - Y12 Y21) / |Y12 Y21| = 0.575
vport1 in 0 dc 0 ac 1 portnum=1 z0=50
rnegative in 0 -200
rseries in out 50
rshunt out 0 1k
vport2 out 0 dc 0 ac 0 portnum=2 z0=50

.csparam Rbase=50

.control
set filetype=ascii
sp lin 21 20e9 40e9 0
wrs2p negative_resistor.s2p
.endc

.end
