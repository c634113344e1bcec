"""Model bench: block simulations, the model, and the macro on transistors"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from radka28 import model, ngspice
from radka28.benches import deck

PARAMETERS = "model_parameters.json"
CURVES = "model.json"
NOMINAL_CODE = 16
RIPPLE_VOLTS = 0.02
RIPPLE_HZ = 10e6
BAND = (26e9, 30e9, 9)
TRIM_CONDITIONS = (1.2, 27.0)

# Fixture values that the model takes from the project's fixture
PAD_FARAD = 50e-15
STRAP_HENRY = 50e-12
Q = 15.0

# Block conditions: itrim steps of the trim range, and the specification's ranges
ITRIM_STEPS = (0.84, 1.16)
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40.0, 27.0, 85.0)
SUPPLY_STEP = 0.06
ITRIM_DROP = 0.3

STAGE_COLLECTORS = {"stage1": "collector1", "stage2": "collector2"}
SHOWMOD = re.compile(r"^\s*(rbx|re)\s+(\S+)\s*$")

# The core's supply and control from bench sources: the fixture's supply inductance,
# itrim from cascoded legs and the tail bias from a diode like the DAC's
CORE_BENCH = """\
* Supply behind 0.3 nH in each rail; VSS is the reference of every pin
Vsup vs vr dc {vdd}
Lsup vs vdd 0.3n
Lret 0 vr 0.3n

* Enable from a driver on the same supply
Ven en_drive vr dc {vdd}
Ren en_drive en 200

* Trim currents from cascoded DAC legs
Itrim1 itrim1 vr dc 20u
Rtrim1 itrim1 vr 10meg
Ctrim1 itrim1 vr 0.1p
Itrim2 itrim2 vr dc 20u
Rtrim2 itrim2 vr 10meg
Ctrim2 itrim2 vr 0.1p

* Tail bias from a diode behind the enable switch, on a supply of its own
Vbench vb vr dc {vdd}
Iref vb ndiode dc 20u
Xdiode ndiode ndiode vr vr sg13_lv_nmos w=25u l=10u ng=25 m=1
Rswitch ndiode nbias 5k

Xcore vdd 0 rfin itrim1 itrim2 nbias en lbin1 base1 emitter1 collector1 supply1
+ lbin2 base2 collector2 supply2 output2 radka28_core
"""


class BenchError(RuntimeError):
    """A block run whose results the model cannot use."""


def block_includes(setup):
    for path in (setup.header, setup.netlist):
        if not Path(path).is_file():
            raise deck.SimulationError(f"{path} is missing")
    return "\n".join([f'.include "{setup.header}"', f'.include "{setup.netlist}"',
                      f'.include "{deck.SPICE / "inductor.spice"}"'])


def inductors(q=Q):
    """The macro's inductors as (instance, plus, minus, henry), nets as the core names them."""
    cells = deck.subcircuits((deck.SPICE / "radka28_inductors.spice").read_text())
    cell = cells["radka28_inductors"]
    found = []
    for instance in cell.instances():
        values = dict(parameter.split("=", 1) for parameter in instance.parameters)
        if instance.model.lower() != "ind_q15" or "l" not in values:
            raise deck.NetlistError(f"{instance.name} is not an inductor with a value")
        plus, minus = (node if node not in ("VSS", "RFOUT") else
                       {"VSS": model.REFERENCE, "RFOUT": model.OUTPUT}[node]
                       for node in instance.nodes)
        found.append((instance.name.lower(), plus, minus, spice_number(values["l"])))
    return found


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise deck.NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def stage_devices(netlist_text):
    """Each stage's npn13G2 paths inside the block decks' core, found by their collectors.

    The walk names paths from the fixture's macro instance, which the block decks
    leave out, so that first name is dropped.
    """
    devices = {stage: [] for stage in STAGE_COLLECTORS}
    for path, device, nets in deck.kit_devices(netlist_text):
        for stage, collector in STAGE_COLLECTORS.items():
            if device.model.lower() == "npn13g2" and nets[0] == f"{deck.DUT}.{collector}":
                devices[stage].append(".".join(path[1:]))
    for stage, paths in devices.items():
        if not paths:
            raise deck.NetlistError(f"no npn13G2 has its collector on {STAGE_COLLECTORS[stage]}")
    return devices


def device_vectors(devices):
    return [f"@q.{path}.qnpn13g2[{name}]" for paths in devices.values() for path in paths
            for name in ("ic", "ib", "gx")]


def supply_lines(vdd):
    return [f"alter @{source}[dc] = {vdd:g}" for source in ("vsup", "ven", "vbench")]


