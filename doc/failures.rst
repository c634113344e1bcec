Design failures
===============

Each failure met while the macro was built, with its cause and the fix. Figures
are from the schematic unless a note names the extraction or the parametric
copy of the core that the revised core was designed on.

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
   The first matched designs had S11 or S22 above 0 dB and K below 0. The
   fixture returned the load, like the source, through the one 50 pH strap,
   and the strap's feedback was regenerative near the band. The stages were
   made low-Q (a 46 ohm load resistor on stage 1, 600 ohm shunt feedback on
   stage 2), which still left K below 1. The fixture was wrong, because the
   output line returns in the macro's own VSS. With the load returned to VSS
   the RF path was redesigned (see *Stability*).

Noise figure of 3.9 dB at tt
   The 46 ohm resistor across Lc1 loaded stage 1 so heavily that stage 2's
   noise counted, and the stages were tuned near 19 GHz. Both lossy elements
   were removed and the stages retuned to the band, which gives 2.2 dB.

Stage currents moved 3.2 and 4.3 % over the supply at ff_cold
   The replica's collector sat 0.3 V below its stage's, and the model's
   avalanche base current, which grows fast with Vcb at the fast corner,
   moved the stage's base-feed drop and not the replica's. Each stage's
   collector is now fed through an rppd that drops 0.2 V (37 ohm for stage 1,
   74 ohm for stage 2), so the two collectors sit within 0.1 V. The shifts
   fell to 0.8 and 0.9 %.

Delta of 0.95 at 1 GHz
   Below the band both ports see only their series capacitors, so both
   reflect almost fully. A 298 ohm resistor from the output to VSS absorbs
   the output there, which gives 0.7.

Input match at -8.5 dB once the wire loads left
   The stages lost their estimated wire loads (10 to 20 fF on each node) when
   they moved into the drawn core, and the input match moved up to 31 GHz.
   The values were searched again without them: Cin from 1.59 to 1.32 pF, Lb
   from 178 to 163 pH, and the other passives with them.

Supply current 8.4 mA at code 16
   Stage 1 drew 4.94 mA where 16 times the replica was 5.34 mA. The emitter
   inductor's lumped model carries its 28 GHz series resistance (1.4 to 2 ohm)
   at DC too, which degenerates the stage and not the replica, and the trim
   needed code 24 at tt with too little range left for mismatch. RC is now
   834 ohm instead of 882, so the replicas run at 0.355 mA. Stage 1 still runs
   a few percent below 16 replicas, so its current depends a little on the
   inductor's resistance.

Input match of -5.9 dB with the high-pass interstage
   A 0.5 pF Cc with Lb2 shunted to node N changed stage 1's load, and through
   Cmu its input impedance, so the old Lb, Le and Cin left S11 at -5.9 dB at
   tt. The core's Cc, Cin, Cout, RP1, RP2 and Rb1 and the six inductors were
   set together on a parametric copy of the core with the extraction's main
   capacitances, at tt, ss_hot and ff_cold_rc_wcs, and the inductors were set
   again on the extracted core. Lb grew from 189 to 356 pH.

Robust K of 0.53 at tt and 0.00 at ff_cold_rc_wcs
   The first high-pass interstage kept 17 dB of gain at 15 GHz, where both
   ports still reflected, and a coupling of +0.01 between Lb and Lc2 tipped K
   there. A Cc of 0.18 pF with Lb2 of 132 pH moved the gain peak to 28 GHz
   and put 12 dB below the band, and the least robust K moved into the band,
   where the gain itself sets it (1.03 at ff_cold_rc_wcs).

Stage 1 ripple of 0.047 V/V at ss, 85 C
   With current rising with temperature, stage 1's base current at 85 C and
   slow beta dropped 0.23 V across Rf and Rb1, which left the bias cell's
   output device too little drain voltage, so B followed the supply. Rf and
   Rb1 went from 6 and 3.9 kohm to 2.5 and 3.4 kohm.

