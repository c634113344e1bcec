"""radka28 model"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann as BOLTZMANN

from radka28 import hbt
from radka28.nodal import GROUND, Nodal, Nodes

KELVIN = 273.15
T0 = 290.0
Z0 = 50.0
CODE_BITS = 5
LAST_CODE = 31

# Ports as the sp and noise benches place them: the source at the pad's ground, the
# line returning in VSS
PORTS = (("rfin", GROUND), ("rfout", "vss"))

# Kit devices that the model places, by what they are at RF
KIT_DEVICES = {"npn13g2": "transistor", "rppd": "resistor", "rsil": "resistor",
               "rhigh": "resistor", "cap_cmim": "capacitor", "cparasitic": "plain",
               "sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "sg13_hv_nmos": "mos",
               "sg13_hv_pmos": "mos"}
SIZE_PARAMETERS = ("w", "l", "b", "m", "ps")


class ModelError(ValueError):
    """A parameter file that is missing, garbled or lacks a field."""


def passive_key(element):
    """The kit passive's model and size, which the passive block measures once."""
    sizes = " ".join(f"{name}={element.parameters[name]:.6g}" for name in SIZE_PARAMETERS
                     if name in element.parameters)
    return f"{element.kind} {sizes}".strip()


# Model parameters, as the block benches write them

