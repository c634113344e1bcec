radka28 S-parameters with one outside disturbance at a time

.include spice/inductor.spice
.include spice/radka28_inductors.spice
.include spice/radka28_core.spice
.include spice/radka28.spice
.include spice/fixture.spice

* 50 ohm ports: the source at the pad's ground, the line returning in node ground, so that
* lcommon lies in both the input's and the output's return
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout ground dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.options method=gear reltol=1e-4

.control
* common 5ph, Q of 15
alterparam qind=15
alterparam lcommon=5p
alterparam k_lb_lc1=0
alterparam k_lb_lc2=0
alterparam k_lb_lo=0
reset
sp lin 179 1e9 90e9
wrs2p robust_common_5ph_q15.s2p
* lb lc1 plus, Q of 15
alterparam qind=15
alterparam lcommon=0
alterparam k_lb_lc1=0.01
alterparam k_lb_lc2=0
alterparam k_lb_lo=0
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lc1_plus_q15.s2p
* lb lc1 minus, Q of 15
alterparam qind=15
alterparam lcommon=0
alterparam k_lb_lc1=-0.01
alterparam k_lb_lc2=0
alterparam k_lb_lo=0
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lc1_minus_q15.s2p
* lb lc2 plus, Q of 15
alterparam qind=15
alterparam lcommon=0
alterparam k_lb_lc1=0
alterparam k_lb_lc2=0.01
alterparam k_lb_lo=0
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lc2_plus_q15.s2p
* lb lc2 minus, Q of 15
alterparam qind=15
alterparam lcommon=0
alterparam k_lb_lc1=0
alterparam k_lb_lc2=-0.01
alterparam k_lb_lo=0
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lc2_minus_q15.s2p
* lb lo plus, Q of 15
alterparam qind=15
alterparam lcommon=0
alterparam k_lb_lc1=0
alterparam k_lb_lc2=0
alterparam k_lb_lo=0.01
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lo_plus_q15.s2p
* lb lo minus, Q of 15
alterparam qind=15
alterparam lcommon=0
alterparam k_lb_lc1=0
alterparam k_lb_lc2=0
alterparam k_lb_lo=-0.01
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lo_minus_q15.s2p
* common 5ph, Q of 30
alterparam qind=30
alterparam lcommon=5p
alterparam k_lb_lc1=0
alterparam k_lb_lc2=0
alterparam k_lb_lo=0
reset
sp lin 179 1e9 90e9
wrs2p robust_common_5ph_q30.s2p
* lb lc1 plus, Q of 30
alterparam qind=30
alterparam lcommon=0
alterparam k_lb_lc1=0.01
alterparam k_lb_lc2=0
alterparam k_lb_lo=0
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lc1_plus_q30.s2p
* lb lc1 minus, Q of 30
alterparam qind=30
alterparam lcommon=0
alterparam k_lb_lc1=-0.01
alterparam k_lb_lc2=0
alterparam k_lb_lo=0
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lc1_minus_q30.s2p
* lb lc2 plus, Q of 30
alterparam qind=30
alterparam lcommon=0
alterparam k_lb_lc1=0
alterparam k_lb_lc2=0.01
alterparam k_lb_lo=0
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lc2_plus_q30.s2p
* lb lc2 minus, Q of 30
alterparam qind=30
alterparam lcommon=0
alterparam k_lb_lc1=0
alterparam k_lb_lc2=-0.01
alterparam k_lb_lo=0
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lc2_minus_q30.s2p
* lb lo plus, Q of 30
alterparam qind=30
alterparam lcommon=0
alterparam k_lb_lc1=0
alterparam k_lb_lc2=0
alterparam k_lb_lo=0.01
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lo_plus_q30.s2p
* lb lo minus, Q of 30
alterparam qind=30
alterparam lcommon=0
alterparam k_lb_lc1=0
alterparam k_lb_lc2=0
alterparam k_lb_lo=-0.01
reset
sp lin 179 1e9 90e9
wrs2p robust_lb_lo_minus_q30.s2p
.endc

.end