Input P1dB of -27.5 dBm under a continuous tone (unmet, three attempts)
   Under a held tone stage 2's rectified base current crosses Rf and RN,
   11.5 kohm together, and pulls node N down by 20 mV at -22 dBm, so the gain
   falls by 2.5 dB there (``signoff sim`` of the continuous-tone p1db bench at
   tt, commit 05869e8, and the CI run of f87acf9: -27.5 dBm against the
   -22 dBm stretch row). The stepped bench had read -17.5 dBm, because node N cannot move in a
   0.58 ns tone. The feed's drop is also stage 2's ballast against the area
   error between stage and replica, so whatever lowers it must not widen the
   untrimmed spread, a listed miss, by more than a tenth. The attempts were
   first run on edited copies of the extracted core at tt:

   1. Stage 2's feed lowered alone, to 3.1, 2.2, 1.8 and 0.9 kohm: -22.8 to
      -18.3 dBm, and the untrimmed spread of the trim rows' 20 draws 8 to
      14 % wider. Left out.
   2. A one-sided MOS hold amplifier on N: -19.0 dBm, with the 20 draws' spread
      2 % wider, which 20 draws cannot resolve. Its spread over more draws, its
      corners, its loop's stability and its layout were not run. Left unbuilt.
   3. Stage 2's feed at 1.8 kohm in a bias cell of its own, with Rb1 raised
      from 3.4 to 5.5 kohm to carry the ballast in stage 1: -19.8 dBm, built
      and signed off in commit e4269d8. Over 200 draws per corner, paired so
      that each device drew the same deviate in both circuits (operating
      points at code 16 on edited copies, outside the benches), its untrimmed
      spread was 18 % wider at tt, 30 % at ss_cold, 9 % at ff_cold and 12 %
      at ff_cold_rc_wcs, and 2 of 200 draws at ff_cold_rc_wcs computed a
      trim code outside 0 to 31 against none before. Undone in commit eb9c1af.

   The third attempt landed because its check compared two spreads of 20
   draws each, which resolve no change of a tenth. The spread rows now read
   200 draws at every trim corner. The stretch row stays unmet at -27.5 dBm
   and is listed among the open items.

Ripple of 0.0189 V/V at ff_cold on the extraction
   The parametric copy gave 0.0138 V/V. The extraction added stage 1's share
   through B, whose 10 MHz ripple Rf and the 17 pF filter capacitor passed to
   vbias1. A third plate takes the filter to 25 pF and the worst corner to
   0.0166 V/V.

Drawn core
----------

Damping resistor shorter than the PDK allows
   The decoupling's damping rppd was 30 um wide and 0.3 um long. The PDK
   allows no rppd shorter than 0.5 um (Rppd.a, Rppd.e, Sal.a), so it is now
   40.54 um wide and 0.5 um long, the same 4.9 ohm.

No kit cell for an Nx = 8 npn13G2
   The kit's GDS holds an npn13G2 of one emitter only, and Magic's own npn
   generator fails the KLayout deck. The Nx = 8 devices come from IHP's
   KLayout PCell, saved under the name npn13G2_nx8 because the PCell's own
   name clashes with the kit cell's.

Filter capacitor larger than one MIM may be
   The bias cell's 10 pF CF (81.6 um square) is over the deck's largest MIM
   (MIM.g, 5,625 um2). It is drawn as two halves, which LVS merges.

TopMetal2 wider than 30 um
   The first VDD spurs were 33 um wide and needed slits (Slt.c). They are
   20 um wide.

Shorts from the larger input capacitor and from RN's feed
   The 1.9 pF input capacitor reached the lbin1 via stack, which shorted rfin
   to lbin1, and RN's lower head ran on Metal5 across the interstage
   capacitor's bottom plate, which shorted N to base2. The input capacitor
   moved 6 um down, and N now leaves from RN's upper head.

Replica base coupled to the supply
   The replica's base and node B ran on tracks beside X, the gate and VDD,
   about 9 fF from B to VDD, and stage 1's ripple on the extraction read
   0.027 V/V against 0.006 V/V on the schematic. The channel's tracks were
   reordered so that the base and B lie away from them (0.0095 V/V).

