Design review
=============

The plan of radka28 was reviewed before any circuit existed, and a second
reading of the plan against the specification followed. The first circuit was
then read against its own sign-off run, and the revised plan went through one
more review. Each finding below keeps its failing case, its severity, the fix
taken (or why there is none), the bench or test that covers it and the last
result. Unless a row says otherwise, the last results come from ``signoff run
signoff/radka28.toml`` in the CI run of commit 3872503, with the drawn core extracted and the
DAC as its schematic, and the worst over the five corners of that
configuration is given. That run describes the first core, so the last results
of the first review, the second review and the review of the first circuit
are superseded: commit d7cf95b revised the core, and the datasheet gives its
figures.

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
     - radka28_core has its own configuration of kind analog,
       signoff/radka28_core.toml: zero DRC errors, LVS match,
       core current 9.35 to 9.50 mA, the layout fault caught (SIGNOFF PASS).
   * - R2
     - Gain falls about 4 dB from tt to ss_hot, and the band tilts; a design
       at 16.5 dB typical misses 13 dB at ss_hot.
     - high
     - The sp bench prints gain at all nine in-band points, so the rows
       ``gain`` and ``gain_typ`` judge every point.
     - sp (``gain``, ``gain_typ``), tran (``function``, ``function_typ``)
     - tt: 17.5 to 18.7 dB in band, 18.1 dB in the transient (met).
       ss_hot: 14.7 dB in band, 15.4 dB in the transient (met).
   * - R3
     - A 10 % area error on every npn13G2 instance leaves stage against
       replica at 12 to 14 %, beyond a 16 % trim range over several draws.
     - high
     - A base-feed drop of about 70 mV, matched by R_REP, scales the error
       by about a quarter; stage 1 is two repeated instances.
     - trim over its mismatch samples (``idd_trimmed_mismatch``,
       ``idd_untrimmed_spread``); yield
     - Worst trimmed error over 20 draws at tt, ss_cold and ff_cold:
       0.58 % (met). Untrimmed spread 2.4 to 4.4 % (sigma/mean,
       reported). The yield bench draws every device, the stage HBTs
       included, 200 times at tt and trims each draw with the model: all
       200 trimmed within 4 % (``trim_yield``, reported).
   * - R4
     - Eight emitters in stage 1 put the noise optimum near 130 ohm, so noise
       and input match cannot both be met.
     - high
     - Stage 1 has 16 emitters (two Nx = 8 instances).
     - noise (``nf``, ``nf_typ``), sp (``s11``)
     - Noise figure 2.2 dB at tt and 3.1 dB at ss_hot, S11 -12.3 dB
       at worst (met).
   * - R5
     - A 2 kohm base feed straight at the base adds about 0.25 dB of noise
       figure.
     - medium
     - The feed is 4 kohm (stage 1) and 14 kohm (stage 2) and enters ahead
       of the base inductor.
     - noise post script, ``feed_noise_pct``
     - The two feeds and the bias cells give 0.75 % of the output
       noise at 28 GHz at tt (noise bench, feeds share).
   * - R6
     - With 0.2 V across RC and RZ, the comparator pair leaves saturation at
       1.08 V and -40 C.
     - high
     - 0.3 V across RC and RZ; the pair runs in weak inversion.
     - supply at ss_cold; startup at ss_cold
     - Supply shift at ss_cold 0.50 % (stage 1) and 0.49 % (stage 2);
       start-up settles in 1.19 us (met).
   * - R7
     - At ss_cold the output device runs in triode and 10 MHz ripple reaches
       B; sidebands of -26 to -37 dBc against -40 dBc.
     - medium
     - Rf and Cf corner at 2.7 MHz (6 kohm, 10 pF).
     - model (``am_sideband``)
     - The filter holds vbias2 to 0.07 V/V at 10 MHz, but the sidebands
       miss through another path (M1): -21.5 dBc at tt, -17.0 dBc at
       ff_cold_rc_wcs (model bench). Listed in ``signoff/pending``.
   * - R8
     - The supply fixture was loosely defined, so the loop's resonance and
       damping could not be judged.
     - medium
     - The fixture is fixed (0.3 nH in each rail, 50 pH strap); the decap
       holds 21.7 pF undamped and 65 pF behind 4.9 ohm.
     - sp (``k``, ``delta``) from 1 GHz; startup
     - K at least 1.27 from 1 to 90 GHz at every corner; the supply
       loop is damped and no longer sets the least K.
   * - R9
     - The current budget did not add up once stage 1 grew.
     - low
     - 5.45 + 2.72 + 2 x 0.34 + 0.15 = 9.0 mA.
     - trim (``idd_untrimmed``, ``power``); startup (``startup_current``)
     - Untrimmed 9.24 mA at code 16; trimmed 10.76 mW at tt (met).
   * - R10
     - The inductor's series R is fixed at its 28 GHz value, so below the band
       Q is low and K looks better than it is.
     - medium
     - sp sweeps at Q of 15 and again at Q of 30; the worse counts.
     - sp, ``k_min`` and ``delta_max`` for each Q
     - The least K is at a Q of 30 at every corner (1.27 at
       ff_cold_rc_wcs); both Q values are judged.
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
     - model (``model_gain``); ``tests/test_model.py``
     - 0.035 to 0.041 dB at every corner (model bench, extracted core);
       met. The row's figure is an absolute value by construction.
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
     - The core is drawn as one cell, radka28_core, which the models
       configuration lists with its layout in place of its leaves, so the
       assembled core with its wiring is extracted for every whole-macro
       bench. The inductors were retuned on the extraction.
     - whole-macro benches on the extracted core
     - Built. Every sp, noise, tran, startup, trim and supply run
       simulates the extracted core. signoff labels the rows
       "schematic" because the DAC stays a schematic in each run.
   * - S2
     - The rail is shared with the baseband, so a tester reads both currents.
       A static 1 mA baseband moves the trim down by about 11 codes and ships
       8 mA as 9 mA.
     - high
     - The trim procedure reads the rail with EN low first and subtracts it
       from every later read; the trim bench carries a 1 mA baseband load.
     - trim bench; ``tests/test_trim.py``
     - The trimmed error is at most 0.42 % at every corner and 0.58 % over
       the mismatch draws. The trim tests pass. The shipped trim now also
       refuses a slope outside 0.75 to 1.25 % per code or a code outside 0
       to 31, and fails on a read that times out.
   * - S3
     - Input and output both return through the one 50 pH strap, which adds
       Z12 of j8.8 ohm at 28 GHz. With 17.5 dB of gain the feedback is strong
       enough that K falls below 1 wherever the amplifier's phase brings it
       near regeneration.
     - high
     - The output drives an on-chip line whose return runs in VSS, so the
       fixture's load returns to VSS and the strap lies in the input loop
       alone. The three attempts against the shared strap are summarised in
       *Stability*.
     - sp (``k``, ``delta``) at every corner, Q of 15 and 30
     - Fixed by the corrected fixture and the redesigned RF path:
       K 1.27 to 3.53, delta 0.66 to 0.79 at every corner (met).
   * - S4
     - Signed error figures pass any negative error against a lone maximum.
     - high
     - ``idd_error_pct`` is a magnitude, and each supply shift is the spread
       (maximum less minimum) over 1.08, 1.2 and 1.32 V divided by the 1.2 V
       value.
     - ``tests/test_trim.py``, ``tests/test_benches.py``
     - The tests with errors of each sign pass.

