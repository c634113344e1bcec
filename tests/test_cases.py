"""ngspice cases against a fresh run"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from radka28.ngspice import read_touchstone

CASES = Path(__file__).resolve().parent / "cases"
# Raw files are simulated again at the start of every session (conftest.py), so only
# the Touchstone outputs are kept and compared against a fresh run.
OUTPUTS = ["pad6db/pad6db.s2p", "negative_resistor/negative_resistor.s2p",
           "switch/switch_on.s2p", "switch/switch_off.s2p"]


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """Run every case deck into a scratch directory."""
    destination = tmp_path_factory.mktemp("cases")
    result = subprocess.run([sys.executable, str(CASES / "generate.py"), "--out",
                             str(destination)], capture_output=True, text=True, timeout=600)
    print(result.stdout, flush=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return destination


@pytest.mark.parametrize("name", OUTPUTS)
def test_first_line_names_deck_and_command(name):
    first = (CASES / name).read_text().splitlines()[0].lower()
    assert "generate.py" in first and "ngspice -b " in first and ".cir" in first


@pytest.mark.parametrize("name", OUTPUTS)
def test_committed_output_matches_a_fresh_run(fresh, name):
    committed, regenerated = CASES / name, fresh / name
    assert committed.read_text().splitlines()[0] == regenerated.read_text().splitlines()[0]
    old, new = read_touchstone(committed), read_touchstone(regenerated)
    assert np.array_equal(old.f, new.f)
    assert np.allclose(old.s, new.s, rtol=1e-6, atol=1e-12)
