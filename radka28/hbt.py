"""Hybrid-pi model of the npn13G2 and its fit to Y-parameters"""

import math

import numpy as np
from scipy.constants import Boltzmann as BOLTZMANN
from scipy.constants import elementary_charge as CHARGE
from scipy.optimize import least_squares

from radka28.nodal import GROUND, Nodal, Nodes

KELVIN = 273.15
REFERENCE_NX = 8
PORTS = ("b", "c", "e")

# Fitted once for all currents of a temperature, and at each current
SHARED = ("cje", "tauf", "rbx", "rc", "cmu_inner", "cmu_outer", "ccs", "early")
PER_CURRENT = ("n", "beta", "rbi")

# Taken from the kit's model card for the reference device, not fitted. The emitter
# resistance is among them because at low frequency it trades against n through gm re,
# and a free fit lands on n near 1.4 with re near 1 ohm.
FIXED = ("cbeo", "cbco", "re", "rth", "rbp", "rcx_share")


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def substrate(nx):
    """The kit card's substrate network of an npn13G2 (ohm, farad)."""
    return 300 + 100 * nx, 2.30e-14 - 1.50e-15 * nx


def interpolate_log(currents, values, current):
    """Linear in log current through the points, straight on beyond the ends."""
    logs = np.log(np.asarray(currents, dtype=float))
    order = np.argsort(logs)
    logs, values = logs[order], np.asarray(values, dtype=float)[order]
    where = math.log(current)
    upper = min(max(int(np.searchsorted(logs, where)), 1), len(logs) - 1)
    low, high = logs[upper - 1], logs[upper]
    fraction = (where - low) / (high - low)
    return float(values[upper - 1] + fraction * (values[upper] - values[upper - 1]))


class Fit:
    """Hybrid-pi parameters of the reference npn13G2 (Nx = 8) at one temperature."""

    def __init__(self, temperature, vce, currents, shared, per_current, fixed, error=None):
        self.temperature = float(temperature)
        self.vce = float(vce)
        self.currents = [float(value) for value in currents]
        self.shared = {name: float(shared[name]) for name in SHARED}
        self.per_current = {name: [float(value) for value in per_current[name]]
                            for name in PER_CURRENT}
        self.fixed = {name: float(fixed[name]) for name in FIXED}
        self.error = error

    def values(self, current):
        """Every parameter at a collector current of the reference device."""
        values = dict(self.shared, **self.fixed)
        for name in PER_CURRENT:
            values[name] = interpolate_log(self.currents, self.per_current[name], current)
        return values

    def record(self):
        return {"temperature": self.temperature, "vce": self.vce, "currents": self.currents,
                "shared": self.shared, "per_current": self.per_current, "fixed": self.fixed,
                "error": self.error}


def elements(values, nx, ic, ib, vce, kelvin):
    """Element values of one device of nx emitters at its operating point."""
    area = nx / REFERENCE_NX
    rth = values["rth"] * (REFERENCE_NX / nx) ** 0.9
    junction = kelvin + rth * ic * vce
    gm = ic / (values["n"] * thermal_voltage(junction))
    rsub, csub = substrate(nx)
    return {
        "gm": gm, "gpi": gm / values["beta"], "cpi": values["cje"] * area + values["tauf"] * gm,
        "go": ic / values["early"], "rbx": values["rbx"] / area, "rbi": values["rbi"] / area,
        "re": values["re"] / area, "rcx": values["rc"] * values["rcx_share"] / area,
        "rci": values["rc"] * (1 - values["rcx_share"]) / area, "rbp": values["rbp"] / area,
        "cmu_inner": values["cmu_inner"] * area, "cmu_outer": values["cmu_outer"] * area,
        "cbco": values["cbco"] * area, "cbeo": values["cbeo"] * area,
        "ccs": values["ccs"] * area, "rsub": rsub, "csub": csub,
        "ic": ic, "ib": ic / values["beta"] if ib is None else ib, "junction": junction}