Review of the first circuit
---------------------------

V1 to V3 were read from the first circuit's netlists and its sign-off run at
every corner. V4 to V8 came from a review of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Last result
   * - V1
     - The replica's collector sat 0.3 V below its stage's, and the
       avalanche base current, which grows fast with Vcb at the fast corner,
       moved the stages by 3.2 and 4.3 % over the supply at ff_cold.
     - high
     - Each stage's collector is fed through an rppd that drops 0.2 V (RD1
       and RD2), so stage and replica collectors sit within 0.1 V.
     - supply (``ic1_supply``, ``ic2_supply``) at every corner and at the
       crossings
     - 0.83 % and 0.91 % at ff_cold, at most 0.72 % at the fast, hot,
       low-supply crossing (met; the crossing on the schematic of commit
       d185d3a, *Corner crossings*).
   * - V2
     - The noise figure read 3.6 to 3.9 dB at tt with no breakdown.
     - medium
     - The noise bench prints each element's share of the output noise at
       28 GHz, with the core's devices found by their nets.
     - noise (``noise_*_pct``)
     - tt: source 61.6 %, Q1 20.0 %, stage 2 8.9 %, stage-1 load 4.2 %,
       Lb 3.7 %, feeds 0.75 %, Le 0.6 %; noise figure 2.2 dB.
       ss_hot: Q1 23.1 %, stage 2 12.4 %; 3.1 dB.
   * - V3
     - The bias loop's output PMOS runs in triode at ss, 85 C and 1.08 V, so
       node B's headroom fails first as the stages draw more.
     - medium
     - Shown rather than changed. The loop bench prints node B's headroom at
       the end of its start-up transient and the output device's margin to
       saturation at the operating point that follows it.
     - loop (``b_headroom_v``, ``mo_saturation_v``), schematic
     - ss_hot: B 0.078 V below VDD, the PMOS 0.07 V into triode, phase
       margin 90.9 degrees at 3.9 MHz. ss_cold: 0.108 V, 0.009 V into
       saturation, 70.8 degrees.
   * - V4
     - A second ground pin does not part the loops, because the decoupling
       joins the two grounds at RF.
     - high
     - No second ground. One VSS, and the fixture's load returns to VSS.
     - sp at every corner
     - See S3.
   * - V5
     - At ff_cold's gain even 15 pH common to input and output takes K to
       0.35 to 0.5.
     - high
     - Le's foot, stage 2's emitter and the output's return meet at one
       TopMetal2 block of the core, within about 6 um (about 1 pH, a hand
       estimate, since extraction gives no inductance).
     - sp on the extracted core at every corner
     - K at least 1.27, at ff_cold_rc_wcs.
   * - V6
     - Two grounds on one substrate are shorted by extraction.
     - low
     - Moot with one VSS.
     - LVS of the drawn core
     - LVS matches, 64 devices and 17 ports.
   * - V7
     - A bench cannot probe inside the extracted core, where the loop probe
       sits.
     - medium
     - The loop bench keeps Tian's probe and builds the core from the
       schematics of its leaves, which the configuration lists for that
       bench alone. Its figure is labelled schematic. The model's block
       benches drive the extracted core at its eleven inductor-node pins.
     - loop (``loop_stability``); model
     - 56.7 degrees at ff_cold_rc_wcs (met). The model's stage block runs
       on the extracted core at every corner.
   * - V8
     - A fault patched into a leaf's schematic no longer reaches the
       extracted core.
     - medium
     - The first circuit fault is a slip in the DAC (its reference diode
       gated by EN). Since the DAC is drawn and extracted too, it is a matched
       patch to the DAC's schematic and its layout script, built with
       ``make netlist layout``. The second, which moves a figure of
       the model, is a matched patch to stage 2's schematic and the layout's
       size file: the interstage capacitor drawn 3.49 um square instead of
       11.03 um (0.02 pF for 0.18 pF), built with ``make netlist layout``.
       The layout fault leaves out the Via1 of the replica's base feed in the
       layout script.
     - faults of both configurations
     - With the capacitor slip in a patched copy, ``signoff sim`` of sp at tt
       gave -2.3 to 0.7 dB, so ``gain`` fails; with the via fault in a
       patched copy, LVS of radka28_core failed (both on commit b2128d4).
       With the DAC's reference slip in a patched copy of commit 1bb35ea,
       ``signoff sim`` of startup at tt read the IREF pin at 1.70 V with EN
       low on the extracted DAC, so ``iref_disabled`` fails; the schematic's
       half of the patch alone left it at 0.41 V.

