"""Model bench: block simulations, the model, and the macro on transistors"""

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from radka28 import flat, hbt, model, ngspice, noise
from radka28.benches import deck

PARAMETERS = "model_parameters.json"
CURVES = "model.json"
NOMINAL_CODE = 16
RIPPLE_VOLTS = 0.02
RIPPLE_HZ = 10e6
BAND = (26e9, 30e9, 9)
TRIM_CONDITIONS = (1.2, 27.0)
SOURCE_OHMS = 50.0

# Block conditions: itrim steps of the trim range, and the specification's ranges
ITRIM_STEPS = (0.84, 1.16)
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40.0, 27.0, 85.0)
ITRIM_DROP = 0.3

# The transistor block: one npn13G2 at three currents about the stages' own, 1 to 90 GHz
CURRENT_STEPS = (0.75, 1.0, 1.3)
DEVICE_SWEEP = (1e9, 90e9, 90)
PASSIVE_HZ = 28e9
PARALLEL_RUNS = 2

# Bench sources in place of the DAC: itrim sinks and the tail bias from a diode like the DAC's
BENCH_DAC = """\
Ibench1 {itrim1} {vss} dc 20u
Rbench1 {itrim1} {vss} 10meg
Ibench2 {itrim2} {vss} dc 20u
Rbench2 {itrim2} {vss} 10meg
Vbenchsupply bench_supply {vss} dc 1.2
Ibenchref bench_supply bench_diode dc 20u
Xbenchdiode bench_diode bench_diode {vss} {vss} sg13_lv_nmos w=25u l=10u ng=25 m=1
Rbenchswitch bench_diode {nbias} 5k
"""

# The macro at DC as the sp bench holds it: the ports are 0 V sources
BIAS_FIXTURE = """\
Vsup vs vr dc {vdd}
Lsup vs vdd 0.3n
Lret vss vr 0.3n
Lstrap vss 0 50p
Vport1 rfin 0 dc 0
Vport2 rfout vss dc 0
Iref vr iref dc 20u
Rref iref vr 1meg
Ven en_drive vr dc {vdd}
Ren en_drive en 200
Vtrim4 trim4 vr dc 0
Vtrim3 trim3 vr dc 0
Vtrim2 trim2 vr dc 0
Vtrim1 trim1 vr dc 0
Vtrim0 trim0 vr dc 0
Xdut rfin rfout vdd vss iref trim4 trim3 trim2 trim1 trim0 en radka28
"""


class BenchError(RuntimeError):
    """A block run whose results the model cannot use."""


def library_texts(netlist_text):
    """The handed netlist first, so that its cells win, then the project's levels."""
    return [netlist_text, *((deck.SPICE / name).read_text()
                            for name in ("inductor.spice", "radka28_inductors.spice",
                                         "radka28_core.spice", "radka28.spice"))]


def macro_elements(netlist_text, vdd):
    """The macro in its fixture as flat elements, named as ngspice names them."""
    return flat.flatten((deck.SPICE / "fixture.spice").read_text(), library_texts(netlist_text),
                        {"vdd": vdd}, model.KIT_DEVICES)


def device_parent(name):
    return name.rsplit(".", 1)[0]


def ammeter(name):
    """The current through the ammeter in series with a device's collector."""
    return f"i(v.{device_parent(name)}.vam_{name.rsplit('.', 1)[1]})"


def probe(name, quantity):
    return f"@q.{name}.qnpn13g2[{quantity}]"


def metered_cells(netlist_text):
    """The handed cells with a 0 V ammeter in series with every npn13G2's collector."""
    cells = deck.subcircuits(netlist_text)
    texts = []
    for cell in cells.values():
        body = []
        for card in cell.body:
            if card[0] in "xX" and deck.Instance.parse(card).model.lower() == "npn13g2":
                device = deck.Instance.parse(card)
                meter = f"am_{device.name.lower()}"
                body += [f"Vam_{device.name.lower()} {device.nodes[0]} {meter} 0",
                         deck.Instance(device.name, (meter, *device.nodes[1:]), device.model,
                                       device.parameters).card()]
            else:
                body.append(card)
        texts.append(deck.Subcircuit(cell.name, cell.ports, cell.parameters,
                                     tuple(body)).text())
    return "\n".join(texts)


