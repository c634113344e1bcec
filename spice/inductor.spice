* Lumped inductor with a fixed quality factor

* The series resistance is set once at 28 GHz, so below the band the Q is lower
* than q and above it higher. Benches check stability at q=15 and q=30 for that reason.
.subckt ind_q15 a b l=100p q=15
L1 a mid {l}
R1 mid b {2*3.14159265358979*28e9*l/q}
.ends ind_q15
