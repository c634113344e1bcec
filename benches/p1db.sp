radka28 input 1 dB compression at 28 GHz

.include spice/inductor.spice
.include spice/radka28_inductors.spice
.include spice/radka28_core.spice
.include spice/radka28.spice
.include spice/fixture.spice

* EN is high from the operating point, as the fixture sets by default. The bias is
* therefore settled at time zero and no start-up runs before each tone.

* 28 GHz tone of pin_dbm available power from a 50 ohm source
.param pin_dbm=-40
Vsrc src 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))} 28e9 0)
Rsrc src rfin 50
Rload rfout vss 50

* Force steps of 0.5 ps for the whole of each tone
Vstep stepguard 0 pulse(0 1 0 0.5p 0.5p 0.5p 2p)
Rstep stepguard 0 1k

* A charge tolerance of 1e-15 C: the configuration's 1e-16 stops the -15 dBm tone with a time
* step too small 3.5 ps after it starts, on the extracted DAC
.options method=gear reltol=1e-4 chgtol=1e-15

.control
set filetype=ascii

* Step the tone, 2 dB apart up to -20 dBm and 1 dB apart above. The transient fails
* with a time step too small from about -12 dBm, where the gain is already 5 dB down,
* so the sweep ends at -15 dBm.
foreach pin -40 -38 -36 -34 -32 -30 -28 -26 -24 -22 -20 -19 -18 -17 -16 -15
  alterparam pin_dbm=$pin
  reset
  save v(rfout) v(vss) v(src)
  tran 1p 0.58n
  write p1db.raw v(rfout) v(vss) v(src)
  set appendwrite
end
.endc

.end
