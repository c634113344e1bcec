"""Bypass switch post script tests"""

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
from radka28.post import switch

from test_rf import refused_post as shared_refused_post
from test_rf import run_post as shared_run_post

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "switch"
SWEEP_HZ = np.linspace(26e9, 30e9, 5)

# The pi of the switch case: 20 ohm on, and 8 fF across with 10 fF and 12 fF to ground off
RON = 20.0
COFF = 8e-15
CPORT1 = 10e-15
CPORT2 = 12e-15


def geometry_log(width_um=40, fingers=20):
    """The geometry lines of the switch deck as ngspice prints them under signoff."""
    return f"width_um = {width_um:.10e}\nfingers = {fingers:.10e}\n"


def run_folder(tmp_path, edits=None, log=None):
    """Copy both sweeps of the case into a run folder, editing the named files' text."""
    for name in switch.SWEEPS.values():
        text = (CASE / name).read_text()
        if edits and name in edits:
            text = edits[name](text)
        (tmp_path / name).write_text(text)
    (tmp_path / switch.LOG).write_text(geometry_log() if log is None else log)
    return tmp_path


def run_post(folder, monkeypatch, capsys):
    """The switch post script's figures, each printed exactly once."""
    figures = shared_run_post(folder, monkeypatch, capsys, switch)
    assert all(len(values) == 1 for values in figures.values())
    return {name: values[0] for name, values in figures.items()}


def refused_post(folder, monkeypatch, capsys):
    message = shared_refused_post(folder, monkeypatch, capsys, switch)
    assert message.startswith("switch post script: ")
    return message


def pi_network(series, port1, port2, frequency=SWEEP_HZ):
    """S of a pi from its series impedance and its shunt admittances, each a function of
    angular frequency."""
    omega = 2 * np.pi * np.asarray(frequency)
    y = np.empty((len(omega), 2, 2), dtype=complex)
    across = 1 / series(omega)
    y[:, 0, 0] = port1(omega) + across
    y[:, 1, 1] = port2(omega) + across
    y[:, 0, 1] = y[:, 1, 0] = -across
    unit = np.eye(2)
    s = (unit - 50 * y) @ np.linalg.inv(unit + 50 * y)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def resistor(ohms):
    return lambda omega: np.full(omega.shape, ohms, dtype=complex)


def capacitor(farads):
    return lambda omega: 1j * omega * farads


def admittance_of(impedance):
    return lambda omega: 1 / impedance(omega)


def at_28(network):
    return switch.at_frequency(network, "test")


