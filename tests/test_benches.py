"""Command bench tests"""

from pathlib import Path

import pytest

from radka28.benches import deck, loop
from radka28.benches import model as model_bench
from radka28.benches.supply import shift_pct

CELL = Path(__file__).resolve().parent / "cases" / "trim" / "bias_cell.spice"


# Supply shift

def test_shift_of_a_current_rising_with_supply():
    assert shift_pct({1.08: 4.9, 1.2: 5.0, 1.32: 5.05}) == pytest.approx(3.0)


def test_shift_of_a_current_falling_with_supply():
    assert shift_pct({1.08: 5.05, 1.2: 5.0, 1.32: 4.9}) == pytest.approx(3.0)


def test_shift_is_taken_against_the_nominal_supply():
    # Peak at 1.2 V: (5.2 - 5.0) / 5.2, not the mean or an end value
    assert shift_pct({1.08: 5.0, 1.2: 5.2, 1.32: 5.1}) == pytest.approx(0.2 / 5.2 * 100)
    assert shift_pct({1.08: 2.0, 1.2: 2.9, 1.32: 3.0}) == pytest.approx(100 / 2.9)


def test_shift_needs_the_nominal_supply():
    with pytest.raises(ValueError, match="nominal"):
        shift_pct({1.08: 5.0, 1.32: 5.1})
    with pytest.raises(ValueError):
        shift_pct({1.08: 5.0, 1.2: 0.0, 1.32: 5.1})


# Netlists

def test_continuation_lines_join():
    cards = deck.cards(CELL.read_text())
    output = next(card for card in cards if card.startswith("XMO "))
    assert output == "XMO b gate VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8 m=1"
    assert not any(card.startswith(("*", "+")) for card in cards)


def test_split_gate_moves_the_output_gate_alone():
    cell = deck.subcircuits(CELL.read_text())["radka28_bias"]
    probed = deck.split_gate(cell)
    assert probed.name == "radka28_bias_tian"
    assert probed.ports == (*cell.ports, "tian_fwd", "gate")
    before = {instance.name: instance for instance in cell.instances()}
    after = {instance.name: instance for instance in probed.instances()}
    assert after["XMO"].nodes == ("b", "tian_fwd", "VDD", "VDD")
    assert after["XMO"].parameters == before["XMO"].parameters
    changed = [name for name in before if before[name] != after[name]]
    assert changed == ["XMO"]
    print(probed.text())


def test_split_gate_refuses_a_second_gate_on_the_net():
    text = CELL.read_text().replace("XCW3 gate VSS cparasitic C=5f",
                                    "XMX b gate VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1")
    cell = deck.subcircuits(text)["radka28_bias"]
    with pytest.raises(deck.NetlistError, match="XMO, XMX"):
        deck.split_gate(cell)


def test_split_gate_refuses_an_output_device_off_the_net():
    text = CELL.read_text().replace("XMO b gate VDD", "XMO b gate2 VDD")
    cell = deck.subcircuits(text)["radka28_bias"]
    with pytest.raises(deck.NetlistError, match="none"):
        deck.split_gate(cell)


def test_probed_top_breaks_both_loops():
    text = loop.probed_top(CELL.read_text())
    cells = deck.subcircuits(text)
    assert set(cells) == {"radka28_bias_tian", "radka28_core_tian", "radka28"}
    core = cells["radka28_core_tian"]
    blocks = {instance.name: instance for instance in core.instances()}
    for number, name in enumerate(loop.LOOPS, 1):
        assert blocks[name].model == "radka28_bias_tian"
        assert blocks[name].nodes[-2:] == (f"fwd{number}", f"ret{number}")
        assert f"vprobe{number} fwd{number} ret{number} dc 0 ac 0" in core.body
        assert f"iprobe{number} 0 fwd{number} dc 0 ac 0" in core.body
    assert blocks["xstage1"].model == "radka28_stage1"

    # Check the top level uses the probed core and keeps its inductors
    top = {instance.name: instance for instance in cells["radka28"].instances()}
    assert top["xcore"].model == "radka28_core_tian"
    assert top["xind"].model == "radka28_inductors"


