"""Robustness and common-return post script tests"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from radka28 import common_return, rf
from radka28.post import common_return as common_return_post
from radka28.post import robust

from test_datasheet import table as table_rows
from test_rf import (BENCH_SWEEP, ROOT, network, pi_network, refused_post, run_post,
                     write_touchstone)

# Robust post script, on fourteen written sweeps

ORDER = [(case, q) for q in robust.QUALITY for case in robust.CASES]

# K of the negative-resistor pi is 0.575 at DC from its elements, and its 50 fF bring
# that to 0.5751 at 1 GHz, where its least K lies
UNSTABLE = pi_network(-200, 50, 1000, BENCH_SWEEP)

# A nearly lossless through, whose delta of 0.94 at 90 GHz passes the unstable pi's 0.90
THROUGH = pi_network(5000, 2, 5000, BENCH_SWEEP)

# Twelve stable networks, each with its own K, delta and S11
STABLE = [pi_network(rin, 37.5, 150, BENCH_SWEEP)
          for rin in (100, 120, 150, 200, 250, 300, 400, 500, 700, 1000, 2000)]
STABLE.append(pi_network(3000, 5, 3000, BENCH_SWEEP))


def robust_folder(folder, networks):
    """Write one network for each case and Q, in the order of the script's loop."""
    assert len(networks) == len(ORDER) == 14
    for (case, q), two_port in zip(ORDER, networks):
        write_touchstone(folder / robust.sweep_name(case, q), two_port)
    return folder


def test_written_networks_have_unequal_figures():
    networks = [UNSTABLE, THROUGH, *STABLE]
    least_k = [rf.stability_k(two_port).min() for two_port in networks]
    greatest_delta = [rf.delta(two_port).max() for two_port in networks]
    assert len(set(np.round(least_k, 4))) == len(networks)
    assert len(set(np.round(greatest_delta, 4))) == len(networks)
    assert min(least_k) == least_k[0] < 1 < sorted(least_k)[1]
    assert max(greatest_delta) == greatest_delta[1] > sorted(greatest_delta)[-2] == \
        greatest_delta[0]


@pytest.mark.parametrize("unstable_first", [True, False], ids=["unstable_first", "unstable_last"])
def test_robust_picks_the_least_k_and_greatest_delta(tmp_path, monkeypatch, capsys,
                                                     unstable_first):
    networks = [UNSTABLE, *STABLE, THROUGH] if unstable_first else [THROUGH, *STABLE, UNSTABLE]
    figures = run_post(robust_folder(tmp_path, networks), monkeypatch, capsys, robust)
    out = capsys.readouterr().out
    k_case, k_q = ORDER[0] if unstable_first else ORDER[-1]
    delta_case, delta_q = ORDER[-1] if unstable_first else ORDER[0]

    # Least K from the unstable pi at 1 GHz, greatest delta from the through at 90 GHz
    assert figures["k_min_robust"] == pytest.approx([0.575], abs=1e-3)
    assert figures["k_min_robust_ghz"] == [1.0]
    assert figures["delta_max_robust"] == pytest.approx([rf.delta(THROUGH).max()], abs=1e-4)
    assert figures["delta_max_robust"][0] == pytest.approx(0.942, abs=1e-3)
    assert figures["delta_max_robust_ghz"] == [90.0]
    assert f"least K with {robust.CASES[k_case]}, Q of {k_q}, at 1 GHz" in out
    assert f"greatest delta with {robust.CASES[delta_case]}, Q of {delta_q}, at 90 GHz" in out


def test_robust_prints_each_case_worst_s11(tmp_path, monkeypatch, capsys):
    networks = [UNSTABLE, *STABLE, THROUGH]
    run_post(robust_folder(tmp_path, networks), monkeypatch, capsys, robust)
    lines = capsys.readouterr().out.splitlines()
    printed = {}
    for (case, q), two_port in zip(ORDER, networks):
        band = rf.in_band(two_port)
        s11 = rf.s11_db(band)
        line = next(line for line in lines if line.startswith(f"{robust.CASES[case]}, Q of {q}:"))
        assert (f"worst S11 {s11.max():.2f} dB at {band.f[np.argmax(s11)] / 1e9:g} GHz"
                in line)
        printed[(case, q)] = line

    # The worst point lies at 30 GHz in the through and at 26 GHz in the 3 kohm pi
    assert "worst S11 -40.26 dB at 30 GHz" in printed[ORDER[-1]]
    assert "worst S11 -30.13 dB at 26 GHz" in printed[ORDER[-2]]


def refused_robust(folder, monkeypatch, capsys):
    message = refused_post(folder, monkeypatch, capsys, robust)
    assert message.startswith("robust post script: ")
    return message


