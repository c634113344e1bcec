RC low-pass measures, read by tests/test_ngspice.py (ngspice -b meas.cir)

* Corner at 1 / (2 pi 1 kohm 1 nF) = 159.155 kHz
vin in 0 dc 0 ac 1
rfilter in out 1k
cfilter out 0 1n

.control
ac dec 100 1e3 1e8
meas ac corner_hz when vdb(out)=-3.0103
meas ac peak_db max vdb(out)

* Fail one measure on purpose, since a failed meas prints no value
meas ac missing_hz when vdb(out)=-300

* Print the gain at 10 kHz and 100 kHz under one name
let gain_db = vdb(out)[100]
print gain_db
let gain_db = vdb(out)[200]
print gain_db
.endc

.end
