"""Phase margin of the replica bias loops"""

import sys
from pathlib import Path

from radka28 import ngspice, supply
from radka28.benches import deck
from radka28.loop import LoopError, loop_gain, phase_margin

BIAS_CELL = "radka28_bias"
CORE_CELL = "radka28_core"
CORE = "xcore"
LOOPS = {"xbias1": "stage 1", "xbias2": "stage 2"}
SWEEP = "dec 20 1e3 10e9"
ENABLE_AT = 100e-9
STEPS = (5e-9, 2e-9)

# Cold slow corners take up to 3.3 us after EN to settle within 0.02%.
STOP = 5e-6
WINDOW = (4e-6, 5e-6)

# The operating point of the AC runs must carry the settled current of a start-up from rest.
AGREEMENT = 1e-3

# The output PMOS drives node B; PSP gives its drain voltage and saturation voltage as magnitudes.
OUTPUT_DEVICE = "xmo.nsg13_lv_pmos"
MO_VALUES = ("vds", "vdss")


def probed_top(netlist_text, top_text=None, core_text=None):
    """The core with each bias loop broken at its output gate, and a top level that uses it."""
    cells = deck.subcircuits(netlist_text)
    if BIAS_CELL not in cells:
        raise deck.NetlistError(f"the netlist has no {BIAS_CELL}")
    probed = deck.split_gate(cells[BIAS_CELL])

    core_text = (deck.SPICE / "radka28_core.spice").read_text() if core_text is None else core_text
    cores = deck.subcircuits(core_text)
    if CORE_CELL not in cores:
        raise deck.NetlistError(f"no subcircuit {CORE_CELL}")
    core = cores[CORE_CELL]
    models = {instance.name.lower(): instance.model.lower() for instance in core.instances()}
    wrong = [name for name in LOOPS if models.get(name) != BIAS_CELL]
    if wrong:
        raise deck.NetlistError(f"{core.name}: {', '.join(wrong)} is no {BIAS_CELL}")

    # Put a probe pair in each loop, both idle
    replacements, probes = {}, []
    for number, name in enumerate(LOOPS, 1):
        replacements[name] = (probed.name, (f"fwd{number}", f"ret{number}"))
        probes += [f"vprobe{number} fwd{number} ret{number} dc 0 ac 0",
                   f"iprobe{number} 0 fwd{number} dc 0 ac 0"]
    copy = deck.replace_instances(core, replacements, probes)
    copy = deck.Subcircuit(f"{CORE_CELL}_tian", copy.ports, copy.parameters, copy.body)

    # Point the top level's core at the probed copy
    top = deck.top_level(top_text)
    cores_used = [instance for instance in top.instances() if instance.model.lower() == CORE_CELL]
    if [instance.name.lower() for instance in cores_used] != [CORE]:
        raise deck.NetlistError(f"{top.name} must hold {CORE_CELL} once, as {CORE}")
    top = deck.replace_instances(top, {CORE: (copy.name, ())})
    return probed.text() + "\n" + copy.text() + "\n" + top.text()


def control(vdd, step):
    """Start-up from rest, then the operating point with EN high, then two AC runs per loop."""
    vectors = ["i(vsup)", "v(vdd)"]
    for number, name in enumerate(LOOPS, 1):
        vectors += [f"v(xdut.xcore.fwd{number})", f"v(xdut.xcore.ret{number})",
                    f"i(v.xdut.xcore.vprobe{number})", f"v(xdut.xcore.{name}.b)"]

    # One save list serves every analysis of the session
    lines = ["save " + " ".join(vectors),
             f"tran {step:g} {STOP:g}",
             "set filetype=ascii",
             "write startup.raw i(vsup) v(vdd) "
             + " ".join(f"v(xdut.xcore.{name}.b)" for name in LOOPS),
             "",
             f"alter @ven[dc]={vdd:g}",
             "echo begin op",
             "op",
             "print i(vsup)",
             *(f"print {device}[{value}]" for device in output_devices() for value in MO_VALUES),
             "echo end op"]
    for number in range(1, len(LOOPS) + 1):
        voltage = f"@v.xdut.xcore.vprobe{number}[acmag]"
        current = f"@i.xdut.xcore.iprobe{number}[acmag]"
        lines += ["",
                  f"alter {voltage}=1",
                  f"ac {SWEEP}",
                  "unset appendwrite",
                  f"write loop{number}.raw v(xdut.xcore.fwd{number}) v(xdut.xcore.ret{number})",
                  f"alter {voltage}=0",
                  f"alter {current}=1",
                  f"ac {SWEEP}",
                  "set appendwrite",
                  f"write loop{number}.raw i(v.xdut.xcore.vprobe{number})",
                  f"alter {current}=0"]
    return "\n".join(lines)


def output_devices():
    return [f"@n.xdut.xcore.{name}.{OUTPUT_DEVICE}" for name in LOOPS]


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
        names = ["i(vsup)"] + [f"{device}[{value}]" for device in output_devices()
                               for value in MO_VALUES]
        point = deck.printed(log, "op", names)
        operating = -1e3 * point["i(vsup)"]
        if "transient op" in log[log.index("begin op"):log.index("end op")].lower():
            raise deck.SimulationError("the operating point converged only as a transient")
        plot = ngspice.read_raw(folder / "startup.raw")
        settled = -1e3 * supply.mean_current(plot["time"].real, plot["i(vsup)"].real, *WINDOW)
        print(f"supply current {operating:.4f} mA at the operating point, "
              f"{settled:.4f} mA after start-up", flush=True)
        if abs(operating - settled) > AGREEMENT * abs(settled):
            raise deck.SimulationError("the operating point is not the started macro's")

        # Show node B's headroom at the end of the start-up and the output device's region
        headroom = []
        supply_v = supply.mean_voltage(plot["time"].real, plot["v(vdd)"].real, *WINDOW)
        for name, device in zip(LOOPS, output_devices()):
            node_b = supply.mean_voltage(plot["time"].real, plot[f"v(xdut.xcore.{name}.b)"].real,
                                         *WINDOW)
            margin = point[f"{device}[vds]"] - point[f"{device}[vdss]"]
            region = "saturation" if margin > 0 else "triode"
            print(f"{name}: B at {node_b:.4f} V, {supply_v - node_b:.4f} V below VDD; output "
                  f"PMOS |Vds| {point[f'{device}[vds]']:.4f} V, |Vdsat| "
                  f"{point[f'{device}[vdss]']:.4f} V, {region}", flush=True)
            headroom.append((supply_v - node_b, margin))

        # Read each loop
        margins = []
        for number, (name, load) in enumerate(LOOPS.items(), 1):
            voltage, current = ngspice.read_raw_plots(folder / f"loop{number}.raw")
            frequency = voltage["frequency"].real
            if len(current["frequency"]) != len(frequency) or \
                    (current["frequency"].real != frequency).any():
                raise LoopError(f"loop{number}.raw: the two runs have other frequencies")
            gain = loop_gain(voltage[f"v(xdut.xcore.fwd{number})"],
                             voltage[f"v(xdut.xcore.ret{number})"],
                             current[f"i(v.xdut.xcore.vprobe{number})"])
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
    for drop, margin in headroom:
        print(f"b_headroom_v = {drop:.4f}")
        print(f"mo_saturation_v = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
