Corner crossings
================

The four corners that CI runs move the process, the supply, the temperature
and the passives together: tt, ss_cold, ss_hot and ff_cold. The
specification's ranges allow other combinations (supply 1.08 to 1.32 V,
temperature -40 to 85 C, MOS at tt, ss or ff, and resistors, capacitors and
HBTs each at typ, wcs or bcs). A crossing is one of those combinations that the
locked corners leave out, for example fast transistors that run hot from the
low supply, or resistors and capacitors at the corner opposite to the
transistors. Each block's shortest bench is run once at every crossing,
outside CI.

.. list-table::
   :header-rows: 1
   :widths: 22 10 26 10 12 20

   * - Crossing
     - MOS
     - Resistors and capacitors
     - HBT
     - VDD
     - Temperature
   * - ss_cold
     - ss
     - wcs
     - wcs
     - 1.08 V
     - -40 C
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - 1.08 V
     - 85 C
   * - ss_cold_rc_bcs
     - ss
     - bcs
     - wcs
     - 1.08 V
     - -40 C
   * - ss_hot_rc_bcs
     - ss
     - bcs
     - wcs
     - 1.08 V
     - 85 C
   * - ff_cold_rc_wcs
     - ff
     - wcs
     - bcs
     - 1.32 V
     - -40 C

Slow and cold at low supply is exactly the locked corner ss_cold, so it is run
under its own name and its results are those of an ordinary run at ss_cold.

Running the crossings
---------------------

``make crossings`` runs the benches sp, noise, startup, supply, loop and trim
once at every crossing, one run at a time, and prints what signoff prints for
each run. It takes about 9 minutes. The target is defined in
``crossings/crossings.mk``, which the Makefile includes.

The configuration is ``crossings/radka28.toml``. It includes
``signoff/radka28.toml`` unchanged and adds three of the crossings. The fourth,
ff_cold_rc_wcs, is a corner of ``signoff/radka28.toml`` itself (see below). The
crossings configuration is kept outside ``signoff/`` because CI runs every
configuration there. Its own name
puts the runs in ``build/signoff/radka28_crossings.sim.BENCH``, which the next
run of the same bench empties, so the output of every run is also kept in
``build/crossings/CORNER.BENCH.log``. You can run one bench at one crossing
with::

   signoff sim crossings/radka28.toml loop --corner ss_hot_rc_bcs

A missed row does not stop the target. A run that gives no figures (its rows
are printed as "not measured") makes the target fail once every run is done.

Note the following when you read the results:

* Trim runs with ``--samples 0``, which gives one nominal run at each crossing.
  The 20 mismatch draws stay with the locked corners in CI.
* The trim bench, and the trim step of the supply bench, run at 27 C and
  1.2 V, the conditions of the specification's trim rows. Their result depends
  only on the process and the passives, so ss_cold_rc_bcs and ss_hot_rc_bcs
  trim alike, as do ss_cold and ss_hot. The supply bench then reads the stages
  at 1.08, 1.2 and 1.32 V at the corner's temperature, so the corner's own
  supply does not enter.
* ``signoff sim --corner`` replaces the corner list of every row, so it also
  judges the typical rows (gain_typ, nf_typ and power) at a crossing. It
  prints gain_typ as missed at ss_cold, ss_hot_rc_bcs, ff_cold_rc_wcs and
  ff_cold. These rows bind at tt alone and are shown only there.

Results
-------

All figures are from the schematic, on the design of commit d185d3a, and they
are superseded (see *After the core was drawn*). They were made by ``make
crossings``, that is ``signoff sim crossings/radka28.toml BENCH --corner
CROSSING`` with ``--samples 0`` for trim, and they agree exactly with an
earlier set of the same runs. Each row is met or missed as signoff printed it
against the specification's limits. The sp figures are the worst over 26 to 30
GHz for gain and S11, and over 1 to 90 GHz at both inductor Q values for K and
delta. The loop figure is the worse of the two bias loops.

