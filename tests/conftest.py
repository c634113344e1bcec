"""Shared test set-up"""

import os
import subprocess
import sys
from pathlib import Path

# Keep BLAS to one thread, since the machine's cores are shared; numpy reads this on import
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

CASES = Path(__file__).resolve().parent / "cases"


def pytest_sessionstart(session):
    # Simulate the cases whose raw outputs are waveforms, which the repository does not keep
    result = subprocess.run([sys.executable, str(CASES / "generate.py"), "--raw-only"],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout, flush=True)
    if result.returncode != 0:
        raise RuntimeError(f"the ngspice test cases failed to run:\n{result.stdout}{result.stderr}")
