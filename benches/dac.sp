radka28 trim DAC step error over the 32 codes

* Supply, and the reference from a source of 1 Mohm and 0.2 pF as the fixture has it
Vsup vdd 0 dc {vdd}
Iref 0 iref dc 20u
Rref iref 0 1meg
Cref iref 0 0.2p

* Enable held high through its driver's 200 ohm
Ven en_drive 0 dc {vdd}
Ren en_drive en 200

* Code as a swept voltage, decoded into one static pin a bit
Vcode code 0 dc 0
Btrim4 trim4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Btrim3 trim3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Btrim2 trim2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Btrim1 trim1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Btrim0 trim0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

* Outputs held at the bias cells' input voltage of the corner, vitrim, which the
* configuration gives for each corner; the deck has no default, so a corner without it fails
Vhold1 itrim1 0 dc {vitrim}
Vhold2 itrim2 0 dc {vitrim}

Xdac vdd 0 iref trim4 trim3 trim2 trim1 trim0 en itrim1 itrim2 nbias radka28_dac

.control
save v(code) i(vhold1) i(vhold2)
dc vcode 0 31 1
set filetype=ascii
write dac.raw v(code) i(vhold1) i(vhold2)
.endc

.end