Found by the model
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Last result
   * - M1
     - Stage 1's collector follows the supply at 10 MHz through RD1, and the
       interstage capacitor CC (8 kohm at 10 MHz) carries that ripple onto
       stage 2's base, whose feed is 14 kohm from a filter node. Stage 2's
       base moves by about 0.58 V/V and its current by about 37 mA/V, so a
       20 mV ripple gives sidebands far above -40 dBc.
     - medium (stretch row)
     - Closed by the revised core (W2, X2): Cc of 0.18 pF into stage 2's
       base, whose shunt inductor Lb2 returns to node N, held by 38 pF.
     - model (``am_sideband``), ripple (``ripple_vbe``)
     - -57.2 dBc at ff_cold, -71.0 to -59.2 dBc at the other corners (model
       bench), and 0.0125 to 0.0166 V/V on the junctions (ripple bench), in
       the CI run of commit 730df0b; the stretch row leaves
       ``signoff/pending``.

Review of the signed-off circuit
--------------------------------

Findings W1 to W6 were read from commit 126e042, whose configurations were
both at SIGNOFF PASS, and X1 to X3 from the plan that answered them. Unless a
row says otherwise, its last result is the worst over the five corners of
``signoff sim`` runs of each bench on commit b2128d4, with the drawn core
extracted and the DAC as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Last result
   * - W1
     - Stable only in isolation. Below the band both ports reflected almost
       fully while the gain was 14 to 19 dB, so 5 pH of return common to the
       input and output, or a coupling of +0.01 between Lb and Lc2, took K to
       0.58 to 0.69.
     - high
     - A high-pass interstage (Cc of 0.18 pF, Lb2 shunted to node N), the gain
       peak moved to 28 GHz, and a robustness bench. The return at which K
       reaches 1 is swept at each corner and stated in the datasheet.
     - robust (``k_robust``, ``delta_robust``); ``make common-return``
     - Least K 1.03 at ff_cold_rc_wcs (29.5 GHz, Q of 30), 1.20 to 2.12 at
       the other corners; delta at most 0.68 (met; the aim of 1.2 is missed
       at ff_cold_rc_wcs). K reaches 1 at 5.2 pH of common return at
       ff_cold_rc_wcs and 10.6 pH at tt (common-return sweep on commit
       b5f4647).
   * - W2
     - Supply ripple. Cc carried stage 1's collector ripple onto stage 2's
       base at 0.58 V/V, and the sidebands read -17 to -26 dBc against -40.
     - medium
     - Stage 2's base sees Lb2 to node N, held by C_N of 38 pF, so Cc divides
       the collector ripple by about 200. Rf and Rb1 were lowered and Cf
       raised to 25 pF for stage 1's share.
     - ripple (``ripple_vbe``), model (``am_sideband``)
     - 0.0125 to 0.0166 V/V (met, limit 0.020), worst at ff_cold; sidebands as
       in M1.
   * - W3
     - The model's amplifier was the extracted core's own admittance matrix,
       so it agreed by construction, and it had no temperature input.
     - high
     - Rebuilt from device equations: each npn13G2 a hybrid-pi fitted from a
       block bench of one Nx = 8 device at three currents and three
       temperatures, the passives by size, the extraction's capacitances
       kept, noise from the same elements (*Model*).
     - model (``model_gain``, ``model_gain_cold``, ``model_gain_hot``,
       ``model_nf``); ``tests/test_model.py``
     - Gain error at most 0.025 dB at every corner and temperature end, noise
       figure error at most 0.24 dB (model bench, signoff sim on commit
       b2128d4).
   * - W4
     - With bit 3 of the DAC stuck at 1 the trim shipped a part 6.4 % off,
       and the yield bench judged draws by the model's own figure.
     - high
     - A part whose verified current stays outside 4 % of 9 mA is refused
       (exit 1, the reason and every read in the record); the yield bench
       judges the transistor read at the chosen code.
     - ``tests/test_trim.py`` (a DAC double with each bit stuck at 0 and at
       1, at strong and weak parts); trim; yield
     - Every stuck-bit case trimmed within 4 % or refused (157 trim tests
       passed in ``make test`` on commit 12f2e93); trimmed error at most
       0.34 % over 20 draws at tt (trim bench).
   * - W5
     - Model noise was untested, and a Touchstone file cut after 28 GHz still
       gave K over the band.
     - low
     - The sp post script refuses a sweep that does not span 1 to 90 GHz at
       both Q, or that skips a step; each noise source of the model is doubled
       against its closed-form share.
     - ``tests/test_rf.py``, ``tests/test_model.py``
     - Passed in ``make test`` on commit 12f2e93 (376 tests).
   * - W6
     - A fresh machine could not run the README's commands: PDK_ROOT was used
       before its default was set, and the system Python lacked scikit-rf.
     - medium
     - PDK_ROOT gets its default first, and ``make venv`` builds a virtual
       environment under ``build/`` from ``pyproject.toml`` that every
       Python step uses.
     - a fresh clone with an empty HOME, a bare PATH and no PDK_ROOT (*Continuous
       integration*)
     - ``make sim`` and ``make test`` passed there (see *Continuous
       integration*).
   * - X1
     - A node of 40 pF behind the whole ballast settles in about 0.8 us, so the
       trim's reads at 1.5 us after EN would fail.
     - high
     - RN of 9.3 kohm with C_N of 38 pF (0.35 us). The plan's 0.15 us would
       leave stage 2 a ballast of about 12 mV, so the time constant stays and
       the trim reads 5.0 to 5.2 us after EN, after the slowest start-up
       (4.1 us to 0.02 % with fast transistors and slow passives at 27 C).
       The supply bench reads 6 to 7 us after EN.
     - startup (``startup_time``); trim; supply
     - Start-up 1.8 to 3.1 us (met, limit 5 us); trim and supply benches met
       at tt and ss_cold.
   * - X2
     - Cc of 2 pF against 40 pF would pass 0.048 V/V, and the budget holds
       both stages together at -40 C.
     - medium
     - Cc of 0.18 pF as the high-pass match's series element and C_N of
       38 pF, drawn as a row of seven plates along the core's top edge.
     - ripple; model (``am_sideband``)
     - Stage 2's share 0.0047 to 0.0057 V/V; see W2 and M1.
   * - X3
     - In the band the gain itself limits K: ff_cold reached 22 to 23 dB, 7 dB
       above ss_hot.
     - high
     - Stage currents rise with temperature (RZ of rsil and rppd against an
       rppd RC), and the core's RF elements and the inductors were set with K
       at ff_cold_rc_wcs weighed against the gain at ss_hot and tt.
     - robust; sp (``gain``)
     - Gain spread 14.36 to 20.94 dB (6.6 dB) against the plan's 5 dB,
       missed after three recorded attempts (*Stability*) and listed in
       ``signoff/pending``. Gain at least 14.36 dB at ss_hot and 16.98 dB at
       tt, under the first circuit's 14.7 and 17.5 dB.
   * - X4
     - The quasi-static inductor model was argued at 30 GHz while K is judged
       to 90 GHz; the substrate is more than a resistor above a few GHz;
       couplings of open spirals leave out the feeds, and 0.01 of coupling
       moves K by 0.7 (W1).
     - high
     - The model writes as many pi sections as 90 GHz needs and checks each
       written model in ngspice against its full filament solution at 28 and
       90 GHz; oxide, epitaxial layer and substrate as R in parallel with C;
       couplings computed with the feeds. The robust bench of the
       drawn-inductor configuration adds its disturbances (+-0.01 between Lb
       and Lc1, Lc2 or Lo, 5 pH of common return) to the computed couplings,
       which are written with their bound added.
     - ``tests/test_inductors.py``; ``make inductors``; robust rows of
       ``signoff/radka28_em.toml``
     - Model and cell of commit 3013e32 (CI run of 3013e32): written models
       within 0.071 dB and 1.35 degrees of S21; robust K at least 1.44 and
       delta at most 0.77 at every corner (model inductors, extracted core
       and DAC). The gain at ss_hot misses (11.75 dB against 13 dB) and
       stands in ``signoff/pending`` (*Drawn inductors*).
   * - X5
     - inductor3 is the kit's centre-tapped coil, and short inductors drawn
       as plain lines without the marker extract as wires (emitter1 to VSS,
       output2 to RFOUT); the inductor cell had no configuration, so nothing
       ran DRC or LVS on it.
     - high
     - All six are two-terminal inductor2 PCells inside the IND marker, the
       short ones too; radka28_inductors has its own configuration of kind
       analog, with LVS by the kit's KLayout deck and the project's own
       extraction for simulation.
     - DRC and LVS of ``signoff/radka28_inductors.toml``
     - Cell of commit 627cfa7: DRC 0 and LVS match at tt, ss_hot and ff_cold.
       Its row on the drawn inductances against the lumped values misses
       (up to 294 %, Lo) and stands in ``signoff/pending``.

