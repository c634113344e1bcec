# radka28

radka28 is a 26 to 30 GHz low-noise amplifier hard macro for the receive path of a point-to-point radio, on the IHP SG13G2 open PDK. Two common-emitter npn13G2 stages amplify the signal, and each stage has a replica-tracked bias cell that holds its collector current to a 20 uA reference rather than to the 1.2 V rail. A 5-bit current DAC scales the reference over 0.84 to 1.15 of nominal, so a production tester can trim the supply current to 9 mA with the procedure that ships here. The inductors are lumped models with a Q of 15 at 28 GHz and stay outside the core.

This is the first complete circuit. Every block is transistors on the kit and the macro works at the typical corner. Corners, mismatch, the drawn core, the Python model and the datasheet are not finished; `signoff/pending` lists what is open.

## Block diagram

```
              VDD (1.08-1.32 V behind 0.3 nH)               VSS (0.3 nH return, 50 pH strap to the RF reference)
 IREF 20 uA ---+
 TRIM4..0 -----+--> radka28_dac --itrim1--> radka28_bias --vbias1--Rb1-----+
 EN -----------+               --itrim2--> radka28_bias --vbias2--Rb2--------------------+
                               --nbias---> (both bias cells)               |               |
 RFIN --Cin--+--Lb--[radka28_stage1: 2 x npn13G2 Nx=8, Le, Lc1 || 46 ohm]--Cc--+--Lb2--[radka28_stage2: npn13G2 Nx=8, 600 ohm feedback, Lc2]--Cout--Lo-- RFOUT
 (pad 50 fF)                                                                                                  (50 ohm line)
 radka28_decap: 21.7 pF from VDD to VSS, and 65 pF behind 4.9 ohm
```

## Results

Figures are from the schematic (leaf cells with estimated wire loads), at the typical corner (tt, 1.2 V, 27 C, code 16 unless the row is a trim row). Each comes from the named bench in the sign-off run `signoff run signoff/radka28.toml` of this revision; `signoff sim signoff/radka28.toml BENCH --corner tt` repeats one. Limits are the specification's. The other corners are not closed yet, and `signoff/pending` gives their misses.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Gain, 26 to 30 GHz | 14 to 19 dB | 15.7 to 18.6 dB | sp |
| Gain at 28 GHz, transient tone at -40 dBm | 14 to 19 dB | 17.2 dB | tran |
| Noise figure, 26 to 30 GHz, referred to 290 K | at most 4.0 dB | 3.6 to 3.9 dB | noise |
| S11, 26 to 30 GHz | at most -8 dB | -11.1 dB worst | sp |
| K, 1 to 90 GHz, Q of 15 and 30 | above 1 | -0.13 worst (not met) | sp |
| Delta, 1 to 90 GHz, Q of 15 and 30 | below 1 | 0.92 worst | sp |
| Supply current, code 16 | reported | 9.05 mA | tran |
| Supply current after trim | within 4 % of 9 mA | 8.96 mA at code 15 (0.49 %) | trim |
| Supply power after trim | at most 22 mW | 10.75 mW | trim |
| Collector current shift, 1.08 to 1.32 V | at most 3 % | 2.19 % (stage 1), 2.64 % (stage 2) | supply |
| Bias loop phase margin | at least 45 degrees | 81.6 (stage 1 loop), 85.1 (stage 2 loop) | loop |
| Settling after EN | at most 5 us | 0.64 us | startup |
| IREF pin with EN low | under 1 V | 0.41 V | startup |
| Input P1dB (stretch) | at least -22 dBm | -22.8 dBm (not met) | p1db |

K is below 1 because the input and the output both return through the fixture's single 50 pH ground strap. The reasons and the three attempts against it are in *Stability with the shared ground strap*, in the doc folder.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input from the pad, DC-blocked inside |
| RFOUT | output | RF output to the 50 ohm on-chip line, DC-blocked inside |
| VDD, VSS | supply | 1.08 to 1.32 V, shared with the digital baseband |
| IREF | input | 20 uA reference, sunk by a diode that conducts whether EN is high or low (about 0.42 V) |
| TRIM4..TRIM0 | input | Trim code, binary, 1.2 V CMOS; code 16 is nominal and each step is 1 % of nominal |
| EN | input | Enable, active high, 1.2 V CMOS; low leaves only the reference's 20 uA flowing |

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Python 3.10 or newer with numpy, scipy, scikit-rf and pytest, and the `signoff` command, which is the project's sign-off tool. Two commands do all the set-up and the main work:

```
make sim     # the macro at typical: gain, S11, noise figure and supply current, and build/radka28_tt.s2p
make test    # netlists the cells and runs the tests
```

`.ci/run` installs the Python packages into a virtual environment, runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## Sign-off

`signoff run signoff/radka28.toml` runs every bench at every corner and judges each figure against the specification's limits in `signoff/radka28.limits.toml`. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed in `signoff/pending`, each with its figure and reason.

## Trim procedure

`radka28/trim.py` is the trim that ships with the macro. It reads the rail current with EN low first (the baseband's share) and subtracts it from every later read, reads the supply current at codes 8 and 24, computes the code from the slope that reaches 9 mA, verifies it with a third read and takes one step more if a neighbouring code would be closer. It then reads code 16 as the untrimmed current and writes a trim record (`trim_record.json`). In the testbench each read is a transient of the whole macro from rest, with a 1 mA baseband load on the same rail.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: radka28_dac, radka28_bias, radka28_stage1, radka28_stage2, radka28_decap |
| `spice/` | Top level, the inductor model and the test fixture |
| `benches/` | ngspice decks: sp, noise, tran, startup, p1db |
| `radka28/` | Measurement code, post scripts, command benches and the trim procedure |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted fault in `tests/faults/` |
| `signoff/` | Sign-off configuration, the specification's limits and the open items |
| `doc/` | Design review, stability attempts, design failures and CI notes |
