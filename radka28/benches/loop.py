"""Phase margin of the replica bias loops"""

import sys
from pathlib import Path

from radka28 import ngspice, supply
from radka28.benches import deck
from radka28.loop import LoopError, loop_gain, phase_margin

BIAS_CELL = "radka28_bias"
LOOPS = {"xbias1": "stage 1", "xbias2": "stage 2"}
SWEEP = "dec 20 1e3 10e9"
ENABLE_AT = 100e-9
STEPS = (5e-9, 2e-9)

# Cold slow corners take up to 3.3 us after EN to settle within 0.02%.
STOP = 5e-6
WINDOW = (4e-6, 5e-6)

# The operating point of the AC runs must carry the settled current of a start-up from rest.
AGREEMENT = 1e-3


def probed_top(netlist_text, top_text=None):
    """A bias cell with its loop broken at the output gate, and a top level that uses it twice."""
    cells = deck.subcircuits(netlist_text)
    if BIAS_CELL not in cells:
        raise deck.NetlistError(f"the netlist has no {BIAS_CELL}")
    probed = deck.split_gate(cells[BIAS_CELL])

    top = deck.top_level(top_text)
    models = {instance.name.lower(): instance.model.lower() for instance in top.instances()}
    wrong = [name for name in LOOPS if models.get(name) != BIAS_CELL]
    if wrong:
        raise deck.NetlistError(f"{top.name}: {', '.join(wrong)} is no {BIAS_CELL}")

    # Put a probe pair in each loop, both idle
    replacements, probes = {}, []
    for number, name in enumerate(LOOPS, 1):
        replacements[name] = (probed.name, (f"fwd{number}", f"ret{number}"))
        probes += [f"vprobe{number} fwd{number} ret{number} dc 0 ac 0",
                   f"iprobe{number} 0 fwd{number} dc 0 ac 0"]
    copy = deck.replace_instances(top, replacements, probes)
    return probed.text() + "\n" + copy.text()


def control(vdd, step):
    """Start-up from rest, then the operating point with EN high, then two AC runs per loop."""
    vectors = ["i(vsup)"]
    for number in range(1, len(LOOPS) + 1):
        vectors += [f"v(xdut.fwd{number})", f"v(xdut.ret{number})", f"i(v.xdut.vprobe{number})"]

    # One save list serves every analysis of the session
    lines = ["save " + " ".join(vectors),
             f"tran {step:g} {STOP:g}",
             "set filetype=ascii",
             "write startup.raw i(vsup)",
             "",
             f"alter @ven[dc]={vdd:g}",
             "echo begin op",
             "op",
             "print i(vsup)",
             "echo end op"]
    for number in range(1, len(LOOPS) + 1):
        voltage, current = f"@v.xdut.vprobe{number}[acmag]", f"@i.xdut.iprobe{number}[acmag]"
        lines += ["",
                  f"alter {voltage}=1",
                  f"ac {SWEEP}",
                  "unset appendwrite",
                  f"write loop{number}.raw v(xdut.fwd{number}) v(xdut.ret{number})",
                  f"alter {voltage}=0",
                  f"alter {current}=1",
                  f"ac {SWEEP}",
                  "set appendwrite",
                  f"write loop{number}.raw i(v.xdut.vprobe{number})",
                  f"alter {current}=0"]
    return "\n".join(lines)


def deck_text(setup, top, step):
    return "\n".join([
        "radka28 bias loop gain by Tian's probe",
        deck.includes(setup, top=top),
        "",
        "* Start from rest with EN low and raise it at 100 ns; the AC runs hold EN high",
        f".param en0=0 ten={ENABLE_AT:g}",
        "",
        "* Terminated RF ports",
        "Rsource rfin 0 50",
        "Rload rfout vss 50",
        "",
        ".control",
        control(setup.vdd, step),
        ".endc",
        "",
        ".end",
        ""])


def main():
    setup = deck.Setup.from_environment()
    folder = Path(setup.folder)
    try:
        # Write the probed copies and run
        folder.mkdir(parents=True, exist_ok=True)
        top = folder / "loop_top.spice"
        top.write_text(probed_top(Path(setup.netlist).read_text()))
        log = deck.run_stepped(folder, "loop", lambda step: deck_text(setup, top, step), STEPS)
        deck.analysis_temperature(log, setup.temperature)

        # Check the operating point against the settled start-up
        operating = -1e3 * deck.printed(log, "op", ["i(vsup)"])["i(vsup)"]
        if "transient op" in log[log.index("begin op"):log.index("end op")].lower():
            raise deck.SimulationError("the operating point converged only as a transient")
        plot = ngspice.read_raw(folder / "startup.raw")
        settled = -1e3 * supply.mean_current(plot["time"].real, plot["i(vsup)"].real, *WINDOW)
        print(f"supply current {operating:.4f} mA at the operating point, "
              f"{settled:.4f} mA after start-up", flush=True)
        if abs(operating - settled) > AGREEMENT * abs(settled):
            raise deck.SimulationError("the operating point is not the started macro's")

        # Read each loop
        margins = []
        for number, (name, load) in enumerate(LOOPS.items(), 1):
            voltage, current = ngspice.read_raw_plots(folder / f"loop{number}.raw")
            frequency = voltage["frequency"].real
            if len(current["frequency"]) != len(frequency) or \
                    (current["frequency"].real != frequency).any():
                raise LoopError(f"loop{number}.raw: the two runs have other frequencies")
            gain = loop_gain(voltage[f"v(xdut.fwd{number})"], voltage[f"v(xdut.ret{number})"],
                             current[f"i(v.xdut.vprobe{number})"])
            margin = phase_margin(frequency, gain)
            print(f"{name} with {load}: {margin.degrees:.2f} degrees at "
                  f"{margin.unity_gain_hz / 1e6:.3f} MHz, "
                  f"{len(margin.crossings)} crossing(s) of 0 dB", flush=True)
            margins.append(margin)
    except (deck.SimulationError, deck.NetlistError, ngspice.OutputError, supply.WaveformError,
            LoopError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    for margin in margins:
        print(f"pm_deg = {margin.degrees:.3f}")
        print(f"ugf_mhz = {margin.unity_gain_hz / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