Gain 1.2 dB lower on the extraction
   The extracted core adds 12 to 35 fF on each RF node, and its interstage
   peaked near 23 GHz. The six inductors, which lie outside the core, were
   searched again on the extraction.

K of 0.99 at ff_cold_rc_wcs
   The first retune on the extraction left K at 0.99 near 14 GHz with a Q of
   30, where the input network is almost lossless. A second search over all
   five corners gives 1.27 there.

Drawn DAC
---------

Output centroids 2.3 um apart
   In the first pattern of the unit array the two outputs' centroids lay
   1.13 um either side of the array's centre, across the rows. The 2 % and
   4 % legs of itrim1 sat in the row below the middle channel and those of
   itrim2 in the row above it, on the same side as itrim1's odd fixed unit
   in the bottom row. The two sets of legs changed rows and the odd unit
   moved one column, which leaves each output's centroid 0.29 um from the
   centre along the rows and 0.12 um across them (the layout script prints
   the centroids).

Tap implant below the cell's edge
   The bottom VSS rail's tap started at the cell's lower edge, and its pSD
   reaches 0.03 um past the tap, so the cell reached below y = 0. The rail
   now starts 0.05 um above the edge.

Drawn inductors
---------------

First floor plan far from the lumped values
   The first inductor floor plan was sized by hand estimate, with the feeds as
   straight bars, before the filament model existed. The model then gave Le
   96.6, Lb2 293.8 and Lo 224.8 pH against 53.6, 131.9 and 45.8 pH, and Lb,
   a two-turn coil whose two ends ran side by side, had a transmission zero
   near 90 GHz that its written model missed by 3.2 dB, so ``make inductors``
   stopped CI. Cause: the core's inductor pins lie 30 to 90 um inside the
   core and the markers were kept off the core's whole outline. Fix: one-turn
   coils only, markers allowed over the core where it has no shape, and every
   inductor fed as a pair (*Drawn inductors*, section *Floor-plan attempts*).
   Le, Lb2 and Lo still stay above their values; that needs a revision of the
   core's floor plan.

TopMetal2 notches at Le's 45 degree feeds
   Le's 45 degree lines were first drawn as polygons clipped to boxes, each
   corner rounded to the grid on its own, and joined to boxes at their ends.
   The merged DRC of the core and the cell found four TM2.b notches where
   the polygons met the boxes, and four edges a grid step off 45 degrees
   (topmetal2_drw_Angle45). Each bent feed is now one polygon whose sides lie
   on grid lines of x, y or x +- y, so its corners fall on the grid exactly;
   the merged DRC is clean.

Le's feed pair too close for its width (TM2.bR)
   Le's emitter and VSS lines were 6 um wide and ran 2.1 um apart at 45
   degrees, their facing edges side by side for 50.25 um, so the cell broke
   TM2.bR (5 um of space beside a TopMetal2 line wider than 5 um over a run of
   more than 50 um) at (595.229, 75.261). Cause: the pair was drawn wider than
   the 5 um that the floor plan's other close pairs keep, and the kit's deck,
   whose check of that rule is shielded, did not report it, so neither
   sign-off nor the merged DRC showed it; the rule's operations run
   unshielded do. Fix: the
   two lines are 5 um wide with the same 2.1 um gap, so the rule does not
   apply; Le rose from 75.3 to 77.2 pH and the gain at ss_hot on the drawn
   inductors fell from 11.81 to 11.75 dB (CI runs of f87acf9 and 3013e32).

Simulation
----------

Transient stops 0.3 us after EN
   ngspice reported "timestep too small" on the replica as it turned on with
   the supply already up. Tighter absolute and charge tolerances
   (``abstol=1e-13 chgtol=1e-16``) in every bench let it through.