def load_parameters(path):
    """Read and check a parameter file; every missing or garbled field is an error."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: model parameter file is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a readable parameter file ({error})") from None
    return Parameters(data, str(path))


class Parameters:
    """Block figures of one corner, checked field by field as they are read."""

    def __init__(self, data, source="parameters"):
        self.source = source
        self.corner = self.text(data, "corner")
        self.vdd = self.number(data, "vdd")
        self.temperature = self.number(data, "temperature")

        # DAC: currents at every code, at each supply and temperature
        self.dac = []
        for item in self.items(data, "dac"):
            codes = self.numbers(item, "codes")
            entry = {"vdd": self.number(item, "vdd"),
                     "temperature": self.number(item, "temperature"),
                     "codes": codes}
            for name in ("itrim1", "itrim2", "idd"):
                entry[name] = self.numbers(item, name, len(codes))
            self.dac.append(entry)

        # Bias cells with their stages: each device's operating point
        bias = self.field(data, "bias")
        self.devices = [self.text({"device": name}, "device")
                        for name in self.items(bias, "devices")]
        count = len(self.devices)
        self.bias_points = [self.point(item, count) for item in self.items(bias, "points")]
        self.bias_conditions = [self.point(item, count)
                                for item in self.items(bias, "conditions")]
        ripple = self.field(bias, "ripple")
        self.ripple_hz = self.number(ripple, "frequency")
        self.ripple = [complex(*self.numbers({"ic": pair}, "ic", 2))
                       for pair in self.items(ripple, "ic")]
        if len(self.ripple) != count:
            raise ModelError(f"{source}: field ic of ripple has {len(self.ripple)} entries, "
                             f"not {count}")

        # Transistor fits, one for each temperature
        self.transistors = []
        for item in self.items(data, "transistors"):
            fixed = self.field(item, "fixed")
            shared = self.field(item, "shared")
            per_current = self.field(item, "per_current")
            currents = self.numbers(item, "currents")
            self.transistors.append(hbt.Fit(
                self.number(item, "temperature"), self.number(item, "vce"), currents,
                {name: self.number(shared, name) for name in hbt.SHARED},
                {name: self.numbers(per_current, name, len(currents))
                 for name in hbt.PER_CURRENT},
                {name: self.number(fixed, name) for name in hbt.FIXED}))
        self.transistors.sort(key=lambda fit: fit.temperature)
        for fit in self.transistors:
            if min(fit.currents) <= 0 or any(value <= 0 for value in fit.shared.values()):
                raise ModelError(f"{source}: transistor fit at {fit.temperature:g} C holds a "
                                 f"value that is not positive")

        # Kit passives by size, at each temperature
        passives = self.field(data, "passives")
        self.passive_temperatures = self.numbers(passives, "temperatures")
        sizes = self.field(passives, "sizes")
        if not isinstance(sizes, dict):
            raise ModelError(f"{source}: field sizes is not a table of passives")
        self.passives = {}
        for key, entries in sizes.items():
            values = self.items(sizes, key)
            if len(values) != len(self.passive_temperatures):
                raise ModelError(f"{source}: passive {key} has {len(values)} entries, not one "
                                 f"for each of {len(self.passive_temperatures)} temperatures")
            self.passives[key] = [{name: self.number(value, name)
                                   for name in ("ohm", "farad", "shunt_farad")}
                                  for value in values]

    # Field readers that name what is wrong

    def field(self, data, name):
        if not isinstance(data, dict) or name not in data:
            raise ModelError(f"{self.source}: field {name} is missing")
        return data[name]

    def text(self, data, name):
        value = self.field(data, name)
        if not isinstance(value, str) or not value:
            raise ModelError(f"{self.source}: field {name} is not a name: {value!r}")
        return value

    def number(self, data, name):
        value = self.field(data, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ModelError(f"{self.source}: field {name} is not a number: {value!r}")
        return float(value)

    def numbers(self, data, name, length=None):
        values = self.field(data, name)
        if not isinstance(values, list) or not values:
            raise ModelError(f"{self.source}: field {name} is not a list of numbers")
        checked = [self.number({name: value}, name) for value in values]
        if length is not None and len(checked) != length:
            raise ModelError(f"{self.source}: field {name} has {len(checked)} values, "
                             f"not {length}")
        return checked

    def items(self, data, name):
        values = self.field(data, name)
        if not isinstance(values, list) or not values:
            raise ModelError(f"{self.source}: field {name} is not a list of entries")
        return values

    def point(self, data, count):
        point = {name: self.number(data, name)
                 for name in ("vdd", "temperature", "itrim1", "itrim2", "idd")}
        for name in ("ic", "ib", "vce"):
            point[name] = self.numbers(data, name, count)
        return point


# DAC, bias cells and supply current

def bits(code):
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= LAST_CODE):
        raise ModelError(f"code {code!r} is outside 0 to {LAST_CODE}")
    return np.array([(code >> bit) & 1 for bit in range(CODE_BITS)], dtype=float)


def dac_line(codes, currents):
    """Fixed leg and binary weights of one DAC output, least squares over the codes given.

    current(code) = fixed + sum over the bits of bit x weight
    """
    codes = [int(code) for code in codes]
    if len(set(codes)) < CODE_BITS + 1:
        raise ModelError(f"a DAC line needs {CODE_BITS + 1} distinct codes, "
                         f"got {len(set(codes))}")
    design = np.array([[1.0, *bits(code)] for code in codes])
    solution, *_ = np.linalg.lstsq(design, np.asarray(currents, dtype=float), rcond=None)
    return solution


def dac_current(line, code):
    return float(line[0] + bits(code) @ line[1:])


def interpolate(conditions, name, vdd, temperature):
    """A figure at vdd and temperature, linear between the simulated conditions."""
    supplies = sorted({entry["vdd"] for entry in conditions})
    temperatures = sorted({entry["temperature"] for entry in conditions})
    grid = {(entry["vdd"], entry["temperature"]): entry[name] for entry in conditions}
    if len(grid) != len(supplies) * len(temperatures):
        raise ModelError("the conditions do not form a grid of supply and temperature")

    def along(axis, value):
        if len(axis) == 1:
            if not math.isclose(value, axis[0], abs_tol=1e-9):
                raise ModelError(f"{value:g} lies off the one simulated value {axis[0]:g}")
            return [(axis[0], 1.0)]
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise ModelError(f"{value:g} lies outside {axis[0]:g} to {axis[-1]:g}")
        upper = min(max(int(np.searchsorted(axis, value)), 1), len(axis) - 1)
        low, high = axis[upper - 1], axis[upper]
        fraction = (value - low) / (high - low)
        return [(low, 1 - fraction), (high, fraction)]

    return sum(weight_v * weight_t * grid[(supply, degrees)]
               for supply, weight_v in along(supplies, vdd)
               for degrees, weight_t in along(temperatures, temperature))


# The macro in its fixture, node by node

class Amplifier:
    """The flat circuit of the macro at RF, with each npn13G2 as a fitted hybrid-pi.

    Supply and control sources are shorts, current sources and MOS devices are
    open, and every other element keeps its value. Kit passives take the values
    that the passive block measured for their size.
    """

    def __init__(self, elements, transistors, passive_temperatures, passives):
        self.transistors = sorted(transistors, key=lambda fit: fit.temperature)
        if not self.transistors:
            raise ModelError("the model has no transistor fit")
        self.passive_temperatures = list(passive_temperatures)
        self.passives = passives
        self.elements = list(elements)
        self.devices = [element for element in self.elements
                        if KIT_DEVICES.get(element.kind) == "transistor"]
        self.open_devices = [element for element in self.elements
                             if KIT_DEVICES.get(element.kind) == "mos"]
        unknown = sorted({element.kind for element in self.elements
                          if element.kind not in ("r", "c", "l", "k", "v", "i")
                          and element.kind not in KIT_DEVICES})
        if unknown:
            raise ModelError(f"the model cannot place {', '.join(unknown)}")
        missing = sorted({passive_key(element) for element in self.elements
                          if KIT_DEVICES.get(element.kind) in ("resistor", "capacitor")
                          and passive_key(element) not in passives})
        if missing:
            raise ModelError(f"the passive block has no figures of {missing[0]}")

    def transistor_values(self, temperature, current):
        """Hybrid-pi parameters at a temperature, linear between the fitted ones."""
        fits = self.transistors
        temperatures = [fit.temperature for fit in fits]
        if len(fits) == 1 or temperature <= temperatures[0]:
            return fits[0].values(current), fits[0]
        if temperature >= temperatures[-1]:
            return fits[-1].values(current), fits[-1]
        upper = int(np.searchsorted(temperatures, temperature))
        low, high = fits[upper - 1], fits[upper]
        fraction = (temperature - low.temperature) / (high.temperature - low.temperature)
        first, second = low.values(current), high.values(current)
        return {name: first[name] + fraction * (second[name] - first[name])
                for name in first}, low

    def passive(self, key, temperature):
        entries = self.passives[key]
        temperatures = self.passive_temperatures
        if len(temperatures) == 1:
            return entries[0]
        position = np.interp(temperature, temperatures, range(len(temperatures)))
        lower = min(int(position), len(temperatures) - 2)
        fraction = position - lower
        return {name: (1 - fraction) * entries[lower][name] + fraction * entries[lower + 1][name]
                for name in entries[0]}

    def network(self, frequency, temperature, points, noisy=True, rbp_at_emitter=False):
        """The nodal circuit at a temperature (C) with each device's (ic, ib, vce)."""
        kelvin = temperature + KELVIN
        nodes = Nodes()
        net = Nodal(frequency, nodes)
        ambient = kelvin if noisy else None

        # Shorts first, so that every later node name lands on its merged node
        for element in self.elements:
            if element.kind == "v" or (element.kind in ("l", "r") and element.value == 0):
                nodes.short(*element.nodes)
        inductors = [element for element in self.elements
                     if element.kind == "l" and element.value != 0]
        where = {element.name: number for number, element in enumerate(inductors)}
        coupling = np.zeros((len(inductors), len(inductors)))
        for element in self.elements:
            if element.kind != "k" or element.value == 0:
                continue
            if not all(name in where for name in element.nodes):
                raise ModelError(f"{element.name} couples an inductor that the model lacks")
            first, second = (where[name] for name in element.nodes)
            coupling[first, second] = coupling[second, first] = element.value
        net.inductors([(*element.nodes, element.value) for element in inductors], coupling)

        for element in self.elements:
            kind = KIT_DEVICES.get(element.kind, element.kind)
            net.owner = element.name
            if kind == "r" and element.value != 0:
                net.conductance(*element.nodes, 1 / element.value, ambient)
            elif kind == "c":
                net.capacitance(*element.nodes, element.value)
            elif kind == "plain":
                net.capacitance(*element.nodes[:2], element.parameters["c"])
            elif kind == "resistor":
                values = self.passive(passive_key(element), temperature)
                first, second, bulk = element.nodes
                net.conductance(first, second, 1 / values["ohm"], ambient)
                net.capacitance(first, bulk, values["shunt_farad"] / 2)
                net.capacitance(second, bulk, values["shunt_farad"] / 2)
            elif kind == "capacitor":
                values = self.passive(passive_key(element), temperature)
                first, second = element.nodes[:2]
                series = values["ohm"] + 1 / (1j * net.omega * values["farad"])
                if noisy:
                    net.lossy(first, second, 1 / series, kelvin)
                else:
                    net.admittance(first, second, 1 / series)
            elif kind == "transistor":
                if element.name not in points:
                    raise ModelError(f"no operating point of {element.name}")
                ic, ib, vce = points[element.name]
                nx = float(element.parameters.get("nx", 1))
                values, _ = self.transistor_values(temperature, ic * hbt.REFERENCE_NX / nx)
                hbt.stamp(net, element.name, element.nodes, values, nx, ic, ib, vce, kelvin,
                          noisy, rbp_at_emitter)
        net.owner = ""
        return net

    def response(self, frequency, temperature, points, rbp_at_emitter=False, weights=None):
        """Gain and S11 (dB), S21, and the noise figure (dB) from 50 ohm at 290 K.

        weights scales the noise of the sources of an owner (an element, or a
        device's part such as xq:ic), for a budget or a test.
        """
        net = self.network(frequency, temperature, points, rbp_at_emitter=rbp_at_emitter)
        s = net.s_parameters(PORTS, Z0)

        # The source's own noise at 290 K sets the reference; the load is silent
        net.noise(*PORTS[0], 4 * BOLTZMANN * T0 / Z0)
        noise = net.output_noise(PORTS[1], [(*PORTS[0], 1 / Z0), (*PORTS[1], 1 / Z0)])
        for column, owner in enumerate(net.owners[:-1]):
            noise[:, column] *= (weights or {}).get(owner, 1.0)
        factor = 1 + noise[:, :-1].sum(axis=1) / noise[:, -1]
        shares = {}
        for owner, values in zip(net.owners[:-1], noise[:, :-1].T):
            shares[owner] = shares.get(owner, 0) + values / noise[:, :-1].sum(axis=1)
        return {"noise_shares": shares, "frequency": net.frequency, "s21": s[:, 1, 0],
                "gain_db": 20 * np.log10(np.abs(s[:, 1, 0])),
                "s11_db": 20 * np.log10(np.abs(s[:, 0, 0])),
                "nf_db": 10 * np.log10(factor)}


