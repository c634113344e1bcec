"""Post scripts of the signoff benches"""

import os
from pathlib import Path


def run_folder():
    """The folder of the bench run that the script reads, from signoff's environment."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set; run this through signoff")
    return Path(folder)


def corner_name():
    """Name of the run's corner, from signoff's environment."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise SystemExit("SIGNOFF_CORNER is not set; run this through signoff")
    return name


def corner_kelvin():
    """Circuit temperature of the run in kelvin, from signoff's environment."""
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise SystemExit("SIGNOFF_TEMP is not set; run this through signoff")
    return float(celsius) + 273.15


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")
