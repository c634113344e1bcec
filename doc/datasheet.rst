radka28 datasheet
=================

radka28 is a low-noise amplifier hard macro for the 26 to 30 GHz receive path
of a point-to-point radio, on the IHP SG13G2 PDK. It runs from a 1.2 V rail
that it shares with the chip's digital baseband. Two common-emitter npn13G2
stages amplify the signal. Stage 1 is inductively degenerated and sized for
noise and input match at once, and stage 2 follows a high-pass interstage: a
small series capacitor and a shunt inductor to a node that is decoupled to VSS,
which also keeps supply ripple off stage 2's base.

Each stage has its own replica-tracked bias cell. An npn13G2 replica sits in
an sg13_lv mirror loop, and the loop's base drive reaches the stage through an
rppd and cap_cmim filter, so the collector current follows the 20 uA reference
and not the rail. The stage currents rise with temperature by about
1700 ppm/K, which narrows the gain's spread from -40 to 85 C. A 5-bit binary current DAC scales the reference from 0.84 to
1.15 of nominal in steps of 1 %. The supply current is trimmed once in
production to 9 mA by a procedure that ships with the macro.

You receive the drawn core radka28_core (both stages, both bias cells and the
decoupling), the DAC radka28_dac and six inductors, which you place outside the
core. Every figure judged against the specification was simulated with the
inductors as lumped models with a Q of 15 at 28 GHz. The inductors are also
drawn, and the figures of the macro on their quasi-static model stand beside
the lumped ones, each table labelled by its source.

Block diagram
-------------