def write_touchstone(path, two_port):
    """A Touchstone file in Hz and real and imaginary parts, as wrs2p writes it."""
    lines = ["# Hz S RI R 50"]
    for frequency, s in zip(two_port.f, two_port.s):
        pairs = (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
        lines.append(f" {frequency:.6e} " + " ".join(f"{value.real:.6e} {value.imag:.6e}"
                                                      for value in pairs))
    path.write_text("\n".join(lines) + "\n")


# Known two-ports from ngspice

def test_case_sweeps_are_plain_resistor_and_capacitors():
    on = read_touchstone(CASE / "switch_on.s2p")
    off = read_touchstone(CASE / "switch_off.s2p")
    assert np.allclose(on.f, SWEEP_HZ) and np.allclose(off.f, SWEEP_HZ)
    zero = capacitor(0.0)
    assert np.allclose(on.s, pi_network(resistor(RON), zero, zero).s, atol=2e-6)
    assert np.allclose(off.s, pi_network(admittance_of(capacitor(COFF)), capacitor(CPORT1),
                                         capacitor(CPORT2)).s, atol=2e-6)


def test_post_script_reads_ron_and_coff(tmp_path, monkeypatch, capsys):
    figures = run_post(run_folder(tmp_path), monkeypatch, capsys)
    assert figures["ron_ohm"] == pytest.approx(RON, rel=0.01)
    assert figures["coff_ff"] == pytest.approx(COFF * 1e15, rel=0.01)
    assert figures["cshunt_drain_ff"] == pytest.approx(CPORT1 * 1e15, rel=0.01)
    assert figures["cshunt_source_ff"] == pytest.approx(CPORT2 * 1e15, rel=0.01)
    assert figures["cshunt_ff"] == pytest.approx(CPORT2 * 1e15, rel=0.01)

    # Per width of the 40 um device
    assert figures["ron_w_ohm_um"] == pytest.approx(RON * 40, rel=0.01)
    assert figures["coff_per_um_ff"] == pytest.approx(COFF * 1e15 / 40, rel=0.01)
    assert figures["cshunt_per_um_ff"] == pytest.approx(CPORT2 * 1e15 / 40, rel=0.01)
    assert figures["ron_coff_fs"] == pytest.approx(RON * COFF * 1e15, rel=0.01)
    assert set(figures) == {"ron_ohm", "coff_ff", "cshunt_ff", "cshunt_drain_ff",
                            "cshunt_source_ff", "ron_w_ohm_um", "coff_per_um_ff",
                            "cshunt_per_um_ff", "ron_coff_fs"}


def test_width_scales_only_the_figures_per_width(tmp_path, monkeypatch, capsys):
    wide = run_post(run_folder(tmp_path, log=geometry_log(80, 40)), monkeypatch, capsys)
    assert wide["ron_ohm"] == pytest.approx(RON, rel=0.01)
    assert wide["coff_ff"] == pytest.approx(COFF * 1e15, rel=0.01)
    assert wide["ron_w_ohm_um"] == pytest.approx(RON * 80, rel=0.01)
    assert wide["coff_per_um_ff"] == pytest.approx(COFF * 1e15 / 80, rel=0.01)
    assert wide["cshunt_per_um_ff"] == pytest.approx(CPORT2 * 1e15 / 80, rel=0.01)
    assert wide["ron_coff_fs"] == pytest.approx(RON * COFF * 1e15, rel=0.01)


# Figures of built two-ports

def test_coff_is_taken_across_a_lossy_off_device():
    # 5 kohm in parallel with 8 fF across, and the on device with 1 pH in series
    off = at_28(pi_network(lambda w: 1 / (1 / 5e3 + 1j * w * COFF), capacitor(CPORT1),
                           capacitor(CPORT2)))
    on = at_28(pi_network(lambda w: RON + 1j * w * 1e-12, capacitor(0), capacitor(0)))
    figures = switch.switch_figures(on, off, 40)
    assert figures["coff_ff"] == pytest.approx(8.0, rel=1e-3)
    assert figures["ron_ohm"] == pytest.approx(RON, rel=1e-3)


@pytest.mark.parametrize("drain, source", [(10e-15, 12e-15), (12e-15, 10e-15)],
                         ids=["source_greater", "drain_greater"])
def test_shunt_is_the_greater_terminal(drain, source):
    on = at_28(pi_network(resistor(RON), capacitor(0), capacitor(0)))
    off = at_28(pi_network(admittance_of(capacitor(COFF)), capacitor(drain), capacitor(source)))
    figures = switch.switch_figures(on, off, 40)
    assert figures["cshunt_drain_ff"] == pytest.approx(drain * 1e15, rel=1e-3)
    assert figures["cshunt_source_ff"] == pytest.approx(source * 1e15, rel=1e-3)
    assert figures["cshunt_ff"] == pytest.approx(12.0, rel=1e-3)
    assert figures["cshunt_per_um_ff"] == pytest.approx(0.3, rel=1e-3)


def test_pi_equivalent_gives_each_arm():
    series, port1, port2 = rf.pi_equivalent(pi_network(
        resistor(RON), capacitor(CPORT1), capacitor(CPORT2)))
    omega = 2 * np.pi * SWEEP_HZ
    assert np.allclose(series, RON)
    assert np.allclose(port1.imag / omega, CPORT1) and np.allclose(port2.imag / omega, CPORT2)


def test_swapped_states_are_refused():
    on = at_28(pi_network(resistor(RON), capacitor(0), capacitor(0)))
    off = at_28(pi_network(admittance_of(capacitor(COFF)), capacitor(CPORT1),
                           capacitor(CPORT2)))
    with pytest.raises(switch.SwitchError, match="never switched"):
        switch.switch_figures(off, on, 40)


def test_inductive_off_device_is_refused():
    on = at_28(pi_network(resistor(RON), capacitor(0), capacitor(0)))
    off = at_28(pi_network(lambda w: 1j * w * 5e-9, capacitor(CPORT1), capacitor(CPORT2)))
    with pytest.raises(switch.SwitchError, match="Coff reads -"):
        switch.switch_figures(on, off, 40)


def test_negative_shunt_is_refused():
    on = at_28(pi_network(resistor(RON), capacitor(0), capacitor(0)))
    off = at_28(pi_network(admittance_of(capacitor(COFF)), capacitor(-CPORT1),
                           capacitor(CPORT2)))
    with pytest.raises(switch.SwitchError, match="drain capacitance reads -"):
        switch.switch_figures(on, off, 40)


@pytest.mark.parametrize("width", [0, -40, math.nan])
def test_width_must_be_positive(width):
    on = at_28(pi_network(resistor(RON), capacitor(0), capacitor(0)))
    off = at_28(pi_network(admittance_of(capacitor(COFF)), capacitor(CPORT1),
                           capacitor(CPORT2)))
    with pytest.raises(switch.SwitchError, match="not positive"):
        switch.switch_figures(on, off, width)


# Missing and garbled inputs

@pytest.mark.parametrize("name", [*switch.SWEEPS.values(), switch.LOG])
def test_missing_file_is_refused(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    message = refused_post(folder, monkeypatch, capsys)
    assert str(folder / name) in message and "missing" in message


@pytest.mark.parametrize("name", switch.SWEEPS.values())
def test_row_cut_short_is_refused(tmp_path, monkeypatch, capsys, name):
    def cut(text):
        last = text.rstrip("\n").rsplit("\n", 1)[1]
        return text[:text.rindex(last)] + " ".join(last.split()[:4]) + "\n"

    message = refused_post(run_folder(tmp_path, {name: cut}), monkeypatch, capsys)
    assert name in message and "9 numbers, found 4" in message


def test_non_reciprocal_file_is_refused(tmp_path, monkeypatch, capsys):
    def halve_s12(text):
        lines = text.splitlines(keepends=True)
        for number, line in enumerate(lines):
            fields = line.split()
            if fields and not line.lstrip().startswith(("!", "#")):
                fields[5] = f"{float(fields[5]) / 2:.6e}"
                lines[number] = " " + "   ".join(fields) + "\n"
        return "".join(lines)

    message = refused_post(run_folder(tmp_path, {"switch_off.s2p": halve_s12}), monkeypatch,
                           capsys)
    assert "off switch is not reciprocal" in message


def test_sweep_without_28_ghz_is_refused(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    write_touchstone(folder / "switch_on.s2p", pi_network(
        resistor(RON), capacitor(0), capacitor(0), np.linspace(26.5e9, 29.5e9, 4)))
    message = refused_post(folder, monkeypatch, capsys)
    assert "switch_on.s2p" in message and "no point at 28 GHz" in message


@pytest.mark.parametrize("log, match", [
    ("fingers = 2.0000000000e+01\n", "no value printed for width_um"),
    (geometry_log() + geometry_log(), "width_um is printed 2 times"),
    ("width_um = forty\nfingers = 2.0000000000e+01\n", "'forty' is not a number"),
    ("width_um = 4.0000000000e+01\nfingers = 2.0", "truncated"),
], ids=["no_width", "twice", "not_a_number", "cut"])
def test_garbled_log_is_refused(tmp_path, monkeypatch, capsys, log, match):
    message = refused_post(run_folder(tmp_path, log=log), monkeypatch, capsys)
    assert switch.LOG in message and match in message


def test_post_script_exits_non_zero_on_a_missing_sweep(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "switch_off.s2p").unlink()
    result = subprocess.run([sys.executable, "-m", "radka28.post.switch"], capture_output=True,
                            text=True, timeout=120, cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"switch post script: {folder / 'switch_off.s2p'}: file is missing" in result.stderr