def test_probed_top_needs_each_bias_instance():
    core = (deck.SPICE / "radka28_core.spice").read_text().replace("radka28_bias\nxbias2",
                                                                  "radka28_bias\nxbiasb")
    assert "xbiasb" in core
    with pytest.raises(deck.NetlistError, match="xbias2"):
        loop.probed_top(CELL.read_text(), core_text=core)


def test_probed_top_needs_the_core():
    top = (deck.SPICE / "radka28.spice").read_text().replace("radka28_core\n", "radka28_cor\n")
    assert "radka28_cor\n" in top
    with pytest.raises(deck.NetlistError, match="radka28_core once"):
        loop.probed_top(CELL.read_text(), top)


def test_drawn_parameters_follow_the_hierarchy():
    names = deck.drawn_parameters(CELL.read_text())
    assert "@q.xdut.xcore.xbias1.xqrep.qnpn13g2[area]" in names
    assert "@n.xdut.xcore.xbias2.xmo.nsg13_lv_pmos[delvto]" in names
    assert "@n.xdut.xcore.xbias1.xrc.nr1[nsmm_rsh]" in names
    assert "@q.xdut.xcore.xstage2.xq2.qnpn13g2[area]" in names
    assert not any("xcf" in name or "xcw" in name for name in names)


def test_drawn_parameters_walk_a_flat_core():
    flat = """.subckt radka28_core VDD VSS rfin itrim1 itrim2 nbias EN lbin1 base1 emitter1
+ collector1 supply1 lbin2 base2 collector2 supply2 output2
Xstage1_Q1A collector1 base1 emitter1 VSS npn13G2 Nx=8
Xbias1_RC VDD bias1_x VSS rppd w=2e-6 l=6.146u m=1 b=0
C0 base1 VSS 3f
.ends
"""
    names = deck.drawn_parameters(CELL.read_text() + flat)
    assert "@q.xdut.xcore.xstage1_q1a.qnpn13g2[area]" in names
    assert "@n.xdut.xcore.xbias1_rc.nr1[nsmm_rsh]" in names
    assert not any("xbias1.xqrep" in name for name in names)


def test_collector_probes_follow_the_schematic():
    stage2 = deck.collector_probes(CELL.read_text(), "xdut.collector2")
    assert stage2 == ["@q.xdut.xcore.xstage2.xq2.qnpn13g2[ic]"]

    # Check a replica, whose collector is an inner net, is never taken
    inner = deck.collector_probes(CELL.read_text(), "xdut.xcore.xbias1.x")
    assert inner == ["@q.xdut.xcore.xbias1.xqrep.qnpn13g2[ic]"]


def test_collector_probes_find_unnamed_devices_of_a_flat_core():
    flat = """.subckt radka28_core VDD VSS rfin itrim1 itrim2 nbias EN lbin1 base1 emitter1
+ collector1 supply1 lbin2 base2 collector2 supply2 output2
X127 collector1 base1 emitter1 VSS npn13g2 nx=8
X128 collector1 base1 emitter1 VSS npn13g2 nx=8
Xbias1_XQREP xbias1_x xbias1_base VSS VSS npn13g2 nx=1
Xstage2_XQ2 collector2 base2 VSS VSS npn13g2 nx=8
.ends
"""
    text = CELL.read_text() + flat
    assert deck.collector_probes(text, "xdut.collector1") == [
        "@q.xdut.xcore.x127.qnpn13g2[ic]", "@q.xdut.xcore.x128.qnpn13g2[ic]"]
    assert deck.collector_probes(text, "xdut.collector2") == [
        "@q.xdut.xcore.xstage2_xq2.qnpn13g2[ic]"]
    with pytest.raises(deck.NetlistError, match="collector3"):
        deck.collector_probes(text, "xdut.collector3")


# Logs

