"""Trim procedure tests"""

import math
import os
import subprocess
from pathlib import Path

import pytest

from radka28 import ngspice, trim
from radka28.benches import deck
from radka28.trim import TrimError, error_pct, misses, slope_code, step_toward

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


class Macro:
    """Synthetic macro: nominal mA at code 16, 1% of nominal per code, plus any bends."""

    def __init__(self, nominal=8.4, baseband=0.0, bends=None):
        self.nominal = nominal
        self.baseband = baseband
        self.bends = bends or {}
        self.codes = []

    def current(self, code):
        return self.nominal * (0.84 + 0.01 * code) + self.bends.get(code, 0.0)

    def read(self, code, enable):
        self.codes.append(code if enable else None)
        return self.baseband + (self.current(code) if enable else 0.0)


def run(macro):
    return trim.trim(macro.read, report=lambda text: None)


# Code from two reads

def test_code_from_two_reads():
    # 9.0 mA sits 23.14 codes up a line of 0.084 mA per code from 7.056 mA
    code, slope = slope_code((8, 8.4 * 0.92), (24, 8.4 * 1.08))
    assert slope == pytest.approx(0.084, rel=1e-12)
    assert code == 23


def test_code_rounds_to_the_nearest():
    assert slope_code((8, 8.0), (24, 9.6))[0] == 18
    assert slope_code((8, 8.0), (24, 9.6), target=9.06)[0] == 19
    assert slope_code((8, 8.0), (24, 9.6), target=9.04)[0] == 18


def test_code_clamps_at_both_ends():
    assert slope_code((8, 5.0), (24, 6.0)) == (31, pytest.approx(1 / 16))
    assert slope_code((8, 12.0), (24, 13.0)) == (0, pytest.approx(1 / 16))


def test_current_that_does_not_rise_fails():
    with pytest.raises(TrimError, match="does not rise"):
        slope_code((8, 9.0), (24, 9.0))
    with pytest.raises(TrimError, match="does not rise"):
        slope_code((8, 9.5), (24, 8.5))


def test_whole_trim_on_a_straight_line():
    macro = Macro()
    result = run(macro)
    assert result.code == 23
    assert result.idd_ma == pytest.approx(8.4 * 1.07)
    assert result.untrimmed_ma == pytest.approx(8.4)
    assert macro.codes == [None, 8, 24, 23, 16]
    print(f"code {result.code}, {result.idd_ma:.4f} mA, {result.error_pct:.3f} %")


def test_clamped_code_takes_no_step_past_the_range():
    low = Macro(nominal=7.0)
    result = run(low)
    assert result.code == 31 and low.codes == [None, 8, 24, 31, 16]
    assert misses(result.idd_ma, result.slope_ma)
    high = Macro(nominal=11.5)
    result = run(high)
    assert result.code == 0 and high.codes == [None, 8, 24, 0, 16]


# Verify step

def test_verify_steps_down_when_high():
    # Code 23 reads 0.058 mA high, more than half of the 0.084 mA step, and code 22 is closer
    macro = Macro(bends={23: 0.07, 22: 0.06})
    result = run(macro)
    assert macro.codes == [None, 8, 24, 23, 22, 16]
    assert result.code == 22
    assert result.idd_ma == pytest.approx(macro.current(22))


def test_verify_steps_up_when_low():
    # Code 23 reads 0.102 mA low, and code 24 is 0.072 mA high
    macro = Macro(bends={23: -0.09})
    result = run(macro)
    assert macro.codes == [None, 8, 24, 23, 24, 16]
    assert result.code == 24
    assert result.idd_ma == pytest.approx(macro.current(24))


def test_verify_keeps_the_better_of_two():
    # Code 23 reads 0.062 mA low and misses, but code 24 is 0.072 mA high, further off
    macro = Macro(bends={23: -0.05})
    result = run(macro)
    assert macro.codes == [None, 8, 24, 23, 24, 16]
    assert result.code == 23
    assert result.idd_ma == pytest.approx(macro.current(23))


def test_step_toward_the_target():
    assert step_toward(20, 9.2, 9.0) == 19
    assert step_toward(20, 8.8, 9.0) == 21
    assert step_toward(31, 8.8, 9.0) == 31
    assert step_toward(0, 9.2, 9.0) == 0


def test_miss_is_more_than_half_a_step():
    assert not misses(9.04, 0.084)
    assert misses(9.05, 0.084)
    assert misses(8.95, 0.084)
    assert not misses(8.96, 0.084)


# Baseband on the same rail

