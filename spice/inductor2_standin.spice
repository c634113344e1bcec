* Stand-in model of the kit's inductor2

* The kit has no inductor model, and its PCell gives no estimate but 33.3 pH for its default
* coil. Until the project's filament model of the drawn cell replaces it, this stand-in takes L
* from the coil's sizes: the loop formula of a ring of the same area for one turn, Mohan's
* current-sheet expression for two, and the PCell's two 30 um leads as a pair. It reads the
* kit's default coil as 38.9 pH. The series R gives a Q of 15 at 28 GHz, as the lumped model does,
* and the substrate terminal is held by 1e15 ohm alone, so that it has a DC path.
.subckt inductor2 a b sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1
.param mu0=1.25663706e-6 lead=30e-6 t={nr_r == 1 ? 3e-6 : 2e-6}

* One-turn ring: the octagon's centreline as a circle of the same area
.param inradius={(d + w) / 2} radius={inradius * sqrt(8 * tan(3.14159265 / 8) / 3.14159265)}
.param ring={mu0 * radius * (ln(8 * radius / (0.2235 * (w + 3e-6))) - 2)}

* Two turns: Mohan's current sheet for an octagon
.param dout={d + 2 * nr_r * w + 2 * (nr_r - 1) * s} rho={(dout - d) / (dout + d)}
.param sheet={mu0 * nr_r * nr_r * (d + dout) / 2 * 1.07 / 2 * (ln(2.29 / rho) + 0.19 * rho * rho)}

* Leads: twice the self partial less the mutual of two bars at w + s
.param gap={w + s}
.param self={2e-7 * lead * (ln(2 * lead / (w + t)) + 0.5 + 0.2235 * (w + t) / lead)}
.param mutual={2e-7 * lead * (ln(lead / gap + sqrt(1 + pow(lead / gap, 2))) - sqrt(1 + pow(gap / lead, 2)) + gap / lead)}
.param coil={(nr_r == 1 ? ring : sheet) + 2 * (self - mutual)}

L1 a mid {coil}
R1 mid b {2 * 3.14159265 * 28e9 * coil / 15}
Rsub sub b 1e15
.ends inductor2