.. list-table::
   :header-rows: 1
   :widths: 16 9 47 28

   * - Corner
     - Bench
     - Figures (worst value)
     - Rows
   * - ss_cold
     - sp
     - gain_db 18.237 dB, s11_db -12.997 dB, k_min 1.8408, delta_max 0.7017
     - gain, s11, k, delta: met
   * - ss_cold
     - noise
     - nf_db 2.017 dB
     - nf: met
   * - ss_cold
     - startup
     - settle_us 1.1239 us, idd_ma 9.0419 mA
     - startup_time, startup_current: met
   * - ss_cold
     - supply
     - ic1_shift_pct 0.5094 %, ic2_shift_pct 0.4833 %
     - ic1_supply, ic2_supply: met
   * - ss_cold
     - loop
     - pm_deg 71.006 deg
     - loop_stability: met
   * - ss_cold
     - trim
     - code 14, idd_error_pct 0.2036 %
     - idd_trimmed: met
   * - ff_hot_low
     - sp
     - gain_db 17.144 dB, s11_db -11.048 dB, k_min 2.1365, delta_max 0.6568
     - gain, s11, k, delta: met
   * - ff_hot_low
     - noise
     - nf_db 2.463 dB
     - nf: met
   * - ff_hot_low
     - startup
     - settle_us 0.4977 us, idd_ma 9.1223 mA
     - startup_time, startup_current: met
   * - ff_hot_low
     - supply
     - ic1_shift_pct 0.6821 %, ic2_shift_pct 0.7173 %
     - ic1_supply, ic2_supply: met
   * - ff_hot_low
     - loop
     - pm_deg 76.719 deg
     - loop_stability: met
   * - ff_hot_low
     - trim
     - code 15, idd_error_pct 0.4493 %
     - idd_trimmed: met
   * - ss_cold_rc_bcs
     - sp
     - gain_db 17.123 dB, s11_db -14.315 dB, k_min 2.1667, delta_max 0.6507
     - gain, s11, k, delta: met
   * - ss_cold_rc_bcs
     - noise
     - nf_db 2.155 dB
     - nf: met
   * - ss_cold_rc_bcs
     - startup
     - settle_us 1.0889 us, idd_ma 8.9248 mA
     - startup_time, startup_current: met
   * - ss_cold_rc_bcs
     - supply
     - ic1_shift_pct 0.5619 %, ic2_shift_pct 0.5461 %
     - ic1_supply, ic2_supply: met
   * - ss_cold_rc_bcs
     - loop
     - pm_deg 76.139 deg
     - loop_stability: met
   * - ss_cold_rc_bcs
     - trim
     - code 15, idd_error_pct 0.4827 %
     - idd_trimmed: met
   * - ss_hot_rc_bcs
     - sp
     - gain_db 13.943 dB, s11_db -12.934 dB, k_min 3.415, delta_max 0.6418
     - gain, s11, k, delta: met
   * - ss_hot_rc_bcs
     - noise
     - nf_db 3.348 dB
     - nf: met
   * - ss_hot_rc_bcs
     - startup
     - settle_us 0.4966 us, idd_ma 9.068 mA
     - startup_time, startup_current: met
   * - ss_hot_rc_bcs
     - supply
     - ic1_shift_pct 0.6023 %, ic2_shift_pct 0.4869 %
     - ic1_supply, ic2_supply: met
   * - ss_hot_rc_bcs
     - loop
     - pm_deg 81.415 deg
     - loop_stability: met
   * - ss_hot_rc_bcs
     - trim
     - code 15, idd_error_pct 0.4827 %
     - idd_trimmed: met
   * - ff_cold_rc_wcs
     - sp
     - gain_db 22.024 dB, s11_db -11.974 dB, k_min 1.1966, delta_max 0.7114
     - gain, s11, k, delta: met
   * - ff_cold_rc_wcs
     - noise
     - nf_db 1.41 dB
     - nf: met
   * - ff_cold_rc_wcs
     - startup
     - settle_us 0.7986 us, idd_ma 9.045 mA, after the mend below (first
       run: none, ngspice stopped with "Timestep too small" 0.28 us after EN
       on stage 2's HBT)
     - startup_time, startup_current: met after the mend
   * - ff_cold_rc_wcs
     - supply
     - ic1_shift_pct 0.7344 %, ic2_shift_pct 0.7877 %
     - ic1_supply, ic2_supply: met
   * - ff_cold_rc_wcs
     - loop
     - pm_deg 56.928 deg
     - loop_stability: met
   * - ff_cold_rc_wcs
     - trim
     - code 14, idd_error_pct 0.276 %
     - idd_trimmed: met

Every row is met at every crossing. The start-up bench first failed to run
at ff_cold_rc_wcs: ngspice stopped with a time step too small on stage 2's HBT
0.28 us after EN, with the supply current at 0.22 mA and rising, while the
locked corner ff_cold passed the same bench. The bench's largest time step was
cut from 10 ns to 5 ns, after which it runs at every corner and crossing, and
the result above is from ``signoff sim crossings/radka28.toml startup --corner
ff_cold_rc_wcs`` after that change. The crossing is now a corner of the
project's own configuration, so CI runs every bench there. The project's own
row iref_disabled is met at every crossing (0.37 to 0.46 V against 1 V).

The least margins are found at the crossings and not at the locked corners.
Gain falls to 13.94 dB and noise figure rises to 3.35 dB at ss_hot_rc_bcs,
against 15.07 dB and 3.13 dB at ss_hot. K falls to 1.20 and the phase margin
to 56.9 degrees at ff_cold_rc_wcs, against 1.36 and 59.9 degrees at ff_cold.
The output PMOS of both bias loops is in triode at ss_hot_rc_bcs (0.12 V
across it against a saturation voltage of 0.16 V), as it is at ss_hot, and
both loops still meet their rows.

After the core was drawn
------------------------

The results on this page are from the schematic of commit d185d3a, before the
core was drawn and its inductors retuned on the extraction, and before the
core was revised in commit d7cf95b. They no longer describe the design and are
kept as the record of those runs. ff_cold_rc_wcs is now a corner of the
sign-off configuration, so every bench runs there on the extracted core in CI,
and its figures are in the README's table of results. The other crossings were
not rerun on the extracted core or on the revised core.

Locked corners
--------------

For comparison, the same benches were run once at tt, ss_hot and ff_cold with
``signoff sim crossings/radka28.toml BENCH --corner NAME`` (``--samples 0`` for
trim). These corners are the ones of ``signoff/radka28.toml``, included
unchanged. ss_cold is in the table above. ``make crossings`` does not rerun
these three corners. All figures are from the schematic, on the same design
(commit d185d3a), and they are superseded in the same way.

.. list-table::
   :header-rows: 1
   :widths: 16 9 47 28

   * - Corner
     - Bench
     - Figures (worst value)
     - Rows
   * - tt
     - sp
     - gain_db 17.74 dB (18.524 dB at most), s11_db -12.418 dB, k_min 2.1101,
       delta_max 0.676
     - gain, gain_typ, s11, k, delta: met
   * - tt
     - noise
     - nf_db 2.271 dB
     - nf, nf_typ: met
   * - tt
     - startup
     - settle_us 0.5844 us, idd_ma 9.1189 mA
     - startup_time, startup_current: met
   * - tt
     - supply
     - ic1_shift_pct 0.5122 %, ic2_shift_pct 0.5112 %
     - ic1_supply, ic2_supply: met
   * - tt
     - loop
     - pm_deg 82.571 deg
     - loop_stability: met
   * - tt
     - trim
     - code 15, idd_error_pct 0.311 %, pdd_mw 10.834 mW
     - idd_trimmed, power: met
   * - ss_hot
     - sp
     - gain_db 15.067 dB, s11_db -12.293 dB, k_min 2.6414, delta_max 0.6945
     - gain, s11, k, delta: met
   * - ss_hot
     - noise
     - nf_db 3.133 dB
     - nf: met
   * - ss_hot
     - startup
     - settle_us 0.6029 us, idd_ma 9.1789 mA
     - startup_time, startup_current: met
   * - ss_hot
     - supply
     - ic1_shift_pct 0.5694 %, ic2_shift_pct 0.4982 %
     - ic1_supply, ic2_supply: met
   * - ss_hot
     - loop
     - pm_deg 90.915 deg
     - loop_stability: met
   * - ss_hot
     - trim
     - code 14, idd_error_pct 0.2036 %
     - idd_trimmed: met
   * - ff_cold
     - sp
     - gain_db 20.774 dB, s11_db -13.145 dB, k_min 1.3601, delta_max 0.6569
     - gain, s11, k, delta: met
   * - ff_cold
     - noise
     - nf_db 1.514 dB
     - nf: met
   * - ff_cold
     - startup
     - settle_us 0.5964 us, idd_ma 8.9415 mA
     - startup_time, startup_current: met
   * - ff_cold
     - supply
     - ic1_shift_pct 0.8078 %, ic2_shift_pct 0.899 %
     - ic1_supply, ic2_supply: met
   * - ff_cold
     - loop
     - pm_deg 59.888 deg
     - loop_stability: met
   * - ff_cold
     - trim
     - code 15, idd_error_pct 0.4493 %
     - idd_trimmed: met
