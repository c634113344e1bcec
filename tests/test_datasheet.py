"""Datasheet generator tests"""

import csv
import hashlib
import json
from pathlib import Path

import numpy as np
import pytest
from matplotlib.image import imread
from scipy.constants import Boltzmann

from radka28 import datasheet

CORNERS = {"tt": ("tt", 1.2, 27.0), "ss_hot": ("ss", 1.08, 85.0)}
SWEEP_GHZ = np.arange(1.0, 90.0 + 0.25, 0.5)
BAND_GHZ = np.arange(26.0, 30.0 + 0.25, 0.5)
FIGURES = ("gain", "s11", "nf", "k", "supply_current", "startup")

# Gain falls across the band at tt and rises at ss_hot, so both orders are picked
GAIN = {"tt": lambda f: 18.0 - 0.25 * (f - 28), "ss_hot": lambda f: 15.0 + 0.25 * (f - 28)}
S11 = {"tt": lambda f: -12.0 - 0.5 * (f - 28), "ss_hot": lambda f: -10.0 + 0.5 * (f - 28)}
NF = {"tt": lambda f: 2.0 + 0.05 * (f - 26), "ss_hot": lambda f: 3.2 - 0.05 * (f - 26)}
PAIRS = {"k": {"tt": (2.5, 1.8), "ss_hot": (1.4, 3.0)},
         "delta": {"tt": (0.7, 0.75), "ss_hot": (0.8, 0.6)},
         "loop_stability": {"tt": (80.0, 60.0), "ss_hot": (55.0, 70.0)}}

LIMITS = """
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 13.0
unit = "dB"
about = "Gain, every point of 26 to 30 GHz"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 4.5
unit = "dB"
about = "Noise figure"

[[spec]]
name = "s11"
figure = "sp.s11_db"
max = -8.0
unit = "dB"
about = "Input reflection"

[[spec]]
name = "k"
figure = "sp.k_min"
min = 1.0
about = "Stability factor K, least from 1 to 90 GHz"

[[spec]]
name = "delta"
figure = "sp.delta_max"
max = 1.0
about = "Stability determinant |delta|, greatest from 1 to 90 GHz"

[[spec]]
name = "gain_typ"
figure = "sp.gain_db"
min = 14.0
max = 19.0
unit = "dB"
corners = ["tt"]
reason = "typical gain"
about = "Gain at typical"

[[spec]]
name = "idd_trimmed"
figure = "trim.idd_error_pct"
max = 4.0
unit = "%"
at = {temp = 27, vdd = 1.2}
about = "Supply current error after trim"

[[spec]]
name = "loop_stability"
figure = "loop.pm_deg"
min = 45.0
unit = "deg"
about = "Phase margin"

[[spec]]
name = "startup_time"
figure = "startup.settle_us"
max = 5.0
unit = "us"
about = "Start-up time"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.7
unit = "dB"
about = "Model against transistors"

[[spec]]
name = "trim_yield"
figure = "yield.trim_pass"
stretch = true
samples = 4
statistic = "mean"
about = "Trim yield"
"""

CONFIG = """
include = "signoff/radka28.limits.toml"

[library]
cells = ["radka28_core", "radka28_dac", "radka28_bias"]
schematic = "build/netlist/{cell}.spice"
layout = ""

[[cell]]
name = "radka28_core"
layout = "build/gds/radka28_core.gds"

[[bench]]
name = "sp"
deck = "benches/sp.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "trim"
command = "python3 -m radka28.trim"
cell = ["radka28_core", "radka28_dac"]

[[bench]]
name = "loop"
command = "python3 -m radka28.benches.loop"
cell = ["radka28_dac", "radka28_bias"]

[[bench]]
name = "model"
command = "python3 -m radka28.benches.model"
cell = ["radka28_core", "radka28_dac"]

[[bench]]
name = "yield"
command = "python3 -m radka28.benches.trim_yield"
cell = ["radka28_core", "radka28_dac"]
"""

