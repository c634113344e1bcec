Stability
=========

The rows ``k`` and ``delta`` ask for K above 1 and delta below 1 from 1 to
90 GHz with the fixture's supply and ground inductance in the bench. The sp
bench judges both at an inductor Q of 15 and again at 30, because the lumped
inductors carry their 28 GHz series resistance at every frequency and so damp
the circuit too much below the band. The design aims at K of at least 1.2 and
delta of at most 0.9 at every corner, so that extraction and the drawn wiring
cannot take either past its limit.

The fixture
-----------

The macro's output drives a 50 ohm on-chip line whose return current runs in
the macro's own ground. The fixture therefore returns the load (port 2 of the
sp bench, the load resistor of the noise, tran, p1db, trim and loop benches) to
VSS. The source (port 1) and the 50 fF pad return to node 0, the input pad's
ground, which reaches VSS through the 50 pH ground strap. The strap thus lies
in the input loop alone, in series with Le. The supply keeps 0.3 nH in VDD and
0.3 nH in the return. No bench shorts, removes or weakens the strap or the
supply inductance.

The first circuit was judged with the load returned to node 0, so input and
output shared the strap. The strap's feedback was regenerative near the band:
K was -0.13 at tt and -0.21 at ff_cold, the strap supplied about 3 dB of the
gain and most of the input match, and it put the gain peak below the band.
Three design attempts against the shared strap were recorded and none reached
K of 1 with the gain and noise rows met (best K 0.96, with gain and match
lost). Those attempts are superseded by the corrected fixture.

The first circuit on the corrected fixture
------------------------------------------

Before the circuit was changed, the first circuit's sp bench was run with only
port 2 returned to VSS, at every corner, to put the fixture's own effect on
record. The runs were ``signoff sim signoff/radka28.toml sp --corner CORNER``
on the schematic. The figures were written here at commit 942c908, and they
describe the first circuit with its load returned to VSS, which only commit
dd37ecc holds. The commit the runs were made on is not recorded otherwise.
They no longer describe the design.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, 26 to 30 GHz (dB)
     - S11 worst (dB)
     - K least (Q of 15 / 30)
     - Delta greatest
   * - tt
     - 13.7 to 14.7
     - -7.1
     - 1.82 / 1.64, near 54 GHz
     - 0.90 at 1 GHz
   * - ss_cold
     - 14.3 to 15.4
     - -6.9
     - 1.69 / 1.18, the second at 5.5 GHz
     - 0.90 at 1 GHz
   * - ss_hot
     - 11.6 to 12.6
     - -8.2
     - 2.20 / 2.41
     - 0.88 at 1 GHz
   * - ff_cold
     - 16.3 to 17.2
     - -5.7
     - 1.31 / 0.88, the second at 5.5 GHz
     - 0.92 at 1 GHz

The stages were tuned below the band (the gain peaked near 19 GHz), the
46 ohm resistor across Lc1 and the 600 ohm feedback on stage 2 cost several dB
of gain and most of the noise margin, and K had two weak regions. The one at
5.5 GHz is the series resonance of Lc1, the interstage capacitor and Lb2, which
the Q of 30 leaves nearly undamped. The one above 49 GHz follows the stages'
own feedback through their base-collector capacitance.

The redesigned RF path
----------------------

This section describes the first redesign, which the revised core (see
*Stability in the receiver* below) has since replaced. The RF path was
redesigned on the corrected fixture, with these means of stability in place
of the two lossy elements:

* Each stage's collector is fed through an rppd (37 ohm for stage 1, 74 ohm
  for stage 2) to a 2 pF cap_cmim at the foot of its load inductor. The
  resistor damps the load inductor's resonance with the decoupling below the
  band, and it also sets each stage's collector 0.2 V below VDD, which
  matches the replica's collector (see *Design review*, V1).
* A resistor across each load inductor (86 ohm on Lc1, 145 ohm on Lc2) sets
  the loaded Q of the interstage and of the output, so that the input keeps a
  positive resistance above the band.
* A 298 ohm resistor from the output to VSS absorbs the output below the band,
  where the 0.35 pF series capacitor leaves the port reflective. Without it
  delta reaches 0.95 at 1 GHz.
* Stage 2 has no shunt feedback. Its emitter returns at the core's VSS point.

