"""Inductor cell extraction tests"""

from pathlib import Path

import pytest

from radka28 import inductor_netlist as extraction
from radka28.inductor_netlist import Device, ExtractionError, Net

CASES = Path(__file__).resolve().parent / "cases"

KIT = CASES / "inductor_netlist" / "kit.cir"
FEMTO = 1e-15


# Stack heights and capacitance figures

def test_top_metals_sit_where_the_stack_puts_them():
    assert extraction.height("TopMetal1") == pytest.approx(6.43, abs=1e-9)
    assert extraction.height("TopMetal2") == pytest.approx(11.23, abs=1e-9)


def test_area_capacitance_agrees_with_the_kits_magic_figures():
    # Magic's extraction rules give 3.233 and 5.649 aF/um2 to the substrate
    assert extraction.to_substrate("TopMetal2", 1.0, 0.0) == pytest.approx(3.233e-18, rel=0.01)
    assert extraction.to_substrate("TopMetal1", 1.0, 0.0) == pytest.approx(5.649e-18, rel=0.01)


def test_strip_to_substrate_has_its_area_and_fringe():
    # 100 x 10 um of TopMetal2: 1000 um2 over 11.23 um and 220 um of edge
    epsilon = 4.1 * 8.8541878128e-18
    expected = epsilon * (1000 / 11.23 + 1.40 * (3.0 / 11.23) ** 0.222 * 220)
    assert expected == pytest.approx(11.57e-15, rel=0.005)
    assert extraction.to_substrate("TopMetal2", 1000, 220) == pytest.approx(expected, rel=1e-9)


def test_crossing_uses_the_top_metal_area_capacitance():
    assert extraction.crossing(10.0) == pytest.approx(0.13 * FEMTO, rel=1e-9)


def test_negative_area_is_refused():
    with pytest.raises(ExtractionError):
        extraction.to_substrate("TopMetal2", -1.0, 10.0)
    with pytest.raises(ExtractionError):
        extraction.crossing(-1.0)


def test_unknown_layer_is_refused():
    with pytest.raises(ExtractionError):
        extraction.height("Metal9")


# Net names of the kit's netlist

@pytest.mark.parametrize("raw, port", [("LA|lbin1", "lbin1"), ("LB|VSS", "VSS"), ("RFOUT", "RFOUT"),
                                       ("\\$1", None), ("$7", None)])
def test_net_is_named_by_its_port(raw, port):
    assert extraction.port_of(raw) == port


@pytest.mark.parametrize("raw", ["LA|lbin1|base1", "base1,lbin1"])
def test_net_with_two_ports_is_a_short(raw):
    with pytest.raises(ExtractionError, match="joins the ports"):
        extraction.port_of(raw)


def test_net_with_a_foreign_label_is_refused():
    with pytest.raises(ExtractionError, match="no port"):
        extraction.port_of("LA|rfin")


# Devices of the kit's netlist

def test_devices_keep_their_drawn_sizes_and_ports():
    devices = {device.name: device for device in extraction.read_kit_netlist(KIT.read_text())}
    assert sorted(devices) == ["Lb", "Lb2", "Lc1", "Lc2", "Le", "Lo"]
    assert devices["Lb"].nets == ("lbin1", "base1")
    assert devices["Lb"].sizes == pytest.approx({"w": 2.0, "s": 2.097, "d": 25.866, "nr_r": 2})
    assert devices["Lo"].sizes == pytest.approx({"w": 3.0, "s": 2.5, "d": 20.0, "nr_r": 1})

    # The kit lists collector1 first; the inductor keeps the schematic's order, and a continued line is read
    assert devices["Lc1"].nets == ("supply1", "collector1")
    assert devices["Lc2"].sizes["d"] == pytest.approx(60.0)


def test_device_without_a_size_is_refused():
    text = KIT.read_text().replace(" d=52u", "")
    with pytest.raises(ExtractionError, match="lacks d"):
        extraction.read_kit_netlist(text)


def test_device_that_is_no_inductor_is_refused():
    text = KIT.read_text().replace("inductor w=5u", "res w=5u")
    with pytest.raises(ExtractionError, match="no inductor2"):
        extraction.read_kit_netlist(text)


def test_inductor_between_wrong_ports_is_refused():
    text = KIT.read_text().replace("LB|base2 LA|feed2", "LB|base2 LA|lbin1")
    with pytest.raises(ExtractionError, match="no inductor"):
        extraction.read_kit_netlist(text)


def test_substrate_on_a_port_is_refused():
    text = KIT.read_text().replace("LB|base1 \\$1", "LB|base1 LB|VSS")
    with pytest.raises(ExtractionError, match="substrate"):
        extraction.read_kit_netlist(text)


def test_truncated_netlist_is_refused():
    text = KIT.read_text()
    with pytest.raises(ExtractionError):
        extraction.read_kit_netlist(text[:text.index("1$1")])
    with pytest.raises(ExtractionError, match="no subcircuit"):
        extraction.read_kit_netlist(text.replace("radka28_inductors", "other"))


# Capacitors and the written netlist

def strip(name, layer, area, perimeter):
    return Net(name, {layer: area}, {layer: perimeter})


def test_coil_metal_splits_between_its_two_ends():
    devices = [Device("Lo", ("output2", "RFOUT"), {})]
    nets = {"output2": strip("output2", "TopMetal2", 500, 100), "RFOUT": strip("RFOUT", "TopMetal2", 100, 40)}
    coil = {"Lo": strip("Lo", "TopMetal2", 800, 400)}
    found = {(a, b): farads for a, b, farads in extraction.capacitors(nets, devices, coil, {})}
    half = extraction.to_substrate("TopMetal2", 800, 400) / 2
    assert found[("output2", "sub")] == pytest.approx(extraction.to_substrate("TopMetal2", 500, 100) + half)
    assert found[("RFOUT", "sub")] == pytest.approx(extraction.to_substrate("TopMetal2", 100, 40) + half)
    assert found[("output2", "sub")] > found[("RFOUT", "sub")]


def test_crossings_join_their_two_nets_once_each_way():
    nets = {"base2": strip("base2", "TopMetal1", 50, 60), "output2": strip("output2", "TopMetal2", 500, 200)}
    found = extraction.capacitors(nets, [], {}, {("output2", "base2"): 14.7, ("base2", "base2"): 99.0})
    crossings = [(a, b, farads) for a, b, farads in found if b != "sub"]
    assert crossings == [("output2", "base2", pytest.approx(0.1911 * FEMTO, rel=1e-3))]


def test_written_netlist_has_the_schematics_ports_and_no_multiplier():
    devices = extraction.read_kit_netlist(KIT.read_text())
    text = extraction.write_netlist(devices, [("lbin1", "sub", 3.9e-14)])
    assert f".subckt radka28_inductors {' '.join(extraction.PORTS)}" in text
    assert "XLb lbin1 base1 sub inductor2 w=2e-6 s=2.097e-6 d=25.866e-6 nr_r=2\n" in text
    assert "Cw0 lbin1 sub 3.9e-14" in text
    assert "m=" not in text
    assert text.rstrip().endswith(".ends radka28_inductors")


def test_missing_input_fails(tmp_path, capsys):
    status = extraction.main(["--gds", str(tmp_path / "none.gds"), "--kit", str(tmp_path / "none.cir"),
                              "--output", str(tmp_path / "out.spice")])
    assert status == 1
    assert "none.cir" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
