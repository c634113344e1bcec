"""Trim DAC step error tests"""

from pathlib import Path

import numpy as np
import pytest

from radka28.dac import StepError, step_errors, sweep_currents, worst_output, worst_step
from radka28.ngspice import OutputError, read_raw
from radka28.post.dac import output_currents

RAMP_RAW = Path(__file__).resolve().parent / "cases" / "dac" / "dac.raw"
CODES = np.arange(32)


def ramp(steps, start=16e-6):
    return start + np.concatenate([[0.0], np.cumsum(steps)])


def steps_with(errors, size=50e-9):
    """Steps of one code each, with the given errors at the given steps and the rest
    spread over the others so that the end-point step stays exactly size."""
    steps = np.ones(31)
    for step, error in errors.items():
        steps[step] += error
    others = [step for step in range(31) if step not in errors]
    steps[others] -= sum(errors.values()) / len(others)
    return size * steps


# Known answers

def test_exact_ramp_reads_zero():
    assert np.max(step_errors(ramp(np.full(31, 50e-9)))) == pytest.approx(0, abs=1e-9)


def test_gain_and_offset_alone_read_zero():
    currents = 3e-6 + 0.7 * ramp(np.full(31, 50e-9))
    assert worst_step(currents)[0] == pytest.approx(0, abs=1e-9)


def test_doubled_step_reads_one():
    # 30 steps of 29 and one of 60 make an end-point step of 30, twice which is 60
    steps = np.full(31, 29e-9)
    steps[15] = 60e-9
    errors = step_errors(ramp(steps))
    assert errors[15] == pytest.approx(1.0, abs=1e-9)
    assert np.delete(errors, 15) == pytest.approx(np.full(30, 1 / 30), abs=1e-9)
    assert worst_step(ramp(steps)) == (pytest.approx(1.0, abs=1e-9), 15)


def test_stuck_step_reads_one():
    steps = np.full(31, 31e-9)
    steps[7] = 0.0
    assert worst_step(ramp(steps)) == (pytest.approx(1.0, abs=1e-9), 7)


def test_a_step_half_short_reads_a_half_and_sign_does_not_matter():
    low = worst_step(ramp(steps_with({20: -0.5})))
    high = worst_step(ramp(steps_with({20: 0.5})))
    assert low == (pytest.approx(0.5, abs=1e-9), 20)
    assert high == (pytest.approx(0.5, abs=1e-9), 20)


# Worst picks, in both orders

def test_worst_of_the_first_and_last_steps_is_found_either_way():
    last_worse = ramp(steps_with({0: 0.3, 30: -0.6}))
    first_worse = ramp(steps_with({0: -0.6, 30: 0.3}))
    assert worst_step(last_worse) == (pytest.approx(0.6, abs=1e-9), 30)
    assert worst_step(first_worse) == (pytest.approx(0.6, abs=1e-9), 0)
    assert step_errors(last_worse)[0] == pytest.approx(0.3, abs=1e-9)
    assert step_errors(first_worse)[30] == pytest.approx(0.3, abs=1e-9)


def test_worse_output_is_picked_in_both_orders():
    small = ramp(steps_with({4: 0.2}))
    large = ramp(steps_with({27: -0.45}))
    for outputs in ({1: small, 2: large}, {2: large, 1: small}):
        assert worst_output(outputs) == (2, pytest.approx(0.45, abs=1e-9), 27)
    for outputs in ({1: large, 2: small}, {2: small, 1: large}):
        assert worst_output(outputs) == (1, pytest.approx(0.45, abs=1e-9), 27)


# Simulated sweep through the post script's reader

def test_simulated_sweeps_read_through_the_post_script():
    outputs = output_currents(read_raw(RAMP_RAW))
    assert outputs[1][16] == pytest.approx(29e-9 * 16 + 31e-9, rel=1e-9)
    assert outputs[2][16] == pytest.approx(16e-6 + 50e-9 * 16, rel=1e-9)
    assert worst_step(outputs[2])[0] == pytest.approx(0, abs=1e-6)
    assert worst_output(outputs) == (1, pytest.approx(1.0, abs=1e-6), 15)


# Missing and garbled input

def test_truncated_code_list_fails():
    currents = ramp(np.full(31, 50e-9))
    with pytest.raises(StepError, match="31 codes"):
        sweep_currents(CODES[:-1], currents[:-1])
    with pytest.raises(StepError, match="31 currents|not one at each"):
        step_errors(currents[:-1])


def test_missing_or_misordered_codes_fail():
    currents = ramp(np.full(31, 50e-9))
    with pytest.raises(StepError, match="0 codes"):
        sweep_currents([], [])
    with pytest.raises(StepError, match="not 0 to 31"):
        sweep_currents(np.concatenate([CODES[:10], CODES[11:], [31]]), currents)
    with pytest.raises(StepError, match="against"):
        sweep_currents(CODES, currents[:-1])


def test_garbled_currents_fail():
    currents = ramp(np.full(31, 50e-9))
    currents[12] = np.nan
    with pytest.raises(StepError, match="not a number"):
        step_errors(currents)
    with pytest.raises(StepError, match="does not rise"):
        step_errors(np.full(32, 20e-6))
    with pytest.raises(StepError, match="does not rise"):
        step_errors(ramp(np.full(31, -50e-9)))
    with pytest.raises(StepError, match="no outputs"):
        worst_output({})


def test_sweep_cut_short_fails_in_the_reader(tmp_path):
    lines = RAMP_RAW.read_text().splitlines(keepends=True)
    cut = tmp_path / "dac.raw"
    cut.write_text("".join(lines[:-30]))
    with pytest.raises(OutputError):
        output_currents(read_raw(cut))


def test_sweep_without_its_code_vector_fails(tmp_path):
    text = RAMP_RAW.read_text().replace("v(code)", "v(other)")
    renamed = tmp_path / "dac.raw"
    renamed.write_text(text)
    with pytest.raises(OutputError, match="v\\(code\\)"):
        output_currents(read_raw(renamed))
