"""Trim procedure tests"""

import ast
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from radka28 import ngspice, spice, trim
from radka28.benches import deck
from radka28.trim import Refusal, TrimError, error_pct, misses, slope_code, step_toward

ROOT = Path(__file__).resolve().parents[1]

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


def test_code_outside_the_range_is_refused_at_both_ends():
    with pytest.raises(Refusal, match=r"code 72\.00, which rounds to code 72, outside 0 to 31"):
        slope_code((8, 5.0), (24, 6.0))
    with pytest.raises(Refusal, match=r"code -40\.00, which rounds to code -40, outside"):
        slope_code((8, 12.0), (24, 13.0))


@pytest.mark.parametrize("exact, code", [(31.49, 31), (-0.49, 0)])
def test_code_that_rounds_into_the_range_is_kept(exact, code):
    first = (8, 9.0 - 0.1 * (exact - 8))
    assert slope_code(first, (24, first[1] + 1.6)) == (code, pytest.approx(0.1))


@pytest.mark.parametrize("exact, code", [(31.51, 32), (-0.51, -1)])
def test_code_that_rounds_out_of_the_range_is_refused(exact, code):
    first = (8, 9.0 - 0.1 * (exact - 8))
    with pytest.raises(Refusal, match=f"code {exact:.2f}, which rounds to code {code},"):
        slope_code(first, (24, first[1] + 1.6))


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


def test_code_at_the_end_takes_no_step_past_the_range():
    # 9 mA sits at code 31.2 and at code 0.2, and both verify reads miss outward
    low = Macro(nominal=9 / 1.152, bends={31: -0.05})
    result = run(low)
    assert result.code == 31 and low.codes == [None, 8, 24, 31, 16]
    assert misses(result.idd_ma, result.slope_ma)
    high = Macro(nominal=9 / 0.842, bends={0: 0.1})
    result = run(high)
    assert result.code == 0 and high.codes == [None, 8, 24, 0, 16]
    assert misses(result.idd_ma, result.slope_ma)


@pytest.mark.parametrize("nominal, exact, code", [(7.0, "44.57", 45), (11.5, "-5.74", -6)],
                         ids=["above", "below"])