def test_baseband_current_does_not_move_the_code():
    alone = run(Macro(nominal=8.3))
    shared = run(Macro(nominal=8.3, baseband=1.0))
    assert shared.code == alone.code
    assert shared.idd_ma == pytest.approx(alone.idd_ma, abs=1e-12)
    assert shared.untrimmed_ma == pytest.approx(alone.untrimmed_ma, abs=1e-12)
    assert shared.baseline_ma == pytest.approx(1.0)
    assert shared.reads[0].rail_ma == pytest.approx(1.0)


def test_baseband_left_in_would_move_the_code():
    shared = Macro(nominal=8.3, baseband=1.0)
    code, _ = slope_code((8, shared.read(8, True)), (24, shared.read(24, True)))
    assert code != run(Macro(nominal=8.3)).code


# Error

def test_error_counts_either_sign():
    assert error_pct(9.36) == pytest.approx(4.0)
    assert error_pct(8.64) == pytest.approx(4.0)
    assert error_pct(9.0) == 0.0
    assert error_pct(8.1) == pytest.approx(10.0)


# Failed reads

@pytest.mark.parametrize("value", [math.nan, math.inf, None, "8.4", True],
                         ids=["nan", "infinite", "none", "text", "bool"])
def test_read_without_a_current_fails(value):
    macro = Macro()

    def read(code, enable):
        return value if code == 24 else macro.read(code, enable)

    with pytest.raises(TrimError, match="not a current"):
        trim.trim(read, report=lambda text: None)


def test_read_that_raises_stops_the_trim():
    def read(code, enable):
        if enable:
            raise deck.SimulationError("ngspice failed")
        return 1.0

    with pytest.raises(deck.SimulationError):
        trim.trim(read, report=lambda text: None)


def test_macro_that_draws_nothing_fails():
    with pytest.raises(TrimError, match="draws no current"):
        trim.trim(lambda code, enable: 1.0, report=lambda text: None)


# Mismatch draw

def test_draw_check_refuses_another_draw():
    draw = trim.Draw()
    draw.check({"@q.a[area]": 0.97, "@n.b[delvto]": 1e-3}, "read01")
    draw.check({"@q.a[area]": 0.97, "@n.b[delvto]": 1e-3}, "read02")
    with pytest.raises(TrimError, match="other devices"):
        draw.check({"@q.a[area]": 0.98, "@n.b[delvto]": 1e-3}, "read03")
    with pytest.raises(TrimError, match="other devices"):
        draw.check({"@q.a[area]": 0.97}, "read04")


def mismatch_deck(seed):
    models = PDK / "models"
    return "\n".join([
        "mismatch draw of three kit devices",
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
        f".option seed={seed}",
        "vsupply vdd 0 1.2",
        "xq vdd vdd 0 0 npn13G2 Nx=1",
        "xm vdd vdd 0 0 sg13_lv_nmos w=1u l=1u ng=1",
        "xr vdd 0 0 rppd w=0.5e-6 l=10u b=0",
        ".control",
        "op",
        "echo begin draw",
        "print @q.xq.qnpn13g2[area]",
        "print @n.xm.nsg13_lv_nmos[delvto]",
        "print @n.xr.nr1[nsmm_rsh]",
        "echo end draw",
        ".endc",
        ".end", ""])


def test_same_seed_and_netlist_give_the_same_draw(tmp_path):
    names = ["@q.xq.qnpn13g2[area]", "@n.xm.nsg13_lv_nmos[delvto]", "@n.xr.nr1[nsmm_rsh]"]
    draws = []
    for number, seed in enumerate([11, 11, 12]):
        log = deck.run(tmp_path / str(number), "draw", mismatch_deck(seed), minutes=2)
        draws.append(deck.printed(log, "draw", names))
        print(f"seed {seed}: {draws[-1]}")
    assert draws[0] == draws[1]
    assert all(draws[2][name] != draws[0][name] for name in names)


def test_read_of_a_broken_netlist_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {PDK}/models/cornerHBT.lib hbt_typ\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    # Leave out every cell but a stage, so that ngspice finds no DAC
    netlist.write_text(".subckt radka28_stage1 VDD VSS rfin vbias lbin base emitter collector supply\n"
                       "XQ1A collector base emitter VSS npn13G2 Nx=8\n.ends\n")
    setup = deck.Setup(header=header, netlist=netlist, folder=tmp_path / "run", corner="tt",
                       vdd=1.2, temperature=27.0, seed="")
    tester = trim.Tester(setup)
    with pytest.raises(deck.SimulationError, match="ngspice failed"):
        tester.rail_ma(16, True)