::

                 VDD (1.08-1.32 V behind 0.3 nH)          VSS (0.3 nH return; the one ground, 50 pH to the pad's ground)
    IREF 20 uA ---+
    TRIM4..0 -----+--> radka28_dac --itrim1--> radka28_bias --vbias1--Rb1-------+
    EN -----------+               --itrim2--> radka28_bias --vbias2--RN--N (38 pF to VSS)--Lb2--+
                                  --nbias---> (both bias cells)                 |                 |
    RFIN --Cin--+--Lb--[stage 1: 2 x npn13G2 Nx=8, Le to VSS]--+--Cc (0.18 pF)--+--[stage 2: npn13G2 Nx=8]--+--Cout--+--Lo-- RFOUT
    (pad 50 fF)                                                 |                                            |        |
                                          Lc1 || 65 ohm to a 2 pF node fed by 37 ohm from VDD   Lc2 || 90 ohm, 74 ohm feed  298 ohm to VSS
    radka28_decap: 21.7 pF from VDD to VSS, and 65 pF behind 4.9 ohm
    radka28_core: both stages, both bias cells and the decoupling, drawn as one cell; Lb, Le, Lc1, Lb2, Lc2 and Lo lie outside it

Pins and supplies
-----------------

.. list-table:: Pins
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - RFIN
     - input
     - RF input from the pad, DC-blocked inside the macro
   * - RFOUT
     - output
     - RF output to the 50 ohm on-chip line toward the mixer, DC-blocked
       inside the macro. The line returns in VSS.
   * - VDD, VSS
     - supply
     - Supply, shared with the digital baseband. VSS is the macro's one
       ground.
   * - IREF
     - input
     - 20 uA reference current, sunk by a diode-connected sg13_lv device that
       conducts whether EN is high or low
   * - TRIM4..TRIM0
     - input
     - Trim code, binary, 1.2 V CMOS. Code 16 is nominal.
   * - EN
     - input
     - Enable, active high, 1.2 V CMOS. Drive it from a quiet supply where the
       ripple figures matter (see Limitations).

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply voltage VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Supply grid inductance, in VDD and again in VSS
     -
     - 0.3
     -
     - nH
   * - Ground strap from the input pad's ground to VSS
     -
     - 50
     - 50
     - pH
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current into IREF
     -
     - 20
     -
     - uA
   * - Source and load impedance
     -
     - 50
     -
     - ohm
   * - RF pad capacitance
     -
     - 50
     -
     - fF
   * - Trim code
     - 0
     - 16
     - 31
     -
   * - Supply current after trim, at 27 C and 1.2 V
     - 8.64
     - 9.0
     - 9.36
     - mA

The testbench feeds the macro through exactly the inductances in this table.
The input's return runs through the ground strap, and the output line returns
in VSS, so the strap lies in the input loop alone. Stability was judged with
these values, and a larger inductance common to the input and the output was
not simulated. Keep the output line's return in VSS.

The strap is part of the input match, and every row was judged with 50 pH. With
a strap of 100 pH, S11 reads -7.7 dB at ss_hot and fails the specification's
-8 dB row. With no strap it reads -8.1 dB at ff_cold_rc_wcs, within the row by
0.1 dB. Both figures are from the sp bench on copies with the strap changed
(``signoff sim`` at commit eb9c1af, extracted core and DAC, lumped inductors).

Operation
---------

Drive EN high to turn the macro on, from a quiet supply where the ripple
figures matter: EN driven from logic on the shared rail carries the rail's
ripple into both bias loops (see Limitations). With EN low, every current
stops except
the 20 uA of IREF. The IREF diode conducts either way, so the reference source
always has a path. The project's own row holds the IREF pin at 1 V or less
with EN low, and its table below gives the voltage at each corner. The TRIM
pins are static and must be held at the code of the trim record whenever EN is
high.

The bias loops need no start-up circuit, because the reference current turns
each loop's output device on as soon as it flows. In the start-up bench the
supply ramps up in 1 us with the reference already flowing, and EN rises 3 us
after the ramp ends. Other orders were not simulated. After EN rises the
supply current settles within 2 % of its final value in the time that the
start-up table gives at each corner, and the limit is 5 us.

RF input and output are DC-blocked inside the macro. The input expects a 50 ohm
source through the pad, and the output drives the 50 ohm on-chip line.

Trimming
--------

You trim the supply current once, at 27 C and 1.2 V, with the procedure that
ships with the macro, ``python3 -m radka28.trim`` (``--help`` lists its
arguments). It drives ngspice as a tester would, and a tester follows the same
steps:

#. With EN low, read the rail current. This is the baseband's share, and it is
   subtracted from every later read.
#. With EN high, read the supply current at code 8 and at code 24.
#. Take the code at which the line through the two reads reaches 9 mA.
#. Read the current at that code to verify it. If the read is more than half
   a step from 9 mA, read the neighbouring code on the side of 9 mA, and keep
   the nearer of the two.
#. Refuse the part if the kept read lies more than 4 % from 9 mA.
#. Read the current at code 16 as the untrimmed current, and write the trim
   record.

Each read averages the rail current over a window that opens 5.0 us after EN
rises and closes 0.2 us later, and fails if the current still moves by more
than 0.05 % across it. The window must open after the supply current has
settled at the slowest corner's start-up, and you move it with
``--read-window START STOP`` (microseconds after EN rises). In the testbench
every read is a transient of the whole macro from rest, with a 1 mA baseband
load on the same rail. After trim the supply current must lie within 4 % of
9 mA at every corner and mismatch draw. The trim tables below give the code,
the trimmed current and the untrimmed current at each corner.

The procedure refuses a part that it cannot bring within 4 % of 9 mA, and
never writes a code for it. It refuses when the two slope reads give a slope
outside 0.75 to 1.25 % of the code-16 current per code (the DAC's design step
is 1 %, so a DAC at half or twice its slope, or one whose current falls with
the code, is refused), when the computed code lies outside 0 to 31, and when
the kept read of the verify step lies more than 4 % from 9 mA. The last catches
what the slope reads cannot see, such as a DAC bit below bit 4 that is stuck
or dead, because codes 8 and 24 differ only in bit 4. A refused part gets the
reason and every read in its record, prints no figures and exits with status
1. A read that fails or times out is a failure, never a code: the record says
so, and the exit status is 2. Exit status 0 means trimmed. Every sign-off
corner and mismatch draw so far stepped 0.95 to 1.00 % per code.

Run it with the macro's netlist (the extracted core and the DAC), the models
and corner file, the folder for its reads and the conditions, for example::

    python3 -m radka28.trim --netlist cells.spice --header corner.spice \
        --folder reads --vdd 1.2 --temp 27 --record trim_record.json

Trim record
~~~~~~~~~~~

The record is a JSON file. Its fields are listed below.

.. list-table:: Trim record fields
   :header-rows: 1
   :widths: 22 8 70

   * - Field
     - Unit
     - Meaning
   * - status
     -
     - ``trimmed``, ``refused`` (the macro or DAC is outside what the trim may
       set) or ``failed`` (a read failed or timed out)
   * - reason
     -
     - Why the trim was refused or failed, null when trimmed
   * - corner
     -
     - Process corner as given, for the record only
   * - seed
     -
     - Mismatch seed as given, for the record only, null when none
   * - vdd
     - V
     - Supply of every read
   * - temperature
     - C
     - Temperature of every read
   * - simulator, header, netlist
     -
     - Paths of the simulator, the models and corner file, and the macro's
       cells
   * - read_timeout_s
     - s
     - Time after which each simulator run is stopped
   * - read_window_us
     - us
     - Start and end of the read window, after EN rises
   * - target_ma
     - mA
     - Trim target
   * - tolerance_pct
     - %
     - Largest error from the target that is shipped
   * - slope_band_pct_per_code
     - %
     - Lowest and highest slope accepted, in percent of the code-16 current
       per code
   * - enable_low_ma
     - mA
     - Rail current with EN low (the baseband), taken from every later read
   * - reads
     -
     - Each read made, with its purpose, code, enable, rail_ma and macro_ma
       (mA)
   * - slope_ma_per_code
     - mA
     - Slope between the reads at codes 8 and 24
   * - slope_pct_per_code
     - %
     - The same slope in percent of the code-16 current
   * - slope_code
     -
     - Code, before rounding, at which the line through the slope reads meets
       the target
   * - verified_code, verified_ma, verified_error_pct
     - mA, %
     - The nearer of the verify and step reads, its current and the size of
       its error, trimmed or refused, null when no verify read was made
   * - code
     -
     - Trim code, null unless trimmed
   * - idd_ma
     - mA
     - Supply current at the trim code, null unless trimmed
   * - idd_error_pct
     - %
     - Size of the error from the target, null unless trimmed
   * - idd_untrimmed_ma
     - mA
     - Supply current at code 16, null unless trimmed
   * - draw_sha256
     -
     - Digest of the mismatch draw that every read repeated, null when no
       read was made

Performance
-----------

The tables and curves below are generated from one sign-off run of
``signoff/radka28.toml`` and one of ``signoff/radka28_core.toml``, and the
first lines of the tables name the commit, the command and the verdicts.
``make datasheet`` remakes them from the sign-off runs in ``build/signoff/``
(radka28, radka28_core, radka28_dac, radka28_inductors and radka28_em) and the
inductor model's ``build/inductors/inductors.json``. The generator stops with an error when a file
it needs is missing or garbled, when values.csv disagrees with the curves
beside it, or when an input that the run recorded has changed since.

The source column says what each figure was simulated on:

* *extracted layout, lumped inductors*. The whole-macro benches (sp, noise,
  tran, startup, trim, supply, p1db, ripple and robust) simulate radka28_core
  and radka28_dac as extracted by Magic, with capacitance only, and the six
  inductors as lumped models.
* *extracted layout, drawn inductors*. The same benches (sp, noise and robust)
  with the drawn inductors' quasi-static model and its couplings in place of
  the lumped ones.
* *schematic leaves, extracted radka28_dac*. The loop bench alone builds the
  core from the schematics of its leaves, because Tian's probe sits inside the
  bias cell, where no bench can reach the extracted core.
* *extracted layout*. A drawn block alone, in its own configuration.
* *model*. The Python model (see below).

Input P1dB is read under a continuous 28 GHz tone. A held tone makes the
stages' bases rectify current, which moves node N and vbias1 over tens of
nanoseconds, so short tones started from the quiescent bias would read the
devices' compression at a bias that the tone does not keep. For each input
power the p1db bench therefore finds the bias that the held tone settles to:
it starts 3 ns runs of the tone from a forced node N, vbias1 and stage device
temperatures, and moves that start by Newton's method until both nodes stop
drifting and each device sits at the temperature that its power gives it. The
gain is read there. The references are -50 and -46 dBm, because node N already
moves under a -40 dBm tone. A 10 ns hold of the -22 dBm tone from its settled
bias shows node N's remaining drift (own row, tone_settled). The method was
checked on the circuit of commit 05869e8, which the macro has again:
transients that held the tone for 1 us from the quiescent bias at -22, -24
and -26 dBm (1 ps steps, outside CI) ended with node N within 0.25 mV of the
bench's settled value and the output's rms gain within 0.015 dB of the
bench's settled run.

For a figure judged at every point of 26 to 30 GHz, the minimum and maximum
are over the band and the typical value is the one at 28 GHz. Where a bench
prints one value at a corner, it is given as typical. Where it prints several
that are not a sweep, such as K and delta once for each inductor Q, the phase
margin once for each bias loop and the trim error once for each mismatch draw,
the minimum and maximum span them. Limits are the specification's. A stretch
row is reported and gates nothing. The trim rows are judged at 27 C and 1.2 V
at every process corner, so ss_cold and ss_hot trim alike.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors and capacitors
     - HBT
     - VDD (V)
     - Temperature (C)
   * - tt
     - tt
     - typ
     - typ
     - 1.2
     - 27
   * - ss_cold
     - ss
     - wcs
     - wcs
     - 1.08
     - -40
   * - ss_hot
     - ss
     - wcs
     - wcs
     - 1.08
     - 85
   * - ff_cold
     - ff
     - bcs
     - bcs
     - 1.32
     - -40
   * - ff_cold_rc_wcs
     - ff
     - wcs
     - bcs
     - 1.32
     - -40

.. include:: datasheet_tables.rst

The model
---------

The Python model, written with numpy and scipy, computes gain and noise
figure from a hybrid-pi fit of one npn13G2, simulated alone, and the netlist's
other elements. It does not predict the stage currents. Each transistor's
operating point and the supply current come from DC runs of the whole macro's
bias network on transistors (both stages with their bias cells, the DAC
replaced by bench sources), and the 10 MHz transfer from the supply to each
collector current from an AC run of the same circuit. The model interpolates
these over supply, temperature and trim code. CI runs every block at the same
corner. The model's gain at 28 GHz must agree with the transistors within
0.7 dB at every corner (the agreement tables above), which checks the
small-signal model and not the currents. The model also gives the trim yield
over 200 mismatch draws, each trimmed on currents from DC runs of that draw's
whole macro and judged by its transistor read at the chosen code, and the AM
sidebands that a 20 mV, 10 MHz supply ripple causes. Both are stretch rows,
reported and not gating. *Model* in the doc folder gives its blocks and
equations.

Layout
------

The drawn core is 633.4 by 321.0 um, as ``make layout`` prints it, and its
area, DRC and LVS results are in the drawn core table above. The decoupling
fills the lower left. Node N's decoupling (seven 5.4 pF plates) runs along the
top edge and ends over the stage column, where feed2 is labelled. The two bias
cells sit beside the stages, each replica on its stage's axis, with RZ's rppd
halves about RC and its rsil string beside them. Le's foot, stage 2's emitter
and the output's return meet at one TopMetal2 block, and every inductor node
is a labelled pin on TopMetal2.

.. list-table:: Inductors, placed outside the core, lumped values
   :header-rows: 1

   * - Inductor
     - Between
     - Value (pH)
   * - Lb
     - lbin1 and base1
     - 355.6
   * - Le
     - emitter1 and VSS
     - 53.6
   * - Lc1
     - supply1 and collector1
     - 327.8
   * - Lb2
     - feed2 and base2
     - 131.9
   * - Lc2
     - supply2 and collector2
     - 333.1
   * - Lo
     - output2 and RFOUT
     - 45.8

The values are those of the lumped inductor netlist,
``spice/radka28_inductors.spice``, at commit 267ef74, where they stand
unchanged since commit b2128d4 tuned them on the extracted core. They are
design values read from that file, not the figures of a run. Each inductor was
simulated as its inductance in series with the resistance that gives a Q of 15
at 28 GHz. The sp bench also judges K and delta at a Q of 30.

Integration in the receiver
---------------------------

The robust bench judges the macro with one outside disturbance at a time: 5 pH
common to the input pad's ground and the output line's return, and a coupling
of +0.01 or -0.01 between Lb and each of Lc1, Lc2 and Lo. K stays above 1 at
every corner in every case, at 1.03 at ff_cold_rc_wcs (robust bench,
extracted core, CI run of f87acf9). The common return was also swept, and the table gives the
return at which each figure first leaves its limit:

.. include:: common_return_table.rst

You must therefore keep the inductance common to the input pad's ground and
the output line's return under 5 pH, which is about 10 um of ground strap (the
least return in the table is 5.1 pH, set by S11 at ff_cold_rc_wcs, so the input
match is at its limit there at 5 pH), and
the coupling between Lb and each of Lc1, Lc2 and Lo at 0.01 or less. Join the
pad's ground and the line's return to VSS at the macro, not at a shared point
beyond it.

