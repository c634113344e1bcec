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
on the schematic.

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

The RF path was redesigned on the corrected fixture, with these means of
stability in place of the two lossy elements:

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

.. list-table:: Inductors, lumped with the Q of the bench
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

Results
-------

These figures are from ``signoff run signoff/radka28.toml`` on commit 0de8588,
with the drawn core extracted and the DAC as its schematic. K and delta are
the least and greatest over 1 to 90 GHz and over both inductor Q values.

.. list-table::
   :header-rows: 1

   * - Corner
     - K least
     - Where
     - Delta greatest
     - Gain, 26 to 30 GHz (dB)
     - S11 worst (dB)
   * - tt
     - 2.30
     - 79 GHz, Q of 30
     - 0.75
     - 17.5 to 18.7
     - -12.5
   * - ss_cold
     - 1.53
     - 15 GHz, Q of 30
     - 0.78
     - 18.0 to 19.3
     - -12.9
   * - ss_hot
     - 2.12
     - 16 GHz, Q of 30
     - 0.77
     - 14.7 to 16.0
     - -12.4
   * - ff_cold
     - 1.45
     - 78 GHz, Q of 30
     - 0.71
     - 20.7 to 21.8
     - -13.5
   * - ff_cold_rc_wcs
     - 1.27
     - 15 GHz, Q of 30
     - 0.79
     - 21.7 to 23.0
     - -12.3

K stays above 1.2 and delta below 0.9 at every corner. The least K lies
either near 15 GHz, where the input network is almost lossless at a Q of 30,
or near 78 GHz, where the stages' own base-collector feedback remains. The
gain peak lies near 23 GHz, about 0.4 dB above the band's upper value at tt.

Note that Magic extracts capacitance only. The inductance of the core's VSS
wiring is not in these figures. Le's foot, stage 2's emitter and the output's
return meet at one TopMetal2 block, within about 6 um of each other, which is
estimated at about 1 pH of common path. The decoupling of each stage's load
inductor (CD1 and CD2) reaches that block through 10 to 40 um of wide
TopMetal2, estimated at 10 to 20 pH, which no bench sees.
