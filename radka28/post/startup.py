"""Start-up time, settled supply current and the IREF pin with EN low"""

import numpy as np

from radka28 import ngspice, supply
from radka28.post import figure, run_folder

ENABLE_AT = 4e-6


def main():
    folder = run_folder()
    plot = ngspice.read_raw(folder / "startup.raw")
    time = plot["time"].real
    current = -plot["i(vsup)"].real

    # IREF pin just before EN rises, with the supply long settled
    before = (time > ENABLE_AT - 0.5e-6) & (time < ENABLE_AT)
    figure("iref_off_v", float(np.max(plot["v(iref)"].real[before])), 4)
    figure("idd_off_ma", 1e3 * supply.mean_current(time, current, ENABLE_AT - 0.5e-6, ENABLE_AT), 4)

    # Settling measured from the EN edge against the last microsecond
    final = (time[-1] - 1e-6, time[-1])
    settle = supply.settle_time(time, current, ENABLE_AT, final)
    figure("settle_us", 1e6 * settle, 4)
    figure("idd_ma", 1e3 * supply.mean_current(time, current, *final), 4)


if __name__ == "__main__":
    main()