def temperature_line(degrees):
    return f"option temp={degrees:g}"


# DAC

def dac_deck(setup):
    lines = [
        "radka28 DAC at every code",
        block_includes(setup),
        "",
        "* Supply, reference and enable",
        "Vsup vdd 0 dc {vdd}",
        "Iref 0 iref dc 20u",
        "Rref iref 0 1meg",
        "Ven en 0 dc {vdd}",
        "",
        "* Trim pins, and outputs held where the bias cells' RZ hold them",
        *(f"Vtrim{bit} trim{bit} 0 dc 0" for bit in range(model.CODE_BITS)),
        f"Vout1 itrim1 0 dc {{vdd-{ITRIM_DROP:g}}}",
        f"Vout2 itrim2 0 dc {{vdd-{ITRIM_DROP:g}}}",
        "Cnbias nbias 0 1p",
        "Xdac vdd 0 iref trim4 trim3 trim2 trim1 trim0 en itrim1 itrim2 nbias radka28_dac",
        "",
        ".control"]
    for supply in SUPPLIES:
        for degrees in TEMPERATURES:
            lines += [temperature_line(degrees),
                      f"alter @vsup[dc] = {supply:g}", f"alter @ven[dc] = {supply:g}",
                      f"alter @vout1[dc] = {supply - ITRIM_DROP:g}",
                      f"alter @vout2[dc] = {supply - ITRIM_DROP:g}"]
            for code in range(model.LAST_CODE + 1):
                lines += [f"alter @vtrim{bit}[dc] = {supply * ((code >> bit) & 1):g}"
                          for bit in range(model.CODE_BITS)]
                lines += ["op", deck.print_block(dac_block(supply, degrees, code),
                                                 ["i(vout1)", "i(vout2)", "i(vsup)"])]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dac_block(supply, degrees, code):
    return f"dac_{supply:g}_{degrees:g}_{code}"


def read_dac(log):
    entries = []
    for supply in SUPPLIES:
        for degrees in TEMPERATURES:
            entry = {"vdd": supply, "temperature": degrees,
                     "codes": list(range(model.LAST_CODE + 1)),
                     "itrim1": [], "itrim2": [], "idd": []}
            for code in entry["codes"]:
                values = deck.printed(log, dac_block(supply, degrees, code),
                                      ["i(vout1)", "i(vout2)", "i(vsup)"])

                # Each held output sinks the DAC's current, so its source delivers it
                entry["itrim1"].append(-values["i(vout1)"])
                entry["itrim2"].append(-values["i(vout2)"])
                entry["idd"].append(-values["i(vsup)"])
            entries.append(entry)
    return entries


# Bias cells with their stages

def bias_deck(setup, devices, points, ripple_hz=RIPPLE_HZ):
    """Stage currents against itrim, supply and temperature, and the supply's ripple."""
    lines = ["radka28 bias cells with their stages", block_includes(setup), "", CORE_BENCH,
             "* The macro's inductors, each behind an ammeter", "Rsource rfin 0 50",
             "Rload rfout 0 50"]
    for name, plus, minus, henry in inductors():
        nodes = ["0" if node == model.REFERENCE else node for node in (plus, minus)]
        lines += [f"Vm_{name} {nodes[0]} m_{name} 0",
                  f"{name} m_{name} {nodes[1]} ind_q15 l={henry:g} q={Q:g}"]
    probes = [f"@q.{path}.qnpn13g2[ic]" for paths in devices.values() for path in paths]
    vectors = [*probes, "i(vsup)"]
    lines += ["", ".control"]

    # Currents against itrim at the corner
    for number, (itrim1, itrim2) in enumerate(points):
        lines += [f"alter @itrim1[dc] = {itrim1:g}", f"alter @itrim2[dc] = {itrim2:g}", "op",
                  deck.print_block(f"point{number}", vectors)]

    # Supply and temperature at nominal itrim
    itrim1, itrim2 = points[0]
    lines += [f"alter @itrim1[dc] = {itrim1:g}", f"alter @itrim2[dc] = {itrim2:g}"]
    for supply in SUPPLIES:
        for degrees in TEMPERATURES:
            lines += [temperature_line(degrees), *supply_lines(supply), "op",
                      deck.print_block(condition_block(supply, degrees), vectors)]

    # Ripple on the supply at the corner
    lines += [temperature_line(setup.temperature), *supply_lines(setup.vdd),
              "alter @vsup[acmag] = 1", f"ac lin 1 {ripple_hz:g} {ripple_hz:g}",
              "let ripple1_re = real(i(vm_xlc1))", "let ripple1_im = imag(i(vm_xlc1))",
              "let ripple2_re = real(i(vm_xlc2))", "let ripple2_im = imag(i(vm_xlc2))",
              deck.print_block("ripple", ["ripple1_re", "ripple1_im", "ripple2_re",
                                          "ripple2_im"]),
              ".endc", ".end", ""]
    return "\n".join(lines)


