Model
=====

The model of radka28 (``radka28/model.py``) predicts the gain, S11 and noise
figure from 26 to 30 GHz, each stage's collector current and the supply
current, against the trim code, the supply, the temperature and, for the
supply current, the mismatch draw. It is built from block simulations that the
model bench runs at the same corner, and it holds no figure of its own apart
from the fixture's pad, strap and inductor Q, which are the plan's.

Blocks
------

The model bench (``python3 -m radka28.benches.model``) simulates three blocks
of the extracted core and the DAC's schematic, writes their figures into
``model_parameters.json`` in its run folder, and reads them back through the
model's parameter reader, which refuses a missing or garbled field by name.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Simulation
     - What the model takes from it
   * - DAC
     - The DAC alone, its outputs held 0.3 V below VDD where the bias cells'
       RZ hold them, at all 32 codes, at 1.08, 1.2 and 1.32 V and at -40,
       27 and 85 C.
     - For each output, its fixed leg and its five binary weights (least
       squares over the 32 codes), and the DAC's own supply current.
   * - Bias cells with their stages
     - The extracted core with its inductors, itrim1 and itrim2 from bench
       sources. Operating points at the code-16 itrim and at 0.84 and 1.16
       of it for each stage, then at nominal itrim over the supply and
       temperature grid. An AC run at 10 MHz from the supply.
     - Each stage's collector current as a straight line in its own itrim,
       the core's supply current as a plane in both, scaled by what the
       supply and temperature do. The 10 MHz transfer from the supply to
       each stage's collector current.
   * - Stages
     - The extracted core driven at its eleven pins (the input, both ends of
       every inductor, the output shunt), one pin at a time, every other pin
       held at AC ground, across the band. The inductors are replaced by
       1 uH DC feeds. Eight bias states: nominal, each stage at 0.84 and 1.16
       of its itrim, the supply 60 mV each side, and EN low.
     - The pins' admittance matrix at each state. Each stage's base and
       collector currents, base resistance (rbx plus the intrinsic part from
       the operating point) and emitter resistance.

The pins of the core are those of the plan's drawn core, where the inductors
join it, so the block benches reach both stages without a probe inside the
extracted cell.

Equations
---------

The DAC gives each output's current as its fixed leg plus the weights of the
bits that are set. Each stage's collector current is a line in its own itrim,
and the supply current is the core's plane in both itrims plus the DAC's own
current. The supply and temperature enter as the ratio of the current at the
new condition to that at the corner, both at nominal itrim, interpolated
linearly in the grid.

The admittance of the core at its pins is the nominal matrix plus a quadratic
in each stage's collector current, through that stage's three states, plus a
term in the supply. The supply term is the difference of the two supply states
less the part that their stage currents explain.

The core's matrix is then closed by nodal analysis with the fixture: the six
inductors with a series resistance that gives a Q of 15 at 28 GHz, the 50 fF
pad and the 50 ohm source between the input and the pad's ground, the 50 pH
strap from there to VSS, and the 50 ohm load from the end of the output
inductor to VSS. S21 and S11 follow from the port voltages.

The noise figure is the ratio of the total output noise to the part from the
source at 290 K. The noise sources are:

- the inductors' series resistance at the circuit temperature,
- the core's resistors, from the admittance of the core with EN low, where it
  is passive, as 2kT(Y + Y\ :sup:`H`) (Bosma's theorem),
- each stage's base and collector shot noise, 2qIb and 2qIc,
- the thermal noise of each stage's base and emitter resistance, which acts
  through the core's admittance column of that pin.

Stage 2's emitter is VSS itself, so its emitter resistance is left out; it
sits behind stage 1's gain.

The AM sidebands of a supply ripple come from the gain's slope against each
stage's current, times the 10 MHz transfer to that current, plus the gain's
slope against the supply at fixed stage currents. The model gives the larger of
the two sidebands of the complex gain, so it counts the phase part as well.

Supply current of a mismatch draw
---------------------------------

The yield bench (``python3 -m radka28.benches.trim_yield``) reads one mismatch
draw of every device of the macro, the stage HBTs included, at 27 C and 1.2 V.
DC operating points at codes 0, 1, 2, 4, 8 and 16, with an ammeter in each
itrim line, give the block figures of that draw: the DAC's fixed leg and
weights, each stage's line in its itrim, and the rest of the supply current
as a line in the sum of both itrims. The model's supply current then stands in
for the tester's reads, and the shipped trim procedure (``radka28.trim``) picks
the code. ``trim_pass`` is 1 where the model's current at that code lies within
4 % of 9 mA. The bench then reads the same draw on transistors at that code and
prints ``idd_ma`` and the model's error beside it. Every read of a draw prints
the drawn device parameters, and the bench stops if two reads differ.

Agreement and results
---------------------

At typical, on the extracted core with the DAC's schematic (``signoff sim
signoff/radka28.toml model --corner tt``, run while the model was built), the
model gives 18.19 dB at 28 GHz against 18.15 dB from the macro on transistors,
an error of 0.04 dB. Its noise figure at 28 GHz is 2.34 dB against 2.17 dB from
``.noise`` (noise bench, same netlists); the model reads 0.18 dB high. Its
supply current at code 16 is 9.28 mA against 9.24 mA on transistors. The yield
bench at tt with no mismatch trims to code 13 with 8.971 mA, against 8.970 mA
on transistors at that code, the same code as the trim bench. The figures of
every corner and the trim yield over 200 draws are in the *radka28 datasheet*.

AM sidebands
------------

The model gives -21.5 dBc for a 20 mV, 10 MHz ripple at typical (the same
run), against the stretch row's -40 dBc, so the row is missed and listed in
``signoff/pending``. The bias loops are not the cause. The bias block shows
stage 1's collector and supply node following VDD at 10 MHz (0.98 V/V), as
they must through RD1. The interstage capacitor CC (2 pF, 8 kohm at 10 MHz)
carries that ripple onto stage 2's base, whose DC feed is 14 kohm from a
filter node that is not stiff at 10 MHz. Stage 2's base then moves by about
0.58 V/V, and its collector current by about 37 mA/V. A ripple of 20 mV thus
moves stage 2 by about a quarter of its current, which the linear model
reports only roughly. The filter at B does its job (vbias2 moves by 0.07 V/V).

A fix needs a low impedance at 10 MHz at stage 2's base that stays high at
28 GHz: a choke of a few nH from the base feed to a decoupled bias node, or a
series RC of some 300 ohm and 40 pF from lbin2 to VSS, which costs about 1 dB
of gain and a new drawn capacitor. Neither was built.
