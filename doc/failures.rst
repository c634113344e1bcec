Design failures
===============

Each failure met while the macro was built, with its cause and the fix. Figures
are from the schematic.

Bias cell and DAC
-----------------

Replica current 10 % high
   The 2/2 um mirror loads of the comparator needed 0.62 V, which left the
   input device 0.04 V and a 36 mV offset. The loads are now 16/1 um.

itrim 1.9 % low
   The DAC legs sat at 0.31 V against the IREF diode's 0.42 V. A stack of a
   diode unit and a cascode finger now holds every leg drain at the IREF pin
   voltage.

IREF pin at 0.27 V
   A unit of 0.2 uA ran the diode too weakly. The unit is 0.8 uA, and the 1 %
   and 2 % legs are series stacks of units.

Phase margin of 37 degrees at ff, -40 C
   The replica's base pole falls near crossover when beta is high. A 0.1 pF
   capacitor across R_REP adds a zero.

Start-up overshoot to 1.77 times at ff, -40 C
   The comparator slewed on its 3.2 uA tail. The tail is 6.4 uA.

Loop gain of 23 dB at ss, 85 C, 1.08 V
   The output PMOS runs in triode there. It was widened to 40 um, which gives
   32 dB; it is still in triode at that corner.

Amplifier
---------

Regeneration through the ground strap
   The first matched designs had S11 or S22 above 0 dB and K below 0 in the
   fixture. Input and output share the 50 pH strap, and the strap's feedback
   is regenerative near the band. The stages were made low-Q (a 46 ohm load
   resistor on stage 1, 600 ohm shunt feedback on stage 2), which keeps S11
   and S22 below 0 dB everywhere and delta below 1, but K stays below 1. See
   *Stability with the shared ground strap*.

Supply current 8.4 mA at code 16
   Stage 1 drew 4.94 mA where 16 times the replica was 5.34 mA. The emitter
   inductor's lumped model carries its 28 GHz series resistance (1.4 to 2 ohm)
   at DC too, which degenerates the stage and not the replica, and the trim
   needed code 24 at tt with too little range left for mismatch. RC is now
   834 ohm instead of 882, so the replicas run at 0.355 mA and code 16 gives
   9.05 mA (stage 1 at 5.38 mA, stage 2 at 2.88 mA). Stage 1 still runs 5 %
   below 16 replicas, so its current depends a little on the inductor's
   resistance.

Simulation
----------

Transient stops 0.3 us after EN
   ngspice reported "timestep too small" on the replica as it turned on with
   the supply already up. Tighter absolute and charge tolerances
   (``abstol=1e-13 chgtol=1e-16``) in every bench let it through.

Unreadable noise plot
   The PSP transistors repeat a part name in their noise vectors, so the
   noise bench's whole plot could not be read. The deck writes the total and
   the two base-feed resistors by name.
