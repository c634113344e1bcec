"""Two-port figure tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from radka28 import rf
from radka28.ngspice import read_touchstone
from radka28.post import sp

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def network(s11, s21, s12, s22, frequency=(28e9,)):
    """Build a two-port from S-parameters that hold at every frequency."""
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


# Pad from ngspice

def test_pad_gain_is_minus_6_db():
    band = rf.in_band(read_touchstone(CASES / "pad6db" / "pad6db.s2p"))
    gain = rf.gain_db(band)
    assert len(gain) == 5
    assert np.all(np.abs(gain - (-6.0)) < 0.1)
    assert gain == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_pad_is_matched_and_stable():
    band = rf.in_band(read_touchstone(CASES / "pad6db" / "pad6db.s2p"))
    assert np.all(rf.s11_db(band) < -60)

    # Check K = (1 + |S21|^4) / (2 |S21|^2) and delta = |S21|^2 for S21 = 0.5
    assert rf.stability_k(band) == pytest.approx(2.125, abs=1e-4)
    assert rf.delta(band) == pytest.approx(0.25, abs=1e-5)


def test_band_keeps_both_edges():
    pad = read_touchstone(CASES / "pad6db" / "pad6db.s2p")
    band = rf.in_band(pad)
    assert list(band.f) == [26e9, 27e9, 28e9, 29e9, 30e9]
    assert list(rf.in_band(pad, 20e9, 21e9).f) == [20e9, 21e9]
    assert list(rf.in_band(pad, 39e9, 40e9).f) == [39e9, 40e9]


def test_band_outside_the_sweep_fails():
    pad = read_touchstone(CASES / "pad6db" / "pad6db.s2p")
    with pytest.raises(rf.BandError, match="does not cover"):
        rf.in_band(pad, 15e9, 30e9)
    with pytest.raises(rf.BandError, match="does not cover"):
        rf.in_band(pad, 26e9, 45e9)


# Unstable two-ports

def test_negative_resistor_pi_reads_k_below_1():
    band = rf.in_band(read_touchstone(CASES / "negative_resistor" / "negative_resistor.s2p"))

    # Derive K and delta from the element values (-200 ohm shunt, 50 ohm series, 1 kohm shunt)
    y = np.array([[-1 / 200 + 1 / 50, -1 / 50], [-1 / 50, 1 / 50 + 1 / 1000]])
    k_expected = (2 * y[0, 0] * y[1, 1] - y[0, 1] * y[1, 0]) / abs(y[0, 1] * y[1, 0])
    unit = np.eye(2)
    s = (unit - 50 * y) @ np.linalg.inv(unit + 50 * y)
    assert k_expected == pytest.approx(0.575)

    k = rf.stability_k(band)
    assert np.all(k < 1)
    assert k == pytest.approx(k_expected, abs=1e-4)
    assert rf.delta(band) == pytest.approx(abs(np.linalg.det(s)), abs=1e-5)


def test_textbook_hfet_reads_k_below_1():
    # GaAs HFET at 2 GHz from Pozar, Microwave Engineering, chapter Microwave Amplifier
    # Design, section Stability, which gives |delta| = 0.696 and K = 0.607.
    hfet = network(polar(0.894, -60.6), polar(3.122, 123.6), polar(0.020, 62.4),
                   polar(0.781, -27.6))
    assert rf.stability_k(hfet) == pytest.approx([0.607], abs=1e-3)
    assert rf.delta(hfet) == pytest.approx([0.696], abs=1e-3)


def test_textbook_fet_reads_k_above_1():
    # GaAs FET at 4 GHz from the same chapter, unconditionally stable with
    # |delta| = 0.488 and K = 1.195.
    fet = network(polar(0.72, -116), polar(2.60, 76), polar(0.03, 57), polar(0.73, -54))
    assert rf.stability_k(fet) == pytest.approx([1.195], abs=1e-3)
    assert rf.delta(fet) == pytest.approx([0.488], abs=1e-3)


# Port conventions

def test_gain_and_match_use_the_right_ports():
    amplifier = network(polar(0.3, 0), polar(5.0, 45), polar(0.1, 0), polar(0.6, 0))
    assert rf.gain_db(amplifier) == pytest.approx([20 * math.log10(5.0)])
    assert rf.s11_db(amplifier) == pytest.approx([20 * math.log10(0.3)])


def test_one_port_is_refused():
    one_port = skrf.Network(frequency=skrf.Frequency.from_f([28e9], unit="Hz"),
                            s=np.zeros((1, 1, 1)), z0=50)
    with pytest.raises(ValueError, match="two-port"):
        rf.gain_db(one_port)


# Worst-case picks

FREQUENCY = [26e9, 28e9, 30e9]


def test_worst_min_first_and_last():
    assert rf.worst_min([11.0, 13.0, 14.0], FREQUENCY) == (11.0, 26e9)
    assert rf.worst_min([14.0, 13.0, 11.0], FREQUENCY) == (11.0, 30e9)
    assert rf.worst_min([14.0, 11.0, 13.0], FREQUENCY) == (11.0, 28e9)


def test_worst_max_first_and_last():
    assert rf.worst_max([-7.5, -9.0, -12.0], FREQUENCY) == (-7.5, 26e9)
    assert rf.worst_max([-12.0, -9.0, -7.5], FREQUENCY) == (-7.5, 30e9)
    assert rf.worst_max([-9.0, -7.5, -12.0], FREQUENCY) == (-7.5, 28e9)


def test_worst_of_a_real_sweep_both_orders():
    hfet = network(polar(0.894, -60.6), polar(3.122, 123.6), polar(0.020, 62.4),
                   polar(0.781, -27.6))
    fet = network(polar(0.72, -116), polar(2.60, 76), polar(0.03, 57), polar(0.73, -54))
    s_first = np.concatenate([hfet.s, fet.s])
    s_last = np.concatenate([fet.s, hfet.s])
    for s, at in ((s_first, 26e9), (s_last, 30e9)):
        sweep = skrf.Network(frequency=skrf.Frequency.from_f([26e9, 30e9], unit="Hz"), s=s,
                             z0=50)
        assert rf.worst_min(rf.stability_k(sweep), sweep.f) == pytest.approx((0.607, at), abs=1e-3)
        assert rf.worst_max(rf.delta(sweep), sweep.f) == pytest.approx((0.696, at), abs=1e-3)


@pytest.mark.parametrize("pick", [rf.worst_min, rf.worst_max])
def test_worst_refuses_bad_input(pick):
    with pytest.raises(rf.BandError, match="NaN"):
        pick([1.0, float("nan"), 3.0], FREQUENCY)
    with pytest.raises(rf.BandError, match="no values"):
        pick([], [])
    with pytest.raises(rf.BandError, match="against"):
        pick([1.0, 2.0], FREQUENCY)


# Sweep of the sp bench

BENCH_SWEEP = np.linspace(1e9, 90e9, 179)


def test_bench_sweep_is_accepted():
    rf.check_sweep(BENCH_SWEEP)
    rf.check_sweep(np.linspace(0.5e9, 95e9, 190))
    assert BENCH_SWEEP[1] - BENCH_SWEEP[0] == rf.SWEEP_STEP_HZ


@pytest.mark.parametrize("frequency, match", [
    (BENCH_SWEEP[BENCH_SWEEP <= 28e9], r"from 1 to 28 GHz, short of 1 to 90 GHz"),
    (BENCH_SWEEP[1:], r"from 1\.5 to 90 GHz, short of"),
    (BENCH_SWEEP[:-1], r"from 1 to 89\.5 GHz, short of"),
    (BENCH_SWEEP * (1 + 1e-6), r"from 1 to 90\.0001 GHz, short of"),
    (BENCH_SWEEP * (1 - 1e-6), r"from 0\.999999 to 89\.9999 GHz, short of"),
    (np.delete(BENCH_SWEEP, 100), r"skips from 50.5 to 51.5 GHz, wider than its 0\.5 GHz step"),
    (np.linspace(1e9, 90e9, 178), r"wider than its 0\.5 GHz step"),
    (np.linspace(1e9, 90e9, 2), r"skips from 1 to 90 GHz"),
    (np.array([1e9]), "two points or more, found 1"),
    (np.array([]), "two points or more, found 0"),
], ids=["ends_at_28", "starts_late", "ends_early", "starts_a_hair_late", "ends_a_hair_early",
        "lost_row", "coarser_step", "two_points", "one_point", "empty"])
def test_short_sweep_is_refused(frequency, match):
    with pytest.raises(rf.BandError, match=match):
        rf.check_sweep(frequency)


# sp post script, on the two networks of the sp_post case

SP_POST = CASES / "sp_post"


@pytest.mark.parametrize("name", ["sp_q15.s2p", "sp_q30.s2p"])
def test_sp_post_case_matches_a_fresh_run(tmp_path, name):
    result = subprocess.run([sys.executable, str(CASES / "generate.py"), "--out", str(tmp_path),
                             "sp_post"], capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    committed, fresh = SP_POST / name, tmp_path / "sp_post" / name
    assert committed.read_text().splitlines()[0] == fresh.read_text().splitlines()[0]
    assert "generate.py" in committed.read_text().splitlines()[0]
    old, new = read_touchstone(committed), read_touchstone(fresh)
    assert np.array_equal(old.f, new.f)
    assert np.allclose(old.s, new.s, rtol=1e-6, atol=1e-12)


def pi_network(rin, rmid, rout, frequency, cseries=50e-15):
    """S of a pi with rin and rout to ground and rmid in parallel with cseries between."""
    series = 1 / rmid + 2j * np.pi * np.asarray(frequency) * cseries
    y = np.empty((len(series), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / rin + series
    y[:, 1, 1] = 1 / rout + series
    y[:, 0, 1] = y[:, 1, 0] = -series
    unit = np.eye(2)
    s = (unit - 50 * y) @ np.linalg.inv(unit + 50 * y)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def post_folder(tmp_path, edits=None):
    """Copy both sweeps into a run folder, editing the named files' text."""
    for name in ("sp_q15.s2p", "sp_q30.s2p"):
        text = (SP_POST / name).read_text()
        if edits and name in edits:
            text = edits[name](text)
        (tmp_path / name).write_text(text)
    return tmp_path


