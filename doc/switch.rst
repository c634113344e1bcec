Bypass switch device
====================

Every switch of the bypass path is one sg13_lv NMOS of the least length
(0.13 um) with its channel at 0 V by DC. Its gate is fed through about
10 kohm from VDD to turn it on and from 0 V to turn it off. The switch bench
simulates one such device on its own, so that the path's arms can be sized
from its figures before the bypass cell is drawn.

Bench
-----

``benches/switch.sp`` places the kit's ``sg13_lv_nmos`` as a two-port. The
drain is port 1, the source is port 2, both at 0 V by DC, and the body is at
0 V. The gate is fed through 10 kohm from a DC source. The deck sweeps the
S-parameters from 26 to 30 GHz with the gate at 1.08 V, the least supply, and
again with the gate at 0 V. The gate drive is 1.08 V at every corner, so Ron is
the one that the lowest supply gives. The post script,
``radka28/post/switch.py``, takes the pi equivalent of each sweep at 28 GHz
and prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Figure
     - Meaning
     - Unit
   * - ron_ohm
     - Real part of the series impedance, gate at 1.08 V
     - ohm
   * - coff_ff
     - Capacitance of the series admittance, gate at 0 V
     - fF
   * - cshunt_drain_ff, cshunt_source_ff
     - Capacitance from the drain and from the source to ground, gate at 0 V
     - fF
   * - cshunt_ff
     - The greater of the two
     - fF
   * - ron_w_ohm_um
     - Ron times the total width
     - ohm um
   * - coff_per_um_ff, cshunt_per_um_ff
     - Coff and cshunt per um of total width
     - fF/um
   * - ron_coff_fs
     - Ron times Coff
     - fs

The width comes from the simulated device itself, which the deck prints. The
capacitance to ground includes the share of the gate capacitance that reaches
ground through the gate feed.

The reference device is 40 um wide in 20 fingers of 2 um. With an even
finger count both outer diffusions are source, so the drain's capacitance to
ground is the smaller. To size an arm of another total width W in the same
fingers, divide ron_w_ohm_um by W and multiply the figures per um by W.
Other widths and finger counts have not been simulated.

Each figure except the drain's and the source's own capacitance is reported in
a stretch row of ``signoff/radka28.toml`` at every corner. Stretch rows gate
nothing, so the row switch_ron_coff bounds Ron times Coff at 1000 fs. That is
a sanity bound that only a broken bench misses, not a limit of the
specification.

You can run the bench at one corner with::

   signoff sim signoff/radka28.toml switch --corner tt -j 1

Figures at each corner
----------------------

The figures below come from the schematic of one device (no layout exists yet,
so no wiring is in them). They were run on commit 82af906 with
``signoff sim signoff/radka28.toml switch --corner CORNER -j 1``, one corner
after another.

.. list-table::
   :header-rows: 1
   :widths: 18 9 9 9 9 10 12 12 12

   * - Corner
     - Ron, ohm
     - Coff, fF
     - Drain to ground, fF
     - Source to ground, fF
     - Ron W, ohm um
     - Coff per um, fF/um
     - Cshunt per um, fF/um
     - Ron Coff, fs
   * - tt
     - 19.471
     - 7.475
     - 10.725
     - 11.444
     - 778.85
     - 0.18686
     - 0.28609
     - 145.54
   * - ss_cold
     - 19.573
     - 7.369
     - 10.981
     - 11.721
     - 782.91
     - 0.18421
     - 0.29301
     - 144.22
   * - ss_hot
     - 23.077
     - 7.126
     - 11.82
     - 12.637
     - 923.07
     - 0.17815
     - 0.31592
     - 164.45
   * - ff_cold
     - 17.114
     - 7.894
     - 9.724
     - 10.355
     - 684.56
     - 0.19734
     - 0.25886
     - 135.09
   * - ff_cold_rc_wcs
     - 17.114
     - 7.894
     - 9.724
     - 10.355
     - 684.56
     - 0.19734
     - 0.25886
     - 135.09

ff_cold and ff_cold_rc_wcs read the same because the bench holds no resistor
or capacitor of the kit and drives the gate at 1.08 V whatever the supply.

The kit's RF model
------------------

The bench uses the kit's default model of ``sg13_lv_nmos``, which the bypass
cell's schematic and its extraction will also simulate. The kit's RF variant
(``rfmode=1``) adds gate and body resistances and non-quasi-static charge. One
ngspice run outside signoff, of the deck that signoff wrote at tt with
``rfmode=1`` added, read about the same Ron (19.5 ohm) but a Coff of 14.5 fF
and under 1 fF from each terminal to ground, with about 0.5 mS of loss at each
terminal. Its body resistance, about 1 kohm for this device, lies between the
junctions and the body terminal, so at 28 GHz the junctions appear mostly
across the device rather than to ground. The two models therefore split the
off capacitance very differently between the series and the shunt position,
and this bench cannot tell which split the drawn device will show.
