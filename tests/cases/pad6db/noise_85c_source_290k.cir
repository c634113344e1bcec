6 dB pad noise at 85 C, source at 290 K, written to noise_85c_source_290k.raw by tests/cases/generate.py (ngspice -b noise_85c_source_290k.cir)

vsource src 0 dc 0 ac 1
rsource src in 50 dtemp=-68.15

* Pi pad, 2:1 in voltage (6.02 dB) and matched to 50 ohm
rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150

* Keep the load silent, since a noise figure counts only the source and the two-port.
rload out 0 50 noisy=0

.temp 85

.control
set filetype=ascii
set sqrnoise
noise v(out) vsource lin 21 20e9 40e9 1
setplot noise1
write noise_85c_source_290k.raw all
.endc

.end