.. figure:: radka28_core_layout.png
   :alt: radka28_core layout

   The drawn core radka28_core, rendered from its GDS by ``make layout-png``.
   It is a picture of the layout, not a simulated figure.

Limitations
-----------

Note the following when you use these figures:

* The specification's figures use lumped inductors with a fixed series
  resistance, that of 28 GHz at every frequency, DC included. The drawn
  inductors differ from those values (Lo 179.8 against 45.8 pH, Le 77.2 against
  53.6 pH at 28 GHz, from their model), and with them the gain at ss_hot falls
  to 11.75 dB, under 13 dB (drawn-inductor configuration, CI run of 3013e32;
  *Drawn inductors*). Their model is quasi-static, computed from the drawn
  polygons; no full-wave solver was run. Stage 1 runs a few percent below 16
  times its replica's current because of the emitter inductor's resistance, so
  its current depends a little on the real inductor, which the trim corrects.
* Magic extracts capacitance only. Neither the wire resistance nor the
  inductance of the core's VSS wiring is in any figure. The common path of
  Le's foot, stage 2's emitter and the output's return is estimated at about
  1 pH, and the path from the load inductors' decoupling to that point at 10
  to 20 pH, which no bench sees.
* The bias loops' phase margin is from the schematics of the core's leaves,
  with the extracted DAC.