The values were found by a search over the passive values with ngspice on the
whole macro at all four corners, scored on K, delta, S11, gain, tilt and noise
figure, and then checked with the project's sp and noise benches. The search
scripts ran outside the project and are not kept.

The search was first run on the schematic, whose leaves had lost their wire
loads. Once the core was drawn, the extracted core was 1.2 dB lower in gain at
tt and its interstage peaked near 23 GHz, so the six inductors, which lie
outside the core, were searched again on the extracted netlist at all five
corners of the sign-off configuration. A first retune left K at 0.99 near
14 GHz at ff_cold_rc_wcs with a Q of 30, where the input is almost lossless,
and the final values trade a little in-band tilt for K there.

.. list-table:: Inductors of the first redesign, superseded
   :header-rows: 1

   * - Inductor
     - Lb
     - Le
     - Lc1
     - Lb2
     - Lc2
     - Lo
   * - Value (pH)
     - 188.8
     - 42.4
     - 264.8
     - 62.3
     - 260.4
     - 29.2

These were the lumped values of ``spice/radka28_inductors.spice`` from commit
1336010, which retuned them on the extracted core, until commit d7cf95b
revised the core. They no longer describe the design. Commit b2128d4 tuned the
inductors again on the revised core's extraction, and the file holds these
values at commit 267ef74 (design values, read from the file):

.. list-table:: Inductors of the revised core, lumped with the Q of the bench
   :header-rows: 1

   * - Inductor
     - Lb
     - Le
     - Lc1
     - Lb2
     - Lc2
     - Lo
   * - Value (pH)
     - 355.6
     - 53.6
     - 327.8
     - 131.9
     - 333.1
     - 45.8

Results
-------

These figures are from ``signoff sim signoff/radka28.toml sp --corner CORNER``
and the same for robust, on commit b2128d4, with the drawn core extracted and
the DAC as its schematic. K and delta are the least and greatest over 1 to
90 GHz and over both inductor Q values.

.. list-table::
   :header-rows: 1

   * - Corner
     - K least, isolated
     - K least, robust
     - Where (robust)
     - Delta greatest
     - Gain, 26 to 30 GHz (dB)
     - S11 worst (dB)
   * - tt
     - 2.43
     - 1.71
     - 30 GHz
     - 0.66
     - 16.98 to 17.38
     - -14.3
   * - ss_cold
     - 2.10
     - 1.47
     - 29 GHz
     - 0.67
     - 16.77 to 17.56
     - -11.0
   * - ss_hot
     - 2.96
     - 2.12
     - 29.5 GHz
     - 0.66
     - 14.36 to 15.22
     - -10.2
   * - ff_cold
     - 1.88
     - 1.20
     - 32.5 GHz
     - 0.65
     - 18.81 to 19.86
     - -11.0
   * - ff_cold_rc_wcs
     - 1.58
     - 1.03
     - 29.5 GHz
     - 0.68
     - 20.42 to 20.94
     - -10.1

