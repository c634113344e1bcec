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

The core's matrix is then closed by its six inductors, each with a series
resistance that gives a Q of 15 at 28 GHz, and reduced to a two-port from the
input pin to the end of the output inductor. That two-port is cascaded behind
the 50 fF pad across the input and the 50 pH strap. The strap carries the
input's return alone, since the output line returns in VSS, so in the cascade
it is a series element. S21 and S11 follow between 50 ohm ports.

Noise is carried as correlation matrices (Hillbrand and Russer): the noise
currents of every source are reduced with the core to the two-port's
short-circuit noise currents, turned into its input noise voltage and current,
and passed through the lossless pad and strap. The noise figure follows for a
50 ohm source at 290 K. The noise sources are:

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

The figures below come from the CI run of commit 3872503 (``signoff run
signoff/radka28.toml``), on the extracted core with the DAC's schematic. The
macro's gain at 28 GHz is from the model bench's own S-parameter run of the
whole macro at code 16, and the noise figure from the noise bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, model (dB)
     - Gain, transistors (dB)
     - Error (dB)
     - Noise figure, model (dB)
     - Noise figure, .noise (dB)
     - Supply current at code 16, model / transistors (mA)
   * - tt
     - 18.19
     - 18.15
     - 0.041
     - 2.34
     - 2.17
     - 9.28 / 9.24
   * - ss_cold
     - 18.70
     - 18.67
     - 0.035
     - 2.09
     - 1.94
     - 9.20 / 9.16
   * - ss_hot
     - 15.43
     - 15.40
     - 0.037
     - 3.23
     - 3.03
     - 9.28 / 9.25
   * - ff_cold
     - 21.35
     - 21.31
     - 0.039
     - 1.56
     - 1.41
     - 9.21 / 9.17
   * - ff_cold_rc_wcs
     - 22.44
     - 22.40
     - 0.040
     - 1.49
     - 1.33
     - 9.30 / 9.25

The gain agrees within 0.05 dB at every corner against the specification's
0.7 dB. The model's noise figure reads 0.15 to 0.20 dB high. Its noise
sources sit at the pins rather than at the transistors' inner nodes, and
ngspice's own HBT noise is not taken apart; neither was checked further,
because no row judges the model's noise figure.

Over the 200 mismatch draws of the yield bench at tt, the model trimmed every
draw within 4 % of 9 mA, at codes 5 to 23, and its current at the chosen code
lay within 0.03 % of the transistors' at that code in every draw. The datasheet
gives the tables and curves of every corner.

AM sidebands
------------

The model gives -21.5 dBc for a 20 mV, 10 MHz ripple at typical and -17.0 dBc
at ff_cold_rc_wcs, its worst (-26.2 to -17.0 dBc over the five corners, same
run), against the stretch row's -40 dBc, so the row is missed and listed in
``signoff/pending``. The bias loops are not the cause. A probe of the bias block's deck at tt (ngspice run by hand on the model
bench's deck, with node voltages printed) shows stage 1's collector and supply
node following VDD at 10 MHz (0.98 V/V), as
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