* The noise figure is from ngspice's small-signal .noise analysis, referred to
  a 290 K source.
* Mismatch was drawn 20 times at tt, ss_cold, ff_cold and ff_cold_rc_wcs in
  the trim bench, 200 times at the same corners in the spread bench, from
  operating points at 27 C and 1.2 V, and 200 times at tt in the yield bench.
  The yield bench trims each draw with the model and judges it by its
  transistor read at the chosen code. Input P1dB was simulated at tt alone.
* Input P1dB under a continuous tone is -27.5 dBm at tt, under the -22 dBm
  stretch row (p1db bench, CI run of f87acf9). A held tone makes stage 2's
  base rectify current, which crosses its 11.5 kohm feed and pulls node N
  down by 20 mV at -22 dBm. A lower feed reached -19.8 dBm but widened the
  untrimmed spread, stage 2's ballast, by 9 to 30 %, so it was undone (see
  *Design failures*).
* The supply ripple figures are for EN held at a quiet 1.2 V. Then ripple at
  10 MHz reaches the stages' base-emitter junctions at 0.012 to 0.017 V/V
  (ripple bench, extracted core, CI run of f87acf9), under the 0.020 V/V that
  AM sidebands of -40 dBc allow at -40 C. Stage 1's share comes through Cmu
  from its collector, which follows the supply, and through the bias cell's
  node B. EN driven high from logic on the shared rail carries the rail's
  ripple, and EN couples it into both bias loops. With EN's source carrying
  the supply's ripple, the ripple bench read 0.0206 V/V at tt, 0.0209 at
  ss_cold, 0.0129 at ss_hot, 0.0390 at ff_cold and 0.0298 at ff_cold_rc_wcs
  (``signoff sim`` of a copy of the bench at commit eb9c1af, extracted core
  and DAC), so the project's row of 0.020 V/V fails at every corner but
  ss_hot. The model's AM sidebands assume a quiet EN too. With EN on the rail
  they are higher; two transients of that case stopped on a time step too
  small, so no figure is given for it.