The sign-off run of commit fe9e76e, with the DAC extracted as well, gives the
same gain, K and delta at every corner as printed here, and S11 of -10.15 dB
at ff_cold_rc_wcs (see the datasheet's tables).

The isolated K stays above 1.5 at every corner. Every robust case keeps K
above 1 (own row ``k_robust``), and the least K now lies in the band, where
the gain sets it, not near 15 GHz. The aim of 1.2 is met at four corners and
missed at ff_cold_rc_wcs, where the gain is highest.

Stability in the receiver
-------------------------

A receiver adds feedback paths that the sp bench does not hold: the ground
that the input pad's return and the output line's return share, and the
magnetic coupling between the spirals. The robust bench (``benches/robust.sp``)
repeats the sp sweep at a Q of 15 and 30 with one disturbance at a time: 5 pH
in series with VSS that both the strap and the output line's return pass
through, and a coupling of +0.01 and -0.01 between Lb and each of Lc1, Lc2 and
Lo. It prints the least K and the greatest delta with the case and frequency
of each.

The first circuit passed the sp bench with K of 1.27 or more, but both ports
reflected almost fully near 15 GHz while the gain there was still 14 to 19 dB.
The robust bench gave K of 0.58 at 14.5 GHz at tt (Lb to Lc2 at +0.01, Q of
30). The revised core has a high-pass interstage: Cc of 0.18 pF in series from
stage 1's collector to stage 2's base, and Lb2 (132 pH) from stage 2's base to
node N, which C_N (38 pF) holds at VSS. The gain now peaks at 28 GHz, and from
8 to 20 GHz it stays at or under 12 dB at tt, 5 dB under the band. The stage
currents rise with temperature, which narrows the gain's spread over the
corners.

The common return was swept at each corner with ``make common-return``, which
runs ``benches/common_return.sp`` through ``sweep/radka28_common_return.toml``,
a configuration kept out of CI. At each step the post script reads the least K
from 1 to 90 GHz at a Q of 15 and of 30, and the worst S11 and the least and
greatest gain from 26 to 30 GHz at a Q of 15, as the sp bench judges them. It
interpolates the return at which each figure first leaves its limit, and a
figure that stays within its limit over the whole sweep is reported as such.
The table is written by that target, with the least of the returns in each
row as the integration rule.

.. include:: common_return_table.rst

The datasheet states the least of these as an integration rule: the
inductance common to the input pad's ground and the output line's return must
stay under 5 pH. In the sweep of commit 6c261cb (extracted core and DAC,
lumped inductors) the least return is 5.1 pH, at ff_cold_rc_wcs, where S11
leaves -8 dB just before K at a Q of 30 (5.2 pH) reaches 1. The rule therefore
holds, with no margin on S11: at 5 pH the input match sits at about -8 dB
there, against the plan's aim of -10 dB, which stands in ``signoff/pending``.
The robust bench also prints the worst S11 from 26 to 30 GHz of each case, the
5 pH common return included.

Gain spread over the corners
----------------------------

The plan asks for a spread of in-band gain over the five corners of at most
5 dB. The first circuit spread 14.7 to 23.0 dB (8.3 dB). The revised core
spreads 14.36 to 20.94 dB (6.6 dB, extracted core, the sp runs above), so the
aim is missed and stands in ``signoff/pending``. Three attempts were recorded,
all on a parametric copy of the core that carries the extraction's main
capacitances, with the six inductors and the core's RF elements set again by
a Nelder-Mead search at each attempt. The copy and the search were working
files of the design and are not kept in the project; the figures of the
attempts come from them, and the last one from the extracted core.

#. Stage currents that rise with temperature, from an RZ of 8 kohm rsil and
   7 kohm rppd against an rppd RC (about +1560 ppm/K): 14.5 to 21.5 dB
   (6.9 dB).
#. Resistive shunt feedback around stage 2 (0.6 to 2 kohm with a 0.3 pF
   block), with RP2 raised to keep the gain at tt: 6.3 to 6.9 dB, and no
   better than 6.8 dB once the gain at tt was back at 17.4 dB. Not kept.
#. A stronger rise (RZ of 8.8 kohm rsil and 6.2 kohm rppd, about +1700
   ppm/K), at the edge that the untrimmed supply current's window allows
   (7.70 to 10.13 mA against 7.5 to 10.5 mA), and the search weighted on the
   spread: 6.6 dB on the extracted core.

The parametric copy, moved one model group at a time at tt, shows why. The
HBT corner alone moves the gain by +1.45 dB (bcs) and -1.73 dB (wcs):
the bcs card lowers Cje by 17 % and tauF by 11 %, and an inductively
degenerated stage's gain follows fT. Temperature still moves it by +1.34 and
-1.02 dB with the currents rising, and the resistor corner by +0.59 and
-0.72 dB. Capacitor and supply corners move it by 0.1 dB or less. A spread of
5 dB therefore needs a stage whose gain does not follow fT, which this
topology does not have.

The spread sets the other margins. Robust K of 1.03 at ff_cold_rc_wcs
came with gain of 14.36 dB at ss_hot and 16.98 dB at tt, under the 14.5 and
17 dB that the first circuit held, and a noise figure of 3.48 dB at ss_hot
against the 3.4 dB aim. Every locked row keeps its limit.

Note that Magic extracts capacitance only. The inductance of the core's VSS
wiring is not in these figures. Le's foot, stage 2's emitter and the output's
return meet at one TopMetal2 block, within about 6 um of each other, which is
estimated at about 1 pH of common path. C_N returns to VSS through the
decoupling's bottom plates, so its path to that block is tens of um of
Metal5 in series with Lb2, which no bench sees either.