def condition_block(supply, degrees):
    return f"condition_{supply:g}_{degrees:g}"


def stage_sums(values, devices):
    return [sum(values[f"@q.{path}.qnpn13g2[ic]"] for path in devices[stage])
            for stage in model.STAGES]


def read_bias(log, setup, devices, points):
    probes = [f"@q.{path}.qnpn13g2[ic]" for paths in devices.values() for path in paths]
    vectors = [*probes, "i(vsup)"]

    def entry(block, supply, degrees, itrim1, itrim2):
        values = deck.printed(log, block, vectors)
        ic1, ic2 = stage_sums(values, devices)
        return {"vdd": supply, "temperature": degrees, "itrim1": itrim1, "itrim2": itrim2,
                "ic1": ic1, "ic2": ic2, "idd": -values["i(vsup)"]}

    bias = {"points": [entry(f"point{number}", setup.vdd, setup.temperature, *point)
                       for number, point in enumerate(points)],
            "conditions": [entry(condition_block(supply, degrees), supply, degrees,
                                 *points[0])
                           for supply in SUPPLIES for degrees in TEMPERATURES]}
    ripple = deck.printed(log, "ripple", ["ripple1_re", "ripple1_im", "ripple2_re",
                                          "ripple2_im"])
    bias["ripple"] = {"frequency": RIPPLE_HZ,
                      "ic1": [ripple["ripple1_re"], ripple["ripple1_im"]],
                      "ic2": [ripple["ripple2_re"], ripple["ripple2_im"]]}
    return bias


# Stages at their pins

def feeds():
    """DC paths where the inductors join two pins of the core, open at RF."""
    found = []
    for name, plus, minus, _ in inductors():
        ends = [node for node in (plus, minus) if node in model.PINS]
        if len(ends) == 2 or (len(ends) == 1 and model.REFERENCE in (plus, minus)):
            found.append((name, *("0" if node == model.REFERENCE else node
                                  for node in (plus, minus))))
    return found