def run_post(folder, monkeypatch, capsys, script=sp):
    """Run a post script's main on folder and return its figures, each in print order."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    script.main()
    out = capsys.readouterr().out
    print(out)
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures


def refused_post(folder, monkeypatch, capsys, script=sp):
    with pytest.raises(SystemExit) as stop:
        run_post(folder, monkeypatch, capsys, script)
    message = str(stop.value)
    print(message)
    assert " = " not in capsys.readouterr().out
    return message


def test_post_script_reads_both_sweeps(tmp_path, monkeypatch, capsys):
    figures = run_post(post_folder(tmp_path), monkeypatch, capsys)
    first = pi_network(150, 37.5, 150, BENCH_SWEEP)
    second = pi_network(-200, 50, 1000, BENCH_SWEEP)

    # K falls with frequency in the first network and rises in the second
    assert np.argmin(rf.stability_k(first)) == len(BENCH_SWEEP) - 1
    assert np.argmin(rf.stability_k(second)) == 0
    assert figures["k_min"] == pytest.approx([rf.stability_k(first).min(),
                                              rf.stability_k(second).min()], abs=2e-4)
    assert figures["k_min"][1] < 1 < figures["k_min"][0]
    assert figures["delta_max"] == pytest.approx([rf.delta(first).max(),
                                                  rf.delta(second).max()], abs=2e-4)

    # Gain and match at the nominal Q only, at every point of 26 to 30 GHz
    band = rf.in_band(first)
    assert len(band.f) == 9
    assert figures["gain_db"] == pytest.approx(list(rf.gain_db(band)), abs=2e-3)
    assert figures["s11_db"] == pytest.approx(list(rf.s11_db(band)), abs=2e-3)
    assert figures["gain_28g_db"] == pytest.approx([rf.gain_db(band)[4]], abs=2e-3)
    assert set(figures) == {"k_min", "delta_max", "gain_db", "s11_db", "gain_28g_db"}


def rows_between(text, first_hz, last_hz):
    """Keep the header and every data row from first_hz to last_hz."""
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if line.lstrip().startswith(("!", "#"))
            or first_hz <= float(line.split()[0]) <= last_hz]
    return "".join(kept)


def test_post_script_refuses_a_sweep_that_ends_after_28_ghz(tmp_path, monkeypatch, capsys):
    folder = post_folder(tmp_path, {"sp_q15.s2p": lambda text: rows_between(text, 0, 28e9)})
    message = refused_post(folder, monkeypatch, capsys)
    assert str(folder / "sp_q15.s2p") in message
    assert "the sweep runs from 1 to 28 GHz, short of 1 to 90 GHz" in message


@pytest.mark.parametrize("edit, match", [
    (lambda text: rows_between(text, 0, 80e9), "from 1 to 80 GHz"),
    (lambda text: rows_between(text, 1.5e9, 90e9), "from 1.5 to 90 GHz"),
], ids=["ends_at_80", "starts_at_1.5"])
def test_post_script_refuses_a_short_q30_sweep(tmp_path, monkeypatch, capsys, edit, match):
    folder = post_folder(tmp_path, {"sp_q30.s2p": edit})
    message = refused_post(folder, monkeypatch, capsys)
    assert str(folder / "sp_q30.s2p") in message and match in message


@pytest.mark.parametrize("name", ["sp_q15.s2p", "sp_q30.s2p"])
@pytest.mark.parametrize("newline, match", [(False, "truncated"), (True, "9 numbers, found 4")],
                         ids=["without_newline", "with_newline"])
def test_post_script_refuses_a_last_row_cut_short(tmp_path, monkeypatch, capsys, name, newline,
                                                  match):
    def cut(text):
        last = text.rstrip("\n").rsplit("\n", 1)[1]
        kept = " ".join(last.split()[:4])
        return text[:text.rindex(last)] + " " + kept + ("\n" if newline else "")

    folder = post_folder(tmp_path, {name: cut})
    message = refused_post(folder, monkeypatch, capsys)
    assert str(folder / name) in message and match in message


def test_post_script_refuses_a_lost_row(tmp_path, monkeypatch, capsys):
    folder = post_folder(tmp_path, {"sp_q30.s2p": lambda text: "".join(
        line for line in text.splitlines(keepends=True) if " 4.500000e+10 " not in line)})
    message = refused_post(folder, monkeypatch, capsys)
    assert "sp_q30.s2p" in message and "skips from 44.5 to 45.5 GHz" in message


def write_touchstone(path, two_port):
    """A Touchstone file of a two-port in Hz and real and imaginary parts, as wrs2p writes."""
    lines = ["# Hz S RI R 50"]
    for frequency, s in zip(two_port.f, two_port.s):
        pairs = (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
        lines.append(f" {frequency:.6e} " + " ".join(f"{value.real:.6e} {value.imag:.6e}"
                                                      for value in pairs))
    path.write_text("\n".join(lines) + "\n")


def test_post_script_refuses_a_sweep_without_28_ghz(tmp_path, monkeypatch, capsys):
    # Steps of 0.5 GHz from 0.75 GHz span the whole range and miss 28 GHz
    folder = post_folder(tmp_path)
    write_touchstone(folder / "sp_q15.s2p",
                     pi_network(150, 37.5, 150, np.linspace(0.75e9, 90.25e9, 180)))
    message = refused_post(folder, monkeypatch, capsys)
    assert str(folder / "sp_q15.s2p") in message and "no point at 28 GHz" in message


@pytest.mark.parametrize("name", ["sp_q15.s2p", "sp_q30.s2p"])
def test_post_script_refuses_a_missing_sweep(tmp_path, monkeypatch, capsys, name):
    folder = post_folder(tmp_path)
    (folder / name).unlink()
    message = refused_post(folder, monkeypatch, capsys)
    assert str(folder / name) in message and "missing" in message


def test_post_script_exits_non_zero_on_a_short_sweep(tmp_path):
    folder = post_folder(tmp_path, {"sp_q15.s2p": lambda text: rows_between(text, 0, 28e9)})
    result = subprocess.run([sys.executable, "-m", "radka28.post.sp"], capture_output=True,
                            text=True, timeout=120, cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"sp post script: {folder / 'sp_q15.s2p'}: the sweep runs from 1 to 28 GHz" in \
        result.stderr
