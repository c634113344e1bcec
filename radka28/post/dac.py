"""Step error and code-16 current of the trim DAC's outputs"""

from radka28 import dac, ngspice
from radka28.post import figure, run_folder

NOMINAL_CODE = 16


def output_currents(plot):
    """Each output's current at codes 0 to 31, positive as the DAC sinks it."""
    codes = plot["v(code)"].real

    # Each holding source delivers what its output sinks, so its current reads negative
    return {output: dac.sweep_currents(codes, -plot[f"i(vhold{output})"].real)
            for output in (1, 2)}


def main():
    plot = ngspice.read_raw(run_folder() / "dac.raw")
    outputs = output_currents(plot)

    # Print each output's worst step and its code-16 current, then the worst of both
    for output, currents in outputs.items():
        error, step = dac.worst_step(currents)
        print(f"itrim{output}: worst step {step} to {step + 1}")
        figure(f"step_error{output}_lsb", error, 4)
        figure(f"itrim{output}_code16_ua", 1e6 * currents[NOMINAL_CODE], 4)
    name, error, step = dac.worst_output(outputs)
    print(f"worst of both: itrim{name}, step {step} to {step + 1}")
    figure("step_error_lsb", error, 4)


if __name__ == "__main__":
    main()