Start-up stops 0.28 us after EN at ff, -40 C with slow passives
   At the crossing ff_cold_rc_wcs the start-up bench stopped with a time step
   too small on stage 2's HBT as it turned on. The bench's largest time step
   is now 5 ns instead of 10 ns, and the crossing is a corner of the CI
   configuration.

Sideband transient stops just after the tone starts (not mended)
   A copy of the tran bench with a 20 mV, 10 MHz sine on the supply source,
   EN high from the operating point and a -40 dBm tone from 2 us, breakpoints
   every 1 ps, stopped with a time step too small on the supply's nodes: at
   2.005 us on vs with EN on the rail, and with a charge tolerance of 1e-15 C
   at 2.001 us on vs and, with a quiet EN, at 2.033 us on vr. With 0.5 ps
   breakpoints the run with EN on the rail passed its 30-minute time-out
   (``signoff sim`` of the copies at ff_cold, commit eb9c1af). The cause was
   not found, so the datasheet gives no sideband figure for EN on the rail.

Compression sweep stops from -12 dBm
   The first p1db bench's stepped tone stopped with a time step too small on
   the replica above about -13 dBm of input, where the gain is already 5 dB
   down, so its sweep ended at -15 dBm. The continuous-tone bench steps no
   higher than -14 dBm.

Compression sweep stops at -15 dBm on the extracted DAC
   Once the DAC was drawn and extracted, the p1db transient stopped with a
   time step too small 3.5 ps into its last tone (-15 dBm), with the
   configuration's charge tolerance of 1e-16 C. Its deck then set 1e-15 C,
   and ``signoff sim`` of p1db at tt read -17.50 dBm, as before the DAC was
   drawn (commit 35bfeff). The continuous-tone bench's runs set 1e-15 C too.

Operating point lost at ss_hot on the drawn inductors
   With the drawn inductors' model and the extracted DAC, the sp bench's
   operating point at ss_hot failed: the first Newton iteration read a
   not-a-number in the VBIC temperature limit, and gmin stepping, true gmin
   stepping, source stepping and the transient start all failed. Every other
   run of the project meets the same not-a-number and is saved by gmin
   stepping. The drawn-inductor configuration now sets ``noopiter``, which
   starts from gmin stepping and changes no element; ``signoff sim`` of sp at
   ss_hot then converged (commit 627cfa7).

Switch rows void in the whole run
   The switch bench holds its one device's gate at 1.08 V at every corner
   and has no supply, so its deck never uses ``{vdd}``. ``signoff sim`` of
   the bench ran at every corner, but the whole ``signoff run`` of the CI run
   on commit 694833b refused every switch row for it and ended SIGNOFF FAIL.
   Each switch row now says in its reason that the deck has no supply of its
   own.

Unreadable noise plot
   The PSP transistors and the rppd resistors repeat the names of their noise
   parts in the raw file. The reader can now drop every repeated name, and
   since each device's total has a name of its own, the noise bench writes
   the whole plot and reads each element's share.

Noise budget stopped on the inline inductors
   The noise post script still named the inductors' series resistors as
   subcircuit instances of ``ind_q15``, and failed on the first group that
   matched no device. It now names the inline elements (``r.xdut.xind.rb``
   and so on).

Trim reads before node N had settled
   The read window opened 1.5 us after EN, and node N charges through RN with
   a time constant of 0.35 us. At 27 C the core settles to 0.02 % within 3.0 us
   on the tt, ss and ff process corners and within 4.1 us with fast
   transistors and slow passives (transient from EN on the extracted core). The
   window now opens 5.0 us after EN, and the supply bench reads 6 to 7 us after
   EN.

Coupling factors that did not couple
   ngspice rejects a K element that names an inductor inside a subcircuit
   below its own. The inductor file now writes each inductor as an L element
   in series with its R, so that the couplings sit beside them.

Common-return sweep found only its last corner
   Every signoff sim empties its bench's run folder, so the table found the
   post log of the last corner alone. ``make common-return`` now copies each
   corner's post log out as it finishes.

