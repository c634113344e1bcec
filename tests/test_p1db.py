"""Continuous-tone compression bench tests"""

import math

import numpy as np
import pytest

from radka28 import ngspice, supply
from radka28.benches import deck
from radka28.benches import p1db
from radka28.benches.p1db import (CompressionError, Feed, Reading, State, available_dbm,
                                  compression_point, cycle_means, drift_mv_per_us, find_probes,
                                  first_guess, next_level, next_start, settled, source_peak,
                                  window_means)
from radka28.post.tran import TONE_HZ

PERIOD = 1 / TONE_HZ
DEVICES = ("xdut.xcore.x127", "xdut.xcore.x128", "xdut.xcore.xstage2_xq2")


def uneven_time(stop, step=1e-12, seed=3):
    """Time points about step apart to stop, as ngspice ends a run, and never on a cycle's
    edge by design."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.0, int(stop / (0.6 * step)) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1 * step], stop)


# Window means and drifts

def test_cycle_means_of_a_tone_on_an_offset():
    time = uneven_time(3e-9)
    values = 0.83 + 4.5e-3 * np.sin(2 * np.pi * TONE_HZ * time + 0.4)
    middles, means = cycle_means(time, values, 1e-9, 56)
    assert means.shape == (56,)
    assert middles[0] == pytest.approx(1e-9 + PERIOD / 2)
    assert np.max(np.abs(means - 0.83)) < 5e-6


def test_window_mean_of_a_ramp_is_its_middle():
    time = uneven_time(2e-9)
    values = 0.5 + 2e6 * time
    means = window_means(time, values, [0.3e-9, 0.71e-9, 1.5e-9])
    assert means == pytest.approx([0.5 + 2e6 * 0.505e-9, 0.5 + 2e6 * 1.105e-9], rel=1e-9)


def test_drift_of_a_rising_and_a_falling_node():
    time = uneven_time(3e-9)
    tone = 4.5e-3 * np.sin(2 * np.pi * TONE_HZ * time)
    rising = 0.82 + 5e3 * time + tone
    falling = 0.82 - 2e3 * time + tone
    assert drift_mv_per_us(time, rising, 1e-9, 56) == pytest.approx(5.0, abs=0.1)
    assert drift_mv_per_us(time, falling, 1e-9, 56) == pytest.approx(-2.0, abs=0.1)


def test_window_refuses_what_it_cannot_read():
    time = uneven_time(2e-9)
    values = np.ones_like(time)
    with pytest.raises(supply.WaveformError, match="outside"):
        window_means(time, values, [1e-9, 2.5e-9])
    with pytest.raises(supply.WaveformError, match="rise"):
        window_means(time, values, [1e-9, 0.5e-9])
    with pytest.raises(supply.WaveformError, match="too few"):
        window_means(time[::200], values[::200], [0.1e-9, 0.2e-9, 0.3e-9])
    with pytest.raises(supply.WaveformError, match="NaN"):
        window_means(time, np.where(time > 1e-9, np.nan, values), [0.5e-9, 1.5e-9])


# Power steps

def test_source_peak_gives_back_its_power():
    for power in (-50.0, -22.0, -14.0):
        assert available_dbm(source_peak(power)) == pytest.approx(power, abs=1e-9)
    assert source_peak(-40.0) == pytest.approx(6.32456e-3, rel=1e-5)


def test_search_starts_at_the_specification_level():
    assert next_level({}, 17.3) == p1db.ROW_DBM


def test_search_steps_down_from_a_compressed_level():
    gains = {-22.0: 15.0}
    assert next_level(gains, 17.3) == -24.0
    gains[-24.0] = 15.9
    assert next_level(gains, 17.3) == -26.0
    gains[-26.0] = 16.5
    assert next_level(gains, 17.3) is None


def test_search_steps_up_from_an_uncompressed_level():
    gains = {-22.0: 16.9}
    assert next_level(gains, 17.3) == -20.0
    gains[-20.0] = 16.6
    assert next_level(gains, 17.3) == -18.0
    gains[-18.0] = 16.2
    assert next_level(gains, 17.3) is None


def test_search_gives_up_at_the_ends():
    with pytest.raises(CompressionError, match="still compressed"):
        next_level({-22.0: 14.0, -24.0: 14.5, -26.0: 15.0, -28.0: 15.5, -30.0: 15.9,
                    -32.0: 16.1, -34.0: 16.2}, 17.3)
    with pytest.raises(CompressionError, match="still within"):
        next_level({level: 17.2 for level in range(-22, -13, 2)}, 17.3)


# Settling

def reading(vbias1=0.855, feed=0.82, drifts=(0.0, 0.0), base1=7e-6, base2=4e-6, held=0.0,
            power=None, temperature=None, bias1=0.8725, bias2=0.873):
    power = power or {device: 2.8e-3 for device in DEVICES}
    temperature = temperature or {device: 4.9 for device in DEVICES}
    return Reading(feed=feed, vbias1=vbias1, feed_drift=drifts[1], vbias1_drift=drifts[0],
                   bias1=bias1, bias2=bias2, base1=base1, base2=base2, power=power,
                   temperature=temperature, idd=9e-3, gain_db=17.0, source_dbm=-22.0, held=held)


def test_feed_from_the_operating_point():
    quiet = reading(vbias1=0.855, feed=0.83, base1=7e-6, base2=4e-6, held=0.5e-6,
                    bias1=0.8725, bias2=0.8703)
    feed = Feed.from_quiescent(quiet)
    assert feed.rf1 == pytest.approx(0.0175 / 7e-6)
    assert feed.r2 == pytest.approx(0.0403 / 3.5e-6)
    assert feed.thermal[DEVICES[2]] == pytest.approx(4.9 / 2.8e-3)

    # The balance of the operating point itself is nil, and a lower N lies below its feed
    assert feed.residuals(quiet) == pytest.approx((0.0, 0.0), abs=1e-12)
    lower = reading(vbias1=0.855, feed=0.82, base1=7e-6, base2=4e-6, held=0.5e-6,
                    bias1=0.8725, bias2=0.8703)
    assert feed.residuals(lower)[1] == pytest.approx(-0.01)


def test_feed_refuses_an_unreadable_operating_point():
    with pytest.raises(p1db.SettleError, match="Rf of stage 1"):
        Feed.from_quiescent(reading(base1=-7e-6))
    with pytest.raises(p1db.SettleError, match="RN"):
        Feed.from_quiescent(reading(feed=0.9))


class LinearNode:
    """Drifts of two nodes that each fall linearly to its own settled voltage."""

    def __init__(self, settled_at=(0.8548, 0.8102), slopes=(-800.0, -8000.0)):
        self.settled_at = settled_at
        self.slopes = slopes

    def reading(self, state, base2=6e-6):
        drifts = tuple(slope * (start - target) for slope, start, target
                       in zip(self.slopes, state.starts, self.settled_at))
        return reading(vbias1=state.vbias1, feed=state.feed, drifts=drifts, base2=base2,
                       bias1=0.872)


def test_newton_reaches_a_settled_bias():
    feed = Feed(rf1=2445.0, r2=11533.0, thermal={device: 1747.0 for device in DEVICES})
    nodes = LinearNode()
    state = State(0.8554, 0.8298, {device: 4.9 for device in DEVICES})
    slopes, previous = None, None
    for _ in range(6):
        now = nodes.reading(state)
        state, slopes, previous = (*next_start(state, now, feed, 300.15, slopes, previous),
                                   (state, now))
    assert state.starts == pytest.approx(nodes.settled_at, abs=1e-7)
    assert slopes == pytest.approx(nodes.slopes, rel=1e-6)
    assert state.temperature[DEVICES[0]] == pytest.approx(1747.0 * 2.8e-3)


def test_a_rising_secant_is_not_taken():
    feed = Feed(rf1=2445.0, r2=11533.0, thermal={device: 1747.0 for device in DEVICES})
    old, new = State(0.855, 0.830), State(0.855, 0.820)
    before = reading(feed=0.830, drifts=(0.0, -40.0))
    after = reading(feed=0.820, drifts=(0.0, -50.0))
    _, slopes = next_start(new, after, feed, 300.15, (None, -9000.0), (old, before))
    assert slopes == (None, -9000.0)


def test_settled_needs_still_nodes_and_steady_temperatures():
    feed = Feed(rf1=2445.0, r2=11533.0, thermal={device: 1750.0 for device in DEVICES})
    state = State(0.855, 0.82, {device: 4.9 for device in DEVICES})
    assert settled(state, feed, reading(drifts=(0.5, -1.5)))
    assert not settled(state, feed, reading(drifts=(0.5, -2.5)))
    assert not settled(state, feed, reading(drifts=(-3.0, 0.5)))
    hot = {device: 3e-3 for device in DEVICES}
    assert not settled(state, feed, reading(power=hot))
    assert not settled(State(0.855, 0.82), feed, reading())


def test_first_guess_scales_the_nearest_shift_with_power():
    quiet = State(0.855, 0.830, {"q": 4.8})
    solved = {-50.0: quiet, -22.0: State(0.854, 0.810, {"q": 5.3}),
              -24.0: State(0.8545, 0.817, {"q": 5.1})}
    guess = first_guess(quiet, solved, -26.0)
    scale = 10 ** (-0.2)
    assert guess.feed == pytest.approx(0.830 - 0.013 * scale)
    assert guess.vbias1 == pytest.approx(0.855 - 0.0005 * scale)
    assert guess.temperature["q"] == pytest.approx(4.8 + 0.3 * scale)
    assert first_guess(quiet, solved, -20.0).feed == pytest.approx(0.830 - 0.020 * 10 ** 0.2)


def test_start_sets_each_slow_node():
    probes = p1db.Probes(feed="xdut.feed2", vbias1="xdut.xcore.vbias1", bias1="b1", bias2="b2",
                         stage1=DEVICES[:2], stage2=DEVICES[2:])
    line = State(0.8551234, 0.8202, {DEVICES[2]: 5.25}).ic(probes)
    assert line == (".ic v(xdut.xcore.vbias1)=0.8551234 v(xdut.feed2)=0.8202000 "
                    "v(xdut.xcore.xstage2_xq2.t)=5.2500000")


# Probes of the macro

FLAT_CORE = """.subckt radka28_core VDD VSS rfin itrim1 itrim2 nbias EN lbin1 base1 emitter1
+ collector1 supply1 feed2 base2 collector2 supply2 output2
X127 collector1 base1 emitter1 VSS npn13g2 nx=8
X128 collector1 base1 emitter1 VSS npn13g2 nx=8
Xbias1_XQREP xbias1_x xbias1_base VSS VSS npn13g2 nx=1
Xstage2_XQ2 collector2 base2 VSS VSS npn13g2 nx=8
X117 xbias1_b vbias1 VSS rppd l=4.54u w=0.5u
X159 lbin1 vbias1 VSS rppd l=6.27u w=0.5u
X65 vbias2 xbias2_b VSS rppd l=4.54u w=0.5u
X34 feed2 vbias2 VSS rppd l=17.62u w=0.5u
X12 feed2 VSS cap_cmim l=60u w=60u
X22 vbias2 VSS cap_cmim l=81.6u w=68.8u
{extra}.ends radka28_core
"""


def core(extra=""):
    return FLAT_CORE.replace("{extra}", extra)


def test_probes_of_a_flat_core():
    probes = find_probes(core())
    assert probes.stage1 == DEVICES[:2]
    assert probes.stage2 == DEVICES[2:]
    assert (probes.bias1, probes.bias2) == ("xdut.xcore.xbias1_b", "xdut.xcore.xbias2_b")
    assert probes.transistors == ()
    vectors = probes.vectors()
    assert "@q.xdut.xcore.xstage2_xq2.qnpn13g2[ib]" in vectors
    assert "v(xdut.xcore.x127.t)" in vectors


def test_transistors_on_node_n_are_counted_with_their_sign():
    probes = find_probes(core("XH6 feed2 hold_o VDD VDD sg13_lv_pmos l=0.5u w=32u ng=8 m=1\n"
                              "XH7 feed2 hold_g VSS VSS sg13_lv_nmos l=1u w=1u ng=1 m=1\n"
                              "XH8 hold_o feed2 hold_t VSS sg13_lv_nmos l=1u w=1u ng=1 m=1\n"))
    assert probes.transistors == (("@n.xdut.xcore.xh6.nsg13_lv_pmos[ids]", 1),
                                  ("@n.xdut.xcore.xh7.nsg13_lv_nmos[ids]", -1))


def test_an_uncounted_path_into_node_n_is_refused():
    with pytest.raises(deck.NetlistError, match="x35"):
        find_probes(core("X35 feed2 VDD VSS rppd l=100u w=0.5u\n"))
    with pytest.raises(deck.NetlistError, match="xdut.xcore.vbias2 meets 2"):
        find_probes(core("X66 vbias2 spare VSS rppd l=10u w=0.5u\n"))
    with pytest.raises(deck.NetlistError, match="collector2"):
        find_probes(core().replace("Xstage2_XQ2 collector2", "Xstage2_XQ2 collector3"))


def raw(probes, length=3e-9, feed=0.82, drift=4e3, ib2=6e-6):
    """A run's vectors: a tone on every node, N drifting, stage 2 drawing ib2."""
    time = uneven_time(length)
    tone = np.sin(2 * np.pi * TONE_HZ * time)
    flat = np.ones_like(time)
    vectors = {"time": time.astype(complex)}
    values = {f"v({probes.feed})": feed + drift * time + 4e-3 * tone,
              f"v({probes.vbias1})": 0.855 * flat, f"v({probes.bias1})": 0.873 * flat,
              f"v({probes.bias2})": 0.873 * flat, "v(rfout)": 0.1 * tone, "v(vss)": 0 * flat,
              "v(src)": 0.01 * tone, "i(vsup)": -9e-3 * flat}
    for device in probes.devices:
        values[f"i(@q.{device}.qnpn13g2[ib])"] = (ib2 if device in probes.stage2 else 3.5e-6) * (
            1 + tone)
        values[f"@q.{device}.qnpn13g2[p]"] = 2.8e-3 * flat
        values[f"v({device}.t)"] = 4.9 * flat
    for name, value in values.items():
        vectors[name] = value.astype(complex)
    kinds = {name: "voltage" for name in vectors}
    return ngspice.RawData("test", "tone", "Transient Analysis", kinds, vectors)


