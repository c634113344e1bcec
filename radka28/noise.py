"""Noise figure from .noise"""

import fnmatch

import numpy as np
from scipy.constants import Boltzmann

from radka28.ngspice import OutputError

REFERENCE_KELVIN = 290.0
TOTAL = "onoise_spectrum"

# ngspice prints densities per root hertz unless `set sqrnoise` is given.
SQUARED_KINDS = ("voltage^2-density", "current^2-density")
ROOT_KINDS = ("voltage-density", "current-density")


def noise_figure_db(input_noise_v2, source_ohms, source_kelvin):
    """Noise figure in dB referred to 290 K.

    input_noise_v2 is the input-referred noise (V^2/Hz) at the noise source, and
    holds the source resistor's own noise at source_kelvin. That share is
    replaced by the noise of the same resistor at 290 K.
    """
    input_noise_v2 = np.asarray(input_noise_v2, dtype=float)
    if source_ohms <= 0 or source_kelvin <= 0:
        raise ValueError(f"source of {source_ohms} ohm at {source_kelvin} K is not physical")
    if np.any(~np.isfinite(input_noise_v2)) or np.any(input_noise_v2 <= 0):
        raise ValueError("input noise must be finite and positive (V^2/Hz)")

    source = 4 * Boltzmann * source_kelvin * source_ohms
    reference = 4 * Boltzmann * REFERENCE_KELVIN * source_ohms
    factor = (input_noise_v2 - source + reference) / reference

    # Refuse noise below the source's own, which means the wrong source temperature or ohms.
    if np.any(input_noise_v2 < source * (1 - 1e-6)):
        raise ValueError("input noise is below the source resistor's own noise at "
                         f"{source_kelvin} K; check source_kelvin and source_ohms")
    return 10 * np.log10(factor)


def noise_power(plot, name):
    """A noise vector of a RawData in V^2/Hz (or A^2/Hz), whether sqrnoise was set or not."""
    values = plot[name].real
    kind = plot.kinds[name]
    if kind in SQUARED_KINDS:
        return values
    if kind in ROOT_KINDS:
        return values ** 2
    raise OutputError(plot.source, f"{name} is of kind {kind!r}, not a noise density")


def noise_contributions(plot):
    """Output noise of each device (V^2/Hz), from onoise_<device> of the noise1 plot.

    ngspice also writes each device's parts (onoise_<device>_thermal, or
    onoise_n.x1.nr1_body thermal noise for an OpenVAF device). A vector whose
    name starts with another device's name and an underscore is such a part.
    """
    names = [name for name in plot if name.startswith("onoise_") and name != TOTAL]
    if TOTAL not in plot:
        raise OutputError(plot.source, f"no {TOTAL}; run .noise with pts_per_summary and "
                          f"write the noise1 plot")
    devices = [name for name in names
               if not any(name.startswith(other + "_") for other in names if other != name)]
    if not devices:
        raise OutputError(plot.source, "no onoise_<device> vectors; give .noise a pts_per_summary")
    contributions = {name[len("onoise_"):]: noise_power(plot, name) for name in devices}

    # Check the split against the total
    total = noise_power(plot, TOTAL)
    added = sum(contributions.values())
    if not np.allclose(added, total, rtol=1e-4, atol=0):
        raise OutputError(plot.source, "device noise does not add up to onoise_spectrum; "
                          "a device name may end in an underscore part")
    return contributions


def noise_share(plot, devices):
    """Share of the total output noise that comes from the given devices, per frequency.

    Devices are named as ngspice names them (rsource, r.x1.r2, n.xr1.nr1), and
    shell patterns such as n.xbias.* are allowed. Each must match a device.
    """
    contributions = noise_contributions(plot)
    chosen = set()
    for pattern in devices:
        matches = fnmatch.filter(contributions, pattern.lower())
        if not matches:
            raise OutputError(plot.source, f"no noise from a device {pattern!r} "
                              f"(devices are {', '.join(sorted(contributions))})")
        chosen.update(matches)
    total = noise_power(plot, TOTAL)
    return sum(contributions[name] for name in chosen) / total


def listed_share(plot, devices):
    """Share of the total output noise from devices whose vectors were written by name.

    Use it where the deck writes only some onoise_<device> vectors, for example
    because a PSP transistor's parts repeat a name and make the full plot
    unreadable. Each device must be present exactly as named; no pattern is taken.
    """
    if TOTAL not in plot:
        raise OutputError(plot.source, f"no {TOTAL} in the plot")
    total = noise_power(plot, TOTAL)
    part = 0
    for device in devices:
        name = "onoise_" + device.lower()
        if name not in plot:
            raise OutputError(plot.source, f"no noise vector {name}; write it by name in the deck")
        part = part + noise_power(plot, name)
    if np.any(part > total * (1 + 1e-6)):
        raise OutputError(plot.source, "the listed devices make more noise than the total")
    return part / total


def noise_budget(plot, groups):
    """Share of the total output noise of each group of devices, per frequency.

    groups maps a name to a list of device patterns, as noise_share takes them.
    Every group must match a device and no device may fall in two groups. The
    devices that no group names are returned as the group "other".
    """
    contributions = noise_contributions(plot)
    total = noise_power(plot, TOTAL)
    owner = {}
    shares = {}
    for group, patterns in groups.items():
        if group == "other":
            raise ValueError("'other' is the name of the devices that no group names")
        members = set()
        for pattern in patterns:
            members.update(fnmatch.filter(contributions, pattern.lower()))
        if not members:
            raise OutputError(plot.source, f"group {group!r} matches no device "
                              f"({', '.join(patterns)})")
        twice = sorted(device for device in members if device in owner)
        if twice:
            raise ValueError(f"{twice[0]} falls in both {owner[twice[0]]!r} and {group!r}")
        owner.update(dict.fromkeys(members, group))
        shares[group] = sum(contributions[device] for device in members) / total
    rest = [device for device in contributions if device not in owner]
    shares["other"] = sum((contributions[device] for device in rest), np.zeros_like(total)) / total
    return shares