def test_trim_refuses_a_code_outside_the_range(nominal, exact, code):
    macro = Macro(nominal=nominal)
    with pytest.raises(Refusal, match=f"code {exact}, which rounds to code {code},"):
        run(macro)
    assert macro.codes == [None, 8, 24]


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
    result = subprocess.run([sys.executable, "-m", "radka28.trim"], capture_output=True, text=True,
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
                 ramp_ma=0.0, draw=1.0, raw=True, macro=None, fail_at=None, settle_ma=0.0,
                 settle_us=0.4):
        self.rail_ma, self.pins, self.enable = rail_ma, pins, enable
        self.supply, self.temperature, self.ramp_ma = supply, temperature, ramp_ma
        self.draw, self.raw = draw, raw
        self.macro, self.fail_at = macro, fail_at
        self.settle_ma, self.settle_us = settle_ma, settle_us
        self.decks = []

    def __call__(self, folder, name, text, steps, minutes=deck.RUN_MINUTES,
                 simulator=spice.SIMULATOR):
        deck_text = text(steps[0])
        self.decks.append(deck_text)
        code = int(deck_text.split("code=")[1].split()[0])
        enabled = "EN high" in deck_text.splitlines()[0]
        if code == self.fail_at and enabled:
            raise spice.SimulationError(f"ngspice failed on {name}.sp: simulation(s) aborted")
        rail_ma = self.rail_ma
        if self.macro is not None:
            rail_ma = 1.0 + (self.macro(code) if enabled else 0.0)
        pins = code if self.pins is None else self.pins
        enable = enabled if self.enable is None else self.enable
        stop = float(next(line.split()[2] for line in deck_text.splitlines()
                          if line.startswith("tran ")))
        time = [stop * index / 400 for index in range(401)]

        # Let the current decay toward its final value after EN, as a slow bias node would
        def settling(instant):
            if not enabled:
                return 0.0
            return self.settle_ma * math.exp(-instant / (self.settle_us * 1e-6))

        vectors = {"time": time,
                   "i(vsup)": [-1e-3 * (rail_ma + self.ramp_ma * t / stop + settling(t))
                               for t in time],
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
    monkeypatch.setattr(spice, "run_stepped", FakeSimulator(rail_ma=9.5))
    assert tester.rail_ma(20, True) == pytest.approx(9.5, rel=1e-12)


@pytest.mark.parametrize("fault, match", [
    ({"pins": 19}, "carry code 19"),
    ({"enable": False}, "EN sits"),
    ({"supply": 1.08}, "supply reads"),
    ({"ramp_ma": 0.5}, "still moving"),
], ids=["code", "enable", "supply", "unsettled"])
def test_read_refuses_a_wrong_run(tester, monkeypatch, fault, match):
    monkeypatch.setattr(spice, "run_stepped", FakeSimulator(**fault))
    with pytest.raises(TrimError, match=match):
        tester.rail_ma(20, True)


def test_read_at_another_temperature_fails(tester, monkeypatch):
    monkeypatch.setattr(spice, "run_stepped", FakeSimulator(temperature=-40.0))
    with pytest.raises(deck.SimulationError, match="-40"):
        tester.rail_ma(20, True)


def test_read_without_a_raw_file_fails(tester, monkeypatch):
    monkeypatch.setattr(spice, "run_stepped", FakeSimulator(raw=False))
    with pytest.raises(ngspice.OutputError, match="missing"):
        tester.rail_ma(20, True)


def test_read_of_a_truncated_raw_file_fails(tester, monkeypatch):
    simulator = FakeSimulator()

    def truncated(folder, name, text, steps, minutes=deck.RUN_MINUTES,
                  simulator_name=spice.SIMULATOR):
        log = simulator(folder, name, text, steps, minutes)
        raw = Path(folder) / f"{name}.raw"
        raw.write_text("\n".join(raw.read_text().splitlines()[:-40]) + "\n")
        return log

    monkeypatch.setattr(spice, "run_stepped", truncated)
    with pytest.raises(ngspice.OutputError, match="truncated"):
        tester.rail_ma(20, True)


def test_second_read_with_another_draw_fails(tester, monkeypatch):
    monkeypatch.setattr(spice, "run_stepped", FakeSimulator(draw=1.0))
    tester.rail_ma(8, True)
    monkeypatch.setattr(spice, "run_stepped", FakeSimulator(draw=0.97))
    with pytest.raises(TrimError, match="other devices"):
        tester.rail_ma(24, True)


# Slope band of the DAC

class Line(Macro):
    """Synthetic macro with its own slope, in percent of the code-16 current per code."""

    def __init__(self, nominal=9.24, per_code_pct=1.0, **options):
        super().__init__(nominal=nominal, **options)
        self.per_code_pct = per_code_pct

    def current(self, code):
        return self.nominal * (1 + self.per_code_pct / 100 * (code - 16))


def slope_reads(per_code_pct, nominal=9.24):
    line = Line(nominal, per_code_pct)
    return (8, line.current(8)), (24, line.current(24))


@pytest.mark.parametrize("per_code_pct", [0.948, 0.76, 1.0, 1.24, 1.002])
def test_slope_inside_the_band_is_kept(per_code_pct):
    assert trim.check_slope(*slope_reads(per_code_pct)) == pytest.approx(per_code_pct)


@pytest.mark.parametrize("per_code_pct", [0.5, 0.74, 1.26, 2.0])
def test_slope_outside_the_band_is_refused(per_code_pct):
    with pytest.raises(Refusal, match=f"{per_code_pct:.3f} % of the code-16 current per code, "
                                      f"outside the DAC's design band of 0.75 to 1.25 %"):
        trim.check_slope(*slope_reads(per_code_pct))


def test_slope_is_taken_against_the_code_16_current():
    # 0.09 mA per code is 1 % of 9 mA but 0.5 % of 18 mA
    assert trim.slope_pct((8, 8.28), (24, 9.72)) == pytest.approx(1.0)
    assert trim.slope_pct((24, 9.72), (8, 8.28)) == pytest.approx(1.0)
    assert trim.slope_pct((8, 17.28), (24, 18.72)) == pytest.approx(0.5)


def test_trim_refuses_half_the_design_slope():
    macro = Line(per_code_pct=0.5)
    with pytest.raises(Refusal, match="0.500 % of the code-16 current"):
        run(macro)
    assert macro.codes == [None, 8, 24]


def test_trim_refuses_a_current_that_falls_with_the_code():
    macro = Line(per_code_pct=-1.0)
    with pytest.raises(Refusal, match="does not rise"):
        run(macro)
    assert macro.codes == [None, 8, 24]


def test_trim_keeps_the_reads_made_before_a_refusal():
    reads = []
    with pytest.raises(Refusal):
        trim.trim(Line(per_code_pct=0.5, baseband=1.0).read, report=lambda text: None,
                  reads=reads)
    assert [(entry.purpose, entry.code, entry.enable) for entry in reads] == \
        [("enable low", 16, False), ("slope", 8, True), ("slope", 24, True)]
    assert reads[2].macro_ma == pytest.approx(9.24 * 1.04)


# Refusal outside the tolerance

STRONG, WEAK = 9.0 * 1.08, 9.0 * 0.92
STUCK = [(bit, level) for bit in range(5) for level in (0, 1)]


class Dac(Line):
    """DAC double: the pins ask for one code, and stuck bits give the legs another."""

    def __init__(self, nominal=8.4, per_code_pct=1.0, stuck=None, **options):
        super().__init__(nominal=nominal, per_code_pct=per_code_pct, **options)
        self.stuck = stuck or {}

    def legs(self, code):
        for bit, level in self.stuck.items():
            code = code | 1 << bit if level else code & ~(1 << bit)
        return code

    def current(self, code):
        return super().current(self.legs(code))


def bent(currents, nominal=8.4):
    """Straight-line macro whose reads at the given codes are replaced by the given mA."""
    macro = Macro(nominal=nominal)
    macro.bends = {code: value - macro.current(code) for code, value in currents.items()}
    return macro


# The line through the slope reads of this macro meets 9 mA exactly at code 20
AT_CODE_20 = 9.0 / 1.04


def shipped_or_refused(part):
    """Trim the part; return the code and its own current, or None when refused."""
    reads = []
    try:
        result = trim.trim(part.read, report=lambda text: None, reads=reads)
    except Refusal as refusal:
        print(f"refused: {refusal}")
        assert "untrimmed" not in [entry.purpose for entry in reads]
        return None
    current = part.current(result.code)
    print(f"trimmed to code {result.code}, {current:.4f} mA, {error_pct(current):.3f} % off")
    assert result.idd_ma == pytest.approx(current, abs=1e-12)
    return result.code, current


def test_dac_double_sticks_its_bits():
    assert Dac(stuck={3: 1}).legs(23) == 31
    assert Dac(stuck={3: 1}).legs(22) == 30
    assert Dac(stuck={4: 0}).legs(24) == 8
    assert Dac(stuck={0: 0, 1: 0, 2: 0, 3: 0}).legs(31) == 16
    assert Dac(stuck={0: 1}).legs(16) == 17
    assert Dac(WEAK).current(16) == pytest.approx(8.28)
    assert Dac(STRONG).current(16) == pytest.approx(9.72)


@pytest.mark.parametrize("per_code_pct", [0.8, 1.0, 1.2])
@pytest.mark.parametrize("nominal", [STRONG, WEAK], ids=["strong", "weak"])
@pytest.mark.parametrize("bit, level", STUCK, ids=[f"bit{bit}_at_{level}" for bit, level in STUCK])
def test_stuck_bit_never_ships_outside_the_tolerance(nominal, bit, level, per_code_pct):
    part = Dac(nominal, per_code_pct, stuck={bit: level})
    healthy = Dac(nominal, per_code_pct)
    slope = trim.check_slope((8, healthy.current(8)), (24, healthy.current(24)))
    assert slope == pytest.approx(per_code_pct)
    outcome = shipped_or_refused(part)
    if outcome is not None:
        assert error_pct(outcome[1]) <= 4.0


@pytest.mark.parametrize("nominal", [STRONG, WEAK, 9 / 0.84, 9 / 1.15, 9 / 0.8442, 9 / 1.1538],
                         ids=["strong", "weak", "code_0", "code_31", "near_code_0",
                              "near_code_31"])
def test_healthy_part_trims_within_the_tolerance(nominal):
    part = Dac(nominal)
    outcome = shipped_or_refused(part)
    assert outcome is not None
    code, current = outcome
    assert error_pct(current) <= 4.0
    assert abs(current - 9.0) <= 0.5 * 0.01 * nominal + 1e-12
    assert code == round((9.0 / nominal - 0.84) * 100)


def test_stuck_bit_3_at_1_is_refused_with_its_reads():
    # The slope reads at codes 8 and 24 both have bit 3 set, so they see nothing wrong
    part = Dac(8.4, stuck={3: 1})
    reads = []
    with pytest.raises(Refusal) as refusal:
        trim.trim(part.read, report=lambda text: None, reads=reads)
    print(refusal.value)
    assert str(refusal.value) == (
        "the nearest read, 9.5760 mA at code 22, is 6.400 % from 9 mA, outside 4 % "
        "(verify read 9.6600 mA at code 23, step read 9.5760 mA at code 22)")
    assert [(entry.purpose, entry.code) for entry in reads] == \
        [("enable low", 16), ("slope", 8), ("slope", 24), ("verify", 23), ("step", 22)]


def test_dead_low_bits_are_refused_at_the_end_of_the_range():
    part = Dac(8.4, stuck={0: 0, 1: 0, 2: 0, 3: 0})
    with pytest.raises(Refusal, match=r"8\.4000 mA at code 31, is 6\.667 % from 9 mA, outside "
                                      r"4 % \(verify read 8\.4000 mA at code 31, no neighbour"):
        run(part)
    assert part.codes == [None, 8, 24, 31]


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("error, ships", [(3.99, True), (4.0, True), (4.01, False)])
def test_verify_read_at_the_tolerance(sign, error, ships):
    # Code 20 is off by the error, and its neighbour on the target's side is further off
    neighbour = 20 - sign
    part = bent({20: 9.0 * (1 + sign * error / 100), neighbour: 9.0 * (1 + sign * 0.05)},
                AT_CODE_20)
    outcome = shipped_or_refused(part)
    assert part.codes[3:5] == [20, neighbour]
    if ships:
        assert outcome[0] == 20
        assert error_pct(outcome[1]) == pytest.approx(error)
    else:
        assert outcome is None


def test_tolerance_holds_its_own_edge():
    # 4 % of 9 mA is no exact binary fraction, so the edge is taken against 100 mA
    assert not trim.outside(104.0, target=100.0)
    assert not trim.outside(96.0, target=100.0)
    assert trim.outside(104.0 + 1e-9, target=100.0)
    assert trim.outside(96.0 - 1e-9, target=100.0)
    assert trim.outside(math.nan)


@pytest.mark.parametrize("verify_pct, step_pct, kept, ships", [
    (4.5, 3.9, 19, True), (3.9, 4.5, 20, True), (4.5, 4.1, 19, False), (4.1, 4.5, 20, False),
], ids=["step_nearer", "verify_nearer", "step_nearer_refused", "verify_nearer_refused"])
def test_nearer_of_verify_and_step_decides(verify_pct, step_pct, kept, ships):
    part = bent({20: 9.0 * (1 + verify_pct / 100), 19: 9.0 * (1 + step_pct / 100)}, AT_CODE_20)
    reads = []
    try:
        result = trim.trim(part.read, report=lambda text: None, reads=reads)
    except Refusal as refusal:
        print(refusal)
        assert not ships
        assert f"at code {kept}, is {min(verify_pct, step_pct):.3f} % from 9 mA" in str(refusal)
    else:
        assert ships and result.code == kept
        assert result.error_pct == pytest.approx(min(verify_pct, step_pct))
    assert trim.nearest_read(reads).code == kept


def test_refusal_without_a_step_when_the_verify_read_is_near_enough():
    # Half a step off is no miss, so a tolerance under half a step refuses at once
    part = Macro()
    with pytest.raises(Refusal, match=r"8\.9880 mA at code 23, is 0\.133 % .* outside 0\.1 %"):
        trim.trim(part.read, report=lambda text: None, tolerance=0.1)
    assert part.codes == [None, 8, 24, 23]


# Read window

def test_default_read_window_opens_after_the_slowest_start_up():
    assert trim.READ_WINDOW_US == (5.0, 5.2)
    assert trim.TRIM_TIMING.enable_at == 100e-9
    assert trim.TRIM_TIMING.window == (5.1e-6, 5.3e-6)
    assert trim.TRIM_TIMING.stop == 5.3e-6


def test_read_window_follows_enable():
    timing = trim.read_timing((3.0, 3.25))
    assert timing.window == (3.1e-6, 3.35e-6)
    assert timing.stop == 3.35e-6
    assert trim.window_after_enable(timing) == [3.0, 3.25]


@pytest.mark.parametrize("window", [(1.7, 1.5), (1.5, 1.5), (-0.1, 1.5), (math.nan, 1.5)],
                         ids=["reversed", "empty", "before_enable", "nan"])
def test_read_window_that_is_no_window_is_refused(window):
    with pytest.raises(ValueError, match="not a window"):
        trim.read_timing(window)


def test_read_runs_to_the_end_of_its_window(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    setup = deck.Setup(header=header, netlist=CELL, folder=tmp_path, corner="tt", vdd=1.2,
                       temperature=27.0, seed="")
    simulator = FakeSimulator(rail_ma=9.5, settle_ma=2.0)
    monkeypatch.setattr(spice, "run_stepped", simulator)

    # A current that settles 0.4 us after EN still moves 1.5 us after it
    with pytest.raises(TrimError, match="still moving"):
        trim.Tester(setup, timing=trim.read_timing((1.5, 1.7))).rail_ma(20, True)
    late = trim.Tester(setup, timing=trim.read_timing((3.0, 3.2)))
    assert late.rail_ma(20, True) == pytest.approx(9.5, abs=1e-3)
    assert "tran 5e-09 3.3e-06" in simulator.decks[-1].splitlines()
    print(f"{len(simulator.decks)} reads")


# Command line, with the reads simulated in place of ngspice

@pytest.fixture
def command(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return ["--header", str(header), "--netlist", str(CELL), "--folder", str(folder),
            "--corner", "tt", "--seed", ""], folder


def trim_by_main(command, monkeypatch, capsys, simulator):
    arguments, folder = command
    monkeypatch.setattr(spice, "run_stepped", simulator)
    status = trim.main(arguments)
    out = capsys.readouterr()
    print(out.err)
    assert " = " not in out.out
    return status, json.loads((folder / trim.RECORD).read_text())


def test_command_refuses_a_falling_current(command, monkeypatch, capsys):
    status, record = trim_by_main(command, monkeypatch, capsys,
                                     FakeSimulator(macro=Line(per_code_pct=-1.0).current))
    assert status == 1
    assert record["status"] == "refused" and "does not rise" in record["reason"]
    assert record["code"] is None and record["idd_ma"] is None
    assert record["slope_ma_per_code"] == pytest.approx(-0.0924)
    assert len(record["reads"]) == 3


def test_command_refuses_half_the_design_slope(command, monkeypatch, capsys):
    status, record = trim_by_main(command, monkeypatch, capsys,
                                     FakeSimulator(macro=Line(per_code_pct=0.5).current))
    assert status == 1
    assert record["status"] == "refused"
    assert "0.500 %" in record["reason"] and "0.75 to 1.25 %" in record["reason"]
    assert record["slope_pct_per_code"] == pytest.approx(0.5)
    assert record["slope_band_pct_per_code"] == [0.75, 1.25]
    assert record["code"] is None


def test_command_refuses_a_code_outside_the_range(command, monkeypatch, capsys):
    status, record = trim_by_main(command, monkeypatch, capsys,
                                     FakeSimulator(macro=Macro(nominal=7.0).current))
    assert status == 1
    assert record["status"] == "refused"
    assert "code 44.57, which rounds to code 45, outside 0 to 31" in record["reason"]
    assert record["slope_code"] == pytest.approx(8 + (9.0 - 7.0 * 0.92) / 0.07)
    assert record["verified_code"] is None and record["verified_ma"] is None
    assert record["code"] is None


def test_command_refuses_a_stuck_bit_with_every_read(command, monkeypatch, capsys):
    status, record = trim_by_main(command, monkeypatch, capsys,
                                  FakeSimulator(macro=Dac(8.4, stuck={3: 1}).current))
    assert status == 1
    assert record["status"] == "refused"
    assert "9.5760 mA at code 22, is 6.400 % from 9 mA, outside 4 %" in record["reason"]
    assert [(entry["purpose"], entry["code"]) for entry in record["reads"]] == \
        [("enable low", 16), ("slope", 8), ("slope", 24), ("verify", 23), ("step", 22)]
    assert [entry["macro_ma"] for entry in record["reads"][1:]] == \
        pytest.approx([8.4 * 0.92, 8.4 * 1.08, 8.4 * 1.15, 8.4 * 1.14])
    assert record["slope_code"] == pytest.approx(8 + (9.0 - 8.4 * 0.92) / 0.084)
    assert record["verified_code"] == 22
    assert record["verified_ma"] == pytest.approx(9.576)
    assert record["verified_error_pct"] == pytest.approx(6.4)
    assert record["tolerance_pct"] == 4.0 and record["read_window_us"] == [5.0, 5.2]
    assert record["code"] is None and record["idd_ma"] is None
    assert record["idd_error_pct"] is None and record["idd_untrimmed_ma"] is None


def test_command_records_a_trimmed_part_as_verified(command, monkeypatch, capsys):
    arguments, folder = command
    monkeypatch.setattr(spice, "run_stepped", FakeSimulator(macro=bent({23: 9.5}).current))
    assert trim.main(arguments) == 0
    print(capsys.readouterr().out)
    record = json.loads((folder / trim.RECORD).read_text())
    assert record["status"] == "trimmed"
    assert record["code"] == record["verified_code"] == 22
    assert record["idd_ma"] == record["verified_ma"] == pytest.approx(8.4 * 1.06)
    assert record["idd_error_pct"] == record["verified_error_pct"] == pytest.approx(1.066667)


def test_command_reads_in_the_window_it_is_given(command, monkeypatch, capsys):
    arguments, folder = command
    simulator = FakeSimulator(macro=Macro().current, settle_ma=2.0, settle_us=1.5)
    status, record = trim_by_main(command, monkeypatch, capsys, simulator)
    assert status == 2 and "still moving" in record["reason"]

    monkeypatch.setattr(spice, "run_stepped", simulator)
    simulator.decks.clear()
    assert trim.main([*arguments, "--read-window", "10", "10.2"]) == 0
    print(capsys.readouterr().out)
    record = json.loads((folder / trim.RECORD).read_text())
    assert record["status"] == "trimmed" and record["code"] == 23
    assert record["read_window_us"] == [10.0, 10.2]
    assert len(simulator.decks) == 5
    assert all("tran 5e-09 1.03e-05" in text.splitlines() for text in simulator.decks)


def test_command_reports_a_failed_read_as_a_failure(command, monkeypatch, capsys):
    status, record = trim_by_main(command, monkeypatch, capsys,
                                     FakeSimulator(macro=Macro().current, fail_at=23))
    assert status == 2
    assert record["status"] == "failed" and "ngspice failed" in record["reason"]
    assert record["code"] is None and record["idd_ma"] is None
    assert [entry["code"] for entry in record["reads"]] == [16, 8, 24]


def test_command_fails_without_its_files(command, capsys):
    arguments, folder = command
    arguments = [*arguments, "--netlist", str(folder / "absent.spice")]
    assert trim.main(arguments) == 2
    record = json.loads((folder / trim.RECORD).read_text())
    assert record["status"] == "failed" and "absent.spice is missing" in record["reason"]
    assert record["reads"] == [] and record["draw_sha256"] is None


# Command line, run as a tester runs it, with a stand-in simulator

FAKE_NGSPICE = r'''
import re
import sys
import time
from pathlib import Path

time.sleep(SLEEP)
deck = Path(sys.argv[-1]).read_text().splitlines()
code, enable = re.search(r"code (\d+), EN (high|low)", deck[0]).groups()
code, enabled = int(code), enable == "high"
text = "\n".join(deck)
vdd = float(re.search(r"^\.param vdd=(\S+)", text, re.M).group(1))
temperature = float(re.search(r"^\.temp (\S+)", text, re.M).group(1))
draw = deck[deck.index("echo begin draw") + 1:deck.index("echo end draw")]
written = next(line.split() for line in deck if line.startswith("write "))

# Write the raw file as ngspice does
legs = code & MASK | FORCE
rail_ma = 1.0 + (NOMINAL * (0.84 + 0.01 * legs) if enabled else 0.0)
points = 401
stop = float(next(line.split()[2] for line in deck if line.startswith("tran ")))
times = [stop * index / (points - 1) for index in range(points)]
values = {"i(vsup)": -1e-3 * rail_ma, "v(vs)": vdd, "v(vr)": 0.0, "v(en)": vdd * enabled}
for bit, pin in enumerate(("trim4", "trim3", "trim2", "trim1", "trim0")):
    values[f"v({pin})"] = vdd * ((code >> (4 - bit)) & 1)
names = written[2:]
lines = ["Title: stand-in read", "Date: none", "Plotname: Transient Analysis", "Flags: real",
         f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:",
         "\t0\ttime\ttime"]
lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, 1)]
lines.append("Values:")
for point, instant in enumerate(times):
    lines.append(f" {point}\t{instant:.15e}")
    lines += [f"\t{values[name]:.15e}" for name in names]
Path(written[1]).write_text("\n".join(lines) + "\n")

print(f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000")
print("begin draw")
for line in draw:
    print(f"{line.split()[1]} = 1.0")
print("end draw")
'''


def fake_ngspice(folder, sleep=0.0, nominal=8.4, mask=0b11111, force=0):
    path = folder / "fake_ngspice"
    path.write_text(f"#!{sys.executable}\nSLEEP = {sleep!r}\nNOMINAL = {nominal!r}\n"
                    f"MASK = {mask!r}\nFORCE = {force!r}\n" + FAKE_NGSPICE)
    path.chmod(0o755)
    return path


def run_command(arguments, timeout=120):
    result = subprocess.run([sys.executable, "-m", "radka28.trim", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=timeout)
    print(result.stdout, result.stderr)
    return result


def test_command_trims_and_writes_the_record(command, tmp_path):
    arguments, folder = command
    record_path = tmp_path / "records" / "part.json"
    result = run_command([*arguments, "--simulator", str(fake_ngspice(tmp_path)),
                          "--record", str(record_path)])
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures == {"code": "23", "idd_ma": "8.9880", "idd_error_pct": "0.1333",
                       "idd_untrimmed_ma": "8.4000", "pdd_mw": "10.7856"}

    record = json.loads(record_path.read_text())
    assert record["status"] == "trimmed" and record["reason"] is None
    assert record["code"] == 23 and record["idd_ma"] == pytest.approx(8.988)
    assert record["idd_untrimmed_ma"] == pytest.approx(8.4)
    assert record["enable_low_ma"] == pytest.approx(1.0)
    assert record["slope_pct_per_code"] == pytest.approx(1.0)
    assert record["corner"] == "tt" and record["seed"] is None
    assert record["vdd"] == 1.2 and record["temperature"] == 27.0
    assert record["simulator"] == str(tmp_path / "fake_ngspice")
    assert record["netlist"] == str(CELL) and record["header"].endswith("header.spice")
    assert [entry["code"] for entry in record["reads"]] == [16, 8, 24, 23, 16]
    assert len(record["draw_sha256"]) == 64
    assert len(list(folder.glob("read*.sp"))) == 5


def test_command_exits_1_for_a_refused_part(command, tmp_path):
    arguments, folder = command
    result = run_command([*arguments, "--simulator", str(fake_ngspice(tmp_path, mask=0b10000))])
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert "trim refused: the nearest read, 8.4000 mA at code 31, is 6.667 %" in result.stderr
    record = json.loads((folder / trim.RECORD).read_text())
    assert record["status"] == "refused" and record["verified_code"] == 31
    assert [entry["code"] for entry in record["reads"]] == [16, 8, 24, 31]


def test_command_includes_relative_paths_from_the_read_folder(tmp_path):
    # The tester runs in the project's root, and ngspice runs in the read folder
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL.read_text())
    folder = tmp_path / "reads"
    folder.mkdir()
    relative = [os.path.relpath(path, ROOT) for path in (header, netlist, folder)]
    result = run_command(["--header", relative[0], "--netlist", relative[1], "--folder",
                          relative[2], "--simulator", str(fake_ngspice(tmp_path))])
    assert result.returncode == 0
    includes = [line.split('"')[1] for line in (folder / "read01.sp").read_text().splitlines()
                if line.startswith(".include")]
    print(includes[:2])
    assert includes[:2] == [str(header), str(netlist)]
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)


def test_read_that_times_out_is_a_failure(command, tmp_path):
    arguments, folder = command
    result = run_command([*arguments, "--simulator", str(fake_ngspice(tmp_path, sleep=30.0)),
                          "--read-timeout", "1"])
    assert result.returncode == 2
    assert " = " not in result.stdout
    record = json.loads((folder / trim.RECORD).read_text())
    assert record["status"] == "failed"
    assert "read01.sp ran longer than 1 s" in record["reason"]
    assert record["code"] is None and record["reads"] == []
    assert record["read_timeout_s"] == 1.0


def test_missing_simulator_is_a_failure(command, tmp_path):
    arguments, folder = command
    result = run_command([*arguments, "--simulator", str(tmp_path / "nosimulator")])
    assert result.returncode == 2
    record = json.loads((folder / trim.RECORD).read_text())
    assert record["status"] == "failed" and "nosimulator" in record["reason"]


def test_help_names_the_reads_and_the_record():
    result = run_command(["--help"], timeout=60)
    assert result.returncode == 0
    for text in ["--netlist", "--header", "--simulator", "--read-timeout", "trim record",
                 "status", "idd_error_pct", "slope_band_pct_per_code", "codes 8 and 24",
                 "0.75 to 1.25 %", "--read-window", "5 to 5.2 us after EN", "slowest corner",
                 "4 % from 9 mA the part is refused, whatever the", "tolerance_pct",
                 "read_window_us", "slope_code", "verified_code, verified_ma, verified_error_pct"]:
        assert text in result.stdout


# Independence from the benches

def test_trim_imports_nothing_from_the_benches():
    result = subprocess.run(
        [sys.executable, "-c", "import sys, radka28.trim; "
         "print(' '.join(name for name in sys.modules if name.startswith('radka28.benches')))"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == ""


def test_no_module_outside_the_benches_imports_them():
    importers = []
    for path in sorted((ROOT / "radka28").rglob("*.py")):
        if "benches" in path.relative_to(ROOT / "radka28").parts:
            continue
        for node in ast.walk(ast.parse(path.read_text())):
            names = []
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module:
                names = [node.module, *(f"{node.module}.{alias.name}" for alias in node.names)]
            if any(name.startswith("radka28.benches") for name in names):
                importers.append(path.name)
    print(f"checked {len(list((ROOT / 'radka28').rglob('*.py')))} modules")
    assert importers == []