@pytest.mark.parametrize("position", [0, -1], ids=["first", "last"])
def test_robust_refuses_a_missing_sweep(tmp_path, monkeypatch, capsys, position):
    folder = robust_folder(tmp_path, [UNSTABLE, *STABLE, THROUGH])
    path = folder / robust.sweep_name(*ORDER[position])
    path.unlink()
    message = refused_robust(folder, monkeypatch, capsys)
    assert str(path) in message and "missing" in message


@pytest.mark.parametrize("position", [0, -1], ids=["first", "last"])
@pytest.mark.parametrize("frequency, match", [
    (np.array([1e9, 90e9]), "skips from 1 to 90 GHz, wider than its 0.5 GHz step"),
    (np.linspace(1e9, 90e9, 90), "skips from 1 to 2 GHz, wider than its 0.5 GHz step"),
], ids=["two_rows", "steps_of_1_ghz"])
def test_robust_refuses_a_coarse_sweep(tmp_path, monkeypatch, capsys, position, frequency,
                                       match):
    # Both sweeps reach 1 and 90 GHz, and the second never samples 29.5 GHz
    assert not np.any(np.isclose(frequency, 29.5e9))
    folder = robust_folder(tmp_path, [UNSTABLE, *STABLE, THROUGH])
    path = folder / robust.sweep_name(*ORDER[position])
    write_touchstone(path, pi_network(150, 37.5, 150, frequency))
    message = refused_robust(folder, monkeypatch, capsys)
    assert f"{path}: the sweep {match}" in message


