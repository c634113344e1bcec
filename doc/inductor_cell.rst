Drawn inductors
===============

The six inductors of the macro are drawn as one cell, radka28_inductors, in the
macro's own frame, so that it lies beside the drawn core with the core at its
origin. Every inductor is the kit's two-terminal inductor2 PCell inside its IND
marker, and each of its two terminals meets its core pin through a feed on
TopMetal2 that ends on the pin's pad. ``make layout`` writes the cell into
``build/gds/radka28_inductors.gds`` with ``layout/radka28_inductors.py``, which
runs in KLayout because inductor2 is a KLayout PCell. The sizes and placements
are in ``layout/radka28_inductor_sizes.toml``, and the feeds, which follow the
placements, are in ``layout/inductor_floorplan.py``. To retune an inductor you
edit its entry in the sizes file; the schematic takes its sizes from the same
file, and the layout script stops with the reason when a marker would overlap
another, the core or a feed, or when a d lies under the PCell's least.

.. figure:: radka28_inductors_floorplan.png

   The cell with the core beside it (TopMetal2 red, TopMetal1 blue, IND
   violet), rendered by ``make layout-png`` and copied here.

Floor plan
----------

Every inductor pin of the core lies near the core's east edge, 60 to 180 um
inside it, so every feed leaves the core eastward. A channel along the east
edge carries Lb's and Lc1's feeds south, and Le's feeds cross it on TopMetal2
while the channel's tracks pass under them on TopMetal1. Le, Lo and Lc1 sit in
one column east of the channel, Lb2 above Lo, Lb below the core and Lc2 above
it, so that Lb lies far from Lc2 and Lo. Lb2's base feed dives under the output
feed on TopMetal1, and node N's feed crosses Lc2's feeds the same way. Le's foot
dives from the east end of the core's VSS arm, where Le's foot, stage 2's
emitter and the output's return meet, under the emitter rails.

RFOUT ends on the cell's east edge at x = 775.8 um. The region below the core
from x = 150 to 400 um is left for the DAC, and a corridor from the core's RF
input pad south along x = 610 to 633 um is left free on TopMetal2 for the RFIN
line, which only Lc1's supply feed and Lb's feeds cross, on TopMetal1. The cell
spans x = 506.9 to 775.8 um and y = -100.1 to 446.0 um.

.. list-table::
   :header-rows: 1
   :widths: 8 20 8 8 8 8 14 26

   * - Inductor
     - Ports
     - w (um)
     - s (um)
     - d (um)
     - nr_r
     - Terminals face
     - Terminals' midpoint (um)
   * - Lb
     - lbin1, base1
     - 2
     - 2.1
     - 25.84
     - 2
     - east
     - (605.0, -51.1)
   * - Le
     - emitter1, VSS
     - 2
     - 2.1
     - 14.76
     - 1
     - west
     - (656.43, 79.85)
   * - Lc1
     - supply1, collector1
     - 5
     - 2.1
     - 40
     - 1
     - west
     - (663.43, -17.0)
   * - Lb2
     - feed2, base2
     - 2
     - 2.1
     - 14.76
     - 1
     - west
     - (697.0, 251.0)
   * - Lc2
     - supply2, collector2
     - 5
     - 2.1
     - 52
     - 1
     - east
     - (631.43, 385.0)
   * - Lo
     - output2, RFOUT
     - 2
     - 2.1
     - 14.76
     - 1
     - south
     - (675.18, 128.62)

Hand estimate
-------------

The sizes are a first cut, set by hand estimate until the filament model of the
drawn cell gives the inductances. A one-turn coil is estimated as a ring of the
same area, and a two-turn coil by Mohan's current-sheet expression (Simple
accurate expressions for planar spiral inductances, IEEE Journal of
Solid-State Circuits, vol. 34, no. 10, 1999). The PCell's two 30 um leads and
every feed are straight bars, with Ruehli's self partial inductance and Grover's
mutual of parallel filaments between each pair of bars. For the kit's default
inductor2 (w 2 um, s 2.1 um, one turn) the estimate gives 38.9 pH, against the
kit's 33.3 pH. The figures below were worked out with a short script that is
not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 16 14 14 16

   * - Inductor
     - Feed length (um)
     - Coil (pH)
     - Leads and feeds (pH)
     - Total (pH)
     - Value (pH)
     - Total against value
   * - Lb
     - 559
     - 214
     - 174
     - 388
     - 355.6
     - +9 %
   * - Le
     - 313
     - 23
     - 88
     - 111
     - 53.6
     - +107 %
   * - Lc1
     - 463
     - 77
     - 253
     - 330
     - 327.8
     - +1 %
   * - Lb2
     - 456
     - 23
     - 324
     - 347
     - 131.9
     - +163 %
   * - Lc2
     - 710
     - 106
     - 218
     - 324
     - 333.1
     - -3 %
   * - Lo
     - 239
     - 23
     - 221
     - 244
     - 45.8
     - +432 %

Le, Lb2 and Lo use the PCell's least coil, and their feeds alone exceed their
values, because their pins lie deep in the core and node N's pin lies above the
core's VDD bar (see *Design failures*). The same bars give the couplings below,
where the feeds dominate. k(Lb, Lc2) is 0.002 and k(Lb, Lo) 0.012, and the
pairs that the robustness bench does not cover are the largest.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Pair
     - k by hand estimate
   * - Lb, Lc1
     - +0.018
   * - Lb, Lc2
     - +0.002
   * - Lb, Lo
     - +0.012
   * - Lb2, Lc2
     - +0.081
   * - Lo, Lb2
     - -0.085
   * - Lo, Le
     - +0.051
   * - Le, Lc2
     - -0.016
   * - Lc1, Lb2
     - -0.016

Sign-off
--------

``signoff run signoff/radka28_inductors.toml`` checks the cell alone at tt and
the two process extremes. DRC runs the kit's KLayout deck on the cell. Magic
extracts no inductor2, so signoff matches the cell in LVS with the kit's KLayout
deck, and simulates the project's own extraction,
``build/inductors/radka28_inductors.spice``, which ``make layout`` writes. That
extraction takes the inductor2 devices and their sizes from the kit's KLayout
LVS deck and adds each net's capacitance to the substrate and at each crossing
from its drawn TopMetal2 and TopMetal1 (``radka28/inductor_netlist.py``). The
cell has no substrate tap, so its inductors' substrate terminals share the
inner net sub, in the schematic too; in the macro the core's taps tie it to
VSS. The one bench, ``benches/inductors.sp``, prints each coil's series
inductance at 1 GHz with a stand-in model of inductor2
(``spice/inductor2_standin.spice``), whose L comes from the coil's sizes by the
same formulas as the hand estimate. It stands in until the filament model
replaces it, and its rows hold each coil within 5 % of that estimate. The last
run ended in SIGNOFF PASS.

The core and this cell were also merged into one layout outside the
repository and run once through the kit's KLayout DRC deck (one thread, every
table but density, the recommended rules included) and its LVS netlist
extraction. The merged layout has no violation, and every port of the core and
of the cell lies on exactly one net, none of which holds two ports.
