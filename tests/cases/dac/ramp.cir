DAC code sweeps with known steps, read by tests/test_dac.py (ngspice -b ramp.cir)

* Output 1 steps 29 nA a code, and 60 nA from code 15 to 16: the end-point step is
* 30 nA, so that step reads 1.0 and every other one 1/30
Vcode code 0 dc 0
Vhold1 itrim1 0 dc 0.9
Bsink1 itrim1 0 i = 29n * v(code) + 31n * u(v(code) - 15.5)

* Output 2 is an exact ramp of 50 nA a code on 16 uA, which reads 0
Vhold2 itrim2 0 dc 0.9
Bsink2 itrim2 0 i = 16u + 50n * v(code)

.control
dc vcode 0 31 1
set filetype=ascii
write dac.raw v(code) i(vhold1) i(vhold2)
.endc

.end
