Drawn inductors
===============

The six inductors of the macro are drawn as one cell, radka28_inductors, in the
macro's own frame, so that it lies beside the drawn core with the core at its
origin. Every inductor is the kit's two-terminal inductor2 PCell inside its IND
marker, the short ones too, and each of its two terminals meets its core pin
through a feed on TopMetal2 that ends on the pin's pad. ``make layout`` writes
the cell into ``build/gds/radka28_inductors.gds`` with
``layout/radka28_inductors.py``, which runs in KLayout because inductor2 is a
KLayout PCell. The sizes and placements are in
``layout/radka28_inductor_sizes.toml``, and the feeds, which follow the
placements, are in ``layout/inductor_floorplan.py``. To retune an inductor you
edit its entry in the sizes file; the schematic takes its sizes from the same
file, and the layout script stops with the reason when a marker would cover a
shape of the core's GDS (read shape by shape, every layer), overlap another
marker or a feed, or when a d lies under the PCell's least.

.. figure:: radka28_floorplan.png

   The macro's floor plan: the drawn core, the drawn DAC below its west half and
   the inductor cell east of it, rendered by ``make layout-png``
   (``layout/floorplan.py``) and copied here.

.. figure:: radka28_inductors_floorplan.png

   The inductor cell with the core beside it (TopMetal2 red, TopMetal1 blue, IND
   violet), rendered by ``make layout-png`` and copied here.

Floor plan
----------

Every inductor pin of the core lies near the core's east edge, 30 to 90 um
inside it. Each inductor is a one-turn ring, so that no underpass sits in the
coil: the long ones (Lb, Lc1, Lc2) are 10 um wide with d of 57 to 90 um, the
short ones (Le, Lb2, Lo) the PCell's default ring of 2 um. An IND marker may lie
over the core's outline where the core has no shape under it, which lets Le and
Lb2 sit in the core's empty east corners, next to their pins.

- Le lies just south of stage 1 and is fed as a pair of 5 um lines from the
  east end of the emitter bar and from the VSS spine, which run 2.1 um apart at
  45 degrees into its leads. Their parallel run is about 50 um, so neither line
  is wider than 5 um: a wider TopMetal2 line needs 5 um of space over a run of
  more than 50 um (the kit's recommended rule TM2.bR). Each line is one polygon whose sides lie on x, y
  or x +- y equal to a multiple of the 5 nm grid, so that every corner falls on
  the grid and every edge keeps its angle (``Conductor.bent``).
- Lb lies below Le and the core; its pair leaves between the other feeds, drops
  past Le's emitter line and widens to 10 um with 5 um between the lines.
- Lc1 lies east of Lb; its supply feed passes under Le's leads and under Lb's
  pair on TopMetal1.
- Lb2 lies in the core's north-east corner, one wide column from base2 up to
  node N's plate, whose feed passes under the VDD bar on TopMetal1.
- Lo lies east of the stage column; RFOUT ends on TopMetal2 just outside its
  marker, where the output line starts.
- Lc2 lies furthest north-east, fed as a pair that runs under Lb2 and climbs
  east of it.

Lb lies south of the core and Lc2 and Lo north of Lb's feeds, so that their
couplings stay small (k of -0.003 and +0.019 in the model, below).

.. list-table:: Sizes and placements (``layout/radka28_inductor_sizes.toml``)
   :header-rows: 1
   :widths: 8 20 8 8 8 8 12 20 16

   * - Inductor
     - Ports
     - w (um)
     - s (um)
     - d (um)
     - nr_r
     - Terminals face
     - Terminals' midpoint (um)
     - Feeds (um)
   * - Lb
     - lbin1, base1
     - 10
     - 2.1
     - 90
     - 1
     - north
     - (667.4, -30.0)
     - 218, 212
   * - Le
     - emitter1, VSS
     - 2
     - 2.1
     - 15.48
     - 1
     - north
     - (614.6, 52.0)
     - 66, 81
   * - Lc1
     - supply1, collector1
     - 10
     - 2.1
     - 57
     - 1
     - west
     - (730.0, 0.0)
     - 288, 270
   * - Lb2
     - feed2, base2
     - 2
     - 2.1
     - 15.48
     - 1
     - west
     - (586.0, 204.0)
     - 85, 135
   * - Lc2
     - supply2, collector2
     - 10
     - 2.1
     - 65
     - 1
     - south
     - (775.0, 250.0)
     - 343, 347
   * - Lo
     - output2, RFOUT
     - 2
     - 2.1
     - 15.48
     - 1
     - west
     - (720.0, 138.55)
     - 209, 0

The sizes and placements are those of the sizes file, unchanged since commit
627cfa7. The feed lengths are those that ``make layout`` printed, along the
lines' centres, for the drawn cell of commit 3013e32 in the CI run of that
commit. The cell spans x = 548.7 to 867.0 um and y = -200.0 to 395.0 um.

The inductors from their model
------------------------------

``make inductors`` ran the quasi-static filament model (*Drawn inductors and
their model*) on this cell in the CI run of commit 3013e32 and gave, at 28 GHz,
for the series branch of each inductor's pi equivalent with its feeds (model,
drawn layout):

