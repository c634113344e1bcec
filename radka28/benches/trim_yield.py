"""Trim yield: one mismatch draw, its block figures, and the model's trim"""

import sys
from pathlib import Path

import numpy as np

from radka28 import hbt, model, ngspice, trim
from radka28.benches import deck
from radka28.benches import model as model_bench

# Codes whose DC reads give the DAC's fixed leg, each binary weight and the bias lines
BLOCK_CODES = (0, 1, 2, 4, 8, 16)
LIMIT_PCT = 4.0
METERS = {"itrim1": "vmeter1", "itrim2": "vmeter2"}
STAGES = {"ic1": "xdut.collector1", "ic2": "xdut.collector2"}


def metered_top():
    """The top level with an ammeter in each itrim line between the DAC and the core."""
    top = deck.top_level()
    body = []
    for card in top.body:
        if card[0] in "xX" and deck.Instance.parse(card).name.lower() == "xcore":
            core = deck.Instance.parse(card)
            nodes = tuple(f"{node}_core" if node in METERS else node for node in core.nodes)
            if nodes == core.nodes:
                raise deck.NetlistError("xcore has no itrim1 or itrim2 net")
            card = deck.Instance(core.name, nodes, core.model, core.parameters).card()
        body.append(card)
    meters = [f"{meter} {net}_core {net} 0" for net, meter in METERS.items()]
    return deck.Subcircuit(top.name, top.ports, top.parameters, (*body, *meters))


def deck_text(setup, top_path, codes, vectors, drawn):
    lines = [f"radka28 supply currents of one draw at codes {', '.join(map(str, codes))}",
             deck.includes(setup, top=top_path), "", "* Terminated RF ports",
             "Rsource rfin 0 50", "Rload rfout vss 50", "", ".control"]
    for code in codes:
        lines += [f"alter @vtrim{bit}[dc] = {setup.vdd * ((code >> bit) & 1):g}"
                  for bit in range(model.CODE_BITS)]
        lines += ["op", deck.print_block(f"code{code}", vectors)]
    lines += [deck.print_block("draw", drawn), ".endc", ".end", ""]
    return "\n".join(lines)


def device_vectors(devices):
    vectors = []
    for device in devices:
        vectors += [model_bench.probe(device.name, "ic"), model_bench.probe(device.name, "ib"),
                    f"v({device.nodes[0]})", f"v({device.nodes[2]})"]
    return list(dict.fromkeys(vectors))


def read_codes(setup, name, codes, probes, draw, devices=()):
    """Rail, itrim and stage currents (A) of the draw at each code, from one ngspice run.

    Where devices are given, each code's reading also holds their (ic, ib, vce).
    """
    folder = Path(setup.folder)
    top_path = folder / "radka28_metered.spice"
    top_path.write_text(metered_top().text())
    netlist_text = Path(setup.netlist).read_text()
    drawn = deck.drawn_parameters(netlist_text)
    meters = {net: f"i(v.xdut.{meter})" for net, meter in METERS.items()}
    vectors = list(dict.fromkeys(["i(vsup)", *meters.values(),
                                  *(name for names in probes.values() for name in names),
                                  *device_vectors(devices)]))
    log = deck.run(folder, name, deck_text(setup, top_path, codes, vectors, drawn))
    deck.analysis_temperature(log, setup.temperature)
    draw.check(deck.printed(log, "draw", drawn), name)
    readings = {}
    for code in codes:
        values = deck.printed(log, f"code{code}", vectors)
        readings[code] = {"idd": -values["i(vsup)"],
                          **{net: values[meter] for net, meter in meters.items()},
                          **{stage: sum(values[name] for name in names)
                             for stage, names in probes.items()}}
        readings[code]["points"] = {
            device.name: (values[model_bench.probe(device.name, "ic")],
                          values[model_bench.probe(device.name, "ib")],
                          values[f"v({device.nodes[0]})"] - values[f"v({device.nodes[2]})"])
            for device in devices}
    return readings