LOG = """Note: Starting dynamic gmin stepping
begin draw
@q.xdut.xstage2.xq2.qnpn13g2[area] = 9.696508e-01
@n.xdut.xbias1.xm1.nsg13_lv_nmos[delvto] = 8.563571e-05
end draw
"""
NAMES = ["@q.xdut.xstage2.xq2.qnpn13g2[area]", "@n.xdut.xbias1.xm1.nsg13_lv_nmos[delvto]"]


def test_printed_block_is_read():
    values = deck.printed(LOG, "draw", NAMES)
    assert values == {NAMES[0]: 0.9696508, NAMES[1]: 8.563571e-05}


def test_printed_block_faults():
    with pytest.raises(deck.SimulationError, match="no complete block"):
        deck.printed(LOG.replace("end draw", ""), "draw", NAMES)
    with pytest.raises(deck.SimulationError, match="no value"):
        deck.printed(LOG, "draw", [*NAMES, "@q.xdut.xstage1.xq1a.qnpn13g2[area]"])
    with pytest.raises(deck.SimulationError, match="not a number"):
        deck.printed(LOG.replace("9.696508e-01", "9.69-6508e"), "draw", NAMES)
    repeated = LOG.replace("end draw", NAMES[0] + " = 1.0\nend draw")
    with pytest.raises(deck.SimulationError, match="more than once"):
        deck.printed(repeated, "draw", NAMES)


@pytest.mark.parametrize("line", [
    "Error: no such vector xdut.fwd1",
    "doAnalyses: TRAN:  Timestep too small; time = 7.9e-11",
    "tran simulation(s) aborted",
    "Warning from checkvalid: vector xdut.fwd1 is not available or has zero length.",
    " meas tran idd avg i(vsup) from=1.6u to=1.8u failed!",
    "Error on line 12 : xbias1 ... unknown subckt",
])
def test_failure_lines_are_caught(line):
    assert deck.FAILURE.search(line)


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
])
def test_routine_lines_pass(line):
    assert not deck.FAILURE.search(line)


def test_analysis_temperature_is_checked():
    deck.analysis_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", 27)
    with pytest.raises(deck.SimulationError, match="-40"):
        deck.analysis_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.0", 27)
    with pytest.raises(deck.SimulationError, match="no analysis"):
        deck.analysis_temperature("Circuit: radka28", 27)


# Analysis temperatures that a deck sets

TEMPERATURE_DECK = """\
temperature check
.op
.control
op
option temp=-40
ac lin 1 1e6 1e6
options reltol=1e-4
noise v(out) Vsrc lin 1 1e6 1e6 1
option temp = 85
echo op at 85
sp lin 9 26e9 30e9
.endc
.end
"""


def doing(*temperatures):
    return "\n".join(f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000"
                      for value in temperatures)


def test_deck_temperatures_follow_each_option():
    # The .op card and the echoed word are no analyses of the control section
    assert deck.deck_temperatures(TEMPERATURE_DECK, 27) == [27.0, -40.0, -40.0, 85.0]
    assert deck.deck_temperatures(TEMPERATURE_DECK, -40) == [-40.0, -40.0, -40.0, 85.0]
    with pytest.raises(deck.SimulationError, match="not a number"):
        deck.deck_temperatures(".control\noption temp={t}\nop\n.endc\n", 27)


def test_analysis_temperatures_are_compared_in_order():
    deck.analysis_temperatures(doing(27, -40, -40, 85), [27, -40, -40, 85])
    with pytest.raises(deck.SimulationError, match="analysis 2 of 4 ran at 27 C, not -40 C"):
        deck.analysis_temperatures(doing(27, 27, -40, 85), [27, -40, -40, 85])
    with pytest.raises(deck.SimulationError, match="analysis 4 of 4 ran at -40 C, not 85 C"):
        deck.analysis_temperatures(doing(27, -40, -40, -40), [27, -40, -40, 85])
    with pytest.raises(deck.SimulationError, match="3 analysis temperatures for 4 analyses"):
        deck.analysis_temperatures(doing(27, -40, -40), [27, -40, -40, 85])
    with pytest.raises(deck.SimulationError, match="no analysis"):
        deck.analysis_temperatures("", [])


