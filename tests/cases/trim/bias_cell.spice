* Replica bias cell for the loop-breaking tests, read by tests/test_benches.py
.subckt radka28_bias VDD VSS itrim nbias EN vbias
XQREP x base VSS VSS npn13G2 Nx=1
XRC VDD x VSS rppd w=2e-6 l=6.557u m=1 b=0
XRZ VDD itrim VSS rppd w=2e-6 l=115.8u m=1 b=0
XM1 mir itrim tail VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
XM2 gate x tail VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
XM3 mir mir VDD VDD sg13_lv_pmos w=16u l=1u ng=4 m=1
XM4 gate mir VDD VDD sg13_lv_pmos w=16u l=1u ng=4 m=1
XMT tail nbias VSS VSS sg13_lv_nmos w=8u l=10u ng=8 m=1
XMO b gate VDD VDD sg13_lv_pmos
+ w=40u l=0.5u ng=8 m=1
XMOFF gate EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XRPD b VSS VSS rppd w=0.5e-6 l=354.2u m=1 b=0
XRF b vbias VSS rppd w=0.5e-6 l=11.54u m=1 b=0
XCF vbias VSS cap_cmim w=81.6u l=81.6u m=1
XCC VDD gate cap_cmim w=40u l=40u m=1
XCW3 gate VSS cparasitic C=5f
.ends

.subckt radka28_stage2 VDD VSS input vbias lbin base collector supply output
XQ2 collector base VSS VSS npn13G2 Nx=8
XRB2 vbias lbin VSS rppd w=0.5e-6 l=27.29e-6 m=1 b=0
.ends
