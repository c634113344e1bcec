"""Decks and ngspice runs for the command benches"""

import os
from pathlib import Path

from radka28 import spice
from radka28.netlist import (DRAWN, DUT, MOS, TOP_CELL, Instance, NetlistError, Subcircuit,
                             cards, collector_probes, drawn_parameters, kit_devices, levels_text,
                             replace_instances, split_gate, subcircuits, top_level)
from radka28.spice import (FAILURE, ROOT, RUN_MINUTES, SPICE, TEMPERATURE, TOO_SMALL,
                           SimulationError, analysis_temperature, analysis_temperatures,
                           deck_temperatures, includes, print_block, printed, run,
                           write_spiceinit)


class Setup(spice.Setup):
    """Where a bench runs and on what, as signoff passes it in the environment."""

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise SystemExit(f"{', '.join(missing)} not set; run this through signoff")
        try:
            vdd = float(environment["SIGNOFF_VDD"])
            temperature = float(environment["SIGNOFF_TEMP"])
        except ValueError:
            raise SystemExit("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
        return cls(header=Path(environment["SIGNOFF_HEADER"]),
                   netlist=Path(environment["SIGNOFF_NETLIST"]),
                   folder=Path(environment["SIGNOFF_DIR"]),
                   corner=environment["SIGNOFF_CORNER"], vdd=vdd, temperature=temperature,
                   seed=environment.get("SIGNOFF_SEED", ""))


def run_stepped(folder, name, text, steps, minutes=RUN_MINUTES):
    """spice.run_stepped through this module's run."""
    # Look run up at each call, so that a test can replace this module's run
    return spice.run_stepped(folder, name, text, steps, minutes,
                             runner=lambda *arguments: run(*arguments))
