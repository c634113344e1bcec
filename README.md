# radka28

radka28 is a 26 to 30 GHz low-noise amplifier hard macro for the receive path of a point-to-point radio, on the IHP SG13G2 open PDK. Two common-emitter npn13G2 stages amplify the signal through a high-pass interstage, and each stage has a replica-tracked bias cell that holds its collector current to a 20 uA reference rather than to the 1.2 V rail, rising with temperature so that the gain varies less from -40 to 85 C. A 5-bit current DAC scales the reference over 0.84 to 1.15 of nominal, so a production tester can trim the supply current to 9 mA with the procedure that ships here. The six inductors lie outside the core; the specification judges the macro with lumped models of a Q of 15 at 28 GHz, and they are also drawn, as the kit's inductor2 coils, with a quasi-static model of their own.

Both stages, their bias cells and the decoupling are drawn as one cell, radka28_core, and the DAC as another, radka28_dac; every whole-macro bench simulates both extractions. The inductor cell, radka28_inductors, is drawn beside the core, and a quasi-static filament model computed from its polygons (no full-wave solver is used) stands in for the lumped inductors in a configuration of its own. A Python model, built from device equations with each npn13G2 fitted at each corner, computes gain, S11 and noise figure from the operating points of a DC run of the macro's bias network, and the *radka28 datasheet* in the doc folder is the user guide. `signoff/pending` lists what is open.

## Block diagram

