radka28 inductor cell: series inductance of each inductor at 1 GHz

* Each inductor takes a 1 A test current at one end and is held at 0 V at the other, so the
* driven end's voltage is its impedance. The inductor2 model is the stand-in that signoff
* includes; its feeds carry only their capacitance in the extracted cell.
Xind vss lbin1 base1 emitter1 supply1 collector1 feed2 base2 supply2 collector2 output2 rfout
+ radka28_inductors

* Held ends
Vvss vss 0 dc 0
Vbase1 base1 0 dc 0
Vsupply1 supply1 0 dc 0
Vbase2 base2 0 dc 0
Vsupply2 supply2 0 dc 0
Vrfout rfout 0 dc 0

* Driven ends
Ilb 0 lbin1 dc 0 ac 1
Ile 0 emitter1 dc 0 ac 1
Ilc1 0 collector1 dc 0 ac 1
Ilb2 0 feed2 dc 0 ac 1
Ilc2 0 collector2 dc 0 ac 1
Ilo 0 output2 dc 0 ac 1

.control
save v(lbin1) v(emitter1) v(collector1) v(feed2) v(collector2) v(output2)
ac lin 1 1e9 1e9
let lb_ph = 1e12 * imag(v(lbin1)) / (2 * pi * 1e9)
let le_ph = 1e12 * imag(v(emitter1)) / (2 * pi * 1e9)
let lc1_ph = 1e12 * imag(v(collector1)) / (2 * pi * 1e9)
let lb2_ph = 1e12 * imag(v(feed2)) / (2 * pi * 1e9)
let lc2_ph = 1e12 * imag(v(collector2)) / (2 * pi * 1e9)
let lo_ph = 1e12 * imag(v(output2)) / (2 * pi * 1e9)
print lb_ph le_ph lc1_ph lb2_ph lc2_ph lo_ph
.endc

.end
