Design review
=============

The plan of radka28 was reviewed before any circuit existed, and a second
reading of the plan against the specification followed. Each finding below
keeps its failing case, its severity, the fix taken (or why there is none), the
bench or test that covers it and the last result. The last results come from
the runs named in the README's table of results, on the schematic at the
typical corner unless the row says otherwise.

Severity is *high* where a specification row fails without the fix, *medium*
where a row loses its margin, and *low* where only a measurement or a record is
at stake.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Last result
   * - R1
     - A drawn core judged only in the configuration of kind models would
       never see DRC, LVS or extraction.
     - high
     - Each drawn leaf gets its own configuration of kind analog with one row
       on that block.
     - analog configurations in ``signoff/``
     - Not built yet: the core is not drawn. Listed in ``signoff/pending``.
   * - R2
     - Gain falls about 4 dB from tt to ss_hot, and the band tilts; a design
       at 16.5 dB typical misses 13 dB at ss_hot.
     - high
     - The sp bench prints gain at all nine in-band points, so the rows
       ``gain`` and ``gain_typ`` judge every point.
     - sp (``gain``, ``gain_typ``), tran (``function``, ``function_typ``)
     - tt: 15.7 to 18.6 dB in band, 17.2 dB in the transient (met). ss_hot: 12.5 dB in band (missed, listed), 13.8 dB in the transient (met).
   * - R3
     - A 10 % area error on every npn13G2 instance leaves stage against
       replica at 12 to 14 %, beyond a 16 % trim range over several draws.
     - high
     - A base-feed drop of about 70 mV, matched by R_REP, scales the error
       by about a quarter; stage 1 is two repeated instances.
     - trim over its mismatch samples (``idd_trimmed_mismatch``,
       ``idd_untrimmed_spread``); yield
     - Worst trimmed error over 20 draws at tt, ss_cold and ff_cold: 0.53 % (met). Untrimmed spread 3.2 % at tt (sigma/mean, reported). The yield bench is not built yet.
   * - R4
     - Eight emitters in stage 1 put the noise optimum near 130 ohm, so noise
       and input match cannot both be met.
     - high
     - Stage 1 has 16 emitters (two Nx = 8 instances).
     - noise (``nf``, ``nf_typ``), sp (``s11``)
     - tt: noise figure 3.6 to 3.9 dB, S11 -11.1 dB (met). ss_hot noise figure 4.9 dB and ff_cold S11 -4.9 dB (missed, listed).
   * - R5
     - A 2 kohm base feed straight at the base adds about 0.25 dB of noise
       figure.
     - medium
     - The feed is 4 kohm (stage 1) and 14 kohm (stage 2) and enters ahead
       of the base inductor.
     - noise post script, ``feed_noise_pct``
     - The two feeds give 0.6 % of the output noise at tt.
   * - R6
     - With 0.2 V across RC and RZ, the comparator pair leaves saturation at
       1.08 V and -40 C.
     - high
     - 0.3 V across RC and RZ; the pair runs in weak inversion.
     - supply at ss_cold; startup at ss_cold
     - ss_cold: supply shift within 3 % for both stages, start-up settles in 1.1 us (met). The worst supply shift is at ff_cold (listed).
   * - R7
     - At ss_cold the output device runs in triode and 10 MHz ripple reaches
       B; sidebands of -26 to -37 dBc against -40 dBc.
     - medium
     - Rf and Cf corner at 2.7 MHz (6 kohm, 10 pF).
     - model (``am_sideband``)
     - Not built yet: the model comes later. Listed.
   * - R8
     - The supply fixture was loosely defined, so the loop's resonance and
       damping could not be judged.
     - medium
     - The fixture is fixed (0.3 nH in each rail, 50 pH strap); the decap
       holds 21.7 pF undamped and 65 pF behind 4.9 ohm.
     - sp (``k``, ``delta``) from 1 GHz; startup
     - K is 9 to 22 from 1 to 2 GHz, where the supply loop rings; its least value lies near 19.5 GHz (see S3).
   * - R9
     - The current budget did not add up once stage 1 grew.
     - low
     - 5.45 + 2.72 + 2 x 0.34 + 0.15 = 9.0 mA.
     - trim (``idd_untrimmed``, ``power``); startup (``startup_current``)
     - Untrimmed 9.05 mA at code 16; trimmed 8.96 mA at code 15 and 10.75 mW at tt (met).
   * - R10
     - The inductor's series R is fixed at its 28 GHz value, so below the band
       Q is low and K looks better than it is.
     - medium
     - sp sweeps at Q of 15 and again at Q of 30; the worse counts.
     - sp, ``k_min`` and ``delta_max`` for each Q
     - tt: K -0.08 at Q of 15 and -0.13 at Q of 30, delta 0.89 and 0.92. K is listed (see S3).
   * - R11
     - ``.noise`` gives the source resistor's noise at the circuit
       temperature, so a noise figure at 85 C is referred wrongly.
     - high
     - The noise post script refers the figure to 290 K from the corner's
       temperature.
     - pytest: a 6 dB pad at 290 K reads 6 dB, at 85 C 6.72 dB
     - Passes (``tests/test_noise.py``).
   * - R12
     - A signed model error lets a model that reads 2 dB low pass a 0.7 dB
       bound.
     - medium
     - The model bench prints the absolute error.
     - model (``model_gain``)
     - Not built yet: the model comes later. Listed.
   * - R13
     - With EN low a design that also turns off the IREF diode leaves the
       reference with no path, and the pin flies to tens of volts.
     - high
     - The IREF diode conducts whatever EN is.
     - startup, own row ``iref_disabled`` (at most 1 V)
     - 0.41 V at tt, 0.46 V at worst (ss_cold) (met).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Last result
   * - S1
     - Gain, noise figure, S11, K and supply rows are judged on schematics, so
       layout capacitance that detunes the match would go unseen.
     - high
     - Once the core is drawn, the assembled core with its wiring is to be
       extracted and used in every whole-macro bench, with the figures
       labelled as extracted.
     - whole-macro benches on the extracted core
     - Not built yet: the core is not drawn. Listed.
   * - S2
     - The rail is shared with the baseband, so a tester reads both currents.
       A static 1 mA baseband moves the trim down by about 11 codes and ships
       8 mA as 9 mA.
     - high
     - The trim procedure reads the rail with EN low first and subtracts it
       from every later read; the trim bench carries a 1 mA baseband load.
     - trim bench; ``tests/test_trim.py``
     - At tt the EN-low read is 1.000 mA and the macro trims to 8.96 mA (0.49 %). The trim tests pass.
   * - S3
     - Input and output both return through the one 50 pH strap, which adds
       Z12 of j8.8 ohm at 28 GHz. With 17.5 dB of gain the feedback is strong
       enough that K falls below 1 wherever the amplifier's phase brings it
       near regeneration.
     - high
     - Still open. The pins are fixed in this phase, so stage 2 cannot have a
       ground pin of its own. Three recorded design attempts (see
       *Stability with the shared ground strap*) did not reach K above 1 with
       the gain and noise rows met.
     - sp (``k``, ``delta``)
     - K -0.13 at tt and -0.21 at ff_cold (listed). With the strap shorted the same circuit has K of at least 1.64.
   * - S4
     - Signed error figures pass any negative error against a lone maximum.
     - high
     - ``idd_error_pct`` is a magnitude, and each supply shift is the spread
       (maximum less minimum) over 1.08, 1.2 and 1.32 V divided by the 1.2 V
       value.
     - ``tests/test_trim.py``, ``tests/test_benches.py``
     - The tests with errors of each sign pass.
