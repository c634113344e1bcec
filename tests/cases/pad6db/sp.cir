6 dB pad S-parameters at 290 K, written to pad6db.s2p by tests/cases/generate.py (ngspice -b sp.cir)

* Pi pad, 2:1 in voltage (6.02 dB) and matched to 50 ohm
vport1 in 0 dc 0 ac 1 portnum=1 z0=50
rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150
vport2 out 0 dc 0 ac 0 portnum=2 z0=50

.temp 16.85
.csparam Rbase=50

.control
set filetype=ascii
sp lin 21 20e9 40e9 0
wrs2p pad6db.s2p
.endc

.end