```
              VDD (1.08-1.32 V behind 0.3 nH)          VSS (0.3 nH return; the one ground, 50 pH to the pad's ground)
 IREF 20 uA ---+
 TRIM4..0 -----+--> radka28_dac --itrim1--> radka28_bias --vbias1--Rb1-------+
 EN -----------+               --itrim2--> radka28_bias --vbias2--RN--N (38 pF to VSS)--Lb2--+
                               --nbias---> (both bias cells)                 |                 |
 RFIN --Cin--+--Lb--[stage 1: 2 x npn13G2 Nx=8, Le to VSS]--+--Cc (0.18 pF)--+--[stage 2: npn13G2 Nx=8]--+--Cout--+--Lo-- RFOUT
 (pad 50 fF)                                                 |                                            |        |
                                       Lc1 || 65 ohm to a 2 pF node fed by 37 ohm from VDD   Lc2 || 90 ohm, 74 ohm feed  298 ohm to VSS
 radka28_decap: 21.7 pF from VDD to VSS, and 65 pF behind 4.9 ohm
 radka28_core: both stages, both bias cells and the decoupling (N's too), drawn as one cell; Lb, Le, Lc1, Lb2, Lc2 and Lo lie outside it
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input from the pad, DC-blocked inside |
| RFOUT | output | RF output to the 50 ohm on-chip line, DC-blocked inside; the line returns to VSS |
| VDD, VSS | supply | 1.08 to 1.32 V, shared with the digital baseband; VSS is the macro's one ground |
| IREF | input | 20 uA reference, sunk by a diode that conducts whether EN is high or low (about 0.42 V) |
| TRIM4..TRIM0 | input | Trim code, binary, 1.2 V CMOS; code 16 is nominal and each step is 1 % of nominal |
| EN | input | Enable, active high, 1.2 V CMOS; low leaves only the reference's 20 uA flowing. Drive it from a quiet supply where the ripple figures matter (see the datasheet's *Limitations*) |

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Magic, KLayout with a Python that has its `klayout` module (`$PYTHON_EXE`), netgen, Python 3.11 or newer with its `venv` module, and the `signoff` command, which is the project's sign-off tool. The Makefile builds a virtual environment under `build/venv` from `pyproject.toml` (numpy, scipy, scikit-rf, matplotlib and pytest) the first time a Python step needs it. Two commands do all the set-up and the main work:

```
make sim     # the macro at typical: gain, S11, noise figure and supply current, and build/radka28_tt.s2p
make test    # netlists the cells and runs the tests
```

`make layout` draws the core, the DAC and the inductor cell into `build/gds/`, `make inductors` runs the inductor model on the drawn cell, `make common-return` sweeps the return common to the input and output at each corner and writes the table of the inductance at which each of K, S11 and gain first leaves its limit, with the least of them as the integration rule (outside CI), and `make crossings` runs the blocks' short benches at the crossings of the specification's ranges (see *Corner crossings* in the doc folder). `.ci/run` installs the Python packages into a virtual environment, draws the layouts, runs the inductor model and `make test`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## Views that ship

| View | Where | Made by |
|---|---|---|
| Schematics of the leaf cells | `xschem/` | hand; `make netlist` writes their SPICE into `build/netlist/` |
| SPICE of the core, the top level, the lumped inductors and the fixture | `spice/` | hand |
| Layout scripts: core, DAC, inductor cell | `layout/radka28_core.tcl`, `layout/radka28_dac.tcl`, `layout/radka28_inductors.py` | `make layout` (GDS into `build/gds/`, never committed) |
| Inductor model: SPICE of the drawn inductors with their couplings, and their L, Q and self-resonance | `build/inductors/radka28_inductors_em.spice`, `build/inductors/inductors.json` | `make inductors` (`radka28/inductors.py`), quasi-static |
| Touchstone files of the macro at each corner, with lumped and with drawn inductors | `build/touchstone/radka28_CORNER_lumped.s2p`, `radka28_CORNER_drawn.s2p` | `make touchstone`, from the last sign-off runs; extracted core and DAC |
| Behavioural model | `radka28/model.py` | hand; see *Model* in the doc folder |
| Trim procedure | `radka28/trim.py` | hand; see *Trim procedure* below |
| Datasheet | `doc/datasheet.rst` with `doc/datasheet_tables.rst` and its plots | `make datasheet` (tables and plots generated, from the last sign-off runs) |

## Results

The *radka28 datasheet* in the doc folder gives every figure at every corner, with its minimum, typical and maximum, its limit and what it was simulated on, together with the curves, the trim records, the model's agreement and the drawn core. `make datasheet` remakes its tables and plots from the last sign-off runs. The table below is a summary.

The figures below are from `signoff run signoff/radka28.toml` in the CI run of commit 3013e32. Every whole-macro figure simulates the extracted core and the extracted DAC (capacitance only, from Magic) with the lumped inductors. The loop bench alone builds the core from its leaves' schematics, with the extracted DAC. Limits are the specification's unless marked as own rows, and each row holds at every corner except input P1dB, a stretch row missed at tt. The corner ff_cold_rc_wcs (ff, 1.32 V, -40 C, resistors and capacitors at wcs) is a crossing kept in the configuration.

| Figure (bench) | Limit | tt | ss_cold | ss_hot | ff_cold | ff_cold_rc_wcs |
|---|---|---|---|---|---|---|
| Gain, 26 to 30 GHz, dB (sp) | at least 13; 14 to 19 at tt | 16.98 to 17.38 | 16.77 to 17.56 | 14.36 to 15.22 | 18.81 to 19.86 | 20.42 to 20.94 |
| Noise figure, 26 to 30 GHz, dB (noise) | at most 4.5; 4.0 at tt | 2.44 to 2.57 | 2.15 to 2.25 | 3.42 to 3.48 | 1.62 to 1.77 | 1.51 to 1.59 |
| S11 worst, dB (sp) | at most -8 | -14.3 | -11.0 | -10.2 | -11.0 | -10.1 |
| K least, 1 to 90 GHz, Q of 15 and 30 (sp) | above 1 | 2.43 | 2.10 | 2.96 | 1.88 | 1.58 |
| Delta greatest (sp) | below 1 | 0.66 | 0.67 | 0.66 | 0.65 | 0.68 |
| K least with one outside disturbance (robust, own row) | above 1 | 1.71 | 1.47 | 2.12 | 1.20 | 1.03 |
| Delta greatest, same (robust, own row) | below 1 | 0.66 | 0.67 | 0.66 | 0.65 | 0.68 |
| Base-emitter ripple of both stages at 10 MHz, EN held at a quiet 1.2 V, V/V (ripple, own row) | at most 0.020 | 0.0124 | 0.0126 | 0.0134 | 0.0165 | 0.0145 |
| Gain of a -40 dBm tone, dB (tran) | at least 13; 14 to 19 at tt | 17.3 | 17.4 | 15.0 | 19.6 | 20.8 |
| Stage 1 current shift over supply, % (supply) | at most 3 | 0.56 | 0.59 | 0.40 | 0.84 | 0.80 |
| Stage 2 current shift over supply, % (supply) | at most 3 | 0.58 | 0.60 | 0.39 | 1.00 | 0.92 |
| Current error after trim, % (trim) | at most 4 | 0.18 | 0.12 | 0.12 | 0.22 | 0.23 |
| Same, worst of 20 mismatch draws, % (trim; ff_cold_rc_wcs own row) | at most 4 | 0.47 | 0.49 | | 0.43 | 0.39 |
| Supply current at code 16, mA (trim) | reported | 8.98 | 9.19 | 9.19 | 8.73 | 9.20 |
| Untrimmed spread over mismatch, sigma/mean of 20 draws (trim) | reported | 4.5 % | 3.4 % | | 5.8 % | |
| Same, 200 draws from operating points (spread, own row) | reported | 4.2 % | 3.2 % | | 5.4 % | 5.0 % |
| Share of the 200 draws whose computed code lies in 0 to 31 (spread, own row) | reported | 1.000 | 1.000 | | 0.995 | 1.000 |
| Supply power after trim, mW (trim) | at most 22 | 10.78 | | | | |
| Settling after EN, us (startup) | at most 5 | 2.07 | 2.71 | 1.79 | 2.25 | 3.11 |
| Supply current once started, mA (startup) | 7.5 to 10.5 | 8.98 | 8.03 | 10.13 | 7.70 | 8.08 |
| IREF pin with EN low, V (startup, own row) | at most 1 | 0.41 | 0.46 | 0.45 | 0.38 | 0.38 |
| Bias loop phase margin, degrees (loop, schematic leaves, extracted DAC) | at least 45 | 73.9 | 81.8 | 74.7 | 68.3 | 72.9 |
| Input P1dB under a continuous 28 GHz tone, from the bias the tone settles to, dBm (p1db, stretch) | at least -22 | -27.5 (missed) | | | | |
| Drift of node N over a 10 ns hold of the -22 dBm tone, mV/us (p1db, own row) | at most 2 | 1.4 | | | | |
| Model against transistors, gain at 28 GHz, dB (model) | at most 0.7 | 0.007 | 0.008 | 0.023 | 0.020 | 0.024 |
| Same at -40 C and at 85 C, dB (model, own rows) | at most 0.7 | 0.008, 0.005 | 0.008, 0.022 | 0.009, 0.023 | 0.020, 0.023 | 0.024, 0.025 |
| Model noise figure against .noise at 28 GHz, dB (model, own row) | at most 0.5 | 0.14 | 0.24 | 0.21 | 0.08 | 0.08 |
| AM sidebands of a 20 mV, 10 MHz ripple, EN held at a quiet 1.2 V, dBc (model, stretch) | at most -40 | -64.0 | -62.7 | -71.0 | -57.1 | -59.2 |
| Share of 200 draws trimmed within 4 %, by transistor read (yield, stretch) | reported | 1.00 | | | | |

The trim rows are judged at 27 C and 1.2 V, the conditions of the specification's trim rows, so ss_cold and ss_hot trim alike. The model rows come from the model built from that corner's block simulations. The gain spreads 6.6 dB over the corners, over the plan's aim of 5 dB, and the untrimmed spread reaches 5.4 % at ff_cold over 200 draws, so 5 sigma lies beyond the trim range; both aims stand in `signoff/pending`, and *Stability* in the doc folder records the attempts on the first. Input P1dB under a continuous tone misses its stretch row at -27.5 dBm and stands in `signoff/pending` after three attempts (see *Design failures*). The inductance common to the input pad's ground and the output line's return must stay under 5 pH (see the datasheet's *Integration in the receiver*). The ripple figures hold for an EN without the rail's ripple; EN driven from logic on the shared rail raises them (see the datasheet's *Limitations*).

The drawn core on its own, in `signoff/radka28_core.toml`, has zero DRC errors in the kit's KLayout deck, matches its schematic in LVS and draws 9.20 mA at tt, 10.41 mA at ss_hot and 7.86 mA at ff_cold from the trim currents of code 16 (own row, 7.5 to 10.5 mA, extracted). The drawn DAC, in `signoff/radka28_dac.toml`, has zero DRC errors, matches in LVS, and its worst step error over the 32 codes is 0.019 to 0.034 code at tt, ss_hot and ff_cold against its own row of 0.5 code (extracted). Both end in SIGNOFF PASS.

### On the drawn inductors

The drawn inductor cell, in `signoff/radka28_inductors.toml`, has zero DRC errors and matches in LVS. Its quasi-static model gives L of 77.2 to 335.2 pH and Q of 6.9 to 16.3 at 28 GHz, and the drawn values differ from the lumped ones by up to 294 % (Lo), so its own row on that difference is missed and the run ends SIGNOFF OPEN. In `signoff/radka28_em.toml` the macro on the drawn inductors' model (extracted core and DAC) gives these figures in the same CI run; the gain at ss_hot is missed and stands in `signoff/pending`, and *Drawn inductors* in the doc folder records the three floor plans tried and why the core's floor plan must change.

| Figure (bench), drawn inductors | Limit | tt | ss_cold | ss_hot | ff_cold | ff_cold_rc_wcs |
|---|---|---|---|---|---|---|
| Gain, 26 to 30 GHz, dB (sp) | at least 13; 14 to 19 at tt | 14.09 to 14.77 | 14.33 to 15.33 | 11.75 to 12.84 (missed) | 16.62 to 16.99 | 17.55 to 17.97 |
| Noise figure, 26 to 30 GHz, dB (noise) | at most 4.5; 4.0 at tt | 2.79 to 2.89 | 2.34 to 2.43 | 3.82 to 3.88 | 1.84 to 1.98 | 1.75 to 1.82 |
| S11 worst, dB (sp) | at most -8 | -12.0 | -12.3 | -13.7 | -10.1 | -10.0 |
| K least, 1 to 90 GHz, with the computed couplings (sp) | above 1 | 2.48 | 2.33 | 2.73 | 2.11 | 1.56 |
| K least with one outside disturbance on top (robust, own row) | above 1 | 2.40 | 2.26 | 2.56 | 2.01 | 1.44 |

That CI run took 33 minutes 58 seconds on 8 cores. The spread bench's 800 draws took about 20 minutes of the machine in `signoff sim` alone (see *Continuous integration*).

## Sign-off

`signoff run signoff/radka28.toml` runs every bench at every corner and judges each figure against the specification's limits in `signoff/radka28.limits.toml`. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed in `signoff/pending`, each with its reason. `signoff sim signoff/radka28.toml BENCH --corner tt` repeats one bench at one corner.

## Trim procedure

`python3 -m radka28.trim` is the trim that ships with the macro; `--help` says what it reads and writes. It takes the macro's netlist, the models and corner file, the simulator and the conditions as arguments, and imports nothing from the bench code. It reads the rail current with EN low first (the baseband's share) and subtracts it from every later read, reads the supply current at codes 8 and 24, computes the code from the slope that reaches 9 mA, verifies it with a third read and takes one step more if a neighbouring code would be closer. It then reads code 16 as the untrimmed current and writes a trim record. A part whose kept read still lies more than 4 % from 9 mA is refused with exit status 1, whatever the cause, a stuck DAC bit included. Each read averages the rail current 5.0 to 5.2 us after EN, after the slowest corner has settled. A slope outside 0.75 to 1.25 % of the code-16 current per code, or a code outside 0 to 31, is refused with the reason in the record and exit status 1; a read that fails or times out gives exit status 2 and no code. In the testbench each read is a transient of the whole macro from rest, with a 1 mA baseband load on the same rail. The trim, supply and yield benches import it.

## Model

`radka28/model.py` computes gain, S11 and noise figure over the band against code, supply, temperature and mismatch. It solves the macro's netlist by nodal analysis, with each npn13G2 as a hybrid-pi fitted from a block bench of one Nx = 8 device at three currents and three temperatures, and the passives by their sizes with the extraction's capacitances kept. The operating points (each transistor's currents and voltages, and the supply current) and the 10 MHz ripple transfer are not computed by the model: they come from DC and AC runs of the whole macro's bias network, stages included, with the DAC replaced by current sources, and the model interpolates them over code, supply and temperature. The whole macro on transistors is run only to compare. The yield bench trims 200 mismatch draws with the model and judges each by its transistor read. *Model* in the doc folder gives the equations and the agreement with the transistors.

## Drawn core

`layout/radka28_core.tcl` is a Magic script that places the kit's devices and draws the wiring. The replicas are the kit's npn13G2 cell, and the Nx = 8 devices come from IHP's KLayout PCell through `layout/npn13g2.py`. The decoupling fills the lower left, and node N's 38 pF runs along the top edge to the stage column, where feed2 is labelled. The two bias cells sit beside the stages, with each replica on its stage's axis, RZ's rppd halves about RC and its rsil string beside them. Le's foot, stage 2's emitter and the output's return meet at one TopMetal2 block, and every inductor node is a labelled pin on TopMetal2. The core is 633.4 x 321.0 um, and each device's size is in `layout/radka28_sizes.tcl`.

![radka28_core](doc/radka28_core_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: radka28_dac, radka28_bias (the bias cell of each stage), radka28_stage1, radka28_stage2, radka28_decap |
| `spice/` | The core and top levels, the inductors, and the test fixture |
| `layout/` | The Magic scripts of the core and the DAC, the inductor cell's KLayout script, its sizes and floor plan, the device and picture helpers, and make rules |
| `benches/` | ngspice decks: sp, noise, tran, startup, ripple, robust, the bypass switch device, the common-return sweep and the core's own bench |
| `radka28/` | Measurement code, post scripts, command benches, the model, the inductor model and the inductor cell's extraction, the datasheet generator and the trim procedure |
| `crossings/` | The configuration and make rules of the corner crossings |
| `sweep/` | The configuration of the common-return sweep, kept out of CI |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, the specification's limits and the open items |
| `doc/` | Design review, stability, corners, drawn inductors and their model, the bypass switch device, design failures and CI notes |