def bench_top(netlist_text):
    """The top level with the DAC replaced by bench sources."""
    cells = deck.subcircuits(netlist_text)
    top = deck.top_level()
    body, found = [], False
    for card in top.body:
        if card[0] in "xX" and deck.Instance.parse(card).model.lower() == "radka28_dac":
            instance = deck.Instance.parse(card)
            nets = dict(zip((port.lower() for port in cells["radka28_dac"].ports),
                            instance.nodes))
            body += BENCH_DAC.format(**nets).splitlines()
            found = True
        else:
            body.append(card)
    if not found:
        raise deck.NetlistError("the top level has no radka28_dac instance")
    return deck.Subcircuit(top.name, top.ports, top.parameters, tuple(body))


def run(setup, name, text):
    """Run a deck in the bench's folder and return its log.

    Each analysis's temperature in the log is compared with the one its deck set, because
    an option that stopped taking effect would leave every run at the header's temperature
    and the fit would absorb it.
    """
    log = deck.run(setup.folder, name, text)
    deck.analysis_temperatures(log, deck.deck_temperatures(text, setup.temperature))
    return log


def block_includes(setup, *extra):
    for path in (setup.header, setup.netlist):
        if not Path(path).is_file():
            raise deck.SimulationError(f"{path} is missing")
    return "\n".join([f'.include "{setup.header}"',
                      *(f'.include "{path}"' for path in extra)])


# DAC

