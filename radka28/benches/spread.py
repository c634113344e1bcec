"""Untrimmed spread: one mismatch draw's currents before trim, and the code its slope gives

The trim's own bench reads each part in transients, too slow for the hundreds of draws
that resolve a change of a tenth in the spread. This bench takes the trim's two slope
codes and code 16 from DC operating points of the same fixture instead, and computes
the code that the trim would compute from them.
"""

import sys
from pathlib import Path

from radka28 import ngspice, trim
from radka28.benches import deck
from radka28.benches.trim_yield import STAGES, read_codes

CODES = (trim.LOW_CODE, trim.UNTRIMMED_CODE, trim.HIGH_CODE)


def trim_code(low_ma, high_ma):
    """The trim's unrounded code from the slope reads, and 1 when it rounds into 0 to 31.

    The rail current with EN low, which the trim takes from each read, is left out:
    the macro draws under 5 uA then (own row idd_en_low).
    """
    low, high = (trim.LOW_CODE, low_ma), (trim.HIGH_CODE, high_ma)
    exact, _ = trim.exact_code(low, high)
    try:
        trim.slope_code(low, high)
    except trim.Refusal:
        return exact, 0
    return exact, 1


def main():
    setup = deck.Setup.from_environment()
    draw = trim.Draw()
    try:
        netlist_text = Path(setup.netlist).read_text()
        probes = {stage: deck.collector_probes(netlist_text, net) for stage, net in STAGES.items()}
        readings = read_codes(setup, "codes", CODES, probes, draw)
        for code, values in readings.items():
            print(f"code {code}: idd {1e3 * values['idd']:.4f} mA, stages "
                  f"{1e3 * values['ic1']:.4f} and {1e3 * values['ic2']:.4f} mA", flush=True)
        untrimmed = readings[trim.UNTRIMMED_CODE]
        exact, inside = trim_code(1e3 * readings[trim.LOW_CODE]["idd"],
                                  1e3 * readings[trim.HIGH_CODE]["idd"])
    except (trim.TrimError, deck.SimulationError, deck.NetlistError, ngspice.OutputError,
            ValueError, OSError) as error:
        print(f"spread bench failed: {error}", file=sys.stderr)
        return 1

    print(f"idd_untrimmed_ma = {1e3 * untrimmed['idd']:.5f}")
    print(f"ic1_untrimmed_ma = {1e3 * untrimmed['ic1']:.5f}")
    print(f"ic2_untrimmed_ma = {1e3 * untrimmed['ic2']:.5f}")
    print(f"code_exact = {exact:.3f}")
    print(f"code_in_range = {inside}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
