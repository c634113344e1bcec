#!/usr/bin/env python3
"""Regenerate the ngspice test cases"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent

# directory, deck, outputs
RUNS = [
    ("pad6db", "sp.cir", ["pad6db.s2p"]),
    ("pad6db", "noise_290k.cir", ["noise_290k.raw"]),
    ("pad6db", "noise_85c.cir", ["noise_85c.raw"]),
    ("pad6db", "noise_85c_source_290k.cir", ["noise_85c_source_290k.raw"]),
    ("negative_resistor", "sp.cir", ["negative_resistor.s2p"]),
    ("sp_post", "sp.cir", ["sp_q15.s2p", "sp_q30.s2p"]),
    ("two_pole_loop", "loop.cir", ["two_pole_loop.raw"]),
    ("dac", "ramp.cir", ["dac.raw"]),
    ("switch", "switch.cir", ["switch_on.s2p", "switch_off.s2p"]),
]

ERROR = re.compile(r"\berror\b", re.IGNORECASE)


def run(directory, deck, outputs, destination):
    """Run one deck in destination/directory and check that it wrote its outputs."""
    work = destination / directory
    work.mkdir(parents=True, exist_ok=True)
    if work != CASES / directory:
        shutil.copy(CASES / directory / deck, work / deck)
        shutil.copy(CASES / directory / ".spiceinit", work / ".spiceinit")
    for name in outputs:
        (work / name).unlink(missing_ok=True)

    # Run ngspice in batch mode
    print(f"ngspice -b {deck} in {work}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        sys.exit("ngspice is not on PATH")
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        sys.exit(f"{directory}/{deck} failed (exit {result.returncode}):\n{log}")

    # Check outputs and name their source
    for name in outputs:
        path = work / name
        if not path.is_file() or path.stat().st_size == 0:
            sys.exit(f"{directory}/{deck} did not write {name}:\n{log}")

        # Touchstone allows a comment line, which wrs2p leaves no room for in its own header.
        if path.suffix == ".s2p":
            origin = (f"! Written by tests/cases/generate.py from {directory}/{deck} "
                      f"(ngspice -b {deck})\n")
            path.write_text(origin + path.read_text())
        print(f"  wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=CASES,
                        help="directory for the outputs (default: in place)")
    parser.add_argument("--raw-only", action="store_true",
                        help="run only the decks that write raw files, which are not kept in the repository")
    parser.add_argument("directories", nargs="*", help="case directories (default: all)")
    arguments = parser.parse_args()

    known = {directory for directory, _, _ in RUNS}
    unknown = set(arguments.directories) - known
    if unknown:
        sys.exit(f"unknown case directories: {', '.join(sorted(unknown))}")
    for directory, deck, outputs in RUNS:
        if arguments.raw_only and not any(name.endswith(".raw") for name in outputs):
            continue
        if not arguments.directories or directory in arguments.directories:
            run(directory, deck, outputs, arguments.out.resolve())
    print("all cases generated", flush=True)


if __name__ == "__main__":
    main()
