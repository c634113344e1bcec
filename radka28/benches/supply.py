"""Stage currents across the supply range after trim"""

import sys
from pathlib import Path

from radka28 import ngspice, supply, trim
from radka28.benches import deck

TRIM_TEMPERATURE = 27.0
TRIM_VDD = 1.2
SUPPLIES = (1.08, 1.2, 1.32)
NOMINAL_VDD = 1.2
STAGES = {"ic1": "xdut.collector1", "ic2": "xdut.collector2"}

# Node N charges through RN in 0.35 us, and fast transistors with slow passives take 4.1 us
# after EN to settle within 0.02%, so these reads run 7 us.
READ_TIMING = trim.Timing(enable_at=100e-9, stop=7e-6, window=(6e-6, 7e-6))


def shift_pct(currents, nominal=NOMINAL_VDD):
    """Spread of a current over the supplies, (max - min) / value at nominal, in percent.

    currents maps each supply (V) to its current.
    """
    if nominal not in currents:
        raise ValueError(f"no current at the nominal {nominal:g} V")
    if len(currents) < 2:
        raise ValueError("a shift needs currents at two supplies or more")
    reference = currents[nominal]
    if not reference > 0:
        raise ValueError(f"current at {nominal:g} V is {reference!r}")
    values = list(currents.values())
    return (max(values) - min(values)) / reference * 100


def main():
    setup = deck.Setup.from_environment()
    draw = trim.Draw()
    try:
        # Trim at 27 C and 1.2 V on this corner's process and draw
        print(f"trim at {TRIM_TEMPERATURE:g} C and {TRIM_VDD:g} V", flush=True)
        trimmer = trim.Tester(setup, temperature=TRIM_TEMPERATURE, vdd=TRIM_VDD, draw=draw,
                              name="trim")
        result = trim.trim(trimmer.rail_ma)
        trim.write_record(Path(setup.folder) / trim.RECORD, setup, trimmer, result)
        print(f"trimmed to code {result.code}, {result.idd_ma:.4f} mA", flush=True)

        # Find each stage's devices by the net of their collectors
        netlist = Path(setup.netlist).read_text()
        vectors = {stage: deck.collector_probes(netlist, net) for stage, net in STAGES.items()}
        for stage, names in vectors.items():
            print(f"{stage}: {', '.join(names)}", flush=True)
        probes = [name for names in vectors.values() for name in names]

        # Read the stages at the corner's temperature and each supply
        currents = {stage: {} for stage in STAGES}
        for vdd in SUPPLIES:
            tester = trim.Tester(setup, vdd=vdd, timing=READ_TIMING, probes=probes, draw=draw,
                                 name=f"supply{round(vdd * 100)}_")
            reading = tester.read(result.code, True)
            for stage, names in vectors.items():
                currents[stage][vdd] = sum(reading.currents[name] for name in names)
            print(f"{vdd:g} V at {tester.temperature:g} C: "
                  + ", ".join(f"{stage} {1e3 * currents[stage][vdd]:.4f} mA" for stage in STAGES),
                  flush=True)
        shifts = {stage: shift_pct(values) for stage, values in currents.items()}
    except (trim.TrimError, deck.SimulationError, deck.NetlistError, ngspice.OutputError,
            supply.WaveformError, ValueError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1

    for stage, shift in shifts.items():
        print(f"{stage}_shift_pct = {shift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
