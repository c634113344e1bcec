Model
=====

The model of radka28 (``radka28/model.py``) is a small-signal circuit of the
whole macro in its test fixture. numpy solves it node by node. Each npn13G2 is
a hybrid-pi whose parameters come from a block simulation of one transistor,
and every other element keeps its size from the netlist. The model computes
the gain, S11 and noise figure from 26 to 30 GHz.

The model does not compute the operating points. Every transistor's Ic, Ib and
Vce and the supply current come from DC runs of the whole macro's bias network
on transistors: both bias cells with both stages, their inductors and the
fixture, with the DAC replaced by bench sources. The model interpolates them
over the trim code, the supply and the temperature. The 10 MHz transfer from
the supply to each collector current comes from an AC run of the same
circuit. The agreement of gain and noise figure with the macro on transistors
therefore checks the small-signal model, and not the currents, which both
sides take from DC solutions of the same netlist.

The circuit
-----------

The model bench reads the netlist that signoff hands it (schematic or
extracted core, with the DAC), the inductor file with its couplings, the core
and top levels and the fixture. It flattens them into elements named as
ngspice names them (``xdut.xcore.x129``, ``xdut.base1``), so it follows
whatever topology the core has. No pin or stage is named in the model.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Element
     - In the model
   * - R, C, L and K
     - Their values. Inductors form one inductance matrix with their
       couplings. An inductor or resistor of zero value is a short.
   * - Extracted capacitances
     - Every one, between RF nodes as well as to ground.
   * - rppd, cap_cmim
     - Their series element and shunt capacitance from the passive block for
       their own size, at the temperature.
   * - cparasitic
     - Its capacitance.
   * - npn13G2
     - The fitted hybrid-pi, scaled to the device's Nx, at its own collector
       current, base current and Vce.
   * - MOS devices
     - Open. They sit only in the bias cells and the DAC, behind the bias
       filters' capacitors.
   * - Voltage sources, current sources
     - Shorts and opens.

The ports are those of the S-parameter bench. Port 1 lies between rfin and
the pad's ground, and port 2 between rfout and VSS.

Hybrid-pi
---------

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Element
     - Nodes
     - Value
   * - gm
     - ci to ei, by v(bi, ei)
     - Ic / (n VT), VT = kTj/q. Tj is the ambient temperature plus the
       card's rth times Ic Vce.
   * - rpi, Cpi
     - bi to ei
     - beta / gm, and Cje + tauF gm
   * - go
     - ci to ei
     - Ic / VA
   * - rbx, rbi
     - b to bx, bx to bi
     -
   * - re
     - e to ei
     - The card's, at the temperature
   * - rcx, rci
     - c to cx, cx to ci
     - The fitted total, split as in the card
   * - Cmu
     - bi to ci (intrinsic), bx to bp (extrinsic), b to c (overlap)
     - Split around rb as the card splits it
   * - rbp
     - cx to bp
     - The card's
   * - Ccs
     - bp to the substrate node
     - Then the card's substrate R and C to the device's bulk
   * - Cbeo
     - b to e
     - The card's overlap

A device of Nx emitters takes capacitances times Nx/8 and resistances times
8/Nx of the Nx = 8 fit.

Blocks
------

The model bench (``python3 -m radka28.benches.model``) runs four blocks at
the corner and writes their figures into ``model_parameters.json`` in its run
folder. The model's parameter reader refuses a missing or garbled field by
name.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Simulation
     - What the model takes from it
   * - DAC
     - The DAC alone, its outputs held 0.3 V below VDD, at all 32 codes, at
       1.08, 1.2 and 1.32 V and at -40, 27 and 85 C.
     - For each output, its fixed leg and its five binary weights, and the
       DAC's own supply current.
   * - Bias
     - The whole macro at DC in the sp bench's fixture, both stages
       included, with the DAC replaced by bench sources and an ammeter in
       each npn13G2's collector. Operating points at the code-16 itrim and
       at 0.84 and 1.16 of it for each itrim, then over the supply and
       temperature grid. An AC run of the same circuit at 10 MHz from the
       supply.
     - Each device's Ic and Ib as a plane in both itrims, scaled by the grid,
       and its Vce from the grid. The core's supply current. Each device's
       10 MHz collector current per volt of supply.
   * - Transistor
     - One npn13G2 of Nx = 8 alone, its emitter current set and its Vce held
       at the stages' own (current-weighted), at the stages' current density
       times 0.75, 1 and 1.3, at the corner's temperature and at -40 and
       85 C. Y at its base, collector and emitter from 1 to 90 GHz.
     - A least-squares fit for each temperature. Cje, tauF, rbx, rc, the two
       fitted Cmu parts, Ccs and VA are shared by the three currents; n, beta
       and rbi are fitted at each current and taken linear in log Ic between
       them.
   * - Passives
     - Each size of rppd and cap_cmim in the netlist alone, at 28 GHz, at
       the same temperatures.
     - Its series resistance (and capacitance), and its shunt capacitance,
       split between its ends.

You can read the fit in the bench's log. At tt on the extracted core the fit
error is 0.14 to 0.15 % rms over 1 to 90 GHz. tauF is 181, 217 and 247 fs
at -40, 27 and 85 C, beta 1411, 727 and 501, and n 1.13, 1.14 and 1.16. n
is above the card's 1.018 because the card's knee current compresses gm at
these currents. re is taken from the card, because at low frequency it
trades against n through gm re, and a free fit lands on n of 1.4 with re of
0.9 ohm.