* The spread of in-band gain over the five corners is 6.6 dB (14.4 to
  20.9 dB), over the plan's aim of 5 dB. *Stability* gives the causes and the
  attempts.
* The untrimmed supply current spreads by 4.5 % at tt, 3.4 % at ss_cold and
  5.8 % at ff_cold (sigma/mean over 20 draws, trim bench), and by
  4.2 % at tt, 3.2 % at ss_cold, 5.4 % at ff_cold and 5.0 % at
  ff_cold_rc_wcs over 200 draws (spread bench, CI run of f87acf9), so 5 sigma
  reaches 16 to 27 %, beyond the trim range of -16 to +15 %. One draw of 200
  at ff_cold computes a code outside 0 to 31; a draw outside the range is
  refused by the trim, never shipped.
* Of the crossings of the specification's ranges, only ff_cold_rc_wcs is a
  sign-off corner. The others (ff_hot_low, ss_cold_rc_bcs and ss_hot_rc_bcs)
  were run on the schematic before the core was drawn, and not again on the
  extraction (see *Corner crossings*).
* At ss_hot the output PMOS of both bias loops sits at the edge of saturation,
  with node B 0.15 V below VDD: stage 1's is 7 mV into triode and stage 2's
  3 mV inside saturation (loop bench on the schematic leaves, CI run of
  f87acf9). Both loops still meet their rows there.