def dac_deck(setup):
    lines = [
        "radka28 DAC at every code",
        block_includes(setup, setup.netlist),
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
            lines += [f"option temp={degrees:g}",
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

def bias_vectors(devices):
    vectors = ["i(vsup)"]
    for device in devices:
        vectors += [probe(device.name, "ic"), probe(device.name, "ib"),
                    f"v({device.nodes[0]})", f"v({device.nodes[2]})"]
    return list(dict.fromkeys(vectors))


def bias_deck(setup, devices, points):
    """Every device's operating point against itrim, supply and temperature, and the
    supply's ripple on each collector current."""
    folder = Path(setup.folder)
    cells = folder / "bias_cells.spice"
    cells.write_text(metered_cells(Path(setup.netlist).read_text()))
    top = folder / "bias_top.spice"
    top.write_text(bench_top(Path(setup.netlist).read_text()).text())
    vectors = bias_vectors(devices)
    lines = ["radka28 bias cells with their stages, DAC replaced by bench sources",
             block_includes(setup, cells, *(deck.SPICE / name for name in (
                 "inductor.spice", "radka28_inductors.spice", "radka28_core.spice")), top),
             "", BIAS_FIXTURE, ".control"]

    # Operating points against itrim at the corner
    for number, (itrim1, itrim2) in enumerate(points):
        lines += [f"alter @i.xdut.ibench1[dc] = {itrim1:g}",
                  f"alter @i.xdut.ibench2[dc] = {itrim2:g}", "op",
                  deck.print_block(f"point{number}", vectors)]

    # Supply and temperature at nominal itrim
    itrim1, itrim2 = points[0]
    lines += [f"alter @i.xdut.ibench1[dc] = {itrim1:g}",
              f"alter @i.xdut.ibench2[dc] = {itrim2:g}"]
    for supply in SUPPLIES:
        for degrees in TEMPERATURES:
            lines += [f"option temp={degrees:g}", f"alter @vsup[dc] = {supply:g}",
                      f"alter @ven[dc] = {supply:g}", "op",
                      deck.print_block(condition_block(supply, degrees), vectors)]

    # Ripple on the supply at the corner
    meters = [ammeter(device.name) for device in devices]
    lines += [f"option temp={setup.temperature:g}", f"alter @vsup[dc] = {setup.vdd:g}",
              f"alter @ven[dc] = {setup.vdd:g}", "alter @vsup[acmag] = 1",
              f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}"]
    for number, meter in enumerate(meters):
        lines += [f"let ripple{number}_re = real({meter})",
                  f"let ripple{number}_im = imag({meter})"]
    lines += [deck.print_block("ripple", [f"ripple{number}_{part}"
                                          for number in range(len(meters))
                                          for part in ("re", "im")]),
              ".endc", ".end", ""]
    return "\n".join(lines)


def condition_block(supply, degrees):
    return f"condition_{supply:g}_{degrees:g}"


def read_bias(log, setup, devices, points):
    vectors = bias_vectors(devices)

    def entry(block, supply, degrees, itrim1, itrim2):
        values = deck.printed(log, block, vectors)
        return {"vdd": supply, "temperature": degrees, "itrim1": itrim1, "itrim2": itrim2,
                "idd": -values["i(vsup)"],
                "ic": [values[probe(device.name, "ic")] for device in devices],
                "ib": [values[probe(device.name, "ib")] for device in devices],
                "vce": [values[f"v({device.nodes[0]})"] - values[f"v({device.nodes[2]})"]
                        for device in devices]}

    bias = {"devices": [device.name for device in devices],
            "points": [entry(f"point{number}", setup.vdd, setup.temperature, *point)
                       for number, point in enumerate(points)],
            "conditions": [entry(condition_block(supply, degrees), supply, degrees, *points[0])
                           for supply in SUPPLIES for degrees in TEMPERATURES]}
    names = [f"ripple{number}_{part}" for number in range(len(devices))
             for part in ("re", "im")]
    ripple = deck.printed(log, "ripple", names)
    bias["ripple"] = {"frequency": RIPPLE_HZ,
                      "ic": [[ripple[f"ripple{number}_re"], ripple[f"ripple{number}_im"]]
                             for number in range(len(devices))]}
    return bias


# One npn13G2 alone

def reference_bias(bias, devices, setup, degrees):
    """Collector current of one Nx = 8 device and Vce, weighted by current, at a temperature."""
    entry = next(entry for entry in bias["conditions"]
                 if math.isclose(entry["vdd"], setup.vdd)
                 and math.isclose(entry["temperature"], degrees))
    weights = np.array(entry["ic"])
    scaled = [ic * hbt.REFERENCE_NX / float(device.parameters.get("nx", 1))
              for ic, device in zip(entry["ic"], devices)]
    return (float(np.average(scaled, weights=weights)),
            float(np.average(entry["vce"], weights=weights)))


def device_deck(conditions):
    """Y of one npn13G2 at its b, c and e, emitter current set, Vce held by a follower."""
    low, high, count = DEVICE_SWEEP
    lines = ["radka28 one npn13G2 of Nx = 8 alone", "{includes}", "",
             "Xq c b e 0 npn13G2 Nx=8",
             "* DC feeds behind 1 H, and 1 F to each port",
             "Lbase b 0 1", "Lemitter e emitter_dc 1", "Iemitter emitter_dc 0 dc 1m",
             "Efollow collector_ref 0 e 0 1", "Vce collector_dc collector_ref dc 0.9",
             "Lcollector c collector_dc 1"]
    for port in hbt.PORTS:
        lines += [f"Cport_{port} {port} port_{port} 1", f"Vport_{port} port_{port} 0 dc 0 ac 0"]
    vectors = [f"@q.xq.qnpn13g2[{name}]" for name in ("ic", "ib", "cbe", "cbc", "cbep", "cbcp",
                                                     "gx")]
    lines += ["", ".control", "set filetype=ascii",
              "echo begin card", *(f"showmod q.xq.qnpn13g2 : {name}"
                                   for name in ("cbeo", "cbco", "tf", "rbx", "re", "rcx", "rci",
                                                "rbp", "vef", "xre", "tnom")),
              "echo end card"]
    for number, (degrees, vce, currents) in enumerate(conditions):
        lines += [f"option temp={degrees:g}", f"alter @vce[dc] = {vce:g}"]
        for index, current in enumerate(currents):
            lines += [f"alter @iemitter[dc] = {current:g}", "op",
                      deck.print_block(f"device{number}_{index}", vectors)]
            for port in hbt.PORTS:
                lines += [f"alter @vport_{other}[acmag] = {1 if other == port else 0}"
                          for other in hbt.PORTS]
                lines += [f"ac lin {count} {low:g} {high:g}",
                          f"write device{number}_{index}_{port}.raw "
                          + " ".join(f"i(vport_{other})" for other in hbt.PORTS)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_card(log):
    """Model card figures from showmod between the markers."""
    lines = log.splitlines()
    try:
        text = lines[lines.index("begin card") + 1:lines.index("end card")]
    except ValueError:
        raise BenchError("the device log has no complete block of card figures") from None
    found = {}
    for line in text:
        words = line.split()
        if len(words) == 2:
            try:
                found[words[0].lower()] = float(words[1])
            except ValueError:
                continue
    missing = [name for name in ("cbeo", "cbco", "tf", "rbx", "re", "rcx", "rci", "rbp", "vef",
                                 "xre", "tnom")
               if name not in found]
    if missing:
        raise BenchError(f"showmod gave no {', '.join(missing)}")
    return found


def read_device_y(folder, number, index):
    matrices, frequency = None, None
    for column, port in enumerate(hbt.PORTS):
        plot = ngspice.read_raw(Path(folder) / f"device{number}_{index}_{port}.raw")
        if frequency is None:
            frequency = plot["frequency"].real
            matrices = np.zeros((frequency.size, 3, 3), dtype=complex)
        for row, other in enumerate(hbt.PORTS):
            matrices[:, row, column] = -plot[f"i(vport_{other})"]
    return frequency, matrices


def fit_devices(setup, log, conditions):
    """A hybrid-pi fit for each temperature, from the device block's log and raw files."""
    card = read_card(log)
    vectors = [f"@q.xq.qnpn13g2[{name}]" for name in ("ic", "ib", "cbe", "cbc", "cbep", "cbcp",
                                                     "gx")]
    fits = []
    for number, (degrees, vce, currents) in enumerate(conditions):
        points = [deck.printed(log, f"device{number}_{index}", vectors)
                  for index in range(len(currents))]
        measured = [read_device_y(setup.folder, number, index) for index in range(len(currents))]
        frequency = measured[0][0]
        collector = [point["@q.xq.qnpn13g2[ic]"] for point in points]
        base = [point["@q.xq.qnpn13g2[ib]"] for point in points]

        # First values from the card and the middle operating point
        middle = points[len(points) // 2]
        gm = collector[len(points) // 2] / hbt.thermal_voltage(degrees + hbt.KELVIN)
        initial = {"cje": max(middle["@q.xq.qnpn13g2[cbe]"] - card["tf"] * gm,
                              0.2 * middle["@q.xq.qnpn13g2[cbe]"]),
                   "tauf": card["tf"], "rbx": card["rbx"],
                   "rc": card["rcx"] + card["rci"],
                   "cmu_inner": middle["@q.xq.qnpn13g2[cbc]"],
                   "cmu_outer": middle["@q.xq.qnpn13g2[cbep]"],
                   "ccs": middle["@q.xq.qnpn13g2[cbcp]"], "early": card["vef"], "n": 1.05,
                   "beta": collector[len(points) // 2] / base[len(points) // 2],
                   "rbi": 1 / middle["@q.xq.qnpn13g2[gx]"] - card["rbx"]}
        emitter = card["re"] * ((degrees + hbt.KELVIN) / (card["tnom"] + hbt.KELVIN)) \
            ** card["xre"]
        fixed = {"cbeo": card["cbeo"], "cbco": card["cbco"], "rbp": card["rbp"], "re": emitter,
                 "rcx_share": card["rcx"] / (card["rcx"] + card["rci"]),
                 "rth": 3.26e3 * (4 / hbt.REFERENCE_NX) ** 0.9}
        result = hbt.fit(frequency, degrees, vce, collector, base,
                         np.array([matrices for _, matrices in measured]), initial, fixed)
        print(f"npn13G2 fit at {degrees:g} C, Vce {vce:.3f} V, Ic "
              f"{', '.join(f'{1e3 * value:.3f}' for value in collector)} mA: rms error "
              f"{100 * result.error:.2f} %, tauF {1e15 * result.shared['tauf']:.1f} fs, "
              f"Cje {1e15 * result.shared['cje']:.2f} fF, rb "
              f"{result.shared['rbx'] + result.per_current['rbi'][1]:.2f} ohm, beta "
              f"{result.per_current['beta'][1]:.0f}, n {result.per_current['n'][1]:.3f}",
              flush=True)
        fits.append(result.record())
    return fits


# Kit passives, one of each size

def passive_deck(elements, temperatures):
    """Each kit passive alone: its series element and its shunt capacitance at 28 GHz."""
    sizes = {}
    for element in elements:
        kind = model.KIT_DEVICES.get(element.kind)
        if kind in ("resistor", "capacitor"):
            sizes.setdefault(model.passive_key(element), element)
    lines = ["radka28 kit passives alone", "{includes}", ""]
    for number, (key, element) in enumerate(sizes.items()):
        parameters = " ".join(f"{name}={value:g}" for name, value in element.parameters.items()
                              if isinstance(value, float))
        bulk = " 0" if model.KIT_DEVICES[element.kind] == "resistor" else ""
        lines += [f"* {key}", f"Xp{number} a{number} b{number}{bulk} {element.kind} {parameters}",
                  f"Va{number} a{number} 0 dc 0 ac 1", f"Vb{number} b{number} 0 dc 0 ac 0"]
    lines += ["", ".control"]
    for degrees in temperatures:
        lines.append(f"option temp={degrees:g}")
        for mode, magnitude in (("series", 0), ("common", 1)):
            lines += [f"alter @vb{number}[acmag] = {magnitude}" for number in range(len(sizes))]
            lines += [f"ac lin 1 {PASSIVE_HZ:g} {PASSIVE_HZ:g}"]
            names = []
            for number in range(len(sizes)):
                for end in ("a", "b"):
                    lines += [f"let {mode}_{end}{number}_re = real(i(v{end}{number}))",
                              f"let {mode}_{end}{number}_im = imag(i(v{end}{number}))"]
                    names += [f"{mode}_{end}{number}_re", f"{mode}_{end}{number}_im"]
            lines.append(deck.print_block(f"passive_{mode}_{degrees:g}", names))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), list(sizes)


def read_passives(log, keys, temperatures):
    omega = 2 * math.pi * PASSIVE_HZ
    result = {key: [] for key in keys}
    for degrees in temperatures:
        blocks = {}
        for mode in ("series", "common"):
            names = [f"{mode}_{end}{number}_{part}" for number in range(len(keys))
                     for end in ("a", "b") for part in ("re", "im")]
            blocks[mode] = deck.printed(log, f"passive_{mode}_{degrees:g}", names)
        for number, key in enumerate(keys):
            def current(mode, end):
                values = blocks[mode]
                return complex(values[f"{mode}_{end}{number}_re"],
                               values[f"{mode}_{end}{number}_im"])

            # The source at b takes the current that the device delivers there
            series = 1 / current("series", "b")
            shunt = -(current("common", "a") + current("common", "b"))
            capacitor = key.startswith("cap")
            result[key].append({"ohm": series.real,
                                "farad": -1 / (omega * series.imag) if capacitor else 0.0,
                                "shunt_farad": max(shunt.imag / omega, 0.0)})
    return result


# The macro on transistors

def macro_sp_deck(setup, temperatures):
    low, high, count = BAND
    lines = ["radka28 S-parameters at code 16 across the band", deck.includes(setup), "",
             "* 50 ohm ports: the source at the pad's ground, the line returning in VSS",
             "Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
             "Vport2 rfout vss dc 0 ac 0 portnum 2 z0 50", ".csparam Rbase=50", "",
             ".control", "op", deck.print_block("macro", ["i(vsup)"])]
    for degrees in temperatures:
        lines += [f"option temp={degrees:g}", f"sp lin {count} {low:g} {high:g}",
                  f"wrs2p macro_{degrees:g}.s2p"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def macro_noise_deck(setup):
    return "\n".join([
        "radka28 noise at 28 GHz", deck.includes(setup), "",
        "* 50 ohm source at the pad and a silent 50 ohm line returning in VSS",
        "Vsrc src 0 dc 0 ac 1", "Rsrc src rfin 50", "Rload rfout vss 50 noisy=0", "",
        ".control", "noise v(rfout,vss) Vsrc lin 1 28e9 28e9 1", "setplot noise1",
        "set filetype=ascii", "write macro_noise.raw inoise_spectrum", ".endc", ".end", ""])


def gain_at_28(path):
    network = ngspice.read_touchstone(path)
    where = np.flatnonzero(np.isclose(network.f, 28e9))
    if where.size != 1:
        raise BenchError(f"{path} has no point at 28 GHz")
    return 20 * math.log10(abs(network.s[where[0], 1, 0])), network


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def model_temperatures(setup):
    return sorted({setup.temperature, TEMPERATURES[0], TEMPERATURES[-1]})


def build(setup, elements, temperatures, pool):
    """Run the DAC, bias, transistor and passive blocks and write the parameter file.

    The macro's own runs go to the pool between the blocks, at most two at once.
    Returns the checked parameters.
    """
    folder = Path(setup.folder)
    includes = block_includes(setup)
    devices = [element for element in elements
               if model.KIT_DEVICES.get(element.kind) == "transistor"]
    if not devices:
        raise deck.NetlistError("the netlist holds no npn13G2")
    print("npn13G2 devices: " + ", ".join(device.name for device in devices), flush=True)
    open_devices = [element for element in elements
                    if model.KIT_DEVICES.get(element.kind) == "mos"]
    print(f"{len(open_devices)} MOS devices taken as open at RF", flush=True)

    # DAC and passives side by side
    print("DAC and passive blocks", flush=True)
    passive_text, keys = passive_deck(elements, temperatures)
    dac_job = pool.submit(run, setup, "dac", dac_deck(setup))
    passive_job = pool.submit(run, setup, "passives", passive_text.replace("{includes}", includes))
    dac = read_dac(dac_job.result())
    passives = read_passives(passive_job.result(), keys, temperatures)
    print(f"{len(keys)} passive sizes measured", flush=True)
    corner = next((entry for entry in dac if math.isclose(entry["vdd"], setup.vdd)
                   and math.isclose(entry["temperature"], setup.temperature)), None)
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
    bias = read_bias(run(setup, "bias", bias_deck(setup, devices, points)), setup, devices,
                     points)
    for name, ic, vce in zip(bias["devices"], bias["points"][0]["ic"], bias["points"][0]["vce"]):
        print(f"{name}: Ic {1e3 * ic:.4f} mA, Vce {vce:.3f} V", flush=True)

    # One npn13G2 at each temperature
    print("transistor block", flush=True)
    conditions = []
    for degrees in temperatures:
        current, vce = reference_bias(bias, devices, setup, degrees)
        conditions.append((degrees, vce, [current * step for step in CURRENT_STEPS]))
    device_log = run(setup, "device", device_deck(conditions).replace("{includes}", includes))
    transistors = fit_devices(setup, device_log, conditions)

    parameters = {"corner": setup.corner, "vdd": setup.vdd, "temperature": setup.temperature,
                  "dac": dac, "bias": bias, "transistors": transistors,
                  "passives": {"temperatures": list(temperatures), "sizes": passives}}
    path = folder / PARAMETERS
    path.write_text(json.dumps(parameters) + "\n")
    print(f"model parameters written to {path}", flush=True)
    return model.load_parameters(path)


def main():
    setup = deck.Setup.from_environment()
    folder = Path(setup.folder)
    temperatures = model_temperatures(setup)
    frequency = np.linspace(*BAND)
    try:
        elements = macro_elements(Path(setup.netlist).read_text(), setup.vdd)
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            parameters = build(setup, elements, temperatures, pool)

            # The macro on transistors, only to compare
            print("macro on transistors", flush=True)
            sp_job = pool.submit(run, setup, "macro", macro_sp_deck(setup, temperatures))
            noise_job = pool.submit(run, setup, "macro_noise", macro_noise_deck(setup))

            # Model
            predicted = model.Model(parameters, elements)
            responses = {degrees: predicted.response(frequency, NOMINAL_CODE,
                                                     temperature=degrees)
                         for degrees in temperatures}
            sideband = predicted.am_sideband_dbc(RIPPLE_VOLTS, NOMINAL_CODE)
            response = responses[setup.temperature]
            for net, current in predicted.collector_currents(response["points"]).items():
                print(f"model collector current on {net} at code {NOMINAL_CODE}: "
                      f"{1e3 * current:.4f} mA", flush=True)

            # Print where the model's output noise comes from at 28 GHz, each device by part
            at_28 = int(np.argmin(np.abs(frequency - 28e9)))
            shares = sorted(response["noise_shares"].items(), key=lambda item: -item[1][at_28])
            for owner, share in shares[:16]:
                print(f"model noise share of {owner}: {100 * share[at_28]:.2f} %", flush=True)
            ngspice_rbp = predicted.response([28e9], NOMINAL_CODE, rbp_at_emitter=True)
            print(f"model noise figure at 28 GHz with rbp's noise where ngspice's VBIC puts "
                  f"it (across re): {ngspice_rbp['nf_db'][0]:.3f} dB", flush=True)

            macro_log = sp_job.result()
            noise_job.result()
        idd = -deck.printed(macro_log, "macro", ["i(vsup)"])["i(vsup)"]
        transistors = {degrees: gain_at_28(folder / f"macro_{degrees:g}.s2p")
                       for degrees in temperatures}
        plot = ngspice.read_raw(folder / "macro_noise.raw")
        noise_tr = float(noise.noise_figure_db(noise.noise_power(plot, "inoise_spectrum"),
                                               SOURCE_OHMS, setup.temperature + model.KELVIN)[0])

        gains = {degrees: float(np.interp(28e9, frequency, responses[degrees]["gain_db"]))
                 for degrees in temperatures}
        noise_figure = float(np.interp(28e9, frequency, response["nf_db"]))
        network = transistors[setup.temperature][1]
        curves = {
            "corner": setup.corner, "vdd": setup.vdd, "temperature": setup.temperature,
            "frequency_hz": frequency.tolist(),
            "gain_model_db": response["gain_db"].tolist(),
            "nf_model_db": response["nf_db"].tolist(),
            "gain_transistor_db": (20 * np.log10(np.abs(network.s[:, 1, 0]))).tolist(),
            "gain_28g_model_db": gains[setup.temperature],
            "gain_28g_transistor_db": transistors[setup.temperature][0],
            "gain_28g_by_temperature": {f"{degrees:g}": [gains[degrees], transistors[degrees][0]]
                                        for degrees in temperatures},
            "nf_28g_model_db": noise_figure, "nf_28g_transistor_db": noise_tr,
            "trim_code": list(range(model.LAST_CODE + 1)),
            "idd_model_ma": [1e3 * predicted.supply_current(code, setup.vdd, setup.temperature)
                             for code in range(model.LAST_CODE + 1)],
            "idd_model_trim_ma": [1e3 * predicted.supply_current(code, *TRIM_CONDITIONS)
                                  for code in range(model.LAST_CODE + 1)]}
        (folder / CURVES).write_text(json.dumps(curves, indent=1) + "\n")
        idd_model = predicted.supply_current(NOMINAL_CODE, setup.vdd, setup.temperature)
    except (BenchError, model.ModelError, deck.SimulationError, deck.NetlistError,
            ngspice.OutputError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    cold, hot = temperatures[0], temperatures[-1]
    figure("gain_28g_db", gains[setup.temperature], 3)
    figure("gain_28g_tr_db", transistors[setup.temperature][0], 3)
    figure("gain_error_db", abs(gains[setup.temperature] - transistors[setup.temperature][0]), 3)
    figure("gain_28g_cold_db", gains[cold], 3)
    figure("gain_28g_cold_tr_db", transistors[cold][0], 3)
    figure("gain_error_cold_db", abs(gains[cold] - transistors[cold][0]), 3)
    figure("gain_28g_hot_db", gains[hot], 3)
    figure("gain_28g_hot_tr_db", transistors[hot][0], 3)
    figure("gain_error_hot_db", abs(gains[hot] - transistors[hot][0]), 3)
    figure("nf_28g_db", noise_figure, 3)
    figure("nf_28g_tr_db", noise_tr, 3)
    figure("nf_error_db", abs(noise_figure - noise_tr), 3)
    figure("am_sideband_dbc", sideband, 2)
    figure("idd_16_model_ma", 1e3 * idd_model)
    figure("idd_16_tr_ma", 1e3 * idd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
