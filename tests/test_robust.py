"""Robustness post script tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

from radka28 import rf
from radka28.post import robust

from test_rf import BENCH_SWEEP, ROOT, pi_network, refused_post, run_post, write_touchstone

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