def test_read_of_a_run():
    probes = find_probes(core())
    result = p1db.read(raw(probes), probes, 28, 56)
    assert result.feed_drift == pytest.approx(4.0, abs=0.1)
    assert result.vbias1_drift == pytest.approx(0.0, abs=1e-6)
    assert result.feed == pytest.approx(0.82 + 4e3 * 2e-9, abs=1e-7)
    assert result.base2 == pytest.approx(6e-6, rel=1e-4)
    assert result.base1 == pytest.approx(7e-6, rel=1e-4)
    assert result.gain_db == pytest.approx(20 * math.log10(0.1 / 0.005), abs=0.01)
    assert result.source_dbm == pytest.approx(available_dbm(0.01), abs=0.01)
    assert result.idd == pytest.approx(9e-3)


def test_read_refuses_a_run_without_a_probe():
    probes = find_probes(core())
    plot = raw(probes)
    del plot["i(@q.xdut.xcore.xstage2_xq2.qnpn13g2[ib])"]
    with pytest.raises(ngspice.OutputError, match="xstage2_xq2"):
        p1db.read(plot, probes, 28, 56)
    with pytest.raises(supply.WaveformError, match="outside"):
        p1db.read(raw(probes, length=2e-9), probes, 28, 56)


# Compression point

def bent_gain(power_dbm):
    """13.4 dB flat up to -20 dBm, then 0.25 dB less for every dB more, so -1 dB at -16 dBm."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    return 13.4 - 0.25 * np.clip(power_dbm + 20, 0, None)


def test_available_power_of_the_tone():
    assert available_dbm(6.32456e-3) == pytest.approx(-40.0, abs=1e-4)
    assert available_dbm(2 * 6.32456e-3) == pytest.approx(-40.0 + 20 * np.log10(2), abs=1e-4)


def test_compression_point_of_a_known_curve():
    powers = np.arange(-40.3, -9, 1.5)
    assert not np.any(np.isclose(powers, -16))
    assert compression_point(powers, bent_gain(powers)) == pytest.approx(-16.0, abs=1e-9)


def test_compression_point_of_uneven_steps():
    powers = np.array([-50.0, -46.0, -22.0, -20.0, -18.0, -16.0, -14.0])
    assert compression_point(powers, bent_gain(powers)) == pytest.approx(-16.0, abs=1e-9)


def test_compression_takes_the_first_crossing():
    # Expansion of 0.3 dB before the fall still reads against the lowest step
    powers = np.arange(-40, -5, 2.0)
    gains = bent_gain(powers) + 0.3 * np.exp(-((powers + 24) / 3) ** 2)
    point = compression_point(powers, gains)
    assert -17 < point < -15
    assert compression_point(powers, bent_gain(powers), compression=0.5) == pytest.approx(-18.0)


def test_uncompressed_sweep_fails():
    powers = np.arange(-40, -26, 2.0)
    with pytest.raises(CompressionError, match="falls at most"):
        compression_point(powers, bent_gain(powers))


def test_compression_input_faults():
    powers = np.arange(-40, -9, 2.0)
    gains = bent_gain(powers)
    with pytest.raises(CompressionError, match="rise"):
        compression_point(powers[::-1], gains[::-1])
    with pytest.raises(CompressionError, match="NaN"):
        compression_point(powers, np.where(powers == -30, np.nan, gains))
    with pytest.raises(CompressionError, match="small-signal"):
        compression_point(powers[5:], gains[5:] + np.where(powers[5:] == powers[5], 0.2, 0))
    with pytest.raises(CompressionError, match="against"):
        compression_point(powers, gains[:-1])