def stages_deck(setup, devices, states):
    """Admittance at the core's pins for each bias state, one pin driven at a time.

    A pin with a DC feed is driven through 1 nF; the others sit at 0 V DC, as
    the source and the output shunt hold them in the macro.
    """
    fed = {node for _, plus, minus in feeds() for node in (plus, minus)}
    lines = ["radka28 stages at their bias, driven at the core's pins", block_includes(setup),
             "", CORE_BENCH, "* DC feeds where the inductors sit"]
    lines += [f"Lfeed_{name} {plus} {minus} 1u" for name, plus, minus in feeds()]
    lines += ["", "* One source at every pin"]
    for pin in model.PINS:
        if pin in fed:
            lines += [f"Cport_{pin} {pin} port_{pin} 1n", f"Vport_{pin} port_{pin} 0 dc 0 ac 0"]
        else:
            lines += [f"Vport_{pin} {pin} 0 dc 0 ac 0"]
    currents = [f"i(vport_{pin})" for pin in model.PINS]
    low, high, count = BAND
    lines += ["", ".control", "set filetype=ascii"]
    for number, state in enumerate(states):
        lines += [f"alter @itrim1[dc] = {state['itrim1']:g}",
                  f"alter @itrim2[dc] = {state['itrim2']:g}",
                  *supply_lines(state["vdd"]), f"alter @ven[dc] = {state['en']:g}", "op",
                  deck.print_block(f"state{number}", [*device_vectors(devices), "i(vsup)"])]
        if number == 0:
            lines += ["echo begin models",
                      *(f"showmod q.{path}.qnpn13g2 : rbx re"
                        for paths in devices.values() for path in paths),
                      "echo end models"]
        for pin in model.PINS:
            lines += [f"alter @vport_{other}[acmag] = {1 if other == pin else 0}"
                      for other in model.PINS]
            lines += [f"ac lin {count} {low:g} {high:g}",
                      f"write state{number}_{pin}.raw {' '.join(currents)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_admittance(folder, number):
    """Admittance matrices (frequency, pin, pin) of one state from its raw files."""
    matrices, frequency = None, None
    for column, pin in enumerate(model.PINS):
        plot = ngspice.read_raw(Path(folder) / f"state{number}_{pin}.raw")
        if frequency is None:
            frequency = plot["frequency"].real
            matrices = np.zeros((frequency.size, len(model.PINS), len(model.PINS)), complex)
        elif not np.array_equal(frequency, plot["frequency"].real):
            raise BenchError(f"state {number}: the runs of {pin} and {model.PINS[0]} "
                             f"swept other frequencies")

        # Each source delivers into its pin the negative of the current ngspice reports
        for row, other in enumerate(model.PINS):
            matrices[:, row, column] = -plot[f"i(vport_{other})"]
    return frequency, matrices


def read_models(log, devices):
    """rbx and re of every stage device, from showmod between the markers."""
    lines = log.splitlines()
    try:
        text = lines[lines.index("begin models") + 1:lines.index("end models")]
    except ValueError:
        raise BenchError("the log has no complete block of device models") from None
    values = [(match.group(1), float(match.group(2)))
              for match in map(SHOWMOD.match, text) if match]
    count = sum(len(paths) for paths in devices.values())
    if len(values) != 2 * count:
        raise BenchError(f"showmod gave {len(values)} values for {count} devices")
    found, index = {}, 0
    for stage, paths in devices.items():
        for path in paths:
            found[path] = dict(values[index:index + 2])
            if set(found[path]) != {"rbx", "re"}:
                raise BenchError(f"showmod of {path} lacks rbx or re")
            index += 2
    return found


def parallel(resistances):
    return 1 / sum(1 / value for value in resistances)


def read_stages(log, folder, devices, states):
    resistances = read_models(log, devices)
    result = {"pins": list(model.PINS), "points": []}
    for number, state in enumerate(states):
        values = deck.printed(log, f"state{number}", [*device_vectors(devices), "i(vsup)"])
        frequency, matrices = read_admittance(folder, number)
        result["frequency"] = [float(value) for value in frequency]
        stored = {"re": matrices.real.tolist(), "im": matrices.imag.tolist()}
        if state["en"] == 0:
            result["enable_low"] = stored
            continue
        ic1, ic2 = stage_sums(values, devices)
        result["points"].append({"vdd": state["vdd"], "ic1": ic1, "ic2": ic2, "y": stored})

        # Noise figures of each stage's devices at the nominal bias
        if number == 0:
            for stage, paths in devices.items():
                result[stage] = {
                    "ic": sum(values[f"@q.{path}.qnpn13g2[ic]"] for path in paths),
                    "ib": sum(values[f"@q.{path}.qnpn13g2[ib]"] for path in paths),
                    "base_ohm": parallel([resistances[path]["rbx"]
                                          + 1 / values[f"@q.{path}.qnpn13g2[gx]"]
                                          for path in paths]),
                    "emitter_ohm": parallel([resistances[path]["re"] for path in paths])}
    return result


def stage_states(setup, itrim1, itrim2):
    """The nominal bias, each stage's itrim over the trim range, the supply, and EN low."""
    low, high = ITRIM_STEPS
    states = [(itrim1, itrim2, setup.vdd, 1),
              (itrim1 * low, itrim2, setup.vdd, 1), (itrim1 * high, itrim2, setup.vdd, 1),
              (itrim1, itrim2 * low, setup.vdd, 1), (itrim1, itrim2 * high, setup.vdd, 1),
              (itrim1, itrim2, setup.vdd - SUPPLY_STEP, 1),
              (itrim1, itrim2, setup.vdd + SUPPLY_STEP, 1),
              (0.0, 0.0, setup.vdd, 0)]
    return [{"itrim1": first, "itrim2": second, "vdd": supply, "en": supply * enable}
            for first, second, supply, enable in states]


# The macro on transistors

def macro_deck(setup):
    low, high, count = BAND
    return "\n".join([
        "radka28 S-parameters at code 16 across the band",
        deck.includes(setup),
        "",
        "* 50 ohm ports: the source at the pad's ground, the line returning in VSS",
        "Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
        "Vport2 rfout vss dc 0 ac 0 portnum 2 z0 50",
        ".csparam Rbase=50",
        "",
        ".control",
        "op",
        deck.print_block("macro", ["i(vsup)"]),
        f"sp lin {count} {low:g} {high:g}",
        "wrs2p macro.s2p",
        ".endc",
        ".end",
        ""])


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def main():
    setup = deck.Setup.from_environment()
    folder = Path(setup.folder)
    try:
        netlist_text = Path(setup.netlist).read_text()
        devices = stage_devices(netlist_text)
        for stage, paths in devices.items():
            print(f"{stage}: {', '.join(paths)}", flush=True)

        # DAC at every code, supply and temperature
        print("DAC block", flush=True)
        dac = read_dac(deck.run(folder, "dac", dac_deck(setup)))
        corner = next((entry for entry in dac if entry["vdd"] == setup.vdd
                       and entry["temperature"] == setup.temperature), None)
        if corner is None:
            raise BenchError(f"the DAC block has no run at {setup.vdd:g} V and "
                             f"{setup.temperature:g} C")
        itrim1 = corner["itrim1"][NOMINAL_CODE]
        itrim2 = corner["itrim2"][NOMINAL_CODE]
        print(f"itrim at code {NOMINAL_CODE}: {1e6 * itrim1:.3f} and {1e6 * itrim2:.3f} uA",
              flush=True)

        # Bias cells with their stages
        print("bias block", flush=True)
        low, high = ITRIM_STEPS
        points = [(itrim1, itrim2), (itrim1 * low, itrim2), (itrim1 * high, itrim2),
                  (itrim1, itrim2 * low), (itrim1, itrim2 * high)]
        bias = read_bias(deck.run(folder, "bias", bias_deck(setup, devices, points)),
                         setup, devices, points)

        # Stages at their pins
        print("stage block", flush=True)
        states = stage_states(setup, itrim1, itrim2)
        stages_log = deck.run(folder, "stages", stages_deck(setup, devices, states))
        stages = read_stages(stages_log, folder, devices, states)

        parameters = {
            "corner": setup.corner, "vdd": setup.vdd, "temperature": setup.temperature,
            "q": Q, "pad_farad": PAD_FARAD, "strap_henry": STRAP_HENRY,
            "inductors": [{"plus": plus, "minus": minus, "henry": henry}
                          for _, plus, minus, henry in inductors()],
            "dac": dac, "bias": bias, "stages": stages}
        path = folder / PARAMETERS
        path.write_text(json.dumps(parameters) + "\n")
        print(f"model parameters written to {path}", flush=True)

        # Model
        predicted = model.Model(model.load_parameters(path))
        response = predicted.response(NOMINAL_CODE)
        gain = float(predicted.at(response["gain_db"]))
        noise_figure = float(predicted.at(response["nf_db"]))
        sideband = predicted.am_sideband_dbc(RIPPLE_VOLTS, NOMINAL_CODE)
        print(f"model stage currents at code {NOMINAL_CODE}: {1e3 * response['ic1']:.4f} and "
              f"{1e3 * response['ic2']:.4f} mA", flush=True)

        # The macro on transistors
        print("macro on transistors", flush=True)
        macro_log = deck.run(folder, "macro", macro_deck(setup))
        idd = -deck.printed(macro_log, "macro", ["i(vsup)"])["i(vsup)"]
        network = ngspice.read_touchstone(folder / "macro.s2p")
        where = np.flatnonzero(np.isclose(network.f, 28e9))
        if where.size != 1:
            raise BenchError("the macro's sweep has no point at 28 GHz")
        transistors = 20 * math.log10(abs(network.s[where[0], 1, 0]))

        curves = {
            "corner": setup.corner, "vdd": setup.vdd, "temperature": setup.temperature,
            "frequency_hz": response["frequency"].tolist(),
            "gain_model_db": response["gain_db"].tolist(),
            "nf_model_db": response["nf_db"].tolist(),
            "gain_transistor_db": (20 * np.log10(np.abs(network.s[:, 1, 0]))).tolist(),
            "gain_28g_model_db": gain, "gain_28g_transistor_db": transistors,
            "trim_code": list(range(model.LAST_CODE + 1)),
            "idd_model_ma": [1e3 * predicted.supply_current(code, setup.vdd, setup.temperature)
                             for code in range(model.LAST_CODE + 1)],
            "idd_model_trim_ma": [1e3 * predicted.supply_current(code, *TRIM_CONDITIONS)
                                  for code in range(model.LAST_CODE + 1)]}
        (folder / CURVES).write_text(json.dumps(curves, indent=1) + "\n")
        idd_model = predicted.supply_current(NOMINAL_CODE, setup.vdd, setup.temperature)
    except (BenchError, model.ModelError, deck.SimulationError, deck.NetlistError,
            ngspice.OutputError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    figure("gain_28g_db", gain, 3)
    figure("gain_28g_tr_db", transistors, 3)
    figure("gain_error_db", abs(gain - transistors), 3)
    figure("nf_28g_db", noise_figure, 3)
    figure("am_sideband_dbc", sideband, 2)
    figure("idd_16_model_ma", 1e3 * idd_model)
    figure("idd_16_tr_ma", 1e3 * idd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
