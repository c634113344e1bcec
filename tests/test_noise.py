"""Noise figure tests"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import Boltzmann

from radka28 import noise, rf
from radka28.ngspice import OutputError, RawData, read_raw

PAD = Path(__file__).resolve().parent / "cases" / "pad6db"

# Pad loss of exactly 4 (6.02 dB), so F = 1 + 3 T / 290 K for a pad at T.
LOSS = 4.0


def pad_noise_figure(case, source_kelvin):
    plot = read_raw(PAD / f"noise_{case}.raw")
    mask = rf.band_mask(plot["frequency"])
    return noise.noise_figure_db(noise.noise_power(plot, "inoise_spectrum")[mask], 50,
                                 source_kelvin)


def test_pad_at_290_k_reads_6_db():
    figure = pad_noise_figure("290k", 290)
    assert len(figure) == 5
    assert np.all(np.abs(figure - 6.0) < 0.1)
    assert figure == pytest.approx(10 * math.log10(LOSS), abs=1e-3)


def test_pad_at_85_c_reads_6_72_db():
    figure = pad_noise_figure("85c", 358.15)
    expected = 10 * math.log10(1 + (LOSS - 1) * 358.15 / 290)
    assert expected == pytest.approx(6.72, abs=0.01)
    assert figure == pytest.approx(expected, abs=1e-3)


def test_pad_at_85_c_with_source_at_290_k_reads_6_72_db():
    figure = pad_noise_figure("85c_source_290k", 290)
    assert figure == pytest.approx(10 * math.log10(1 + (LOSS - 1) * 358.15 / 290), abs=1e-3)


def test_noise_power_squares_root_densities():
    root = read_raw(PAD / "noise_290k.raw")
    squared = read_raw(PAD / "noise_85c.raw")
    assert root.kinds["inoise_spectrum"] == "voltage-density"
    assert squared.kinds["inoise_spectrum"] == "voltage^2-density"
    assert noise.noise_power(root, "inoise_spectrum") == pytest.approx(
        root["inoise_spectrum"] ** 2)
    assert noise.noise_power(squared, "inoise_spectrum") == pytest.approx(
        squared["inoise_spectrum"])


def test_noise_power_refuses_other_kinds():
    plot = read_raw(PAD / "noise_290k.raw")
    with pytest.raises(OutputError, match="not a noise density"):
        noise.noise_power(plot, "frequency")


def test_noiseless_two_port_reads_0_db():
    source = 4 * Boltzmann * 290 * 50
    assert noise.noise_figure_db([source], 50, 290) == pytest.approx([0.0], abs=1e-9)

    # Check a source at 358.15 K is replaced by one at 290 K
    hot = 4 * Boltzmann * 358.15 * 50
    assert noise.noise_figure_db([hot], 50, 358.15) == pytest.approx([0.0], abs=1e-9)
    assert noise.noise_figure_db([2 * hot], 50, 358.15) == pytest.approx(
        [10 * math.log10(1 + 358.15 / 290)], abs=1e-9)


def test_noise_below_the_source_is_refused():
    source = 4 * Boltzmann * 290 * 50
    with pytest.raises(ValueError, match="below the source"):
        noise.noise_figure_db([source], 50, 358.15)
    with pytest.raises(ValueError, match="finite and positive"):
        noise.noise_figure_db([0.0], 50, 290)


def test_pad_noise_shares():
    plot = read_raw(PAD / "noise_290k.raw")
    assert noise.noise_share(plot, ["rshunt1", "rseries", "rshunt2"]) == pytest.approx(0.75,
                                                                                      abs=1e-6)
    assert noise.noise_share(plot, ["rsource"]) == pytest.approx(0.25, abs=1e-6)
    assert noise.noise_share(plot, ["rshunt*", "rseries"]) == pytest.approx(0.75, abs=1e-6)


def test_pad_noise_share_with_cold_source():
    plot = read_raw(PAD / "noise_85c_source_290k.raw")
    pad = (LOSS - 1) * 358.15
    assert noise.noise_share(plot, ["rsource"]) == pytest.approx(290 / (pad + 290), abs=1e-6)


def test_contributions_skip_device_parts():
    plot = read_raw(PAD / "noise_290k.raw")
    assert sorted(noise.noise_contributions(plot)) == ["rseries", "rshunt1", "rshunt2",
                                                       "rsource"]


def test_unknown_device_is_an_error():
    plot = read_raw(PAD / "noise_290k.raw")
    with pytest.raises(OutputError, match="no noise from a device 'rload'"):
        noise.noise_share(plot, ["rsource", "rload"])


def openvaf_plot():
    """A noise1 plot with the vector names that ngspice 45 gives an rppd in xr1."""
    kinds = {}
    vectors = {"frequency": np.array([28e9])}
    parts = {"onoise_n.xr1.nr1": 3.0e-18,
             "onoise_n.xr1.nr1_body 1/f noise": 0.0,
             "onoise_n.xr1.nr1_body thermal noise": 2.0e-18,
             "onoise_n.xr1.nr1_end 1 resistance thermal noise": 0.5e-18,
             "onoise_n.xr1.nr1_end 2 resistance thermal noise": 0.5e-18,
             "onoise_rsource": 1.0e-18,
             "onoise_rsource_thermal": 1.0e-18,
             "onoise_spectrum": 4.0e-18}
    for name, value in parts.items():
        vectors[name] = np.array([value])
        kinds[name] = "voltage^2-density"
    kinds["frequency"] = "frequency"
    return RawData("openvaf", "rppd", "Noise Spectral Density Curves", kinds, vectors)


def test_openvaf_device_names():
    plot = openvaf_plot()
    assert sorted(noise.noise_contributions(plot)) == ["n.xr1.nr1", "rsource"]
    assert noise.noise_share(plot, ["n.xr1.*"]) == pytest.approx([0.75])


def test_contributions_must_add_up():
    plot = openvaf_plot()
    plot["onoise_spectrum"] = np.array([8.0e-18])
    with pytest.raises(OutputError, match="does not add up"):
        noise.noise_contributions(plot)


def test_listed_share_matches_full_share():
    plot = read_raw(PAD / "noise_290k.raw")
    assert noise.listed_share(plot, ["rsource"]) == pytest.approx(0.25, abs=1e-6)
    assert noise.listed_share(plot, ["rshunt1", "rseries", "rshunt2"]) == pytest.approx(0.75, abs=1e-6)


def test_listed_share_needs_each_vector():
    plot = read_raw(PAD / "noise_290k.raw")
    with pytest.raises(OutputError, match="no noise vector"):
        noise.listed_share(plot, ["rshunt*"])


def test_budget_splits_pad_noise():
    plot = read_raw(PAD / "noise_290k.raw")
    shares = noise.noise_budget(plot, {"source": ["rsource"], "shunts": ["rshunt*"]})
    assert sorted(shares) == ["other", "shunts", "source"]
    assert shares["source"] == pytest.approx(0.25, abs=1e-6)

    # Check the series resistor, named by no group, lands in other
    series = noise.noise_share(plot, ["rseries"])
    assert shares["other"] == pytest.approx(series, abs=1e-9)
    assert sum(shares.values()) == pytest.approx(np.ones_like(series), abs=1e-6)


def test_budget_group_must_match():
    plot = read_raw(PAD / "noise_290k.raw")
    with pytest.raises(OutputError, match="group 'load' matches no device"):
        noise.noise_budget(plot, {"source": ["rsource"], "load": ["rload"]})


def test_budget_device_in_two_groups_is_refused():
    plot = read_raw(PAD / "noise_290k.raw")
    with pytest.raises(ValueError, match="rshunt1 falls in both"):
        noise.noise_budget(plot, {"shunt": ["rshunt1"], "resistors": ["rshunt*"]})


def test_budget_elements_follow_the_nets():
    from radka28.post.noise import element
    assert element("npn13g2", ("xdut.collector1", "xdut.base1", "xdut.emitter1", "VSS")) == "q1"
    assert element("npn13g2", ("xdut.collector2", "xdut.base2", "VSS", "VSS")) == "stage2"
    assert element("rppd", ("xdut.collector1", "xdut.supply1", "VSS")) == "stage1_load"
    assert element("rppd", ("VDD", "xdut.supply2", "VSS")) == "stage2"
    assert element("rppd", ("VSS", "xdut.output2", "VSS")) == "output"
    assert element("rppd", ("xdut.lbin1", "xdut.xcore.vbias1", "VSS")) == "feeds"

    # Check a replica, whose collector is no stage's, counts with the feeds
    assert element("npn13g2", ("xdut.xcore.xbias1.x", "xdut.xcore.xbias1.base", "VSS",
                               "VSS")) == "feeds"


def test_budget_groups_of_a_flat_core():
    from radka28.post.noise import budget_groups
    cells = Path(__file__).resolve().parent / "cases" / "trim" / "bias_cell.spice"
    flat = """.subckt radka28_core VDD VSS rfin itrim1 itrim2 nbias EN lbin1 base1 emitter1
+ collector1 supply1 feed2 base2 collector2 supply2 output2
X127 collector1 base1 emitter1 VSS npn13g2 nx=8
X90 collector1 supply1 VSS rppd l=1.06u w=4u
X29 lbin1 vbias1 VSS rppd l=7.6u w=0.5u
X3 VDD gate cap_cmim l=40u w=40u
.ends
"""
    groups = budget_groups(cells.read_text() + flat)
    assert groups["q1"] == ["q.xdut.xcore.x127.qnpn13g2"]
    assert groups["stage1_load"] == ["r.xdut.xind.rc1", "r.xdut.xind.rlc1_*",
                                     "n.xdut.xcore.x90.nr1"]
    assert groups["feeds"] == ["n.xdut.xcore.x29.nr1"]