Datasheet stopped on a value printed once
   values.csv keeps a band value once where two points of the band print
   alike (2.444 dB twice in the noise figure at tt), and the generator's check
   that the curves belong to the run compared lengths, so it reported a run
   folder that mixed two runs. Where the lengths differ it now compares the
   values as sets, each printed value against a point of the curve and each
   point against a printed value.

Model and yield benches
-----------------------

Eleven-port S-parameters never finish
   An ngspice ``sp`` analysis with a port at each of the core's eleven pins
   ran for more than five minutes at its first frequency, with and without
   the DC feeds, and never wrote a result. The stage block now drives one pin
   at a time with ``ac``, every other pin held at AC ground by its source, and
   takes the admittance matrix from the source currents. All eight bias states
   take about a minute.

One draw took 65 seconds in the yield bench
   The yield deck left the RF input without a DC path, so every operating
   point failed gmin and source stepping on a singular matrix at rfin and fell
   back to a transient. The deck now terminates both RF ports in 50 ohm, as
   the trim reads do, and a draw takes about 15 seconds.

AM sidebands of -21 dBc
   The model found stage 2's bias moving with the supply at 10 MHz through
   the interstage capacitor, not through the bias loops. Not fixed; *Model*
   gives the path and the fix, and the stretch row stays listed.

Model bench stopped at the inline inductor file
   The bench looked for ``ind_q15`` instances and an ammeter behind Lc1, and
   the inductors are now plain L and R elements with couplings. The model now
   flattens the netlist that it is handed, and the bias block meters each
   npn13G2's collector, so it names neither a pin nor an inductor.

Fitted n of 1.43 with re of 0.85 ohm
   With re free the fit traded it against n through gm re, and landed on
   tauF of 133 fs with an error no worse than the physical fit. re now comes
   from the kit's card at the temperature, and n fits 1.13 to 1.16.

Closed-form stage read 4 % off
   S came from inverting the open-circuit impedance, which is near 5e11 ohm
   at a collector with no output conductance, so precision was lost. S now
   comes from the network solved with its ports terminated, and the device's
   Y from a Schur complement.

Model noise figure 0.16 dB under .noise
   ngspice's VBIC noise routine evaluates rbp's thermal noise across re
   instead of between bp and cx. The model keeps the card's placement. Placed
   as ngspice places it, the model agrees within 0.02 dB at tt (see *Model*).
   The model is not changed, and the fault is one to report to ngspice.


Drawn inductors
---------------

Feeds longer than three inductors' values
   The core's inductor pins lie 60 to 180 um inside its east edge, and node
   N's pin lies above its VDD bar, so the feeds of Le, Lo and Lb2 alone come
   to 88, 221 and 324 pH by hand estimate, against 53.6, 45.8 and 131.9 pH.
   Their coils are already the PCell's least. Not fixed: the core's pins, or
   the values of the circuit around them, must move (see *Drawn inductors*).

Lb and Lc1 coupled by 0.066
   Lc1's supply and collector pins lie on either side of Lb's pins, so Lc1's
   collector feed ran alone down the channel beside Lb's pair. Lb's two feeds
   now change tracks once, and Lc1's supply feed crosses the channel low, so
   that the two feeds run together for longer. The hand estimate fell to
   0.018, about half of it from the lanes beside the core's pins.

Lb2 coupled to Lc2 by 0.12
   Lb2's base feed climbed the stage column beside Lc2's two feeds. It now
   climbs 35 um further east, which leaves 0.081, and moves Lb2 nearer the
   output feed, to -0.085. Not fixed beyond that: both are single runs with no
   return beside them, the output's and node N's.

TopMetal2 space of 1.995 um to the RF input pad
   The pads' edges were taken to two decimals, and the RF input pad ends at
   83.865 um, not 83.86 um. The pads are now read from the GDS in full.

LVS found the inductors' substrate on a net of its own
   The schematic tied the substrate terminals to VSS, but the cell has no
   substrate tap. They now share the inner net sub, in the schematic as in
   the layout.
