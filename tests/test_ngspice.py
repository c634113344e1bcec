"""ngspice reader tests"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from radka28 import rf
from radka28.ngspice import (OutputError, read_raw, read_raw_plots, read_touchstone,
                             read_values)

CASES = Path(__file__).resolve().parent / "cases"
PAD_S2P = CASES / "pad6db" / "pad6db.s2p"
PAD_NOISE = CASES / "pad6db" / "noise_290k.raw"
LOOP_RAW = CASES / "two_pole_loop" / "two_pole_loop.raw"


def copy_text(source, destination, edit):
    """Write an edited copy of a case file."""
    destination.write_text(edit(source.read_text()))
    return destination


def edit_line(text, number, edit):
    lines = text.splitlines(keepends=True)
    lines[number] = edit(lines[number])
    return "".join(lines)


def first_data_line(text, marker):
    return next(number for number, line in enumerate(text.splitlines()) if marker in line)


# Touchstone

def test_touchstone_reads_pad():
    network = read_touchstone(PAD_S2P)
    assert network.nports == 2
    assert network.f[0] == 20e9 and network.f[-1] == 40e9 and len(network.f) == 21
    assert np.allclose(network.z0, 50)
    assert np.allclose(network.s[:, 1, 0], 0.5, atol=1e-6)
    assert np.allclose(network.s[:, 0, 0], 0, atol=1e-6)


def test_touchstone_missing_file(tmp_path):
    with pytest.raises(OutputError, match="missing"):
        read_touchstone(tmp_path / "absent.s2p")


def test_touchstone_empty_file(tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("")
    with pytest.raises(OutputError, match="empty"):
        read_touchstone(path)


def test_touchstone_cut_inside_a_line(tmp_path):
    text = PAD_S2P.read_text()
    cut = text.index("2.800000e+10") + 30
    path = tmp_path / "cut.s2p"
    path.write_text(text[:cut])
    with pytest.raises(OutputError, match="truncated"):
        read_touchstone(path)


def test_touchstone_cut_inside_a_line_with_newline(tmp_path):
    text = PAD_S2P.read_text()
    cut = text.index("2.800000e+10") + 30
    path = tmp_path / "cut.s2p"
    path.write_text(text[:cut] + "\n")
    with pytest.raises(OutputError, match="9 numbers"):
        read_touchstone(path)


def test_touchstone_cut_between_rows_misses_band(tmp_path):
    text = PAD_S2P.read_text()
    path = tmp_path / "cut.s2p"
    path.write_text(text[:text.index(" 2.900000e+10")])
    network = read_touchstone(path)
    with pytest.raises(rf.BandError, match="does not cover"):
        rf.in_band(network)


def test_touchstone_number_replaced_by_text(tmp_path):
    text = PAD_S2P.read_text()
    number = first_data_line(text, "2.700000e+10")
    path = copy_text(PAD_S2P, tmp_path / "text.s2p",
                     lambda text: edit_line(text, number,
                                            lambda line: line.replace("5.000000e-01", "five", 1)))
    with pytest.raises(OutputError, match=r"line \d+: 'five' is not a number"):
        read_touchstone(path)


def test_touchstone_missing_column(tmp_path):
    text = PAD_S2P.read_text()
    number = first_data_line(text, "2.700000e+10")
    path = copy_text(PAD_S2P, tmp_path / "column.s2p",
                     lambda text: edit_line(text, number,
                                            lambda line: line.replace("5.000000e-01", "", 1)))
    with pytest.raises(OutputError, match="found 8"):
        read_touchstone(path)


def test_touchstone_frequency_out_of_order(tmp_path):
    text = PAD_S2P.read_text()
    lines = text.splitlines(keepends=True)
    first = first_data_line(text, "2.700000e+10")
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    path = tmp_path / "order.s2p"
    path.write_text("".join(lines))
    with pytest.raises(OutputError, match="does not increase"):
        read_touchstone(path)


def test_touchstone_without_option_line(tmp_path):
    path = copy_text(PAD_S2P, tmp_path / "option.s2p",
                     lambda text: text.replace("# Hz S RI R 50", "! no option"))
    with pytest.raises(OutputError, match="option line"):
        read_touchstone(path)


def test_touchstone_magnitude_angle_format(tmp_path):
    path = tmp_path / "ma.s2p"
    path.write_text("# GHz S MA R 50\n"
                    "28 0.1 90 5.0 180 0.01 0 0.2 -90\n"
                    "29 0.1 90 5.0 180 0.01 0 0.2 -90\n")
    network = read_touchstone(path)
    assert network.f[0] == 28e9
    assert network.s[0, 1, 0] == pytest.approx(-5.0)
    assert network.s[0, 0, 1] == pytest.approx(0.01)
    assert network.s[0, 0, 0] == pytest.approx(0.1j)
    assert network.s[0, 1, 1] == pytest.approx(-0.2j)


# Raw files

def test_raw_reads_noise_plot():
    plot = read_raw(PAD_NOISE)
    assert plot.plotname == "Noise Spectral Density Curves"
    assert plot.kinds["inoise_spectrum"] == "voltage-density"
    assert len(plot["frequency"]) == 21
    assert plot["frequency"][0] == 20e9 and plot["frequency"][-1] == 40e9
    assert "onoise_rsource_thermal" in plot


def test_raw_reads_complex_plots():
    plots = read_raw_plots(LOOP_RAW)
    assert [sorted(plot) for plot in plots] == [["frequency", "v(fwd)", "v(ret)"],
                                                ["frequency", "i(vprobe)"]]
    voltage = plots[0]

    # Check the series probe holds 1 V between its ends
    assert np.allclose(voltage["v(fwd)"] - voltage["v(ret)"], 1.0, atol=1e-9)
    assert voltage["frequency"][0].real == 1e3


def test_raw_with_two_plots_needs_read_raw_plots():
    with pytest.raises(OutputError, match="2 plots"):
        read_raw(LOOP_RAW)


def test_raw_missing_vector_is_named():
    plot = read_raw(PAD_NOISE)
    with pytest.raises(OutputError, match="no vector 'onoise_rload'"):
        plot["onoise_rload"]


def test_raw_missing_file(tmp_path):
    with pytest.raises(OutputError, match="missing"):
        read_raw(tmp_path / "absent.raw")


def test_raw_cut_inside_a_line(tmp_path):
    text = PAD_NOISE.read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:len(text) // 2 + 7])
    with pytest.raises(OutputError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("point", [3, 20])
def test_raw_cut_between_lines_of_a_point(tmp_path, point):
    text = PAD_NOISE.read_text()
    lines = text.splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines) if line.startswith(f" {point}\t"))
    path = tmp_path / "cut.raw"
    path.write_text("".join(lines[:start + 4]))
    with pytest.raises(OutputError, match=f"No. Points' is 21 but the data stop in point {point}"):
        read_raw(path)


def test_raw_cut_between_points(tmp_path):
    text = PAD_NOISE.read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.index(" 20\t")])
    with pytest.raises(OutputError, match="stop in point 20"):
        read_raw(path)


def test_raw_number_replaced_by_text(tmp_path):
    text = PAD_NOISE.read_text()
    lines = text.splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines) if line.startswith(" 5\t"))
    lines[start + 2] = "\tgarbage\n"
    path = tmp_path / "text.raw"
    path.write_text("".join(lines))
    with pytest.raises(OutputError, match="'garbage' is not a number"):
        read_raw(path)


def test_raw_missing_value_in_a_point(tmp_path):
    text = PAD_NOISE.read_text()
    lines = text.splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines) if line.startswith(" 5\t"))
    del lines[start + 2]
    path = tmp_path / "column.raw"
    path.write_text("".join(lines))
    with pytest.raises(OutputError, match="wrong number of values"):
        read_raw(path)


def test_raw_variable_count_too_high(tmp_path):
    path = copy_text(PAD_NOISE, tmp_path / "count.raw",
                     lambda text: text.replace("No. Variables: 15", "No. Variables: 16"))
    assert "No. Variables: 16" in path.read_text()
    with pytest.raises(OutputError, match="variable 15 is garbled"):
        read_raw(path)


def test_raw_point_count_too_low(tmp_path):
    path = copy_text(PAD_NOISE, tmp_path / "count.raw",
                     lambda text: text.replace("No. Points: 21", "No. Points: 20"))
    with pytest.raises(OutputError, match="more data than 'No. Points' 20"):
        read_raw(path)


def test_raw_complex_value_without_imaginary_part(tmp_path):
    text = LOOP_RAW.read_text()
    lines = text.splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines) if line.startswith(" 7\t"))
    lines[start + 1] = lines[start + 1].split(",")[0] + "\n"
    path = tmp_path / "complex.raw"
    path.write_text("".join(lines))
    with pytest.raises(OutputError, match="not a complex value"):
        read_raw_plots(path)


def repeat_vector(text, old, new):
    """Rename one vector in the variable list so that another name is listed twice."""
    return text.replace(f"\t{old}\t", f"\t{new}\t", 1)


def test_raw_repeated_name_is_refused(tmp_path):
    path = copy_text(PAD_NOISE, tmp_path / "repeated.raw",
                     lambda text: repeat_vector(text, "onoise_spectrum", "onoise_rsource_thermal"))
    with pytest.raises(OutputError, match="'onoise_rsource_thermal' is listed twice"):
        read_raw(path)


def test_raw_repeated_name_can_be_dropped(tmp_path):
    path = copy_text(PAD_NOISE, tmp_path / "repeated.raw",
                     lambda text: repeat_vector(text, "onoise_spectrum", "onoise_rsource_thermal"))
    plot = read_raw(path, repeated="drop")
    reference = read_raw(PAD_NOISE)

    # Check both copies are gone and every other vector is intact
    assert plot.dropped == ("onoise_rsource_thermal",)
    assert "onoise_rsource_thermal" not in plot and "onoise_spectrum" not in plot
    assert set(plot) == set(reference) - {"onoise_rsource_thermal", "onoise_spectrum"}
    assert np.array_equal(plot["inoise_spectrum"], reference["inoise_spectrum"])


def test_raw_repeated_mode_must_be_known():
    with pytest.raises(ValueError, match="repeated"):
        read_raw(PAD_NOISE, repeated="keep")


def test_raw_binary_file_is_refused(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"Title: x\nDate: y\nPlotname: AC Analysis\nFlags: real\n"
                     b"No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n"
                     b"Binary:\n\x00\x01\x02\n")
    with pytest.raises(OutputError, match="ASCII|binary"):
        read_raw(path)


# Printed values

def run_meas_deck(tmp_path):
    """Run the RC measure deck and return its standard output."""
    for name in ("meas.cir", ".spiceinit"):
        shutil.copy(CASES / "meas_print" / name, tmp_path / name)
    print("running ngspice -b meas.cir", flush=True)
    result = subprocess.run(["ngspice", "-b", "meas.cir"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_values_from_ngspice(tmp_path):
    values = read_values(run_meas_deck(tmp_path), required=["corner_hz", "peak_db", "gain_db"])
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    assert values["corner_hz"] == [pytest.approx(corner, rel=1e-3)]
    assert values["peak_db"] == [pytest.approx(0, abs=1e-3)]

    # Check both prints are kept in order
    gains = [-10 * math.log10(1 + (frequency / corner) ** 2) for frequency in (1e4, 1e5)]
    assert values["gain_db"] == pytest.approx(gains, abs=1e-4)


def test_values_failed_meas_is_missing(tmp_path):
    with pytest.raises(OutputError, match="no value printed for missing_hz"):
        read_values(run_meas_deck(tmp_path), required=["corner_hz", "missing_hz"])


@pytest.mark.parametrize("line", ["gain_db = failed", "gain_db =", "gain_db = nan",
                                  "gain_db = 1.5e+00 dB", "gain_db = 1.5e+00,0.0e+00"])
def test_values_unparsed_line_is_an_error(line):
    text = f"corner_hz = 1.6e+05\n{line}\n"
    with pytest.raises(OutputError, match="line 2"):
        read_values(text)


def test_values_ignore_other_output():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "No. of Data Rows : 501\n"
            " meas ac missing_hz when vdb(out)=-3.000000e+02 failed!\n"
            "avg_current         =  6.710776e-02 from=  0.000000e+00 to=  2.000000e-06\n")
    assert read_values(text) == {"avg_current": [pytest.approx(6.710776e-02)]}
