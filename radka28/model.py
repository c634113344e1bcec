"""radka28 model"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann as BOLTZMANN
from scipy.constants import elementary_charge as CHARGE

KELVIN = 273.15
T0 = 290.0
Z0 = 50.0
CODE_BITS = 5
LAST_CODE = 31

# Pins of the core where the inductors, the pad and the output line join it
PINS = ("rfin", "lbin1", "base1", "emitter1", "supply1", "collector1", "lbin2", "base2",
        "supply2", "collector2", "output2")
STAGES = ("stage1", "stage2")

# The end of the output inductor, where the line starts
OUTPUT = "rfout"
REFERENCE = "VSS"


class ModelError(ValueError):
    """A parameter file that is missing, garbled or lacks a field."""


# Two-ports

def y_to_s(y, z0=Z0):
    """S-parameters of two-port admittance matrices (..., 2, 2), both ports at z0."""
    y = np.asarray(y, dtype=complex)
    unit = np.eye(2)
    normalised = y * z0
    return (unit - normalised) @ np.linalg.inv(unit + normalised)


def gain_db(y, z0=Z0):
    """|S21| in dB of a two-port given by its admittance matrix."""
    return 20 * np.log10(np.abs(y_to_s(y, z0)[..., 1, 0]))


def y_to_abcd(y):
    """Chain matrix of a two-port admittance matrix; y21 must not be zero."""
    y = np.asarray(y, dtype=complex)
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    determinant = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22 / y21, -1 / y21], -1),
                     np.stack([-determinant / y21, -y11 / y21], -1)], -2)


def abcd_to_s(abcd, z0=Z0):
    """S-parameters of a chain matrix, both ports at z0."""
    abcd = np.asarray(abcd, dtype=complex)
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    return np.stack([np.stack([(a + b / z0 - c * z0 - d) / denominator,
                               2 * (a * d - b * c) / denominator], -1),
                     np.stack([2 / denominator,
                               (-a + b / z0 - c * z0 + d) / denominator], -1)], -2)


def series(impedance):
    """Chain matrix of a series impedance."""
    impedance = np.asarray(impedance, dtype=complex)
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([zero, one], -1)], -2)


def shunt(admittance):
    """Chain matrix of a shunt admittance."""
    admittance = np.asarray(admittance, dtype=complex)
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.stack([np.stack([one, zero], -1), np.stack([admittance, one], -1)], -2)


def cascade(*chains):
    """Chain matrix of two-ports in cascade, input first."""
    if not chains:
        raise ValueError("nothing to cascade")
    result = np.asarray(chains[0], dtype=complex)
    for chain in chains[1:]:
        result = result @ np.asarray(chain, dtype=complex)
    return result


# Nodal analysis of the core with its inductors

class Circuit:
    """Admittance matrix and noise current correlation of a linear circuit at one frequency.

    Nodes are named; the reference node is VSS. Noise is kept as the
    correlation matrix of the currents injected into the nodes (A^2/Hz, one-sided).
    """

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {node: number for number, node in enumerate(self.nodes)}
        size = len(self.nodes)
        self.admittance = np.zeros((size, size), dtype=complex)
        self.noise = np.zeros((size, size), dtype=complex)

    def vector(self, plus, minus=REFERENCE):
        """Unit injection into plus, out of minus."""
        vector = np.zeros(len(self.nodes))
        if plus != REFERENCE:
            vector[self.index[plus]] += 1
        if minus != REFERENCE:
            vector[self.index[minus]] -= 1
        return vector

    def branch(self, plus, minus, admittance):
        vector = self.vector(plus, minus)
        self.admittance += admittance * np.outer(vector, vector)

    def thermal(self, plus, minus, admittance, kelvin):
        """A branch and its thermal noise, 4kT Re(y)."""
        self.branch(plus, minus, admittance)
        vector = self.vector(plus, minus)
        self.noise += 4 * BOLTZMANN * kelvin * admittance.real * np.outer(vector, vector)

    def block(self, pins, admittance, noise=None):
        """A multi-port referred to VSS, with the correlation of its noise currents."""
        where = [self.index[pin] for pin in pins]
        self.admittance[np.ix_(where, where)] += admittance
        if noise is not None:
            self.noise[np.ix_(where, where)] += noise

    def source(self, currents, density):
        """A noise source that injects the given currents into the nodes, all correlated."""
        currents = np.asarray(currents, dtype=complex)
        self.noise += density * np.outer(currents, currents.conj())

    def reduce(self, ports):
        """Admittance and short-circuit noise current correlation seen at ports.

        Every other node is left free, so the circuit becomes a multi-port
        referred to VSS.
        """
        outer = [self.index[port] for port in ports]
        inner = [number for number in range(len(self.nodes)) if number not in outer]
        admittance = self.admittance
        coupling = admittance[np.ix_(outer, inner)] @ np.linalg.inv(
            admittance[np.ix_(inner, inner)])
        reduced = admittance[np.ix_(outer, outer)] - coupling @ admittance[np.ix_(inner, outer)]

        # Noise injected at a free node reaches the shorted ports through the coupling
        transfer = np.zeros((len(outer), len(self.nodes)), dtype=complex)
        transfer[:, outer] = np.eye(len(outer))
        transfer[:, inner] = -coupling
        return reduced, transfer @ self.noise @ transfer.conj().T


def bosma_noise(admittance, kelvin):
    """Noise current correlation of a passive multi-port at one temperature."""
    admittance = np.asarray(admittance, dtype=complex)
    return 2 * BOLTZMANN * kelvin * (admittance + admittance.conj().T)


def inductor_admittance(henry, q, frequency):
    """The inductor model of the macro: a series resistance set for Q at 28 GHz."""
    resistance = 2 * math.pi * 28e9 * henry / q
    return 1 / (resistance + 2j * math.pi * frequency * henry)


def chain_noise(admittance, noise):
    """Chain matrix of a noisy two-port and the correlation of its input noise (v, i).

    noise is the correlation of the short-circuit noise currents at both ports.
    """
    chain = y_to_abcd(admittance)
    zero, one = np.zeros_like(chain[..., 0, 1]), np.ones_like(chain[..., 0, 1])
    transform = np.stack([np.stack([zero, chain[..., 0, 1]], -1),
                          np.stack([one, chain[..., 1, 1]], -1)], -2)
    return chain, transform @ noise @ np.conj(np.swapaxes(transform, -1, -2))


def noise_factor(noise, source=Z0):
    """Noise factor of a two-port with input noise correlation noise, from source at 290 K."""
    weights = np.array([1, source], dtype=complex)
    excess = np.real(weights @ noise @ weights.conj())
    return 1 + excess / (4 * BOLTZMANN * T0 * np.real(source))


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
        self.q = self.number(data, "q")
        self.pad_farad = self.number(data, "pad_farad")
        self.strap_henry = self.number(data, "strap_henry")
        self.inductors = [(self.text(item, "plus"), self.text(item, "minus"),
                           self.number(item, "henry"))
                          for item in self.items(data, "inductors")]
        for plus, minus, _ in self.inductors:
            for node in (plus, minus):
                if node not in (*PINS, OUTPUT, REFERENCE):
                    raise ModelError(f"{source}: inductor node {node} is not a pin")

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

        # Bias cells with their stages: currents against itrim, supply and temperature
        bias = self.field(data, "bias")
        self.bias_points = [self.currents(item) for item in self.items(bias, "points")]
        self.bias_conditions = [self.currents(item) for item in self.items(bias, "conditions")]
        ripple = self.field(bias, "ripple")
        self.ripple_hz = self.number(ripple, "frequency")
        self.ripple = {stage: self.complex_number(ripple, stage) for stage in ("ic1", "ic2")}

        # Stages: admittance at the pins over the band, at several biases
        stages = self.field(data, "stages")
        self.frequency = np.array(self.numbers(stages, "frequency"))
        pins = tuple(self.field(stages, "pins"))
        if pins != PINS:
            raise ModelError(f"{source}: stages.pins must be {', '.join(PINS)}")
        self.y_points = [self.y_point(item) for item in self.items(stages, "points")]
        self.y_off = self.matrices(stages, "enable_low")
        self.devices = {stage: self.device(self.field(stages, stage)) for stage in STAGES}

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

    def complex_number(self, data, name):
        pair = self.numbers(data, name, 2)
        return complex(*pair)

    def matrices(self, data, name):
        """Admittance matrices over the band, stored as real and imaginary parts."""
        value = self.field(data, name)
        try:
            matrices = np.array(self.field(value, "re"), dtype=float) \
                + 1j * np.array(self.field(value, "im"), dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{self.source}: field {name} is not a set of matrices") from None
        shape = (len(self.frequency), len(PINS), len(PINS))
        if matrices.shape != shape or not np.all(np.isfinite(matrices)):
            raise ModelError(f"{self.source}: field {name} has shape {matrices.shape}, "
                             f"not {shape}, or holds a value that is not finite")
        return matrices

    def currents(self, data):
        names = ("vdd", "temperature", "itrim1", "itrim2", "ic1", "ic2", "idd")
        return {name: self.number(data, name) for name in names}

    def y_point(self, data):
        point = {name: self.number(data, name) for name in ("vdd", "ic1", "ic2")}
        point["y"] = self.matrices(data, "y")
        return point

    def device(self, data):
        names = ("ic", "ib", "base_ohm", "emitter_ohm")
        return {name: self.number(data, name) for name in names}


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


class Model:
    """The macro predicted from its block figures."""

    def __init__(self, parameters):
        self.parameters = parameters
        p = parameters

        # Stage currents and core supply current are straight lines in itrim at the
        # corner, scaled by what the supply and temperature do at nominal itrim
        points = p.bias_points
        self.stage_lines = {}
        for stage, itrim in (("ic1", "itrim1"), ("ic2", "itrim2")):
            slope, offset = np.polyfit([point[itrim] for point in points],
                                       [point[stage] for point in points], 1)
            self.stage_lines[stage] = (slope, offset)
        design = np.array([[1.0, point["itrim1"], point["itrim2"]] for point in points])
        self.idd_line, *_ = np.linalg.lstsq(design, [point["idd"] for point in points],
                                            rcond=None)
        self.nominal = {name: interpolate(p.bias_conditions, name, p.vdd, p.temperature)
                        for name in ("ic1", "ic2", "idd")}

        # DAC lines at every simulated condition
        self.dac_lines = [dict(entry, **{name: dac_line(entry["codes"], entry[name])
                                         for name in ("itrim1", "itrim2", "idd")})
                          for entry in p.dac]

        # Stage admittance against each stage's current, about the first point
        self.y_base = p.y_points[0]
        self.y_slopes = {}
        for number, stage in enumerate(("ic1", "ic2"), start=1):
            other = "ic2" if stage == "ic1" else "ic1"
            along = [point for point in p.y_points[1:]
                     if math.isclose(point["vdd"], self.y_base["vdd"])
                     and not math.isclose(point[stage], self.y_base[stage], rel_tol=1e-3)
                     and math.isclose(point[other], self.y_base[other], rel_tol=2e-3)]
            if len(along) != 2:
                raise ModelError(f"stage {number} needs two admittance points off its "
                                 f"nominal current, found {len(along)}")
            self.y_slopes[stage] = along
        supplies = [point for point in p.y_points[1:]
                    if not math.isclose(point["vdd"], self.y_base["vdd"])]
        if len(supplies) != 2:
            raise ModelError(f"the supply path needs two admittance points at other "
                             f"supplies, found {len(supplies)}")
        low, high = sorted(supplies, key=lambda point: point["vdd"])
        spread = high["vdd"] - low["vdd"]

        # Take out of the supply points what their stage currents explain
        explained = (self.stage_y_change(high["ic1"], high["ic2"])
                     - self.stage_y_change(low["ic1"], low["ic2"]))
        self.y_per_volt = (high["y"] - low["y"] - explained) / spread

    # Currents

    def dac_currents(self, code, vdd, temperature):
        """itrim1, itrim2 and the DAC's own supply current (A) at a code."""
        return tuple(interpolate([dict(entry, value=dac_current(entry[name], code))
                                  for entry in self.dac_lines], "value", vdd, temperature)
                     for name in ("itrim1", "itrim2", "idd"))

    def stage_currents(self, itrim1, itrim2, vdd, temperature):
        """Collector currents of stage 1 and stage 2 (A)."""
        currents = []
        for stage, itrim in (("ic1", itrim1), ("ic2", itrim2)):
            slope, offset = self.stage_lines[stage]
            scale = interpolate(self.parameters.bias_conditions, stage, vdd, temperature) \
                / self.nominal[stage]
            currents.append((slope * itrim + offset) * scale)
        return tuple(currents)

    def supply_current(self, code, vdd, temperature):
        """Supply current of the macro (A) at a code."""
        itrim1, itrim2, dac = self.dac_currents(code, vdd, temperature)
        scale = interpolate(self.parameters.bias_conditions, "idd", vdd, temperature) \
            / self.nominal["idd"]
        return float(self.idd_line @ [1.0, itrim1, itrim2]) * scale + dac

    # Stage admittance

    def stage_y_change(self, ic1, ic2):
        """Change of the pins' admittance from the first point, each stage on its own."""
        change = 0
        for stage, current in (("ic1", ic1), ("ic2", ic2)):
            nodes = [self.y_base, *self.y_slopes[stage]]
            currents = [node[stage] for node in nodes]

            # Quadratic through the three points of this stage
            for number, node in enumerate(nodes[1:], start=1):
                weight = 1.0
                for other, reference in enumerate(currents):
                    if other != number:
                        weight *= (current - reference) / (currents[number] - reference)
                change = change + weight * (node["y"] - self.y_base["y"])
        return change

    def stage_y(self, ic1, ic2, vdd):
        return (self.y_base["y"] + self.stage_y_change(ic1, ic2)
                + (vdd - self.y_base["vdd"]) * self.y_per_volt)

    # The macro in its fixture

    def amplifier(self, index, y, ic1, ic2, kelvin, q=None):
        """The core closed by its inductors, as a noisy two-port from rfin to rfout."""
        p = self.parameters
        frequency = p.frequency[index]
        circuit = Circuit([*PINS, OUTPUT])
        q = p.q if q is None else q

        # Core: the stages' admittance; its resistors' noise from the enable-low core
        circuit.block(PINS, y[index], bosma_noise(p.y_off[index], kelvin))
        for (stage, device), current in zip(p.devices.items(), (ic1, ic2)):
            self.transistor_noise(circuit, stage, device, current, y[index], kelvin)

        for plus, minus, henry in p.inductors:
            circuit.thermal(plus, minus, inductor_admittance(henry, q, frequency), kelvin)
        return chain_noise(*circuit.reduce(("rfin", OUTPUT)))

    def fixture(self, index):
        """The pad across the input, then the strap, which carries the input's return alone."""
        omega = 2 * math.pi * self.parameters.frequency[index]
        return cascade(shunt(1j * omega * self.parameters.pad_farad),
                       series(1j * omega * self.parameters.strap_henry))

    def transistor_noise(self, circuit, stage, device, current, y, kelvin):
        """Shot noise of base and collector currents and thermal noise of rb and re.

        The series resistances act through the pins' own admittance: a voltage e
        in series with a pin drives the currents e times that pin's column into
        every pin. Stage 2's emitter is VSS itself, so only its base is in series.
        """
        base, emitter, collector = {"stage1": ("base1", "emitter1", "collector1"),
                                    "stage2": ("base2", REFERENCE, "collector2")}[stage]
        scale = current / device["ic"]
        circuit.source(circuit.vector(base, emitter), 2 * CHARGE * device["ib"] * scale)
        circuit.source(circuit.vector(collector, emitter), 2 * CHARGE * current)
        for pin, ohms in ((base, device["base_ohm"]), (emitter, device["emitter_ohm"])):
            if pin == REFERENCE:
                continue
            column = np.zeros(len(circuit.nodes), dtype=complex)
            column[:len(PINS)] = y[:, PINS.index(pin)]
            circuit.source(column, 4 * BOLTZMANN * kelvin * ohms)

    def response(self, code=16, vdd=None, temperature=None, ic1=None, ic2=None, q=None):
        """Gain (dB), S11 (dB) and noise figure (dB) over the band, with stage currents.

        The stage currents follow from the code through the DAC and bias lines
        unless they are given.
        """
        p = self.parameters
        vdd = p.vdd if vdd is None else vdd
        temperature = p.temperature if temperature is None else temperature
        if ic1 is None or ic2 is None:
            itrim1, itrim2, _ = self.dac_currents(code, vdd, temperature)
            ic1, ic2 = self.stage_currents(itrim1, itrim2, vdd, temperature)
        y = self.stage_y(ic1, ic2, vdd)
        kelvin = temperature + KELVIN
        gain, s11, noise_figure, s21 = [], [], [], []
        for index in range(len(p.frequency)):
            chain, noise = self.amplifier(index, y, ic1, ic2, kelvin, q)

            # The pad and strap are lossless, so they only carry the amplifier's noise
            fixture = self.fixture(index)
            s = abcd_to_s(cascade(fixture, chain))
            noise = fixture @ noise @ fixture.conj().T
            s21.append(s[1, 0])
            gain.append(20 * math.log10(abs(s[1, 0])))
            s11.append(20 * math.log10(abs(s[0, 0])))
            noise_figure.append(10 * math.log10(noise_factor(noise)))
        return {"frequency": p.frequency, "gain_db": np.array(gain), "s11_db": np.array(s11),
                "nf_db": np.array(noise_figure), "s21": np.array(s21), "ic1": ic1, "ic2": ic2}

    def at(self, values, frequency=28e9):
        where = np.flatnonzero(np.isclose(self.parameters.frequency, frequency))
        if where.size != 1:
            raise ModelError(f"the band holds no point at {frequency / 1e9:g} GHz")
        return values[where[0]]

    def am_sideband_dbc(self, ripple_volts, code=16, frequency=28e9, step=0.01,
                        supply_step=0.01):
        """Larger AM sideband (dBc) of a supply ripple of the given peak amplitude.

        The ripple moves each stage current by its transfer from the supply at the
        ripple frequency, and the collectors directly. The gain's slopes come from
        the stage currents moved by step of their value and the supply by
        supply_step volts.
        """
        base = self.response(code)
        index = int(np.flatnonzero(np.isclose(self.parameters.frequency, frequency))[0])
        carrier = base["s21"][index]

        def s21(**changes):
            arguments = {"ic1": base["ic1"], "ic2": base["ic2"], "vdd": self.parameters.vdd}
            arguments.update(changes)
            return self.response(code, **arguments)["s21"][index]

        slope1 = (s21(ic1=base["ic1"] * (1 + step)) - s21(ic1=base["ic1"] * (1 - step))) \
            / (2 * step * base["ic1"])
        slope2 = (s21(ic2=base["ic2"] * (1 + step)) - s21(ic2=base["ic2"] * (1 - step))) \
            / (2 * step * base["ic2"])
        direct = (s21(vdd=self.parameters.vdd + supply_step)
                  - s21(vdd=self.parameters.vdd - supply_step)) / (2 * supply_step)
        ripple = self.parameters.ripple

        # Upper and lower sidebands of A(t) x, with A moved by a cos(wt)
        upper = (slope1 * ripple["ic1"] + slope2 * ripple["ic2"] + direct) * ripple_volts / 2
        lower = (slope1 * ripple["ic1"].conjugate() + slope2 * ripple["ic2"].conjugate()
                 + direct) * ripple_volts / 2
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
