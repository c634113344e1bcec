Two-pole loop for Tian's probe, written to two_pole_loop.raw by tests/cases/generate.py (ngspice -b loop.cir)

* Load the forward side with 1 kohm
rin fwd 0 1k

* Invert with a gain of 200, then poles at 1 MHz and 100 MHz
einvert a 0 fwd 0 -200
rpole1 a b 1k
cpole1 b 0 159.154943p
ebuffer1 c 0 b 0 1
rpole2 c d 1k
cpole2 d 0 1.59154943p

* Drive the return side through 1 kohm, which halves the loop gain to 100
ebuffer2 e 0 d 0 1
rout e ret 1k

* Break the loop between ret and fwd
vprobe fwd ret dc 0 ac 1
iprobe 0 fwd dc 0 ac 0

.control
set filetype=ascii
ac dec 40 1e3 1e10
write two_pole_loop.raw v(fwd) v(ret)

* Swap the injection for the second run
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1e3 1e10
set appendwrite
write two_pole_loop.raw i(vprobe)
.endc

.end
