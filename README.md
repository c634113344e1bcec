# radka28

radka28 is a 26 to 30 GHz low-noise amplifier hard macro for the receive path of a point-to-point radio, on the IHP SG13G2 open PDK. Two common-emitter npn13G2 stages amplify the signal through a high-pass interstage, and each stage has a replica-tracked bias cell that holds its collector current to a 20 uA reference rather than to the 1.2 V rail, rising with temperature so that the gain varies less from -40 to 85 C. A 5-bit current DAC scales the reference over 0.84 to 1.15 of nominal, so a production tester can trim the supply current to 9 mA with the procedure that ships here. The six inductors lie outside the core; the specification judges the macro with lumped models of a Q of 15 at 28 GHz, and they are also drawn, as the kit's inductor2 coils, with a quasi-static model of their own.

Both stages, their bias cells and the decoupling are drawn as one cell, radka28_core, and the DAC as another, radka28_dac; every whole-macro bench simulates both extractions. The inductor cell, radka28_inductors, is drawn beside the core, and a quasi-static filament model computed from its polygons (no full-wave solver is used) stands in for the lumped inductors in a configuration of its own. A Python model, built from device equations with each npn13G2 fitted at each corner, computes gain, S11 and noise figure from the operating points of a DC run of the macro's bias network, and the *radka28 datasheet* in the doc folder is the user guide. `signoff/pending` lists what is open.

## Block diagram