CORE_CONFIG = """
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["radka28_core"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "core"
deck = "benches/core.sp"

[[spec]]
name = "core_current"
figure = "core.idd_ma"
min = 7.5
max = 10.5
unit = "mA"
about = "Core supply current"
"""


# Synthetic run folder

def touchstone(corner):
    lines = ["# Hz S RI R 50"]
    for ghz in SWEEP_GHZ:
        s11 = 10 ** (S11[corner](ghz) / 20)
        s21 = 10 ** (GAIN[corner](ghz) / 20)
        lines.append(f"{ghz * 1e9:.6e} {s11:.9e} 0 {s21:.9e} 0 1e-3 0 0.2 0")
    return "\n".join(lines) + "\n"


def raw_file(plotname, names, kinds, rows):
    lines = ["Title: synthetic", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def noise_raw(corner):
    # Input noise whose noise figure, referred to 290 K, is NF at the corner's temperature
    kelvin = CORNERS[corner][2] + 273.15
    rows = []
    for ghz in BAND_GHZ:
        factor = 10 ** (NF[corner](ghz) / 10)
        rows.append((ghz * 1e9, 4 * Boltzmann * 50 * ((factor - 1) * 290 + kelvin)))
    return raw_file("Noise Spectral Density Curves", ["frequency", "inoise_spectrum"],
                    ["frequency", "voltage^2-density"], rows)


def startup_raw():
    rows = [(time, -1e-6 if time < 4e-6 else -9.2e-3, 0.42, 1.2 * (time >= 4e-6))
            for time in np.linspace(0, 10e-6, 21)]
    return raw_file("Transient Analysis", ["time", "i(vsup)", "v(iref)", "v(en)"],
                    ["time", "current", "voltage", "voltage"], rows)


def trim_record(corner):
    reads = [{"purpose": "enable low", "code": 16, "enable": False, "macro_ma": None},
             {"purpose": "slope", "code": 8, "enable": True, "macro_ma": 8.52},
             {"purpose": "slope", "code": 24, "enable": True, "macro_ma": 9.96},
             {"purpose": "verify", "code": 13, "enable": True, "macro_ma": 8.97},
             {"purpose": "untrimmed", "code": 16, "enable": True, "macro_ma": 9.24}]
    return {"corner": corner, "reads": reads, "code": 13, "idd_ma": 8.97, "idd_error_pct": 0.33,
            "idd_untrimmed_ma": 9.24, "slope_ma_per_code": 0.09}


def model(corner):
    _, vdd, temperature = CORNERS[corner]
    return {"corner": corner, "vdd": vdd, "temperature": temperature,
            "frequency_hz": list(BAND_GHZ * 1e9),
            "gain_model_db": [GAIN[corner](ghz) + 0.2 for ghz in BAND_GHZ],
            "nf_model_db": [NF[corner](ghz) + 0.1 for ghz in BAND_GHZ],
            "gain_28g_model_db": GAIN[corner](28) + 0.2, "gain_28g_transistor_db": GAIN[corner](28),
            "trim_code": list(range(32)), "idd_model_ma": [7.8 + 0.09 * code for code in range(32)],
            "idd_model_trim_ma": [7.8 + 0.09 * code for code in range(32)]}


def values_rows():
    rows = []
    for corner in CORNERS:
        rows += [["gain", corner, round(GAIN[corner](ghz), 3), "dB", "schematic"]
                 for ghz in BAND_GHZ]
        rows += [["nf", corner, round(NF[corner](ghz), 3), "dB", "schematic"] for ghz in BAND_GHZ]
        rows += [["s11", corner, round(S11[corner](ghz), 3), "dB", "schematic"] for ghz in BAND_GHZ]
        rows += [["k", corner, value, "", "schematic"] for value in PAIRS["k"][corner]]
        rows += [["delta", corner, value, "", "schematic"] for value in PAIRS["delta"][corner]]
        rows += [["loop_stability", corner, value, "deg", "schematic"]
                 for value in PAIRS["loop_stability"][corner]]
        rows.append(["idd_trimmed", f"{corner} temp=27 vdd=1.2", 0.33, "%", "schematic"])
        rows.append(["startup_time", corner, 0.6 if corner == "tt" else 1.2, "us", "schematic"])
        rows.append(["model_gain", corner, 0.2, "dB", "schematic"])
    rows += [["gain_typ", "tt", round(GAIN["tt"](ghz), 3), "dB", "schematic"] for ghz in BAND_GHZ]
    rows.append(["trim_yield", "tt, mean of 4 samples", 0.75, "", "schematic"])
    return rows


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(datasheet.VALUES_HEADER)
        writer.writerows(rows)


def make_run(root):
    """A project root with the two configurations and the runs of both."""
    (root / "signoff").mkdir()
    (root / "signoff" / "radka28.limits.toml").write_text(LIMITS)
    (root / "signoff" / "radka28.toml").write_text(CONFIG)
    (root / "signoff" / "radka28_core.toml").write_text(CORE_CONFIG)
    (root / "spice").mkdir()
    (root / "spice" / "radka28.spice").write_text(".subckt radka28\n.ends\n")
    digest = hashlib.sha256((root / "spice" / "radka28.spice").read_bytes()).hexdigest()

    run = root / "build" / "signoff" / "radka28"
    spec = run / "spec"
    for corner in CORNERS:
        for bench in ("sp", "noise", "startup", "model"):
            (spec / bench / corner).mkdir(parents=True)
        (spec / "sp" / corner / "sp_q15.s2p").write_text(touchstone(corner))
        (spec / "sp" / corner / "sp_q30.s2p").write_text(touchstone(corner))
        (spec / "noise" / corner / "noise.raw").write_text(noise_raw(corner))
        (spec / "startup" / corner / "startup.raw").write_text(startup_raw())
        (spec / "model" / corner / "model.json").write_text(json.dumps(model(corner)))
        for suffix in ("", "_sample_1"):
            folder = spec / "trim" / f"{corner}_temp_27_vdd_1.2{suffix}"
            folder.mkdir(parents=True)
            (folder / "trim_record.json").write_text(json.dumps(trim_record(corner)))
    write_csv(spec / "values.csv", values_rows())
    report = {"name": "radka28", "verdict": "PASS", "figures": {},
              "checks": {"spec": {"status": "pass", "items": []}},
              "inputs": {"spice/radka28.spice": digest}}
    (run / "report.json").write_text(json.dumps(report))

    core = root / "build" / "signoff" / "radka28_core"
    write_csv(core / "spec" / "values.csv", [["core_current", "tt", 9.46, "mA", "layout"]])
    checks = {name: {"status": "pass", "items": [{"name": "radka28_core", "status": "pass",
                                                  "text": text}]}
              for name, text in (("drc", "no violation"), ("lvs", "64 devices and 17 ports match"),
                                 ("pex", "1803 fF and 0 resistors of wiring"))}
    core_report = {"name": "radka28_core", "verdict": "PASS", "checks": checks,
                   "figures": {"radka28_core.area_um2": 129093.36}, "inputs": {}}
    (core / "report.json").write_text(json.dumps(core_report))
    return run, core


@pytest.fixture
def project(tmp_path):
    run, core = make_run(tmp_path)
    return tmp_path, run, core


def generate(project, *extra):
    root, run, core = project
    datasheet.main(["--run", str(run), "--core-run", str(core), "--commit", "abc1234",
                    "--output", str(root / "doc"), *extra])
    return (root / "doc" / datasheet.TABLES).read_text()


def table(text, title):
    """Rows of the list-table whose title starts with title, as lists of cells."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.startswith(f".. list-table:: {title}"))
    rows = []
    for line in lines[start + 3:]:
        if not line.strip():
            break
        if line.startswith("   * -"):
            rows.append([line[len("   * -"):].strip()])
        else:
            rows[-1].append(line[len("     -"):].strip())
    return rows


# Tables from known values

def test_gain_table_holds_minimum_typical_maximum(project):
    rows = table(generate(project), "Gain, every point")
    assert rows[0] == ["Corner", "Minimum", "Typical", "Maximum", "Limit", "Source"]
    source = "extracted core, schematic DAC, lumped inductors"
    assert rows[1] == ["tt", "17.50", "18.00", "18.50", "at least 13 and 14 to 19", source]
    assert rows[2] == ["ss_hot", "14.50", "15.00", "15.50", "at least 13", source]


def test_noise_figure_is_referred_to_290_k(project):
    # ss_hot runs at 85 C, so a wrong source temperature moves every value by about 0.1 dB
    rows = table(generate(project), "Noise figure")
    assert rows[1][:4] == ["tt", "2.00", "2.10", "2.20"]
    assert rows[2][:4] == ["ss_hot", "3.00", "3.10", "3.20"]


def test_s11_and_pairs_pick_both_orders(project):
    text = generate(project)
    assert table(text, "Input reflection")[1][:4] == ["tt", "-13.00", "-12.00", "-11.00"]
    assert table(text, "Input reflection")[2][:4] == ["ss_hot", "-11.00", "-10.00", "-9.00"]
    assert table(text, "Stability factor K")[1][:4] == ["tt", "1.80", "", "2.50"]
    assert table(text, "Stability factor K")[2][:4] == ["ss_hot", "1.40", "", "3.00"]
    assert table(text, r"Stability determinant \|delta\|")[1][:4] == ["tt", "0.70", "", "0.75"]
    assert table(text, r"Stability determinant \|delta\|")[2][:4] == ["ss_hot", "0.60", "",
                                                                     "0.80"]
    assert table(text, "Phase margin")[1] == ["tt", "60.0", "", "80.0", "at least 45",
                                              "schematic, lumped inductors"]
    assert table(text, "Phase margin")[2][:4] == ["ss_hot", "55.0", "", "70.0"]


def test_single_values_and_sources(project):
    text = generate(project)
    assert table(text, "Supply current error")[1] == [
        "tt", "", "0.33", "", "at most 4", "extracted core, schematic DAC, lumped inductors"]
    assert table(text, "Model against")[2] == ["ss_hot", "", "0.20", "", "at most 0.7", "model"]
    assert table(text, "Trim yield")[1:] == [["tt", "", "75.00", "", "reported", "model"]]
    assert table(text, "Core supply current")[1] == ["tt", "", "9.46", "", "7.5 to 10.5",
                                                     "extracted layout"]


def test_model_and_trim_tables(project):
    text = generate(project)
    assert table(text, "Gain at 28 GHz, model")[1] == ["tt", "18.20", "18.00", "0.20",
                                                       "at most 0.7"]
    assert table(text, "Trim records")[2][:6] == ["ss_hot", "0.0900", "13", "8.970", "0.33",
                                                  "9.240"]
    assert table(text, "Drawn core (radka28_core, sign-off run of abc1234)")[4] == [
        "Area of radka28_core", "", "129093 um2"]


def test_ripple_titles_name_a_quiet_enable():
    ripple = {"name": "am_sideband", "about": "AM sidebands from a 20 mV, 10 MHz supply ripple"}
    gain = {"name": "gain", "about": "Gain"}
    assert datasheet.row_title(ripple, "dBc", "model", "sign-off run of abc1234") == (
        "AM sidebands from a 20 mV, 10 MHz supply ripple, with EN held at a quiet 1.2 V, dBc "
        "(model, sign-off run of abc1234)")
    assert datasheet.row_title(gain, "dB", "sp", "run") == "Gain, dB (sp, run)"
    drawn = {"name": "idd_untrimmed_spread", "about": "Spread", "samples": 20,
             "statistic": "sigma/mean"}
    assert datasheet.row_title(drawn, "%", "trim", "run") == (
        "Spread, sigma/mean of 20 draws, % (trim, run)")


def test_heading_names_command_and_run(project):
    lines = generate(project).splitlines()
    assert lines[0].startswith(".. Generated by radka28/datasheet.py")
    assert "python3 -m radka28.datasheet --run" in lines[0]
    assert "commit abc1234" in lines[1]
    assert "(SIGNOFF PASS)" in lines[3]
    titles = [line for line in lines if line.startswith(".. list-table::")]
    assert len(titles) == 14
    assert all(title.endswith("sign-off run of abc1234)") for title in titles)


def test_figures_are_small_pngs(project):
    generate(project)
    for name in FIGURES:
        image = imread(project[0] / "doc" / "figures" / f"{name}.png")
        assert image.shape[:2] == (400, 600), name


# Missing and garbled inputs

def test_run_without_model_fails(project):
    root, run, _ = project
    for corner in CORNERS:
        (run / "spec" / "model" / corner / "model.json").unlink()
        (run / "spec" / "model" / corner).rmdir()
    (run / "spec" / "model").rmdir()
    with pytest.raises(SystemExit, match="the run has no model bench"):
        generate(project)
    assert not (root / "doc" / datasheet.TABLES).exists()


def test_missing_model_file_fails(project):
    (project[1] / "spec" / "model" / "ss_hot" / "model.json").unlink()
    with pytest.raises(SystemExit, match=r"ss_hot/model.json is missing"):
        generate(project)


def test_model_without_trim_line_fails(project):
    path = project[1] / "spec" / "model" / "tt" / "model.json"
    data = json.loads(path.read_text())
    del data["idd_model_trim_ma"]
    path.write_text(json.dumps(data))
    with pytest.raises(SystemExit, match="has no idd_model_trim_ma"):
        generate(project)


def test_model_of_other_conditions_fails(project):
    path = project[1] / "spec" / "model" / "ss_hot" / "model.json"
    data = json.loads(path.read_text())
    data["temperature"] = 27.0
    path.write_text(json.dumps(data))
    with pytest.raises(SystemExit, match="but ss_hot is 1.08 V and 85"):
        generate(project)


def test_missing_noise_output_fails(project):
    (project[1] / "spec" / "noise" / "tt" / "noise.raw").unlink()
    with pytest.raises(SystemExit, match="noise.raw: file is missing"):
        generate(project)


def test_missing_trim_record_fails(project):
    (project[1] / "spec" / "trim" / "tt_temp_27_vdd_1.2" / "trim_record.json").unlink()
    with pytest.raises(SystemExit, match="trim_record.json is missing"):
        generate(project)


def test_untrimmed_record_fails(project):
    path = project[1] / "spec" / "trim" / "ss_hot_temp_27_vdd_1.2" / "trim_record.json"
    data = json.loads(path.read_text())
    data.update(status="refused", reason="slope outside its band", code=None, idd_ma=None)
    path.write_text(json.dumps(data))
    with pytest.raises(SystemExit, match="holds no code, idd_ma .status refused"):
        generate(project)


def test_garbled_value_fails(project):
    path = project[1] / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    assert lines[3] == "gain,tt,18.25,dB,schematic"
    lines[3] = "gain,tt,18.2.5,dB,schematic"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match=r"values.csv, line 4: '18.2.5' is not a number"):
        generate(project)


def test_short_values_line_fails(project):
    path = project[1] / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="line 6: 4 fields, not 5"):
        generate(project)


def test_unmeasured_row_fails(project):
    path = project[1] / "spec" / "values.csv"
    kept = [line for line in path.read_text().splitlines() if not line.startswith("model_gain,")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(SystemExit, match="row model_gain has no value at tt"):
        generate(project)


def test_values_of_another_run_fail(project):
    path = project[1] / "spec" / "values.csv"
    text = path.read_text()
    assert text.count("gain,ss_hot,15.0,") == 1
    path.write_text(text.replace("gain,ss_hot,15.0,", "gain,ss_hot,15.5,"))
    with pytest.raises(SystemExit, match="row gain at ss_hot: values.csv and the gain curve"):
        generate(project)


def test_changed_input_fails(project):
    (project[0] / "spice" / "radka28.spice").write_text(".subckt radka28 changed\n.ends\n")
    with pytest.raises(SystemExit, match="has changed since the run"):
        generate(project)


def test_root_without_git_needs_a_commit(project):
    root, run, core = project
    with pytest.raises(SystemExit, match="not a git clone"):
        datasheet.main(["--run", str(run), "--core-run", str(core), "--output", str(root / "doc")])


def test_band_values_printed_once_still_match_their_curve():
    from radka28.datasheet import same_values
    computed = np.array([2.5672, 2.5387, 2.4445, 2.4435])
    print("a value printed once for two points of the band")
    assert same_values(np.array([2.567, 2.539, 2.444]), computed)
    assert same_values(np.array([2.567, 2.539, 2.444, 2.444]), computed)
    print("a value from another run")
    assert not same_values(np.array([2.567, 2.539, 2.481]), computed)
    assert not same_values(np.array([2.567, 2.444]), computed)


# Other drawn blocks and the drawn inductors

DAC_CONFIG = """
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["radka28_dac"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[spec]]
name = "dac_step_error"
figure = "dac.step_error_lsb"
max = 0.5
unit = "code"
about = "Worst step error"
"""

EM_CONFIG = """
kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["radka28_core", "radka28_dac", "radka28_inductors"]
schematic = "build/netlist/{cell}.spice"
layout = ""

[[cell]]
name = "radka28_core"
layout = "build/gds/radka28_core.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[bench]]
name = "sp"
deck = "benches/sp.sp"

[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 13.0
unit = "dB"
about = "Gain, drawn inductors"

[[spec]]
name = "k"
figure = "sp.k_min"
min = 1.0
about = "Stability factor K, drawn inductors"
"""

INDUCTORS = {
    "model": "quasi-static",
    "inductors": {
        "Lb": {"ports": ["lbin1", "base1"], "l_28ghz_ph": 356.04, "q_28ghz": 16.21,
               "self_resonance_ghz": 82.4, "dc_resistance_ohm": 0.812},
        "Lc2": {"ports": ["supply2", "collector2"], "l_28ghz_ph": 333.3, "q_28ghz": 17.0,
                "self_resonance_ghz": 90.1, "dc_resistance_ohm": 0.75},
        "Lo": {"ports": ["output2", "RFOUT"], "l_28ghz_ph": 61.0, "q_28ghz": 20.0,
               "self_resonance_ghz": 300.0, "dc_resistance_ohm": 0.2},
    },
    "couplings": [{"pair": ["Lb", "Lc2"], "written": 0.0012},
                  {"pair": ["Lb", "Lo"], "written": -0.0071},
                  {"pair": ["Lc2", "Lo"], "written": 0.0154}],
}


def write_block(root, name, config, rows, checks_text):
    (root / "signoff" / f"{name}.toml").write_text(config)
    run = root / "build" / "signoff" / name
    write_csv(run / "spec" / "values.csv", rows)
    checks = {check: {"status": "pass", "items": [{"name": name, "status": "pass",
                                                   "text": text}]}
              for check, text in checks_text}
    report = {"name": name, "verdict": "PASS", "checks": checks,
              "figures": {f"{name}.area_um2": 13212.0}, "inputs": {}}
    (run / "report.json").write_text(json.dumps(report))
    return run


@pytest.fixture
def drawn(project):
    root = project[0]
    dac = write_block(root, "radka28_dac", DAC_CONFIG,
                      [["dac_step_error", "tt", 0.027, "code", "layout"]],
                      (("drc", "no violation"), ("lvs", "70 devices match"),
                       ("pex", "120 fF of wiring")))
    em_rows = [["gain", corner, value, "dB", "schematic"]
               for corner, values in (("tt", (16.5, 16.9)), ("ss_hot", (13.8, 14.4)))
               for value in values]
    em_rows += [["k", "tt", 2.2, "", "schematic"], ["k", "ss_hot", 2.9, "", "schematic"]]
    em = write_block(root, "radka28_em", EM_CONFIG, em_rows, ())
    figures = root / "inductors.json"
    figures.write_text(json.dumps(INDUCTORS))
    return dac, em, figures


def test_a_drawn_block_gets_its_own_section(project, drawn):
    dac, _, _ = drawn
    text = generate(project, "--block-run", str(dac))
    assert table(text, "Drawn DAC (radka28_dac, sign-off run of abc1234)")[1] == [
        "DRC, the kit's KLayout deck", "pass", "no violation"]
    assert table(text, "Worst step error")[1] == ["tt", "", "0.027", "", "at most 0.5",
                                                  "extracted layout"]


def test_drawn_inductors_stand_beside_the_lumped_ones(project, drawn):
    _, em, figures = drawn
    text = generate(project, "--em-run", str(em), "--inductors", str(figures))
    rows = table(text, "Gain, every point of 26 to 30 GHz, lumped and drawn inductors")
    assert rows[0] == ["Corner", "Lumped, least", "Lumped, greatest", "Drawn, least",
                       "Drawn, greatest", "Limit"]
    assert rows[1] == ["tt", "17.50", "18.50", "16.50", "16.90", "at least 13"]
    assert rows[2] == ["ss_hot", "14.50", "15.50", "13.80", "14.40", "at least 13"]
    assert table(text, "Stability factor K, least from 1 to 90 GHz, lumped and drawn")[2] == ["ss_hot", "1.40", "3.00", "2.90",
                                                           "2.90", "at least 1"]


def test_inductor_table_lists_the_largest_couplings_of_each(project, drawn):
    _, em, figures = drawn
    rows = table(generate(project, "--em-run", str(em), "--inductors", str(figures)),
                 "Drawn inductors from their quasi-static model")
    assert rows[1] == ["Lb", "lbin1 to base1", "356.0", "16.2", "82", "0.81",
                       "Lo -0.0071, Lc2 +0.0012"]
    assert rows[3][-1] == "Lc2 +0.0154, Lb -0.0071"


def test_em_run_needs_the_inductor_figures(project, drawn):
    _, em, figures = drawn
    with pytest.raises(SystemExit, match="go together"):
        generate(project, "--em-run", str(em))
    broken = dict(INDUCTORS)
    broken["couplings"] = [{"pair": ["Lb", "Lx"], "written": 0.01}]
    figures.write_text(json.dumps(broken))
    with pytest.raises(SystemExit, match="Lx, which is no inductor"):
        generate(project, "--em-run", str(em), "--inductors", str(figures))
    del broken["couplings"]
    figures.write_text(json.dumps(broken))
    with pytest.raises(SystemExit, match="couplings"):
        generate(project, "--em-run", str(em), "--inductors", str(figures))


def test_a_bench_of_leaves_beside_a_drawn_block_names_both():
    config = datasheet.Config(Path("radka28.toml"), {}, [], {"loop": {"cell": ["radka28_dac", "radka28_bias"]}},
                              {"radka28_core", "radka28_dac"}, ["radka28_core", "radka28_dac"])
    assert config.source("loop", {"schematic"}) == "schematic leaves, extracted radka28_dac, lumped inductors"
    assert config.source("sp", {"schematic"}) == "extracted core, schematic DAC, lumped inductors"
    assert config.source("sp", {"configured"}) == "extracted layout, lumped inductors"
    assert config.source("switch", {"configured"}) == "schematic, one sg13_lv NMOS"
