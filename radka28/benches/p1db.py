"""Input compression under a continuous 28 GHz tone"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

from radka28 import ngspice, supply
from radka28.benches import deck
from radka28.post.tran import TONE_HZ, tone_amplitude

SOURCE_OHMS = 50.0
COMPRESSION_DB = 1.0
BOLTZMANN_VOLTS = 8.617333e-5

# The two lowest steps must agree this closely for the first to count as small-signal.
LINEAR_DB = 0.05

# Power steps: two small-signal references, the specification's input level, then 2 dB
# steps away from it until the 1 dB point is bracketed. A continuous tone moves node N even
# at -40 dBm, the more so the higher stage 2's feed resistance, so the references lie lower.
REFERENCE_DBM = (-50.0, -46.0)
ROW_DBM = -22.0
STEP_DB = 2.0
LOWEST_DBM = -34.0
HIGHEST_DBM = -14.0

# Each run holds the tone for 3 ns and reads its last 56 cycles: the onset of the tone
# rings the supply loop at about 1 GHz for the first nanosecond and more
TONE_CYCLES = 84
READ_CYCLES = 56
MAX_STEPS = (1e-12, 0.5e-12)

# The bias counts as settled when node N and vbias1, averaged cycle by cycle, drift by
# less than TOLERANCE_MV_PER_US, and each stage device's temperature lies within
# TOLERANCE_KELVIN of what its power heats it to. N settles with a time constant of
# 0.15 us or less under drive, so 2 mV/us leaves it within 0.3 mV, some 0.04 dB of gain.
TOLERANCE_MV_PER_US = 2.0
TOLERANCE_KELVIN = 0.05
MAX_RUNS = 12

# A start that moves less than this gives no secant, because what is left of the onset's
# ring moves a drift by about 1 mV/us
SECANT_VOLTS = 20e-6

# The held run at the specification's level: 10 ns from the settled bias, node N's drift
# read over its last 8 ns
HOLD_CYCLES = 280
HOLD_READ_CYCLES = 224

STAGE_COLLECTORS = ("xdut.collector1", "xdut.collector2")
FEED = "xdut.feed2"
VBIAS = ("xdut.xcore.vbias1", "xdut.xcore.vbias2")
BASE_FEED_ENDS = ("xdut.lbin1", FEED)


class CompressionError(ValueError):
    """A sweep from which no compression point can be read."""


class SettleError(RuntimeError):
    """A bias that does not settle, or a run that cannot be read."""


def available_dbm(source_peak):
    """Available power of a source of this open-circuit peak voltage behind 50 ohm."""
    return 10 * np.log10(source_peak ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def source_peak(power_dbm):
    """Open-circuit peak voltage of a 50 ohm source of this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def compression_point(power_dbm, gain_db, compression=COMPRESSION_DB):
    """Input power where the gain first falls compression dB below that of the lowest step.

    The point is interpolated linearly between the two steps around it.
    """
    power_dbm = np.asarray(power_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if power_dbm.ndim != 1 or power_dbm.shape != gain_db.shape or power_dbm.size < 3:
        raise CompressionError(f"{power_dbm.shape} powers against {gain_db.shape} gains; "
                               f"at least three steps are needed")
    if not np.all(np.isfinite(power_dbm)) or not np.all(np.isfinite(gain_db)):
        raise CompressionError("powers or gains hold NaN or infinity")
    if np.any(np.diff(power_dbm) <= 0):
        raise CompressionError("input power must rise from step to step")
    if abs(gain_db[1] - gain_db[0]) > LINEAR_DB:
        raise CompressionError(f"gain moves {gain_db[1] - gain_db[0]:+.3f} dB between the two "
                               f"lowest steps, so the first is no small-signal reference")

    # Find the first step at or past the drop
    level = gain_db[0] - compression
    below = np.flatnonzero(gain_db <= level)
    if below.size == 0:
        raise CompressionError(f"gain falls at most {gain_db[0] - gain_db.min():.3f} dB up to "
                               f"{power_dbm[-1]:.2f} dBm")
    index = below[0]
    fraction = (level - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    return float(power_dbm[index - 1] + fraction * (power_dbm[index] - power_dbm[index - 1]))


def next_level(gains, reference_db, compression=COMPRESSION_DB, step=STEP_DB,
               lowest=LOWEST_DBM, highest=HIGHEST_DBM):
    """The next power to run, or None once the compression point is bracketed.

    gains maps each power run so far, the specification's level included, to its gain.
    The search steps up from that level while the gain holds within compression dB of
    reference_db, and down while it does not.
    """
    if ROW_DBM not in gains:
        return ROW_DBM
    compressed = {power: reference_db - gain >= compression for power, gain in gains.items()}
    searched = sorted(power for power in gains if power >= lowest)
    if compressed[ROW_DBM]:
        lowest_run = searched[0]
        if not compressed[lowest_run]:
            return None
        below = lowest_run - step
        if below < lowest:
            raise CompressionError(f"gain is still compressed at {lowest_run:g} dBm")
        return below
    highest_run = searched[-1]
    if compressed[highest_run]:
        return None
    above = highest_run + step
    if above > highest:
        raise CompressionError(f"gain is still within {compression:g} dB at {highest_run:g} dBm")
    return above


# The settled bias under drive

@dataclass(frozen=True)
class Probes:
    """Nets and devices of the macro that the settling reads and sets."""

    feed: str
    vbias1: str
    bias1: str
    bias2: str
    stage1: tuple
    stage2: tuple
    transistors: tuple = ()

    @property
    def devices(self):
        return (*self.stage1, *self.stage2)

    def vectors(self):
        nets = (self.feed, self.vbias1, self.bias1, self.bias2, "rfout", "vss", "src")
        return [*(f"v({net})" for net in nets), "i(vsup)",
                *(f"@q.{device}.qnpn13g2[{quantity}]" for device in self.devices
                  for quantity in ("ib", "p")),
                *(f"v({device}.t)" for device in self.devices),
                *(probe for probe, _ in self.transistors)]


def find_probes(netlist_text, top_text=None):
    """The stages' devices by their collectors, each base feed's bias node B, and every
    transistor whose channel ends on node N.

    B is the far end of the resistor that joins each stage's vbias net to its bias cell:
    the one resistor on vbias that does not lead on to the stage's base feed. Node N may
    carry capacitors, that one resistor from vbias2 and transistors; anything else would
    carry a DC current that the settling does not count, so it is refused.
    """
    devices = deck.kit_devices(netlist_text, top_text)
    transistors = []
    for path, device, nodes in devices:
        if FEED not in nodes:
            continue
        model = device.model.lower()
        name = ".".join(path)
        # Lb2 in the inductor cell carries stage 2's base current, read at the device
        if model in ("cap_cmim", "radka28_inductors"):
            continue
        if model == "rppd" and set(nodes[:2]) == {FEED, VBIAS[1]}:
            continue
        if deck.MOS.fullmatch(model) and FEED in (nodes[0], nodes[2]):
            # A p-channel device sources its drain current into its drain
            sign = 1 if (nodes[0] == FEED) == model.endswith("pmos") else -1
            transistors.append((f"@n.{name}.n{model}[ids]", sign))
            continue
        if deck.MOS.fullmatch(model) and FEED not in (nodes[0], nodes[2]):
            continue
        raise deck.NetlistError(f"{name} ({device.model}) joins node N {FEED} in a way that "
                                f"the settling does not count")
    stages = []
    for collector in STAGE_COLLECTORS:
        found = tuple(".".join(path) for path, device, nodes in devices
                      if device.model.lower() == "npn13g2" and nodes[0] == collector)
        if not found:
            raise deck.NetlistError(f"no npn13G2 has its collector on {collector}")
        stages.append(found)
    biases = []
    for vbias, onward in zip(VBIAS, BASE_FEED_ENDS):
        ends = [nodes[1] if nodes[0] == vbias else nodes[0]
                for _, device, nodes in devices
                if device.model.lower() == "rppd" and vbias in nodes[:2]]
        ends = [end for end in ends if end != onward]
        if len(ends) != 1:
            raise deck.NetlistError(f"{vbias} meets {len(ends)} resistors besides the base "
                                    f"feed's ({', '.join(ends) or 'none'}), not one")
        biases.append(ends[0])
    return Probes(feed=FEED, vbias1=VBIAS[0], bias1=biases[0], bias2=biases[1],
                  stage1=stages[0], stage2=stages[1], transistors=tuple(transistors))


def window_means(time, values, edges):
    """Mean of a waveform between each pair of successive edges (s).

    The running trapezoidal integral is interpolated at each edge, so a window that ends
    between two time points still spans exactly its length: a tone cycle cut short by
    part of a time step would shift its mean by a good part of the ripple.
    """
    time, values = supply.waveform(time, values)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise supply.WaveformError("window edges must rise")

    # An edge computed in whole cycles may land a rounding error past the last time point
    slack = 1e-6 / TONE_HZ
    if edges[0] < time[0] - slack or edges[-1] > time[-1] + slack:
        raise supply.WaveformError(f"window {edges[0]:g} to {edges[-1]:g} s lies outside the "
                                   f"run ({time[0]:g} to {time[-1]:g} s)")
    if np.count_nonzero((time >= edges[0]) & (time <= edges[-1])) < 4 * (edges.size - 1):
        raise supply.WaveformError("too few time points in the windows")
    integral = cumulative_trapezoid(values, time, initial=0)
    edges = np.clip(edges, time[0], time[-1])
    return np.diff(np.interp(edges, time, integral)) / np.diff(edges)


def window_mean(time, values, start, stop):
    return float(window_means(time, values, (start, stop))[0])


def cycle_means(time, values, start, cycles):
    """Mean of each whole tone cycle from start, and the middle time of each."""
    edges = start + np.arange(cycles + 1) / TONE_HZ
    return (edges[:-1] + edges[1:]) / 2, window_means(time, values, edges)


def drift_mv_per_us(time, values, start, cycles):
    """Slope of a straight line through the cycle means, in mV/us."""
    middles, means = cycle_means(time, values, start, cycles)
    return float(np.polyfit(middles, means, 1)[0]) * 1e-3


@dataclass(frozen=True)
class Reading:
    """Means over the read window of one run, the drift of the slow nodes, and the gain."""

    feed: float
    vbias1: float
    feed_drift: float
    vbias1_drift: float
    bias1: float
    bias2: float
    base1: float
    base2: float
    power: dict
    temperature: dict
    idd: float
    gain_db: float
    source_dbm: float
    held: float = 0.0

    @property
    def drifts(self):
        return (self.vbias1_drift, self.feed_drift)


@dataclass(frozen=True)
class Feed:
    """The DC feeds of both stages' bases, from the quiescent operating point.

    Stage 1's base current crosses Rf from B1 to vbias1. Stage 2's comes from B2 through Rf
    and RN to node N, less what the transistors on N give it (held). Each device heats by
    its own thermal resistance times its power. The feeds give the first step of each
    settling; the device's base current output differs from the base terminal's under a
    strong tone, so the drifts judge the settled bias.
    """

    rf1: float
    r2: float
    thermal: dict

    @classmethod
    def from_quiescent(cls, reading):
        rf1 = (reading.bias1 - reading.vbias1) / reading.base1
        r2 = (reading.bias2 - reading.feed) / (reading.base2 - reading.held)
        for name, value in (("Rf of stage 1", rf1), ("Rf + RN of stage 2", r2)):
            if not 100 < value < 1e6:
                raise SettleError(f"{name} reads {value:.4g} ohm at the operating point")
        thermal = {device: reading.temperature[device] / reading.power[device]
                   for device in reading.power}
        return cls(rf1=rf1, r2=r2, thermal=thermal)

    def residuals(self, reading):
        """How far vbias1 and N sit above the voltage that their feeds give them (V)."""
        return (reading.vbias1 - (reading.bias1 - self.rf1 * reading.base1),
                reading.feed - (reading.bias2 - self.r2 * (reading.base2 - reading.held)))

    def slopes(self, reading, kelvin):
        """d(residual)/dV of each feed: its drop grows by R Ib / VT for each volt the base
        rises."""
        thermal_volts = BOLTZMANN_VOLTS * kelvin
        return (1 + self.rf1 * reading.base1 / thermal_volts,
                1 + self.r2 * (reading.base2 - reading.held) / thermal_volts)

    def heated(self, reading):
        """Each device's temperature rise at the power it takes under the tone (K)."""
        return {device: self.thermal[device] * power for device, power in reading.power.items()}


@dataclass(frozen=True)
class State:
    """The start of a run: vbias1, node N and each stage device's temperature rise."""

    vbias1: float
    feed: float
    temperature: dict = field(default_factory=dict)

    @property
    def starts(self):
        return (self.vbias1, self.feed)

    def ic(self, probes):
        values = {probes.vbias1: self.vbias1, probes.feed: self.feed,
                  **{f"{device}.t": rise for device, rise in self.temperature.items()}}
        return ".ic " + " ".join(f"v({node})={value:.7f}" for node, value in values.items())


def next_start(state, reading, feed, kelvin, slopes, previous=None):
    """The next start, by Newton's method on the drift of vbias1 and of N.

    slopes holds each node's d(drift)/dV so far, or None. A secant through the last two runs
    replaces it where the start moved enough and the secant falls as it must. Without a
    slope, the step comes from the feed's own balance instead. Returns the next State and
    the slopes.
    """
    slopes = list(slopes or (None, None))
    if previous is not None:
        old_state, old_reading = previous
        for index, (start, old_start, drift, old_drift) in enumerate(zip(
                state.starts, old_state.starts, reading.drifts, old_reading.drifts)):
            moved = start - old_start
            if abs(moved) > SECANT_VOLTS and (drift - old_drift) / moved < 0:
                slopes[index] = (drift - old_drift) / moved
    balance = feed.residuals(reading)
    estimates = feed.slopes(reading, kelvin)
    targets = [start - (drift / slope if slope is not None else residual / estimate)
               for start, drift, slope, residual, estimate in zip(
                   state.starts, reading.drifts, slopes, balance, estimates)]
    return State(*targets, temperature=feed.heated(reading)), tuple(slopes)


def settled(state, feed, reading, drift=TOLERANCE_MV_PER_US, kelvin=TOLERANCE_KELVIN):
    still = all(abs(value) < drift for value in reading.drifts)
    heated = feed.heated(reading)
    steady = all(abs(heated[device] - state.temperature.get(device, math.inf)) < kelvin
                 for device in heated)
    return still and steady


def first_guess(operating, solved, power_dbm):
    """A start for a new power from the nearest one solved, its shifts scaled with power.

    operating is the State at the operating point, and solved maps each power to its
    settled State. The rectified base currents, and so the shifts, grow about as the power.
    """
    nearest = min(solved, key=lambda level: abs(level - power_dbm))
    state = solved[nearest]
    scale = 10 ** ((power_dbm - nearest) / 10)

    def scaled(quiet, settled_value):
        return quiet + (settled_value - quiet) * scale

    return State(vbias1=scaled(operating.vbias1, state.vbias1),
                 feed=scaled(operating.feed, state.feed),
                 temperature={device: scaled(operating.temperature[device], rise)
                              for device, rise in state.temperature.items()})


# Runs

class Bench:
    """Runs the macro in its fixture under a tone that starts from a given bias."""

    def __init__(self, setup, probes):
        self.setup = setup
        self.probes = probes
        self.count = 0

    def deck_text(self, run, power_dbm, stop, state, step):
        vectors = self.probes.vectors()
        return "\n".join([
            f"radka28 continuous tone of {power_dbm:g} dBm, run {run}",
            deck.includes(self.setup),
            "",
            "* 28 GHz tone of the available power from a 50 ohm source, from the operating point",
            f"Vsrc src 0 dc 0 sin(0 {source_peak(power_dbm):.9g} {TONE_HZ:g} 0)",
            "Rsrc src rfin 50",
            "Rload rfout vss 50",
            "",
            "* Start from the bias that the tone will hold",
            state.ic(self.probes) if state is not None else "",
            "",
            "* A charge tolerance of 1e-15 C: the configuration's 1e-16 stops a strong tone with",
            "* a time step too small on the extracted DAC",
            ".options method=gear reltol=1e-4 chgtol=1e-15",
            "",
            ".control",
            "save " + " ".join(vectors),
            f"tran {step:g} {stop:g} 0 {step:g}",
            "set filetype=ascii",
            f"write {run}.raw " + " ".join(vectors),
            ".endc",
            "",
            ".end",
            ""])

    def tone(self, power_dbm, state, cycles=TONE_CYCLES, read_cycles=READ_CYCLES):
        """One run of the tone; returns the plot and the reading over its last cycles."""
        self.count += 1
        run = f"tone{self.count:02d}"
        folder = Path(self.setup.folder)
        stop = cycles / TONE_HZ
        log = deck.run_stepped(folder, run,
                               lambda step: self.deck_text(run, power_dbm, stop, state, step),
                               MAX_STEPS)
        if "transient op" in log.lower():
            raise SettleError(f"{run}: the operating point converged only as a transient")
        deck.analysis_temperature(log, self.setup.temperature)
        plot = ngspice.read_raw(folder / f"{run}.raw")
        return plot, read(plot, self.probes, cycles - read_cycles, read_cycles)


def vector(plot, name):
    # ngspice writes a saved device current as i(@device[ib])
    return (plot[name] if name in plot else plot[f"i({name})"]).real


def read(plot, probes, first_cycle, cycles):
    time = plot["time"].real
    start = first_cycle / TONE_HZ
    stop = start + cycles / TONE_HZ

    def mean(name):
        return window_mean(time, vector(plot, name), start, stop)

    def drift(net):
        return drift_mv_per_us(time, vector(plot, f"v({net})"), start, cycles)

    def device_sum(devices, quantity):
        return sum(mean(f"@q.{device}.qnpn13g2[{quantity}]") for device in devices)

    source = tone_amplitude(time, vector(plot, "v(src)"), start, stop)
    output = tone_amplitude(time, vector(plot, "v(rfout)") - vector(plot, "v(vss)"), start, stop)
    return Reading(feed=mean(f"v({probes.feed})"), vbias1=mean(f"v({probes.vbias1})"),
                   feed_drift=drift(probes.feed), vbias1_drift=drift(probes.vbias1),
                   bias1=mean(f"v({probes.bias1})"), bias2=mean(f"v({probes.bias2})"),
                   base1=device_sum(probes.stage1, "ib"), base2=device_sum(probes.stage2, "ib"),
                   power={device: mean(f"@q.{device}.qnpn13g2[p]") for device in probes.devices},
                   temperature={device: mean(f"v({device}.t)") for device in probes.devices},
                   idd=-mean("i(vsup)"), gain_db=20 * np.log10(output / (source / 2)),
                   source_dbm=float(available_dbm(source)),
                   held=sum(sign * mean(probe) for probe, sign in probes.transistors))


def quiescent(plot, probes):
    """The operating point, from the first time point of a run that started from it."""
    def value(name):
        return float(vector(plot, name)[0])

    devices = probes.devices
    return Reading(feed=value(f"v({probes.feed})"), vbias1=value(f"v({probes.vbias1})"),
                   feed_drift=0.0, vbias1_drift=0.0,
                   bias1=value(f"v({probes.bias1})"), bias2=value(f"v({probes.bias2})"),
                   base1=sum(value(f"@q.{device}.qnpn13g2[ib]") for device in probes.stage1),
                   base2=sum(value(f"@q.{device}.qnpn13g2[ib]") for device in probes.stage2),
                   power={device: value(f"@q.{device}.qnpn13g2[p]") for device in devices},
                   temperature={device: value(f"v({device}.t)") for device in devices},
                   idd=-value("i(vsup)"), gain_db=math.nan, source_dbm=math.nan,
                   held=sum(sign * value(probe) for probe, sign in probes.transistors))


def settle(bench, feed, power_dbm, start, kelvin, slopes=None, first=None):
    """Run the tone from start, moving the start by Newton's method until the bias holds.

    slopes, where given, are the nodes' drift slopes to begin with, and first the reading of
    a run already made from start. Returns the settled state, its reading, the slopes and
    the number of runs.
    """
    state, previous = start, None
    for number in range(1, MAX_RUNS + 1):
        if number == 1 and first is not None:
            reading = first
        else:
            _, reading = bench.tone(power_dbm, state)
        print(f"  {power_dbm:g} dBm, run {number}: vbias1 {1e3 * state.vbias1:.3f} mV, "
              f"N {1e3 * state.feed:.3f} mV, drifting {reading.vbias1_drift:+.2f} and "
              f"{reading.feed_drift:+.2f} mV/us, gain {reading.gain_db:.3f} dB", flush=True)
        if settled(state, feed, reading):
            return state, reading, slopes, number
        following, slopes = next_start(state, reading, feed, kelvin, slopes, previous)
        state, previous = following, (state, reading)
    raise SettleError(f"the bias under {power_dbm:g} dBm did not settle in {MAX_RUNS} runs")


def main():
    setup = deck.Setup.from_environment()
    kelvin = setup.temperature + 273.15
    try:
        probes = find_probes(Path(setup.netlist).read_text())
        print(f"stage 1 {', '.join(probes.stage1)}; stage 2 {', '.join(probes.stage2)}; "
              f"B at {probes.bias1} and {probes.bias2}", flush=True)
        bench = Bench(setup, probes)

        # Calibrate the feeds at the operating point, from the first run's first point
        plot, reading = bench.tone(REFERENCE_DBM[0], None)
        operating = quiescent(plot, probes)
        feed = Feed.from_quiescent(operating)
        print(f"operating point: N {1e3 * operating.feed:.3f} mV, stage base currents "
              f"{1e6 * operating.base1:.3f} and {1e6 * operating.base2:.3f} uA, Rf {feed.rf1:.0f} "
              f"ohm, Rf + RN {feed.r2:.0f} ohm", flush=True)

        # Settle each power's bias and read its gain
        quiet = State(operating.vbias1, operating.feed, operating.temperature)
        start, results, slopes = quiet, {}, None
        power, first = REFERENCE_DBM[0], reading
        while power is not None:
            state, reading, slopes, runs = settle(bench, feed, power, start, kelvin, slopes,
                                                  first)
            results[power] = (state, reading)
            print(f"{power:g} dBm: gain {reading.gain_db:.3f} dB, N {1e3 * state.feed:.3f} mV "
                  f"({1e3 * (state.feed - operating.feed):+.3f}), supply {1e3 * reading.idd:.3f} "
                  f"mA, {runs} runs", flush=True)
            if power == REFERENCE_DBM[0]:
                power, first = REFERENCE_DBM[1], None
            else:
                reference_db = results[REFERENCE_DBM[0]][1].gain_db
                searched = {level: reading.gain_db for level, (_, reading) in results.items()
                            if level not in REFERENCE_DBM}
                power = next_level(searched, reference_db)
            if power is not None:
                solved = {level: state for level, (state, _) in results.items()}
                start = first_guess(quiet, solved, power)

        levels = sorted(results)
        point = compression_point([results[level][1].source_dbm for level in levels],
                                  [results[level][1].gain_db for level in levels])

        # Hold the tone at the specification's level from its settled bias
        state, reading = results[ROW_DBM]
        _, held = bench.tone(ROW_DBM, state, HOLD_CYCLES, HOLD_READ_CYCLES)
        print(f"held {1e9 * HOLD_CYCLES / TONE_HZ:.0f} ns at {ROW_DBM:g} dBm: gain "
              f"{held.gain_db:.3f} dB, N drifts {held.feed_drift:+.3f} mV/us and vbias1 "
              f"{held.vbias1_drift:+.3f} mV/us", flush=True)
    except (SettleError, CompressionError, deck.SimulationError, deck.NetlistError,
            ngspice.OutputError, supply.WaveformError) as error:
        print(f"p1db bench failed: {error}", file=sys.stderr)
        return 1

    reference_db = results[REFERENCE_DBM[0]][1].gain_db
    print(f"ip1db_dbm = {point:.3f}")
    print(f"gain_drop_db = {reference_db - held.gain_db:.3f}")
    print(f"n_shift_mv = {1e3 * (held.feed - operating.feed):.3f}")
    print(f"idd_drive_ma = {1e3 * held.idd:.4f}")
    print(f"n_drift_mv_per_us = {abs(held.feed_drift):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