Temperature enters through VT, the junction temperature and the fitted
change of tauF, beta, n and rb. Supply, trim code and mismatch enter through
each device's current, as the bias block's runs give it.

Noise
-----

Every source is an independent current between two nodes:

- 2qIc from ci to ei and 2qIb from bi to ei,
- 4kTj/R of rbx, rbi, re, rcx, rci and rbp,
- 4kT/R of every resistor and of the card's substrate resistor, the
  inductors' series resistors included,
- 4kT Re(Y) of each capacitor with its series resistance.

The source is 50 ohm at 290 K and the load is silent. The noise figure is
1 plus the output noise of all other sources over that of the source. The
bench prints each element's share at 28 GHz.

Agreement
---------

The table below describes the first core and is superseded. Its figures come
from ``signoff sim signoff/radka28.toml model`` at each corner on commit
a55af59, extracted core and DAC schematic. The tt row was also run on the
schematic (``--schematic``). The transistor side is the whole macro's
S-parameters at code 16, at the corner's process and supply and at each
temperature, and its ``.noise`` at 28 GHz, both referred to 290 K.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error at the corner (dB)
     - at -40 C (dB)
     - at 85 C (dB)
     - NF, model / .noise (dB)
     - NF error (dB)
   * - tt, schematic
     - 0.018
     - 0.018
     - 0.022
     - 1.82 / 1.98
     - 0.159
   * - tt
     - 0.021
     - 0.020
     - 0.024
     - 1.99 / 2.17
     - 0.171
   * - ss_cold
     - 0.039
     - 0.039
     - 0.054
     - 1.65 / 1.94
     - 0.291
   * - ss_hot
     - 0.063
     - 0.046
     - 0.063
     - 2.79 / 3.03
     - 0.245
   * - ff_cold
     - 0.005
     - 0.005
     - 0.003
     - 1.31 / 1.41
     - 0.095
   * - ff_cold_rc_wcs
     - 0.010
     - 0.010
     - 0.009
     - 1.24 / 1.33
     - 0.092

The model gain at 28 GHz on the extracted core at tt is 18.13 dB at 27 C,
20.00 dB at -40 C and 16.62 dB at 85 C.

The model's noise figure reads low because ngspice misplaces one source.
Its VBIC noise routine evaluates the thermal noise of rbp between the
emitter's inner and outer nodes, across re, and not between bp and cx. The
model keeps rbp where the card puts it, where behind Cjep it hardly reaches
the base. The bench also prints the model's noise figure with rbp's noise
placed as ngspice places it. At tt that reads 1.996 dB on the schematic
(.noise 1.979 dB) and 2.184 dB extracted (.noise 2.165 dB). The error that
remains is then 0.02 dB, and each device's parts (2qIc, 2qIb, rbi, re, rc)
agree with ngspice's within a few percent.

The model's supply current at code 16 is 9.285 mA against 9.242 mA on
transistors at tt. Both come from DC runs of the macro, the model's from runs
with bench sources in place of the DAC plus the DAC block's own current, so
the comparison checks that substitution and predicts nothing.

On the revised core, with its high-pass interstage, node N and stage currents
that rise with temperature, the same runs (``signoff sim`` of the model bench
at each corner on commit b2128d4, extracted core, DAC schematic) give gain
errors of 0.007 to 0.024 dB at the corner and at both temperature ends, and
noise figure errors of 0.08 to 0.24 dB (0.14 dB at tt). The datasheet's model
tables give the figures of the sign-off run of commit fe9e76e, with the DAC
extracted too. The model needed no change for the new topology, because it
reads the elements from the netlist it is handed.

Supply current of a mismatch draw
---------------------------------

The yield bench (``python3 -m radka28.benches.trim_yield``) reads one mismatch
draw of every device at 27 C and 1.2 V. DC operating points of the whole macro
with that draw, at codes 0, 1, 2, 4, 8 and 16, give the draw's DAC weights,
each stage's line in its itrim and the rest of the supply current. The model's
supply current stands in for the tester's reads, and the shipped trim
procedure picks the code. The bench then reads the draw on transistors at that
code. ``trim_pass`` is 1 where that transistor read lies within 4 % of 9 mA,
and ``idd_model_error_pct`` gives the model's error against it. The transistor
and passive blocks then run at the corner, and the model prints the draw's
gain at 28 GHz (``gain_28g_model_db``) from the draw's own operating points.
Every read prints the drawn device parameters, and the bench stops if two
reads differ.

AM sidebands
------------

The ripple moves each device's collector current by its 10 MHz transfer from
the supply, read from the bias block's AC run of the whole macro, and the
model takes the gain's slope against each current alone.
The sidebands are those of the complex gain, so the phase part counts too.
The collector voltage's own ripple, through Cmu and go, is left out.

Before the core was revised, the model gave -17.5 to -26.4 dBc for a 20 mV
ripple: stage 1's collector follows VDD at 10 MHz through its load, and the
2 pF interstage capacitor carried that ripple onto stage 2's base. The revised
interstage (0.18 pF into the base, whose shunt inductor Lb2 returns to node N,
held by 38 pF) gives -64.0 dBc at tt and -57.2 dBc at ff_cold, the worst
corner (model bench in the CI run of commit 730df0b), against the stretch
row's -40 dBc.