class Model:
    """The macro predicted from its block figures and its netlist."""

    def __init__(self, parameters, elements):
        self.parameters = parameters
        p = parameters
        self.amplifier = Amplifier(elements, p.transistors, p.passive_temperatures, p.passives)
        names = [element.name for element in self.amplifier.devices]
        if sorted(names) != sorted(p.devices):
            raise ModelError("the bias block's devices are not the netlist's npn13G2 devices")

        # Each device's collector and base current is a plane in both itrims at the corner
        design = np.array([[1.0, point["itrim1"], point["itrim2"]] for point in p.bias_points])
        if np.linalg.matrix_rank(design) < 3:
            raise ModelError("the bias points do not move itrim1 and itrim2 apart")
        self.planes = {}
        for name in ("ic", "ib"):
            values = np.array([point[name] for point in p.bias_points])
            self.planes[name], *_ = np.linalg.lstsq(design, values, rcond=None)
        self.idd_plane, *_ = np.linalg.lstsq(design, [point["idd"] for point in p.bias_points],
                                             rcond=None)
        self.nominal = self.condition(p.vdd, p.temperature)

        # DAC lines at every simulated condition
        self.dac_lines = [dict(entry, **{name: dac_line(entry["codes"], entry[name])
                                         for name in ("itrim1", "itrim2", "idd")})
                          for entry in p.dac]

    def condition(self, vdd, temperature):
        """Device figures and the supply current at nominal itrim, in the grid."""
        p = self.parameters
        result = {"idd": interpolate(p.bias_conditions, "idd", vdd, temperature)}
        for name in ("ic", "ib", "vce"):
            result[name] = np.array([
                interpolate([dict(entry, value=entry[name][index])
                             for entry in p.bias_conditions], "value", vdd, temperature)
                for index in range(len(p.devices))])
        return result

    # Currents

    def dac_currents(self, code, vdd, temperature):
        """itrim1, itrim2 and the DAC's own supply current (A) at a code."""
        return tuple(interpolate([dict(entry, value=dac_current(entry[name], code))
                                  for entry in self.dac_lines], "value", vdd, temperature)
                     for name in ("itrim1", "itrim2", "idd"))

    def operating_points(self, itrim1, itrim2, vdd, temperature):
        """(ic, ib, vce) of every device, by name."""
        condition = self.condition(vdd, temperature)
        vector = np.array([1.0, itrim1, itrim2])
        currents = {name: (vector @ self.planes[name]) * condition[name] / self.nominal[name]
                    for name in ("ic", "ib")}
        return {device: (float(currents["ic"][index]), float(currents["ib"][index]),
                         float(condition["vce"][index]))
                for index, device in enumerate(self.parameters.devices)}

    def code_points(self, code, vdd, temperature):
        itrim1, itrim2, _ = self.dac_currents(code, vdd, temperature)
        return self.operating_points(itrim1, itrim2, vdd, temperature)

    def supply_current(self, code, vdd, temperature):
        """Supply current of the macro (A) at a code."""
        itrim1, itrim2, dac = self.dac_currents(code, vdd, temperature)
        scale = self.condition(vdd, temperature)["idd"] / self.nominal["idd"]
        return float(self.idd_plane @ [1.0, itrim1, itrim2]) * scale + dac

    def collector_currents(self, points):
        """Collector current summed over the devices on each collector net."""
        sums = {}
        for element in self.amplifier.devices:
            sums[element.nodes[0]] = sums.get(element.nodes[0], 0.0) + points[element.name][0]
        return sums

    # Gain and noise

    def response(self, frequency, code=16, vdd=None, temperature=None, points=None,
                 rbp_at_emitter=False):
        p = self.parameters
        vdd = p.vdd if vdd is None else vdd
        temperature = p.temperature if temperature is None else temperature
        if points is None:
            points = self.code_points(code, vdd, temperature)
        result = self.amplifier.response(frequency, temperature, points, rbp_at_emitter)
        result["points"] = points
        return result

    def am_sideband_dbc(self, ripple_volts, code=16, frequency=28e9, step=0.01):
        """Larger AM sideband (dBc) of a supply ripple of the given peak amplitude.

        The ripple moves each device's collector current by its transfer from
        the supply at the ripple frequency; the gain's slope against each
        current comes from moving that current alone by step of its value.
        """
        points = self.code_points(code, self.parameters.vdd, self.parameters.temperature)
        carrier = self.response([frequency], points=points)["s21"][0]
        upper = lower = 0j
        for device, ripple in zip(self.parameters.devices, self.parameters.ripple):
            ic, ib, vce = points[device]
            moved = []
            for sign in (1, -1):
                changed = dict(points)
                changed[device] = (ic * (1 + sign * step), ib * (1 + sign * step), vce)
                moved.append(self.response([frequency], points=changed)["s21"][0])
            slope = (moved[0] - moved[1]) / (2 * step * ic)

            # Upper and lower sidebands of A(t) x, with A moved by a cos(wt)
            upper += slope * ripple * ripple_volts / 2
            lower += slope * ripple.conjugate() * ripple_volts / 2
        return 20 * math.log10(max(abs(upper), abs(lower)) / abs(carrier))