.. list-table::
   :header-rows: 1
   :widths: 12 14 10 18 16 16

   * - Inductor
     - L (pH)
     - Q
     - Self-resonance (GHz)
     - Lumped value (pH)
     - Drawn against lumped
   * - Lb
     - 318.7
     - 16.3
     - 52.0
     - 355.6
     - -10 %
   * - Le
     - 77.2
     - 6.9
     - 184.3
     - 53.6
     - +44 %
   * - Lc1
     - 335.2
     - 15.9
     - 57.7
     - 327.8
     - +2 %
   * - Lb2
     - 148.9
     - 12.0
     - 99.5
     - 131.9
     - +13 %
   * - Lc2
     - 330.9
     - 12.4
     - 49.3
     - 333.1
     - -1 %
   * - Lo
     - 179.8
     - 15.8
     - 134.3
     - 45.8
     - +293 %

The largest couplings, with the feeds, are Lc1-Lo -0.100, Lc2-Lo -0.081,
Le-Lo -0.059, Lb2-Lc2 +0.054, Lb2-Lo -0.042 and Le-Lc1 -0.024; Lb's couplings
to Lc1, Lc2 and Lo are -0.016, -0.003 and +0.019. The written model met its
own check against the full solution within 0.071 dB and 1.35 degrees of S21 at
28 and 90 GHz.

Sign-off of the cell
--------------------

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
VSS. Its one bench, ``model``, reads each inductor's L at 28 GHz from the
quasi-static model at the corner's temperature and compares it with the lumped
value of ``spice/radka28_inductors.spice``.

In the CI run of commit 3013e32, that configuration's DRC and LVS passed and
the row ``inductance_agreement`` missed: 291.8 to 294.1 % against 2 %, all
from Lo. It stands in ``signoff/pending`` with the reason below.

The deck checks the recommended rule TM2.bR (5 um of space beside a TopMetal2
line wider than 5 um over a run of more than 50 um) with KLayout's separation
check in its default, shielded mode, which can miss two wide lines side by
side: on a pair of 6 um lines 2.1 um apart over a 50.25 um run it reported
nothing, where the same check unshielded reports the pair. Le's pair is
therefore drawn 5 um wide, so that the rule does not apply to it. In a run
outside CI and outside the repository, the rule's own operations ran unshielded
on the cell of commit 3013e32 alone and merged with the core, and found no
pair; the kit's deck (every table but density, the recommended rules included)
reported no violation on either.

The core and the cell of commit 627cfa7 were also merged into one layout
outside the repository and run once through the kit's LVS netlist extraction,
in the session that drew this floor plan: every port of the core and of the
cell lay on exactly one net, none of which held two ports. That extraction
was not repeated for commit 3013e32. None of these runs is part of CI.

The macro on its drawn inductors
--------------------------------