def stamp(net, name, nodes, values, nx, ic, ib, vce, kelvin, noisy=True, rbp_at_emitter=False):
    """Place one device, nodes (c, b, e, substrate), with its noise sources.

    Cmu is split as the kit's VBIC card splits it: the overlap from the outer
    base to the collector, the extrinsic part from the inner end of rbx to the
    parasitic PNP's base bp, the intrinsic part from the inner base. bp reaches
    the collector through rbp and carries the collector-substrate junction.
    """
    collector, base, emitter, bulk = nodes
    inner = {node: f"{name}:{node}" for node in ("bx", "bi", "cx", "ci", "bp", "ei", "s")}
    part = elements(values, nx, ic, ib, vce, kelvin)
    device = part["junction"] if noisy else None
    ambient = kelvin if noisy else None

    # Series resistances
    owner = net.owner
    for label, plus, minus, ohms in (("rbx", base, inner["bx"], part["rbx"]),
                                     ("rbi", inner["bx"], inner["bi"], part["rbi"]),
                                     ("re", emitter, inner["ei"], part["re"]),
                                     ("rcx", collector, inner["cx"], part["rcx"]),
                                     ("rci", inner["cx"], inner["ci"], part["rci"]),
                                     ("rbp", inner["cx"], inner["bp"], part["rbp"])):
        net.owner = f"{owner}:{label}"
        net.conductance(plus, minus, 1 / ohms, None if label == "rbp" and rbp_at_emitter
                        else device)

    # ngspice's VBIC noise routine evaluates rbp's thermal noise between the emitter's
    # inner and outer nodes; this places it there too, to compare with .noise
    if rbp_at_emitter and noisy:
        net.owner = f"{owner}:rbp"
        net.noise(emitter, inner["ei"], 4 * BOLTZMANN * device / part["rbp"])

    # Intrinsic transistor
    net.conductance(inner["bi"], inner["ei"], part["gpi"])
    net.capacitance(inner["bi"], inner["ei"], part["cpi"])
    net.conductance(inner["ci"], inner["ei"], part["go"])
    net.transconductance(inner["ci"], inner["ei"], inner["bi"], inner["ei"], part["gm"])

    # Base-collector capacitance around rb, and the overlaps
    net.capacitance(inner["bi"], inner["ci"], part["cmu_inner"])
    net.capacitance(inner["bx"], inner["bp"], part["cmu_outer"])
    net.capacitance(base, collector, part["cbco"])
    net.capacitance(base, emitter, part["cbeo"])

    # Collector to substrate
    net.owner = f"{owner}:rsub"
    net.capacitance(inner["bp"], inner["s"], part["ccs"])
    net.conductance(inner["s"], bulk, 1 / part["rsub"], ambient)
    net.capacitance(inner["s"], bulk, part["csub"])

    # Shot noise of the collector and base currents
    if noisy:
        net.owner = f"{owner}:ic"
        net.noise(inner["ci"], inner["ei"], 2 * CHARGE * part["ic"])
        net.owner = f"{owner}:ib"
        net.noise(inner["bi"], inner["ei"], 2 * CHARGE * part["ib"])
    net.owner = owner
    return part


def device_y(frequency, values, nx, ic, ib, vce, kelvin):
    """Admittance matrices (frequency, 3, 3) at b, c and e, substrate grounded."""
    net = Nodal(frequency, Nodes())
    stamp(net, "q", ("c", "b", "e", GROUND), values, nx, ic, ib, vce, kelvin, noisy=False)
    return net.node_admittance(PORTS)


def fit(frequency, temperature, vce, currents, base_currents, measured, initial, fixed):
    """Least-squares fit of the hybrid-pi to measured Y (current, frequency, 3, 3).

    initial holds a first value of every shared and per-current parameter,
    from the kit's card and operating point; the fit moves each in log scale.
    """
    kelvin = temperature + KELVIN
    count = len(currents)
    names = [*SHARED, *(f"{name}{index}" for name in PER_CURRENT for index in range(count))]
    start = np.array([initial[name] for name in SHARED]
                     + [initial[name] for name in PER_CURRENT for _ in range(count)], float)
    scale = np.sqrt(np.mean(np.abs(measured) ** 2, axis=1, keepdims=True))

    def unpack(x):
        value = start * np.exp(x)
        shared = dict(zip(SHARED, value[:len(SHARED)]))
        per_current = {name: value[len(SHARED) + number * count:
                                   len(SHARED) + (number + 1) * count]
                       for number, name in enumerate(PER_CURRENT)}
        return shared, per_current

    def residual(x):
        shared, per_current = unpack(x)
        errors = []
        for index, (current, base) in enumerate(zip(currents, base_currents)):
            values = dict(shared, **fixed, **{name: per_current[name][index]
                                              for name in PER_CURRENT})
            model = device_y(frequency, values, REFERENCE_NX, current, base, vce, kelvin)
            error = (model - measured[index]) / scale[index]
            errors += [error.real.ravel(), error.imag.ravel()]
        return np.concatenate(errors)

    # n stays near one; the rest may move a decade either way
    lower = np.full(start.size, -math.log(10))
    upper = np.full(start.size, math.log(10))
    for index, name in enumerate(names):
        if name.startswith("n") and name[1:].isdigit():
            lower[index], upper[index] = math.log(0.9 / start[index]), math.log(1.6 / start[index])
    solution = least_squares(residual, np.zeros(start.size), bounds=(lower, upper),
                             x_scale=1.0, max_nfev=400)
    shared, per_current = unpack(solution.x)
    error = float(np.sqrt(np.mean(solution.fun ** 2)))
    return Fit(temperature, vce, currents, shared, per_current, fixed, error)