# Supply current of one mismatch draw, from its DAC and bias figures

class DrawCurrents:
    """Supply current against code, from DC block figures of one draw.

    Each DAC output is its fixed leg plus binary weights, each stage's collector
    current a line in its own itrim, and the rest of the supply current (replicas,
    loops, base currents and the trim currents themselves) a line in the sum of both.
    """

    def __init__(self, codes, itrim1, itrim2, ic1, ic2, idd):
        columns = [np.asarray(values, dtype=float) for values in (itrim1, itrim2, ic1, ic2, idd)]
        if any(column.shape != (len(codes),) for column in columns):
            raise ModelError("every block figure needs one value at each code")
        itrim1, itrim2, ic1, ic2, idd = columns
        self.dac = (dac_line(codes, itrim1), dac_line(codes, itrim2))
        self.stages = (np.polyfit(itrim1, ic1, 1), np.polyfit(itrim2, ic2, 1))
        self.rest = np.polyfit(itrim1 + itrim2, idd - ic1 - ic2, 1)

    def itrim(self, code):
        return tuple(dac_current(line, code) for line in self.dac)

    def stage_currents(self, code):
        return tuple(float(np.polyval(line, current))
                     for line, current in zip(self.stages, self.itrim(code)))

    def supply(self, code):
        """Supply current (A) at a code."""
        itrim1, itrim2 = self.itrim(code)
        return sum(self.stage_currents(code)) + float(np.polyval(self.rest, itrim1 + itrim2))