@pytest.fixture
def model_setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=1.08\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(CELL.read_text())
    return deck.Setup(header=header, netlist=netlist, folder=tmp_path, corner="ss_cold",
                      vdd=1.08, temperature=-40.0, seed="")


def written_log(temperature_of):
    """A stand-in for deck.run whose log gives each analysis of the deck a temperature."""
    def run(folder, name, text, minutes=deck.RUN_MINUTES):
        expected = deck.deck_temperatures(text, -40.0)
        return doing(*(temperature_of(number, value) for number, value in enumerate(expected)))
    return run


def test_model_bench_accepts_the_temperatures_its_decks_set(model_setup, monkeypatch):
    monkeypatch.setattr(deck, "run", written_log(lambda number, value: value))
    text = model_bench.dac_deck(model_setup)
    assert model_bench.run(model_setup, "dac", text).count("Doing analysis") == 288
    text = model_bench.macro_sp_deck(model_setup, [-40.0, 27.0, 85.0])
    assert deck.deck_temperatures(text, -40.0) == [-40.0, -40.0, 27.0, 85.0]
    model_bench.run(model_setup, "macro", text)


def test_model_bench_fails_when_the_option_takes_no_effect(model_setup, monkeypatch):
    # Every analysis at the header's -40 C: the first 32 codes match, the 33rd is at 27 C
    monkeypatch.setattr(deck, "run", written_log(lambda number, value: -40.0))
    with pytest.raises(deck.SimulationError, match="analysis 33 of 288 ran at -40 C, not 27 C"):
        model_bench.run(model_setup, "dac", model_bench.dac_deck(model_setup))


def test_model_bench_fails_on_one_wrong_temperature(model_setup, monkeypatch):
    # The sp run at 85 C of the macro deck logged at 27 C
    monkeypatch.setattr(deck, "run",
                        written_log(lambda number, value: 27.0 if number == 3 else value))
    with pytest.raises(deck.SimulationError, match="analysis 4 of 4 ran at 27 C, not 85 C"):
        model_bench.run(model_setup, "macro",
                        model_bench.macro_sp_deck(model_setup, [-40.0, 27.0, 85.0]))


# Runs stopped by the time step

def fake_run(failures):
    """A stand-in for deck.run that fails with the given logs, then succeeds."""
    tried = []

    def run(folder, name, text, minutes=deck.RUN_MINUTES):
        tried.append(text)
        if len(tried) <= len(failures):
            raise deck.SimulationError("ngspice failed", failures[len(tried) - 1])
        return "done"

    return run, tried


def test_time_step_failure_runs_again_at_the_next_step(monkeypatch):
    run, tried = fake_run(["doAnalyses: TRAN:  Timestep too small; time = 3.6e-07"])
    monkeypatch.setattr(deck, "run", run)
    assert deck.run_stepped("folder", "read", lambda step: f"tran {step:g}", (5e-9, 2e-9)) == "done"
    assert tried == ["tran 5e-09", "tran 2e-09"]


def test_time_step_failure_at_the_last_step_raises(monkeypatch):
    too_small = "doAnalyses: TRAN:  Timestep too small"
    run, tried = fake_run([too_small, too_small])
    monkeypatch.setattr(deck, "run", run)
    with pytest.raises(deck.SimulationError):
        deck.run_stepped("folder", "read", lambda step: f"tran {step:g}", (5e-9, 2e-9))
    assert len(tried) == 2


def test_other_failures_are_not_run_again(monkeypatch):
    run, tried = fake_run(["Error: unknown subckt radka28_dac"])
    monkeypatch.setattr(deck, "run", run)
    with pytest.raises(deck.SimulationError):
        deck.run_stepped("folder", "read", lambda step: f"tran {step:g}", (5e-9, 2e-9))
    assert tried == ["tran 5e-09"]
