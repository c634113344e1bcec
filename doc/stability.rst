Stability with the shared ground strap
======================================

The rows ``k`` and ``delta`` ask for K above 1 and delta below 1 from 1 to
90 GHz with the fixture's supply and ground inductance in the bench. In that
fixture VSS reaches the RF reference through one 50 pH strap, and both ports
return through it. This page records why the row ``k`` is not met and the three
design attempts made against it. All figures here are from the schematic.

Why the strap sets K
--------------------

The strap adds the same impedance, jωL with L = 50 pH, to every Z-parameter of
the amplifier, so its reverse transfer Z12 is j8.8 ohm at 28 GHz where the
amplifier itself has almost none. Rollett's factor in Z-parameters is

.. math::

   K = \frac{2\,\mathrm{Re}\,Z_{11}\,\mathrm{Re}\,Z_{22} - \mathrm{Re}(Z_{12} Z_{21})}{|Z_{12} Z_{21}|}

With both ports near 50 ohm and 17.5 dB of gain, |Z12 Z21| is about
6600 ohm², so K is about 0.76 less the cosine of the phase of Z12 Z21. K can
exceed 1 only where that phase lies within about 76 degrees of 180 degrees. Two
common-emitter stages and three resonant networks turn the phase of Z21 by
about 12 degrees per GHz near the band, so the regenerative phase always falls
within a few GHz of the band, where the gain is still near its in-band value.

The design that is built shows the same thing directly. With the strap
shorted, its K is at least 1.82 (Q of 15) and 1.64 (Q of 30) from 1 to 90 GHz,
so the core is unconditionally stable on a solid ground. With the 50 pH strap
in place, K falls to -0.13. The strap's feedback is regenerative in the band:
it raises the gain from 13.4 to 14.4 dB without the strap to 15.7 to 18.6 dB
with it, and it provides part of the input match (S11 of -5.9 dB without it,
-11.1 dB with it).

Attempts
--------

Each attempt was a search over the circuit values with the transistors of the
kit and the fixture of the benches. The first two used ideal bias sources and
a linear model of the passives built from the kit transistors' Y-parameters
(checked against ngspice on the same circuit to within 0.15 dB of gain and
0.02 of K). The third ran ngspice on the full macro with its replica bias. The
search scripts ran outside the project and are not kept; the figures of the
design that is built come from ``signoff sim signoff/radka28.toml sp --corner
tt`` and the same command for noise, and the figures with the strap shorted from
that sp deck rerun by hand with the strap set to 1 fF.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Approach
     - Best K at tt (Q of 15 / 30)
     - Other rows at that point
   * - 1
     - Matched design: series input match with inductive degeneration, a
       resonant interstage, an L-matched output, and a series base resistor
       and shunt collector resistors for stability, searched for gain, S11 and
       K.
     - 0.44 / 0.49
     - Gain 15.4 to 19.0 dB, S11 -11.1 dB, S22 above 0 dB, delta 1.79.
   * - 2
     - The same topology with each stage held stable on a solid ground, a
       shunt RC feedback on stage 2, and a penalty on any in-band frequency
       where the strap's loop gain is regenerative. A frequency-independent
       ideal phase shifter placed at the output of a 19.6 dB core, stepped
       through 360 degrees, left K below 0 at every step.
     - 0.96 / 0.87
     - Gain 14.7 to 18.1 dB (tilt 3.4 dB), S11 -9.6 dB; K 0.76 at ff_cold.
   * - 3
     - Low-Q broadband topology: a 46 ohm resistor across the stage-1 load
       inductor and shunt feedback on stage 2 (700 ohm in the search, 600 ohm
       once the bias was recentred). Searched first for K
       alone, which gave K of 0.86 / 0.75 on the full macro but only 11.7 to
       15.5 dB of gain and 4.6 dB of noise figure. Searched again with
       ngspice's noise figure in the goal. This is the design that is built.
     - -0.08 / -0.13
     - Gain 15.7 to 18.6 dB, S11 -11.1 dB, noise figure 3.9 dB, delta 0.92.

Every search that held gain_typ and nf_typ ended with K below 1, and the
searches that raised K did so by giving up gain or noise figure. The row stays
open in ``signoff/pending`` with its best figure.

What would close it
-------------------

Returning the output stage and the output line through a ground of their own,
apart from the input's, removes the shared impedance. That needs a second ground
pin and strap, which is a change of the macro's pins and of the fixture, and
so an architecture change that goes through its own design review first. An
on-chip output line whose return is the macro's own VSS, rather than the
pad's reference, has the same effect.
