* radka28 test fixture

* Bench defaults; a deck overrides them after this include
.param code=16 qind=15 en0=1 ten=1p supply0=1 tramp=1n ripple=0 lcommon=0
.param k_lb_lc1=0 k_lb_lc2=0 k_lb_lo=0

* Supply behind 0.3 nH in each rail; ripple is its AC magnitude for the ripple bench
Vsup vs vr dc {vdd} ac {ripple} pwl(0 {vdd*supply0} {tramp} {vdd})
Lsup vs vdd 0.3n
Lret vss vr 0.3n

* Ground strap from VSS to the RF reference. The return that a receiver shares between
* the pad and the output line is lcommon, between VSS and node ground.
Lcommon vss ground {lcommon}
Lstrap ground 0 50p

* Input pad
Cpad rfin 0 50f

* Reference current source with its output impedance
Iref vr iref dc 20u
Rref iref vr 1meg
Cref iref vr 0.2p

* Enable with a 1 ns edge, from a quiet source referenced to the supply's return
Ven en_drive vr dc {vdd*en0} pwl(0 {vdd*en0} {ten} {vdd*en0} {ten+1n} {vdd})
Ren en_drive en 200

* Trim code, static, one bit each
Vtrim4 trim4 vr dc {vdd*(floor(code/16)-2*floor(code/32))}
Vtrim3 trim3 vr dc {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2 vr dc {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1 vr dc {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0 vr dc {vdd*(code-2*floor(code/2))}

* Macro under test
Xdut rfin rfout vdd vss iref trim4 trim3 trim2 trim1 trim0 en radka28 q={qind}
+ k_lb_lc1={k_lb_lc1} k_lb_lc2={k_lb_lc2} k_lb_lo={k_lb_lo}
