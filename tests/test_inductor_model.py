"""Drawn inductors against the lumped values"""

import pytest

from radka28.benches import inductor_model
from radka28.netlist import NetlistError

LUMPED = """* radka28 inductors
.subckt radka28_inductors VSS lbin1 base1 emitter1 supply1 collector1 feed2 base2 supply2
+ collector2 output2 RFOUT q=15
.param lb=355.6p le=53.6p lc1=327.8p lb2=131.9p lc2=333.1p lo=45.8p
.param w28={2*3.14159265358979*28e9*lb}
.ends radka28_inductors
"""

EXTRACTED = """* radka28_inductors, extracted
.subckt radka28_inductors VSS lbin1 base1 emitter1 supply1 collector1 feed2 base2 supply2
+ collector2 output2 RFOUT
XLb lbin1 base1 sub inductor2 w=8e-6 s=2.1e-6 d=40e-6 nr_r=2
XLe emitter1 VSS sub inductor2 w=5e-6 s=2.1e-6 d=15e-6 nr_r=1
XLc1 collector1 supply1 sub inductor2 w=8e-6 s=2.1e-6 d=40e-6 nr_r=2
XLb2 feed2 base2 sub inductor2 w=5e-6 s=2.1e-6 d=20e-6 nr_r=1
XLc2 supply2 collector2 sub inductor2 w=8e-6 s=2.1e-6 d=40e-6 nr_r=2
XLo output2 RFOUT sub inductor2 w=5e-6 s=2.1e-6 d=15e-6 nr_r=1
Cw0 lbin1 sub 30f
.ends
"""

# A written model of plain inductors, so that the bench's deck has a known answer
PLAIN = """.subckt radka28_inductors VSS lbin1 base1 emitter1 supply1 collector1 feed2 base2 supply2
+ collector2 output2 RFOUT q=15 k_lb_lc1=0 k_lb_lc2=0 k_lb_lo=0
Llb lbin1 lbm 360p
Rlb lbm base1 3
Lle emitter1 lem 50p
Rle lem VSS 0.5
Llc1 supply1 lc1m 320p
Rlc1 lc1m collector1 3
Llb2 feed2 lb2m 130p
Rlb2 lb2m base2 1
Llc2 supply2 lc2m 330p
Rlc2 lc2m collector2 3
Llo output2 lom 60p
Rlo lom RFOUT 0.5
.ends radka28_inductors
"""


def test_lumped_values_are_read_in_henry():
    values = inductor_model.lumped_values(LUMPED)
    assert values["lb"] == pytest.approx(355.6e-12)
    assert values["lo"] == pytest.approx(45.8e-12)
    assert set(values) == set(inductor_model.INDUCTORS)


def test_a_missing_or_garbled_lumped_value_fails():
    with pytest.raises(ValueError, match="no value for lo"):
        inductor_model.lumped_values(LUMPED.replace(" lo=45.8p", ""))
    with pytest.raises(ValueError, match="not a plain inductance"):
        inductor_model.lumped_values(LUMPED.replace("le=53.6p", "le=53.6q"))


def test_error_is_the_largest_in_both_orders():
    lumped = {"lb": 100e-12, "le": 50e-12}
    assert inductor_model.error_pct({"lb": 103e-12, "le": 49e-12}, lumped) == (
        pytest.approx(3.0), "lb")
    assert inductor_model.error_pct({"lb": 101e-12, "le": 46e-12}, lumped) == (
        pytest.approx(8.0), "le")


def test_error_needs_every_lumped_value():
    with pytest.raises(ValueError, match="no lumped value for lo"):
        inductor_model.error_pct({"lo": 50e-12}, {"lb": 100e-12})


def test_extracted_devices_are_found_by_their_pins():
    found = inductor_model.extracted_inductors(EXTRACTED)
    assert found == {"lb": "XLb", "le": "XLe", "lc1": "XLc1", "lb2": "XLb2", "lc2": "XLc2",
                     "lo": "XLo"}


def test_a_device_on_other_pins_or_a_missing_one_fails():
    with pytest.raises(NetlistError, match="which no inductor"):
        inductor_model.extracted_inductors(EXTRACTED.replace("XLo output2 RFOUT", "XLo output2 base2"))
    with pytest.raises(NetlistError, match="no inductor2 for lb2"):
        inductor_model.extracted_inductors(EXTRACTED.replace("XLb2 feed2 base2 sub inductor2",
                                                             "XLb2 feed2 base2 sub inductor3"))


def test_the_deck_reads_a_known_inductor(tmp_path):
    model = tmp_path / "plain.spice"
    model.write_text(PLAIN)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    for name, henry, ohm in (("lb", 360e-12, 3.0), ("le", 50e-12, 0.5)):
        log = inductor_model.run(tmp_path, name, inductor_model.figures_deck(header, model, name))
        values = inductor_model.printed(log, "figures", ("l_ph", "q"))
        omega = 2 * 3.141592653589793 * 28e9
        assert values["l_ph"] == pytest.approx(henry * 1e12, rel=1e-3)
        assert values["q"] == pytest.approx(omega * henry / ohm, rel=1e-3)