def test_missing_environment_stops_the_command():
    result = subprocess.run(["python3", "-m", "radka28.trim"], capture_output=True, text=True,
                            env={name: value for name, value in os.environ.items()
                                 if not name.startswith("SIGNOFF_")},
                            cwd=Path(__file__).resolve().parents[1], timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


# Checks on each read, with synthetic ngspice output

CELL = Path(__file__).resolve().parent / "cases" / "trim" / "bias_cell.spice"


def write_raw(path, vectors):
    """An ASCII raw file of one transient plot, laid out as ngspice writes it."""
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: synthetic read", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = f"{vectors[name][point]:.15e}"
            lines.append(f" {point}\t{value}" if index == 0 else f"\t{value}")
    path.write_text("\n".join(lines) + "\n")


class FakeSimulator:
    """Stands in for ngspice: writes the raw file of a read and returns its log."""

    def __init__(self, rail_ma=9.5, pins=None, enable=None, supply=1.2, temperature=27.0,
                 ramp_ma=0.0, draw=1.0, raw=True):
        self.rail_ma, self.pins, self.enable = rail_ma, pins, enable
        self.supply, self.temperature, self.ramp_ma = supply, temperature, ramp_ma
        self.draw, self.raw = draw, raw

    def __call__(self, folder, name, text, steps, minutes=deck.RUN_MINUTES):
        deck_text = text(steps[0])
        code = int(deck_text.split("code=")[1].split()[0])
        enabled = "EN high" in deck_text.splitlines()[0]
        pins = code if self.pins is None else self.pins
        enable = enabled if self.enable is None else self.enable
        time = [1.8e-6 * index / 400 for index in range(401)]
        vectors = {"time": time,
                   "i(vsup)": [-1e-3 * (self.rail_ma + self.ramp_ma * t / 1.8e-6) for t in time],
                   "v(vs)": [self.supply] * len(time), "v(vr)": [0.0] * len(time),
                   "v(en)": [1.2 * enable] * len(time)}
        for bit, pin in enumerate(trim.TRIM_PINS):
            vectors[f"v({pin})"] = [1.2 * ((pins >> (4 - bit)) & 1)] * len(time)
        if self.raw:
            write_raw(Path(folder) / f"{name}.raw", vectors)
        names = deck.drawn_parameters(CELL.read_text())
        return "\n".join([f"Doing analysis at TEMP = {self.temperature:f} and TNOM = 27.0",
                          "begin draw", *(f"{name} = {self.draw}" for name in names),
                          "end draw", ""])


@pytest.fixture
def tester(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    setup = deck.Setup(header=header, netlist=CELL, folder=tmp_path, corner="tt", vdd=1.2,
                       temperature=27.0, seed="")
    return trim.Tester(setup)


def test_read_returns_the_rail_current(tester, monkeypatch):
    monkeypatch.setattr(deck, "run_stepped", FakeSimulator(rail_ma=9.5))
    assert tester.rail_ma(20, True) == pytest.approx(9.5, rel=1e-12)


@pytest.mark.parametrize("fault, match", [
    ({"pins": 19}, "carry code 19"),
    ({"enable": False}, "EN sits"),
    ({"supply": 1.08}, "supply reads"),
    ({"ramp_ma": 0.1}, "still moving"),
], ids=["code", "enable", "supply", "unsettled"])
def test_read_refuses_a_wrong_run(tester, monkeypatch, fault, match):
    monkeypatch.setattr(deck, "run_stepped", FakeSimulator(**fault))
    with pytest.raises(TrimError, match=match):
        tester.rail_ma(20, True)


def test_read_at_another_temperature_fails(tester, monkeypatch):
    monkeypatch.setattr(deck, "run_stepped", FakeSimulator(temperature=-40.0))
    with pytest.raises(deck.SimulationError, match="-40"):
        tester.rail_ma(20, True)


def test_read_without_a_raw_file_fails(tester, monkeypatch):
    monkeypatch.setattr(deck, "run_stepped", FakeSimulator(raw=False))
    with pytest.raises(ngspice.OutputError, match="missing"):
        tester.rail_ma(20, True)


def test_read_of_a_truncated_raw_file_fails(tester, monkeypatch):
    simulator = FakeSimulator()

    def truncated(folder, name, text, steps, minutes=deck.RUN_MINUTES):
        log = simulator(folder, name, text, steps, minutes)
        raw = Path(folder) / f"{name}.raw"
        raw.write_text("\n".join(raw.read_text().splitlines()[:-40]) + "\n")
        return log

    monkeypatch.setattr(deck, "run_stepped", truncated)
    with pytest.raises(ngspice.OutputError, match="truncated"):
        tester.rail_ma(20, True)


def test_second_read_with_another_draw_fails(tester, monkeypatch):
    monkeypatch.setattr(deck, "run_stepped", FakeSimulator(draw=1.0))
    tester.rail_ma(8, True)
    monkeypatch.setattr(deck, "run_stepped", FakeSimulator(draw=0.97))
    with pytest.raises(TrimError, match="other devices"):
        tester.rail_ma(24, True)
