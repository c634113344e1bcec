"""Noise figure referred to 290 K, and the noise budget at 28 GHz"""

import numpy as np

from radka28 import netlist, ngspice, noise
from radka28.post import corner_kelvin, figure, run_folder

SOURCE_OHMS = 50.0

# Inductors and the source keep their names; the core's devices are found by their nets.
# Each inductor is one resistor in the lumped models, and a group of resistors named after
# it in the drawn inductors' model.
NAMED = {
    "source": ["rsrc"],
    "lb": ["r.xdut.xind.rb", "r.xdut.xind.rlb_*"],
    "le": ["r.xdut.xind.re", "r.xdut.xind.rle_*"],
    "stage1_load": ["r.xdut.xind.rc1", "r.xdut.xind.rlc1_*"],
    "stage2": ["r.xdut.xind.rb2", "r.xdut.xind.rc2", "r.xdut.xind.rlb2_*", "r.xdut.xind.rlc2_*"],
    "output": ["r.xdut.xind.ro", "r.xdut.xind.rlo_*"],
}
CORE = ("xdut", "xcore")
FEEDS = "feeds"


def element(model, nets):
    """The budget element of one device of the core, from the nets it joins.

    What is neither a stage's device nor its load is a base feed or part of a
    bias cell or the decoupling, all counted as feeds.
    """
    if model == "npn13g2" and nets[0] == "xdut.collector1":
        return "q1"
    if model == "npn13g2" and nets[0] == "xdut.collector2":
        return "stage2"
    if model == "rppd":
        ends = set(nets[:2])
        if ends in ({"xdut.supply1", "xdut.collector1"}, {"VDD", "xdut.supply1"}):
            return "stage1_load"
        if ends in ({"xdut.supply2", "xdut.collector2"}, {"VDD", "xdut.supply2"}):
            return "stage2"
        if "xdut.output2" in ends:
            return "output"
    return FEEDS


def budget_groups(netlist_text):
    """Noise device patterns of each budget element; the core's bias cells count as feeds."""
    groups = {name: list(patterns) for name, patterns in NAMED.items()}
    groups.setdefault("q1", [])
    groups.setdefault(FEEDS, [])
    for path, device, nets in netlist.kit_devices(netlist_text):
        model = device.model.lower()
        if path[:2] != CORE or model not in netlist.DRAWN:
            continue
        name = element(model, nets)
        prefix, inner, _ = netlist.DRAWN[model]
        groups[name].append(f"{prefix}.{'.'.join(path)}.{inner}")
    return groups


def main():
    folder = run_folder()
    plot = ngspice.read_raw(folder / "noise.raw", repeated="drop")
    frequency = plot["frequency"].real

    # The source resistor ran at the circuit temperature, so refer it to 290 K here
    figures = noise.noise_figure_db(noise.noise_power(plot, "inoise_spectrum"), SOURCE_OHMS,
                                    corner_kelvin())
    for value in figures:
        figure("nf_db", value, 3)
    at_28 = np.flatnonzero(np.isclose(frequency, 28e9))
    if at_28.size != 1:
        raise SystemExit("the sweep has no point at 28 GHz")
    figure("nf_28g_db", figures[at_28[0]], 3)

    # Print each element's share of the output noise at 28 GHz
    shares = noise.noise_budget(plot, budget_groups((folder / "cells.spice").read_text()))
    for name, share in shares.items():
        figure(f"noise_{name}_pct", 100 * float(share[at_28[0]]), 2)
    figure("feed_noise_pct", 100 * float(np.max(shares[FEEDS])), 3)


if __name__ == "__main__":
    main()
