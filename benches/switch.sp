radka28 bypass switch NMOS as a two-port at 28 GHz

* Reference device: 40 um in 20 fingers of 2 um, from which the figures per um scale to any
* arm of the path. Fingers of 2 um keep each drawn finger's gate resistance low, and with an
* even count both outer diffusions are source (port 2), so the drain has the smaller junction.
.param fingers=20 finger_width=2u

* Gate drive of an on switch at the least supply, at every corner
.param von=1.08

* 50 ohm ports, both at 0 V by DC as the switch's channel is in the bypass path
Vport1 drain 0 dc 0 ac 1 portnum 1 z0 50
Vport2 source 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

Xswitch drain gate source 0 sg13_lv_nmos w={fingers*finger_width} l=0.13u ng={fingers}

* Gate fed through 10 kohm, as each switch of the path is
Rgate gate_drive gate 10k
Vgate gate_drive 0 dc {von}

.control
set filetype=ascii

* Print the simulated geometry for the figures per width
let width_um = @n.xswitch.nsg13_lv_nmos[w] * 1e6
let fingers = @n.xswitch.nsg13_lv_nmos[nf]
print width_um fingers

* Sweep on, then off with the gate at 0 V
sp lin 5 26e9 30e9
wrs2p switch_on.s2p
alter vgate dc=0
sp lin 5 26e9 30e9
wrs2p switch_off.s2p
.endc

.end