Review of the revised core
--------------------------

Findings Y1 to Y8 were read from the revised core and its CI run; Z1 to Z5 from
the plan of the bypass gain step, which is not built yet. Unless a row says
otherwise, the last results are from ``make test`` in the CI run of commit
e01593d (549 tests passed, one listed miss) or from the run named in the row.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Last result
   * - Y1
     - Nothing tested the robustness post script: a least-K pick turned into
       the greatest, or the Q-of-30 files dropped, passed every test.
     - medium
     - Tests write the fourteen sweeps with one unstable network first and
       then last, with unequal values, and refuse a missing and a two-row file.
     - ``tests/test_robust.py``
     - Passed in ``make test``.
   * - Y2
     - The robustness post script checked only a sweep's two ends.
     - medium
     - Each sweep goes through the sp post script's own sweep check (span,
       step, no gaps) and is refused by file name.
     - ``tests/test_robust.py``
     - Passed in ``make test``.
   * - Y3
     - Nothing bounded what the macro draws with EN low, which the trim
       subtracts from every read.
     - medium
     - An own row on the start-up bench, idd_en_low, of at most 0.005 mA.
       The bound in bypass comes with the bypass mode.
     - startup (``idd_en_low``)
     - 0.0000 mA at every corner (met) in the CI run of e01593d.
   * - Y4
     - The model's documentation and the datasheet misstated where the
       model's operating points and ripple transfer come from.
     - low
     - Both now say what is simulated for what (*Model*).
     - read at the next review
     - Rewritten; see *Model*.
   * - Y5
     - The model bench never checked the analysis temperature in the
       simulator's log.
     - medium
     - Each analysis temperature in the log is compared with the deck's, in
       order and count, and a difference fails the bench (model and yield).
     - ``tests/test_benches.py``
     - Passed in ``make test``; the model and yield benches met their rows
       with the check in place in the CI run of e01593d.
   * - Y6
     - The integration rule of 5 pH was set by K alone, while S11 is at its
       limit there.
     - medium
     - The common-return sweep reports where each of K, S11 and gain leaves
       its limit, with the least as the rule; the robust bench prints each
       case's worst S11.
     - ``make common-return``; robust; ``tests/test_robust.py``
     - Sweep of 6c261cb (extracted core and DAC): least return 5.1 pH, set by
       S11 at ff_cold_rc_wcs, so the 5 pH rule holds with no margin. The aim
       of S11 at -10 dB with 5 pH is missed and stands in
       ``signoff/pending``.
   * - Y7
     - +0.02 between Lb and Lc2 takes K to 0.68 at ff_cold_rc_wcs, so the
       floor plan must keep k(Lb, Lc2) at or under 0.01 with its error.
     - high
     - The drawn floor plan keeps Lb south of the core, away from Lc2 and
       Lo. The drawn-inductor configuration's robust rows run on the computed
       couplings plus their error, with the +-0.01 disturbances on top.
     - robust rows of ``signoff/radka28_em.toml``
     - Model of commit 3013e32: k(Lb, Lc2) -0.003, bound 0.00005; robust K at
       least 1.44 at every corner (CI run of 3013e32, model inductors,
       extracted core and DAC).
   * - Y8
     - Tables of values in the documents gave superseded figures as the
       design's (the inductor table in *Stability*).
     - low
     - Every table names the commit and run it was read at, and a
       superseded one is marked.
     - read at the next review
     - Tables marked or replaced (see *Stability* and the other documents).
   * - Z1
     - Switch channels biased at VDD never turn on.
     - high
     - Channels at 0 V, gates at VDD for on and 0 for off through about
       10 kohm; a block bench of one device gives Ron and Coff.
     - switch (block bench); bypass and mode, not built
     - Switch bench at every corner (schematic of one 40 um device, commit
       82af906): Ron 17.1 to 23.1 ohm at a gate of 1.08 V, Coff 7.1 to
       7.9 fF (*Bypass switch device*). The path is not built.
   * - Z2
     - One open series switch cannot isolate stage 2's output network in
       bypass.
     - high
     - An inductor across the output series switch resonates its off
       capacitance.
     - bypass, not built
     - Not built; in ``signoff/pending`` (bypass).
   * - Z3
     - The path's shunt capacitance was never resonated.
     - high
     - Each shunt capacitance gets a named resonator, or the path is a lumped
       50 ohm line.
     - bypass, not built
     - Not built; in ``signoff/pending`` (bypass).
   * - Z4
     - High-gain isolation assumed an ideal ground under the shunt arms.
     - high
     - Each shunt arm returns into a ground plane; each drawn return's
       computed inductance stands in series with its arm in every bench.
     - robust with the bypass present, not built
     - Not built; in ``signoff/pending`` (bypass).
   * - Z5
     - A mode bench that reads a 28 GHz tone takes hours a corner.
     - medium
     - A coarse transient of currents and gates; each mode's gain from the
       sp benches.
     - mode, not built
     - Not built; in ``signoff/pending`` (bypass).

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Last result
   * - C1
     - A held tone moves stage 2's bias through its 11.5 kohm feed: P1dB
       -27.5 dBm.
     - low
     - None: a lower feed widened the untrimmed spread past a tenth; undone
       after three attempts, listed as unmet.
     - p1db, tone_settled, spread rows
     - -27.5 dBm at tt (CI run of f87acf9).
   * - C2
     - Ripple figures held only for a quiet EN; the strap had no limit.
     - low
     - The datasheet names the quiet EN, EN's ripple and a 50 pH strap
       maximum.
     - datasheet
     - Documents only; AC and sp runs on copies at eb9c1af.
