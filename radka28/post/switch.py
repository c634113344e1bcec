"""Bypass switch figures"""

import math

import numpy as np

from radka28 import ngspice, rf
from radka28.post import figure, run_folder

FREQUENCY_HZ = 28e9
SWEEPS = {"on": "switch_on.s2p", "off": "switch_off.s2p"}
LOG = "run.log"

# A switch is passive, so S12 and S21 agree to the file's six digits. A wider gap means a
# swapped or garbled column.
RECIPROCITY = 1e-4


class SwitchError(ValueError):
    """Two-ports that cannot be an on and an off switch."""


def at_frequency(network, path, frequency_hz=FREQUENCY_HZ):
    """The network at one swept point; the sweep must hold it."""
    index = np.flatnonzero(np.isclose(network.f, frequency_hz, rtol=rf.EDGE_TOLERANCE, atol=0))
    if index.size != 1:
        raise ngspice.OutputError(path, f"the sweep has no point at {frequency_hz / 1e9:g} GHz")
    return network[int(index[0])]


def pi_arms(network, state):
    """Series impedance and the two shunt admittances at the network's one point."""
    s21, s12 = network.s[0, 1, 0], network.s[0, 0, 1]
    if abs(s21 - s12) > RECIPROCITY * max(abs(s21), abs(s12), RECIPROCITY):
        raise SwitchError(f"the {state} switch is not reciprocal (S21 {s21:.4g}, "
                          f"S12 {s12:.4g})")
    series, drain, source = (arm[0] for arm in rf.pi_equivalent(network))
    if not all(np.isfinite([series, drain, source])):
        raise SwitchError(f"the {state} switch has no finite pi equivalent")
    return series, drain, source


def switch_figures(on, off, width_um):
    """Figures of one device from its on and off two-ports at one frequency, with the
    shunt capacitance the greater of the drain's and the source's."""
    if not width_um > 0:
        raise SwitchError(f"width {width_um:g} um is not positive")
    omega = 2 * math.pi * float(on.f[0])
    if not math.isclose(float(off.f[0]), float(on.f[0]), rel_tol=rf.EDGE_TOLERANCE):
        raise SwitchError(f"on at {on.f[0]:g} Hz against off at {off.f[0]:g} Hz")

    # Read both states through the pi equivalent
    on_series, _, _ = pi_arms(on, "on")
    off_series, off_drain, off_source = pi_arms(off, "off")
    if not abs(on_series) < abs(off_series):
        raise SwitchError(f"the on switch's series impedance ({abs(on_series):.4g} ohm) is "
                          f"not below the off switch's ({abs(off_series):.4g} ohm); the gate "
                          f"never switched, or the sweeps are swapped")
    ron = on_series.real
    coff = (1 / off_series).imag / omega
    drain = off_drain.imag / omega
    source = off_source.imag / omega
    for name, value in (("Ron", ron), ("Coff", coff), ("drain capacitance", drain),
                        ("source capacitance", source)):
        if not value > 0:
            raise SwitchError(f"{name} reads {value:.4g}, not positive")

    # Scale by width
    shunt = max(drain, source)
    return {
        "ron_ohm": ron,
        "coff_ff": coff * 1e15,
        "cshunt_ff": shunt * 1e15,
        "cshunt_drain_ff": drain * 1e15,
        "cshunt_source_ff": source * 1e15,
        "ron_w_ohm_um": ron * width_um,
        "coff_per_um_ff": coff * 1e15 / width_um,
        "cshunt_per_um_ff": shunt * 1e15 / width_um,
        "ron_coff_fs": ron * coff * 1e15,
    }


def geometry(path):
    """Width in um and finger count that the deck printed from the simulated device."""
    values = ngspice.read_values(ngspice.load_text(path), ("width_um", "fingers"), str(path))
    for name in ("width_um", "fingers"):
        if len(values[name]) != 1:
            raise ngspice.OutputError(path, f"{name} is printed {len(values[name])} times")
    return values["width_um"][0], values["fingers"][0]


def main():
    folder = run_folder()

    # Read the geometry and both sweeps before the first figure is printed
    try:
        width_um, fingers = geometry(folder / LOG)
        points = {state: at_frequency(ngspice.read_touchstone(folder / name), folder / name)
                  for state, name in SWEEPS.items()}
        figures = switch_figures(points["on"], points["off"], width_um)
    except (ngspice.OutputError, SwitchError) as error:
        raise SystemExit(f"switch post script: {error}") from None

    print(f"one device of {width_um:g} um in {fingers:g} fingers at "
          f"{FREQUENCY_HZ / 1e9:g} GHz")
    for name, value in figures.items():
        figure(name, value, 5 if name.endswith("per_um_ff") else 3)


if __name__ == "__main__":
    main()