def predicted_gain(setup, elements, devices, points):
    """The model's gain (dB) at 28 GHz with the draw's own operating points.

    The transistor and passive blocks run at the corner as in the model bench.
    """
    includes = model_bench.block_includes(setup)
    temperatures = [setup.temperature]
    passive_text, keys = model_bench.passive_deck(elements, temperatures)
    passives = model_bench.read_passives(
        model_bench.run(setup, "passives", passive_text.replace("{includes}", includes)),
        keys, temperatures)
    currents = np.array([points[device.name][0] * hbt.REFERENCE_NX
                         / float(device.parameters.get("nx", 1)) for device in devices])
    weights = np.array([points[device.name][0] for device in devices])
    vce = float(np.average([points[device.name][2] for device in devices], weights=weights))
    reference = float(np.average(currents, weights=weights))
    conditions = [(setup.temperature, vce,
                   [reference * step for step in model_bench.CURRENT_STEPS])]
    log = model_bench.run(setup, "device",
                          model_bench.device_deck(conditions).replace("{includes}", includes))
    fits = [hbt.Fit(record["temperature"], record["vce"], record["currents"],
                    record["shared"], record["per_current"], record["fixed"], record["error"])
            for record in model_bench.fit_devices(setup, log, conditions)]
    amplifier = model.Amplifier(elements, fits, temperatures, passives)
    response = amplifier.response([28e9], setup.temperature, points)
    return float(response["gain_db"][0])


def main():
    setup = deck.Setup.from_environment()
    netlist_text = Path(setup.netlist).read_text()
    draw = trim.Draw()
    try:
        elements = model_bench.macro_elements(netlist_text, setup.vdd)
        devices = [element for element in elements
                   if model.KIT_DEVICES.get(element.kind) == "transistor"]
        probes = {stage: deck.collector_probes(netlist_text, net) for stage, net in STAGES.items()}

        # Block figures of this draw from DC reads
        readings = read_codes(setup, "blocks", BLOCK_CODES, probes, draw)
        for code, values in readings.items():
            print(f"code {code}: idd {1e3 * values['idd']:.4f} mA, itrim "
                  f"{1e6 * values['itrim1']:.3f} and {1e6 * values['itrim2']:.3f} uA, stages "
                  f"{1e3 * values['ic1']:.4f} and {1e3 * values['ic2']:.4f} mA", flush=True)
        currents = model.DrawCurrents(
            list(BLOCK_CODES), *([readings[code][name] for code in BLOCK_CODES]
                                 for name in ("itrim1", "itrim2", "ic1", "ic2", "idd")))

        # Trim with the model's currents, as the tester trims the macro
        try:
            result = trim.trim(lambda code, enable: 1e3 * currents.supply(code) if enable
                               else 0.0)
        except trim.Refusal as refusal:
            print(f"the model's trim refuses this draw: {refusal}", flush=True)
            print("trim_pass = 0")
            print(f"idd_ma = {1e3 * readings[16]['idd']:.4f}")
            return 0
        print(f"model trims to code {result.code}, {result.idd_ma:.4f} mA", flush=True)

        # Read the draw on transistors at that code, and judge it by that read
        check = read_codes(setup, "check", (result.code,), probes, draw,
                           devices)[result.code]
        idd_ma = 1e3 * check["idd"]
        passed = abs(idd_ma - trim.TARGET_MA) / trim.TARGET_MA * 100 <= LIMIT_PCT

        # Predict the draw's gain from its own operating points
        print("model gain of the draw", flush=True)
        gain = predicted_gain(setup, elements, devices, check["points"])
    except (trim.TrimError, model.ModelError, deck.SimulationError, deck.NetlistError,
            ngspice.OutputError, ValueError, OSError) as error:
        print(f"yield bench failed: {error}", file=sys.stderr)
        return 1

    print(f"trim_pass = {int(passed)}")
    print(f"code = {result.code}")
    print(f"idd_model_ma = {result.idd_ma:.4f}")
    print(f"idd_ma = {idd_ma:.4f}")
    print(f"idd_model_error_pct = {abs(result.idd_ma - idd_ma) / idd_ma * 100:.4f}")
    print(f"gain_28g_model_db = {gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