def test_robust_exits_non_zero_on_a_two_row_sweep(tmp_path):
    folder = robust_folder(tmp_path, [UNSTABLE, *STABLE, THROUGH])
    path = folder / robust.sweep_name(*ORDER[3])
    write_touchstone(path, pi_network(150, 37.5, 150, [1e9, 90e9]))
    result = subprocess.run([sys.executable, "-m", "radka28.post.robust"], capture_output=True,
                            text=True, timeout=120, cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"robust post script: {path}: the sweep skips from 1 to 90 GHz" in result.stderr


# Where a figure leaves its limit

STEPS = common_return_post.STEPS_PH


def test_leaves_interpolates_between_steps():
    # Margins of 0.3 and -0.6 about the 10 to 12 pH steps cross a third of the way
    margins = [1.0, 0.3, -0.6]
    assert common_return_post.leaves([8, 10, 12], margins) == pytest.approx(10 + 2 / 3)
    assert common_return_post.leaves([8, 10, 12], [-value for value in margins]) == 8.0
    assert common_return_post.leaves([8, 10, 12], [1.0, 0.5, 0.2]) is None


def test_leaves_at_zero_margin_only_when_strict():
    assert common_return_post.leaves([0, 2, 4], [0.4, 0.0, -0.2]) == pytest.approx(2.0)
    assert common_return_post.leaves([0, 2, 4], [0.4, 0.0, 0.1]) is None
    assert common_return_post.leaves([0, 2, 4], [0.4, 0.0, 0.1], strict=True) == \
        pytest.approx(2.0)
    assert common_return_post.leaves([0, 2, 4], [0.0, 0.1, 0.2], strict=True) == 0.0


# Common-return post script, on sweeps with the figures set at each step

def flat_two_port(k, s11_db, gain_db, s22=0.5, frequency=BENCH_SWEEP):
    """The same S at every frequency, with S12 solved for Rollett K.

    With S11, S22 and S12 S21 real and positive, 2 K y = (1 - S11^2)(1 - S22^2) - 2 S11 S22 y
    + y^2 for y = S12 S21, and the smaller root is taken.
    """
    s11, gain = 10 ** (s11_db / 20), 10 ** (gain_db / 20)
    both = s11 * s22
    loop = both + k - math.sqrt((both + k) ** 2 - (1 - s11 ** 2) * (1 - s22 ** 2))
    return network(s11, gain, loop / gain, s22, frequency)


def test_flat_two_port_has_the_figures_asked_for():
    for k, s11_db, gain_db in ((1.6, -12.0, 17.5), (0.85, -4.0, 13.2), (1.0, -8.0, 19.0)):
        two_port = flat_two_port(k, s11_db, gain_db)
        assert rf.stability_k(two_port) == pytest.approx(k, rel=1e-9)
        assert rf.s11_db(two_port) == pytest.approx(s11_db, abs=1e-9)
        assert rf.gain_db(two_port) == pytest.approx(gain_db, abs=1e-9)


def linear(start, slope, bound=None):
    """A figure of start plus slope per pH, held at bound once it reaches it."""
    def value(ph):
        found = start + slope * ph
        if bound is None:
            return found
        return max(found, bound) if slope < 0 else min(found, bound)
    return value


def constant(value):
    return linear(value, 0.0)


# K at Q of 15 leaves at 12.5 pH, and at Q of 30 at 22.2 pH
K_EARLY = linear(1.3, -0.024, bound=0.85)
K_LATE = linear(1.4, -0.018, bound=0.85)

# S11 at Q of 15 leaves -8 dB at 16 pH; at Q of 30, which is not judged, at 3 pH
S11 = linear(-12.0, 0.25)
S11_Q30 = linear(-9.5, 0.5, bound=-3.0)

# Gain at Q of 15 leaves 13 dB at 22.5 pH, and 14 dB at 17.5 pH; at Q of 30 it leaves at 6 pH
GAIN = linear(17.5, -0.2)
GAIN_Q30 = linear(16.0, -0.5)


def common_folder(folder, k15, k30, s11=S11, gain=GAIN, s11_q30=S11_Q30, gain_q30=GAIN_Q30):
    """Write every step of the sweep at both Q with its figures set."""
    figures = {15: (k15, s11, gain), 30: (k30, s11_q30, gain_q30)}
    for q, (k, s11_db, gain_db) in figures.items():
        for ph in STEPS:
            write_touchstone(folder / common_return_post.sweep_name(ph, q),
                             flat_two_port(k(ph), s11_db(ph), gain_db(ph)))
    return folder


def run_common(folder, monkeypatch, capsys, corner="ss_hot"):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    figures = run_post(folder, monkeypatch, capsys, common_return_post)
    return figures, capsys.readouterr().out


@pytest.mark.parametrize("k15, k30, gain, rule, setter", [
    (K_EARLY, K_LATE, GAIN, 12.5, "K at Q of 15"),
    (K_LATE, K_EARLY, linear(16.0, -0.35), 6.0 / 0.7, "gain at Q of 15"),
], ids=["k_first_column", "gain_last_column"])
def test_common_return_crossings(tmp_path, monkeypatch, capsys, k15, k30, gain, rule, setter):
    figures, out = run_common(common_folder(tmp_path, k15, k30, gain=gain), monkeypatch, capsys)
    expected = {"k_q15": 12.5 if k15 is K_EARLY else 0.4 / 0.018,
                "k_q30": 12.5 if k30 is K_EARLY else 0.4 / 0.018,
                "s11": 16.0, "gain": 22.5 if gain is GAIN else 3.0 / 0.35}
    for key, picohenry in expected.items():
        assert figures[common_return_post.figure_name(key)] == pytest.approx([picohenry],
                                                                             abs=0.006)
    assert figures["common_return_rule_ph"] == pytest.approx([rule], abs=0.006)
    assert f"keep the common return under {rule:.1f} pH, set by {setter}" in out
    assert not any(name.endswith("_held_ph") for name in figures)


@pytest.mark.parametrize("gain, typical, other", [
    (GAIN, 17.5, 22.5),
    (linear(17.0, 0.15), 2.0 / 0.15, None),
], ids=["falling", "rising"])
def test_common_return_gain_window_at_typical(tmp_path, monkeypatch, capsys, gain, typical,
                                              other):
    folder = common_folder(tmp_path, K_LATE, K_LATE, gain=gain)
    figures, _ = run_common(folder, monkeypatch, capsys, corner="tt")
    assert figures["common_return_gain_ph"] == pytest.approx([typical], abs=0.006)
    figures, out = run_common(folder, monkeypatch, capsys, corner="ss_hot")
    if other is None:
        assert figures["common_return_gain_held_ph"] == [40.0]
        assert "common_return_gain_ph" not in figures
        assert "gain at Q of 15 (at least 13 dB from 26 to 30 GHz): stays within its limit up " \
               "to 40 pH" in out
    else:
        assert figures["common_return_gain_ph"] == pytest.approx([other], abs=0.006)


def test_common_return_says_when_a_figure_never_leaves(tmp_path, monkeypatch, capsys):
    folder = common_folder(tmp_path, constant(1.5), K_EARLY, s11=constant(-12.0),
                           gain=constant(17.0))
    figures, out = run_common(folder, monkeypatch, capsys)
    for key in ("k_q15", "s11", "gain"):
        assert figures[common_return_post.figure_name(key, held=True)] == [40.0]
        assert common_return_post.figure_name(key) not in figures
    assert figures["common_return_k_q30_ph"] == pytest.approx([12.5], abs=0.006)
    assert figures["common_return_rule_ph"] == pytest.approx([12.5], abs=0.006)
    assert "K at Q of 15 (above 1 from 1 to 90 GHz): stays within its limit up to 40 pH, " \
           "the end of the sweep, and never leaves it" in out
    assert "S11 at Q of 15 (at most -8 dB from 26 to 30 GHz): stays within its limit" in out


def test_common_return_when_nothing_leaves(tmp_path, monkeypatch, capsys):
    folder = common_folder(tmp_path, constant(1.5), constant(1.2), s11=constant(-12.0),
                           gain=constant(17.0))
    figures, out = run_common(folder, monkeypatch, capsys)
    assert figures["common_return_rule_held_ph"] == [40.0]
    assert not any(name.startswith("common_return") and not name.endswith("_held_ph")
                   for name in figures)
    assert "every figure stays within its limit up to 40 pH" in out


def test_common_return_outside_with_no_return(tmp_path, monkeypatch, capsys):
    folder = common_folder(tmp_path, K_EARLY, K_LATE, s11=constant(-7.0))
    figures, out = run_common(folder, monkeypatch, capsys)
    assert figures["common_return_s11_ph"] == [0.0]
    assert figures["common_return_rule_ph"] == [0.0]
    assert "outside its limit already at 0 pH" in out
    assert "integration rule: none" in out


@pytest.mark.parametrize("q", [15, 30])
def test_common_return_refuses_a_missing_or_two_row_sweep(tmp_path, monkeypatch, capsys, q):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    folder = common_folder(tmp_path, K_EARLY, K_LATE)
    path = folder / common_return_post.sweep_name(STEPS[-1], q)
    write_touchstone(path, flat_two_port(1.2, -12.0, 17.0, frequency=[1e9, 90e9]))
    message = refused_post(folder, monkeypatch, capsys, common_return_post)
    assert f"{path}: the sweep skips from 1 to 90 GHz" in message
    path.unlink()
    message = refused_post(folder, monkeypatch, capsys, common_return_post)
    assert str(path) in message and "missing" in message


# Table of the sweep

def sweep_table(tmp_path, logs):
    runs = tmp_path / "runs"
    runs.mkdir()
    for corner, text in logs.items():
        (runs / f"{corner}.log").write_text(text)
    output = tmp_path / "table.rst"
    common_return.main([*logs, "--runs", str(runs), "--output", str(output)])
    return output.read_text()


def test_table_reads_the_post_logs(tmp_path, monkeypatch, capsys):
    logs = {}
    for corner, folder_name, arguments in (
            ("tt", "first", dict(k15=K_EARLY, k30=K_LATE)),
            ("ss_hot", "second", dict(k15=constant(1.5), k30=K_LATE, s11=constant(-12.0),
                                      gain=linear(16.0, -0.35)))):
        folder = tmp_path / folder_name
        folder.mkdir()
        _, logs[corner] = run_common(common_folder(folder, **arguments), monkeypatch, capsys,
                                     corner)
    text = sweep_table(tmp_path, logs)
    print(text)
    rows = table_rows(text, "Common return at which each figure first leaves its limit")
    assert rows == [
        ["Corner", "K, Q of 15 (pH)", "K, Q of 30 (pH)", "S11 (pH)", "Gain (pH)", "Rule (pH)"],
        ["tt", "12.5", "22.2", "16.0", "17.5", "12.5"],
        ["ss_hot", "none up to 40", "22.2", "none up to 40", "8.6", "8.6"]]
    assert text.startswith(".. Generated by make common-return")


def test_table_says_plainly_when_nothing_leaves(tmp_path):
    held = "\n".join(f"{common_return_post.figure_name(key, held=True)} = 40.00"
                     for key in (*common_return_post.KEYS, common_return_post.RULE))
    rows = table_rows(sweep_table(tmp_path, {"ff_cold": held}), "Common return")
    assert rows[1] == ["ff_cold", *["none up to 40"] * 5]


LOG = "\n".join(f"{common_return_post.figure_name(key)} = {value:.2f}"
                for key, value in zip((*common_return_post.KEYS, common_return_post.RULE),
                                      (12.5, 22.2, 16.0, 17.5, 12.5)))


def test_table_refuses_a_log_without_a_figure(tmp_path):
    text = LOG.replace("common_return_s11_ph = 16.00\n", "")
    with pytest.raises(SystemExit, match="exactly one of common_return_s11_ph and "
                                         "common_return_s11_held_ph"):
        sweep_table(tmp_path, {"tt": text})


def test_table_refuses_a_figure_given_both_ways(tmp_path):
    text = LOG + "\ncommon_return_gain_held_ph = 40.00\n"
    with pytest.raises(SystemExit, match="exactly one of common_return_gain_ph"):
        sweep_table(tmp_path, {"tt": text})


def test_table_refuses_a_missing_log(tmp_path):
    (tmp_path / "tt.log").write_text(LOG)
    with pytest.raises(SystemExit, match="ss_cold.log is missing; run the sweep first"):
        common_return.main(["tt", "ss_cold", "--runs", str(tmp_path),
                            "--output", str(tmp_path / "table.rst")])
    assert not (tmp_path / "table.rst").exists()