```
              VDD (1.08-1.32 V behind 0.3 nH)          VSS (0.3 nH return; the one ground, 50 pH to the pad's ground)
 IREF 20 uA ---+
 TRIM4..0 -----+--> radka28_dac --itrim1--> radka28_bias --vbias1--Rb1-------+
 EN -----------+               --itrim2--> radka28_bias2 -vbias2--RN--N (38 pF to VSS)--Lb2--+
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

The figures below are from `signoff run signoff/radka28.toml` in the CI run of commit b73a700. Every whole-macro figure simulates the extracted core and the extracted DAC (capacitance only, from Magic) with the lumped inductors. The loop bench alone builds the core from its leaves' schematics, with the extracted DAC. Limits are the specification's unless marked as own rows, and each row holds at every corner. The corner ff_cold_rc_wcs (ff, 1.32 V, -40 C, resistors and capacitors at wcs) is a crossing kept in the configuration.

| Figure (bench) | Limit | tt | ss_cold | ss_hot | ff_cold | ff_cold_rc_wcs |
|---|---|---|---|---|---|---|
| Gain, 26 to 30 GHz, dB (sp) | at least 13; 14 to 19 at tt | 17.08 to 17.46 | 16.84 to 17.63 | 14.43 to 15.30 | 18.88 to 19.93 | 20.50 to 21.02 |
| Noise figure, 26 to 30 GHz, dB (noise) | at most 4.5; 4.0 at tt | 2.42 to 2.54 | 2.13 to 2.23 | 3.40 to 3.46 | 1.60 to 1.75 | 1.49 to 1.57 |
| S11 worst, dB (sp) | at most -8 | -14.2 | -10.9 | -10.1 | -10.9 | -10.1 |
| K least, 1 to 90 GHz, Q of 15 and 30 (sp) | above 1 | 2.40 | 2.07 | 2.92 | 1.86 | 1.56 |
| Delta greatest (sp) | below 1 | 0.66 | 0.68 | 0.67 | 0.65 | 0.68 |
| K least with one outside disturbance (robust, own row) | above 1 | 1.68 | 1.46 | 2.09 | 1.19 | 1.01 |
| Delta greatest, same (robust, own row) | below 1 | 0.66 | 0.68 | 0.67 | 0.65 | 0.68 |
| Base-emitter ripple of both stages at 10 MHz, EN held at a quiet 1.2 V, V/V (ripple, own row) | at most 0.020 | 0.0112 | 0.0118 | 0.0154 | 0.0183 | 0.0149 |
| Gain of a -40 dBm tone, dB (tran) | at least 13; 14 to 19 at tt | 17.4 | 17.5 | 15.1 | 19.7 | 20.9 |
| Stage 1 current shift over supply, % (supply) | at most 3 | 0.53 | 0.56 | 0.45 | 0.87 | 0.82 |
| Stage 2 current shift over supply, % (supply) | at most 3 | 0.81 | 0.84 | 0.62 | 1.06 | 1.03 |
| Current error after trim, % (trim) | at most 4 | 0.24 | 0.43 | 0.43 | 0.24 | 0.29 |
| Same, worst of 20 mismatch draws, % (trim) | at most 4 | 0.47 | 0.48 | | 0.52 | |
| Supply current at code 16, mA (trim) | reported | 9.02 | 9.22 | 9.22 | 8.77 | 9.25 |
| Untrimmed spread over mismatch, sigma/mean (trim) | reported | 4.6 % | 3.7 % | | 5.7 % | |
| Supply power after trim, mW (trim) | at most 22 | 10.83 | | | | |
| Settling after EN, us (startup) | at most 5 | 0.80 | 1.30 | 0.87 | 0.75 | 0.91 |
| Supply current once started, mA (startup) | 7.5 to 10.5 | 9.02 | 8.06 | 10.14 | 7.73 | 8.12 |
| IREF pin with EN low, V (startup, own row) | at most 1 | 0.41 | 0.46 | 0.45 | 0.38 | 0.38 |
| Bias loop phase margin, degrees (loop, schematic leaves, extracted DAC) | at least 45 | 58.4 | 61.0 | 59.0 | 59.3 | 61.3 |
| Input P1dB under a continuous 28 GHz tone, from the bias the tone settles to, dBm (p1db, stretch) | at least -22 | -19.8 | | | | |
| Drift of node N over a 10 ns hold of the -22 dBm tone, mV/us (p1db, own row) | at most 2 | 1.0 | | | | |
| Model against transistors, gain at 28 GHz, dB (model) | at most 0.7 | 0.008 | 0.008 | 0.023 | 0.022 | 0.025 |
| Same at -40 C and at 85 C, dB (model, own rows) | at most 0.7 | 0.008, 0.005 | 0.008, 0.022 | 0.010, 0.023 | 0.022, 0.024 | 0.025, 0.026 |
| Model noise figure against .noise at 28 GHz, dB (model, own row) | at most 0.5 | 0.14 | 0.24 | 0.21 | 0.08 | 0.08 |
| AM sidebands of a 20 mV, 10 MHz ripple, EN held at a quiet 1.2 V, dBc (model, stretch) | at most -40 | -67.6 | -64.5 | -69.1 | -57.4 | -60.0 |
| Share of 200 draws trimmed within 4 %, by transistor read (yield, stretch) | reported | 1.00 | | | | |

The trim rows are judged at 27 C and 1.2 V, the conditions of the specification's trim rows, so ss_cold and ss_hot trim alike. The model rows come from the model built from that corner's block simulations. The gain spreads 6.6 dB over the corners, over the plan's aim of 5 dB, and the untrimmed spread reaches 5.7 % at ff_cold, so 5 sigma lies beyond the trim range; both aims stand in `signoff/pending`, and *Stability* in the doc folder records the attempts on the first. The inductance common to the input pad's ground and the output line's return must stay under 5 pH (see the datasheet's *Integration in the receiver*). The ripple figures hold for an EN without the rail's ripple; EN driven from logic on the shared rail raises them (see the datasheet's *Limitations*).

The drawn core on its own, in `signoff/radka28_core.toml`, has zero DRC errors in the kit's KLayout deck, matches its schematic in LVS and draws 9.24 mA at tt, 10.43 mA at ss_hot and 7.89 mA at ff_cold from the trim currents of code 16 (own row, 7.5 to 10.5 mA, extracted). The drawn DAC, in `signoff/radka28_dac.toml`, has zero DRC errors, matches in LVS, and its worst step error over the 32 codes is 0.019 to 0.034 code at tt, ss_hot and ff_cold against its own row of 0.5 code (extracted). Both end in SIGNOFF PASS.

### On the drawn inductors

The drawn inductor cell, in `signoff/radka28_inductors.toml`, has zero DRC errors and matches in LVS. Its quasi-static model gives L of 75.3 to 335.2 pH and Q of 7.0 to 16.3 at 28 GHz, and the drawn values differ from the lumped ones by up to 294 % (Lo), so its own row on that difference is missed and the run ends SIGNOFF OPEN. In `signoff/radka28_em.toml` the macro on the drawn inductors' model (extracted core and DAC) gives these figures in the same CI run; the gain at ss_hot is missed and stands in `signoff/pending`, and *Drawn inductors* in the doc folder records the three floor plans tried and why the core's floor plan must change.

| Figure (bench), drawn inductors | Limit | tt | ss_cold | ss_hot | ff_cold | ff_cold_rc_wcs |
|---|---|---|---|---|---|---|
| Gain, 26 to 30 GHz, dB (sp) | at least 13; 14 to 19 at tt | 14.24 to 14.96 | 14.46 to 15.49 | 11.88 to 13.00 (missed) | 16.77 to 17.16 | 17.70 to 18.15 |
| Noise figure, 26 to 30 GHz, dB (noise) | at most 4.5; 4.0 at tt | 2.73 to 2.83 | 2.30 to 2.39 | 3.76 to 3.82 | 1.80 to 1.93 | 1.71 to 1.78 |
| S11 worst, dB (sp) | at most -8 | -12.3 | -12.5 | -13.3 | -10.3 | -10.2 |
| K least, 1 to 90 GHz, with the computed couplings (sp) | above 1 | 2.46 | 2.32 | 2.70 | 2.06 | 1.54 |
| K least with one outside disturbance on top (robust, own row) | above 1 | 2.38 | 2.24 | 2.54 | 1.96 | 1.42 |

That CI run took 31 minutes 34 seconds on 8 cores, with three long transients of another check running beside it on three of the cores (see *Continuous integration*).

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
| `xschem/` | Leaf cells: radka28_dac, radka28_bias and radka28_bias2 (the bias cells of stages 1 and 2), radka28_stage1, radka28_stage2, radka28_decap |
| `spice/` | The core and top levels, the inductors, and the test fixture |
| `layout/` | The Magic scripts of the core and the DAC, the inductor cell's KLayout script, its sizes and floor plan, the device and picture helpers, and make rules |
| `benches/` | ngspice decks: sp, noise, tran, startup, ripple, robust, the bypass switch device, the common-return sweep and the core's own bench |
| `radka28/` | Measurement code, post scripts, command benches, the model, the inductor model and the inductor cell's extraction, the datasheet generator and the trim procedure |
| `crossings/` | The configuration and make rules of the corner crossings |
| `sweep/` | The configuration of the common-return sweep, kept out of CI |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, the specification's limits and the open items |
| `doc/` | Design review, stability, corners, drawn inductors and their model, the bypass switch device, design failures and CI notes |