``signoff/radka28_em.toml`` runs the sp, noise and robust benches at the five
corners of the specification's configuration on the extracted core and DAC,
with the written model in place of the lumped inductors. Its rows are the
specification's limits, held as the configuration's own. The CI run of commit
3013e32 gave (model inductors, extracted core and DAC):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - Gain (dB)
     - NF (dB)
     - S11 worst (dB)
     - K least
     - Robust K least
   * - tt
     - 14.09 to 14.77
     - 2.79 to 2.89
     - -12.01
     - 2.48
     - 2.40
   * - ss_hot
     - 11.75 to 12.84
     - 3.82 to 3.88
     - -13.71
     - 2.73
     - 2.56
   * - ss_cold
     - 14.33 to 15.33
     - 2.34 to 2.43
     - -12.32
     - 2.33
     - 2.26
   * - ff_cold
     - 16.62 to 16.99
     - 1.84 to 1.98
     - -10.09
     - 2.11
     - 2.01
   * - ff_cold_rc_wcs
     - 17.55 to 17.97
     - 1.75 to 1.82
     - -9.96
     - 1.56
     - 1.44

Every row but the gain at ss_hot is met; that row misses by 1.25 dB and stands
in ``signoff/pending``. Against the lumped inductors (the run of
``signoff/radka28.toml`` in the same CI run: 14.36 dB at ss_hot, 16.98 to
17.38 dB at tt, up to 20.94 dB at ff_cold_rc_wcs), the drawn ones lose 2.2 to
3.0 dB of gain, mostly through Le's 77 pH and Q of 6.9, which degenerate stage
1 more. K stays about the same at ff_cold_rc_wcs (1.56 against 1.58), and the
robust K rises from 1.03 to 1.44.

Every operating point of these runs first meets a not-a-number in the VBIC
temperature limit and starts over from gmin stepping; with the extracted DAC
and the drawn model, the sp bench at ss_hot then failed all three of
ngspice's fall-backs. The configuration's options carry ``noopiter``, which goes
straight to gmin stepping and changes no element. An ngspice run of the sp
deck's operating point at ss_hot with ``rshunt=1e12`` in place of ``noopiter``
also converged and gave stage 1's emitter voltage within 0.01 % of it.

Floor-plan attempts
-------------------

Three floor plans were drawn and modelled; each is recorded here with what it
gave. None brings every drawn inductance to its lumped value.

1. The first plan (commit d7e57bb) sized each coil by hand estimate, with
   two-turn coils for Lb and a column of markers east of the core's outline.
   The model gave Lb 349.7 pH with a Q of 3.6, Le 96.6, Lc1 280.8, Lb2 293.8,
   Lc2 291.2 and Lo 224.8 pH, couplings up to 0.093, and its written model
   missed its own 90 GHz check by 3.2 dB on Lb, whose two ends ran side by
   side into a transmission zero (CI run that failed, *Continuous
   integration*). See *Design failures*, section *Drawn inductors*.
2. The second drew one-turn coils only, let markers cover the core's empty
   corners and fed every inductor as a pair. A model run of that working copy,
   not kept, gave Lb 350.4, Le 67.9, Lc1 333.3, Lb2 144.5, Lc2 330.8 and
   Lo 165.9 pH, with Lc1-Lo -0.117 as the largest coupling. It was stopped
   before its merged layout was checked, and not carried further.
3. The third, this cell, placed Le's terminals at (614.6, 52.0) um and fed it
   as the 45 degree pair described above. Its first drawing clipped and
   rounded each 45 degree line on its own, which left TopMetal2 notches and
   edges off 45 degrees in the merged DRC; the grid-exact polygons cleared
   them. It gives the figures above.

Le cannot come under about 70 pH here: the PCell's least ring with its two
30 um leads is about 39 pH, the IND marker keeps 30 um round the ring, the
marker may cover no shape of the core, and the emitter bar and VSS spine end
30 to 90 um inside the core. Lo's 209 um output feed carries most of its
180 pH, against the PCell ring's 33 pH by the kit's estimate.

Setting the lumped file to the drawn values instead, on a copy, took S11 to
-6.53 dB at ff_cold_rc_wcs against the locked -8 dB, and the gain at ss_hot to
13.57 dB (signoff sim of the sp bench of ``signoff/radka28.toml`` at those two
corners, schematic inductors, extracted core and DAC). The lumped values
therefore stay as designed, and the two configurations do not yet describe one
design. Closing that gap needs a revision of the core's floor plan that brings
stage 1's emitter and VSS point and stage 2's output to the core's edge, with
room for the markers; it stands in ``signoff/pending`` under
``radka28_inductors:spec:inductance_agreement`` and ``radka28_em:spec:gain``.
