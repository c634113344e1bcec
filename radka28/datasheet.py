"""Datasheet tables and plots"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from radka28 import ngspice, noise, rf
from radka28.post.noise import SOURCE_OHMS
from radka28.post.startup import ENABLE_AT
from radka28.trim import READ_WINDOW_US

COMMAND = "python3 -m radka28.datasheet"
TABLES = "datasheet_tables.rst"
FIGURES = "figures"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")

MODEL = "model"
SCHEMATIC = "schematic"
EXTRACTED_CORE = "extracted core, schematic DAC"
EXTRACTED = "extracted layout"
CORE = "radka28_core"
INDUCTOR_CELL = "radka28_inductors"
LUMPED_INDUCTORS = "lumped inductors"
DRAWN_INDUCTORS = "drawn inductors (quasi-static model)"
BLOCK_HEADINGS = {"radka28_core": "Drawn core", "radka28_dac": "Drawn DAC",
                  "radka28_inductors": "Drawn inductors"}
MODEL_BENCHES = ("model", "yield")

# Benches of one device alone, outside the macro
DEVICE_BENCHES = {"switch": "schematic, one sg13_lv NMOS"}

# Band values in values.csv are printed to 0.001 dB
AGREEMENT_DB = 0.002
TYPICAL_HZ = 28e9
PLOT_HZ = (20e9, 36e9)
TARGET_MA = 9.0
TRIM_TOLERANCE = 0.04
TRIM_CODES = 32
CURVES = {"sp.gain_db": "gain", "sp.s11_db": "s11", "noise.nf_db": "nf"}
PERCENT_STATISTICS = ("mean", "sigma/mean")
DIGITS = {"dB": 2, "dBm": 1, "dBc": 1, "%": 2, "mA": 2, "mW": 2, "us": 2, "mV/us": 2, "V": 2, "deg": 1,
          "": 2}
MODEL_KEYS = ("corner", "vdd", "temperature", "frequency_hz", "gain_model_db", "nf_model_db",
              "gain_28g_model_db", "gain_28g_transistor_db", "trim_code", "idd_model_ma",
              "idd_model_trim_ma")
MODEL_CURVES = ("frequency_hz", "gain_model_db", "nf_model_db", "trim_code", "idd_model_ma",
                "idd_model_trim_ma")
TRIM_KEYS = ("corner", "reads", "code", "idd_ma", "idd_error_pct", "idd_untrimmed_ma",
             "slope_ma_per_code")
SECTIONS = (
    ("RF", ("sp", "noise", "tran", "p1db")),
    ("Bias and trim", ("supply", "trim")),
    ("Start-up and bias loops", ("startup", "loop")),
    ("Model", MODEL_BENCHES),
)
PLOT_STYLE = {"font.size": 9, "axes.grid": True, "grid.alpha": 0.3}

# The ripple figures hold for an EN source without the rail's ripple; EN driven from logic on
# the shared rail couples the ripple into both bias loops
QUIET_EN_ROWS = ("ripple_vbe", "ripple_vbe1", "ripple_vbe2", "am_sideband")


class DatasheetError(RuntimeError):
    """A run folder, configuration or file that the datasheet cannot be made from."""


# Configuration

@dataclass
class Config:
    path: Path
    corners: dict
    rows: list
    benches: dict
    drawn: set
    library: list
    kind: str = "models"

    def typical_corner(self):
        for name, corner in self.corners.items():
            if corner.get("process") == "tt":
                return name
        raise DatasheetError(f"{self.path}: no corner has process tt")

    def row_corners(self, row):
        if row.get("corners"):
            return list(row["corners"])
        if row.get("samples"):
            return [self.typical_corner()]
        return list(self.corners)

    def source(self, bench, netlists):
        """Model, schematic or extracted, from the cells that the bench simulates."""
        if bench in MODEL_BENCHES:
            return MODEL
        if bench in DEVICE_BENCHES:
            return DEVICE_BENCHES[bench]
        cells = self.benches.get(bench, {}).get("cell", self.library)
        if isinstance(cells, str):
            cells = [cells]
        if not self.drawn.intersection(cells):
            return self.with_inductors(SCHEMATIC)
        if netlists <= {"layout", "configured"}:
            return self.with_inductors(EXTRACTED)
        if CORE not in cells:
            blocks = ", ".join(sorted(self.drawn.intersection(cells)))
            return self.with_inductors(f"{SCHEMATIC} leaves, extracted {blocks}")
        return self.with_inductors(EXTRACTED_CORE)

    def with_inductors(self, source):
        """A whole-macro source, with the inductors that its configuration simulates."""
        if self.kind != "models":
            return source
        if INDUCTOR_CELL in self.library:
            return f"{source}, {DRAWN_INDUCTORS}"
        return f"{source}, {LUMPED_INDUCTORS}"


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: configuration is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root):
    corners, rows, benches, cells, library, kinds = {}, [], {}, [], {}, []

    # Read included files ahead of their includer
    def gather(file):
        data = read_toml(file)
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            gather(root / name)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        rows.extend(data.get("spec", []))
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        cells.extend(data.get("cell", []))
        library.update(data.get("library", {}))
        if "kind" in data:
            kinds.append(data["kind"])

    gather(path)
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no [[spec]] rows")
    names = list(library.get("cells", []))
    drawn = {cell["name"] for cell in cells if cell.get("layout")}
    if library.get("layout"):
        drawn.update(names)
    return Config(Path(path), corners, rows, benches, drawn, names,
                  kinds[0] if kinds else "models")


# Run folder and its commit

def read_report(run):
    return read_json(run / "report.json", ("name", "verdict", "checks", "figures"))


def check_inputs(report, run, root):
    """Refuse a run whose recorded inputs differ from the files under root."""
    for name, digest in report.get("inputs", {}).items():
        path = root / name
        try:
            actual = hashlib.sha256(path.read_bytes()).hexdigest()
        except FileNotFoundError:
            raise DatasheetError(f"{name}, an input of {run}, is missing under {root}") from None
        if actual != digest:
            raise DatasheetError(f"{path} has changed since the run in {run}; rerun signoff")


def commit_of(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git failed ({error}); name the run's commit with --commit") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"{root} is not a git clone ({result.stderr.strip()}); "
                             f"name the run's commit with --commit")
    return result.stdout.strip()


def failed_items(report):
    failed = []
    for check, result in report["checks"].items():
        for item in result.get("items", []):
            if item.get("status") == "fail":
                text = f"{check} {item.get('name')}: {item.get('text', '')}"
                if item.get("pending"):
                    text += f" (pending: {item['pending']})"
                failed.append(text)
    return failed


# values.csv

def read_values(path, config):
    """Values of each row by corner, and the netlist words of each row."""
    values, netlists = {}, {}
    rows = {row["name"]: row for row in config.rows}
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}, line {number}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, place, text, unit, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{where}: row {name!r} is not in {config.path}")
        corner = place.split(" ", 1)[0].rstrip(",")
        if corner not in config.corners:
            raise DatasheetError(f"{where}: {place!r} names no corner of {config.path}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: {text!r} is not a finite number")
        if unit != rows[name].get("unit", ""):
            raise DatasheetError(f"{where}: unit {unit!r}, but row {name} is in "
                                 f"{rows[name].get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        values.setdefault(name, {}).setdefault(corner, []).append(value)
        netlists.setdefault(name, set()).add(netlist)

    # Demand every row at every corner where it binds
    for row in config.rows:
        for corner in config.row_corners(row):
            found = values.get(row["name"], {}).get(corner, [])
            expected = 1 if row.get("statistic") else row.get("samples")
            if not found:
                raise DatasheetError(f"{path}: row {row['name']} has no value at {corner} "
                                     f"(not measured in this run)")
            if expected and len(found) != expected:
                raise DatasheetError(f"{path}: row {row['name']} has {len(found)} values at "
                                     f"{corner}, not {expected}")
    return values, netlists


def bench_netlists(config, netlists, bench):
    words = set()
    for row in config.rows:
        if row["figure"].split(".", 1)[0] == bench:
            words |= netlists.get(row["name"], set())
    return words


# Curves, trim records and model of each corner

@dataclass
class Curves:
    sp_hz: np.ndarray
    gain_db: np.ndarray
    s11_db: np.ndarray
    k_q15: np.ndarray
    k_q30_hz: np.ndarray
    k_q30: np.ndarray
    noise_hz: np.ndarray
    nf_db: np.ndarray
    startup_us: np.ndarray
    startup_ma: np.ndarray

    def curve(self, name):
        if name == "nf":
            return self.noise_hz, self.nf_db
        return self.sp_hz, {"gain": self.gain_db, "s11": self.s11_db}[name]

    def at_typical(self, name):
        frequency, values = self.curve(name)
        index = np.flatnonzero(np.isclose(frequency, TYPICAL_HZ))
        if index.size != 1:
            raise DatasheetError(f"the {name} sweep has no point at 28 GHz")
        return float(values[index[0]])

    def band(self, name):
        frequency, values = self.curve(name)
        return values[rf.band_mask(frequency)]


def read_curves(run, corner, kelvin):
    spec = run / "spec"
    nominal = ngspice.read_touchstone(spec / "sp" / corner / "sp_q15.s2p")
    high_q = ngspice.read_touchstone(spec / "sp" / corner / "sp_q30.s2p")

    # Refer the source resistor to 290 K, as the noise bench does
    plot = ngspice.read_raw(spec / "noise" / corner / "noise.raw", repeated="drop")
    figure = noise.noise_figure_db(noise.noise_power(plot, "inoise_spectrum"), SOURCE_OHMS, kelvin)

    startup = ngspice.read_raw(spec / "startup" / corner / "startup.raw")
    return Curves(nominal.f, rf.gain_db(nominal), rf.s11_db(nominal), rf.stability_k(nominal),
                  high_q.f, rf.stability_k(high_q), plot["frequency"].real, figure,
                  1e6 * (startup["time"].real - ENABLE_AT), -1e3 * startup["i(vsup)"].real)


def same_values(printed, computed, tolerance=AGREEMENT_DB):
    """Whether printed values are those of the curve. values.csv keeps a value once where
    two points of the band print alike, so unequal lengths compare as sets."""
    if printed.shape == computed.shape:
        return bool(np.max(np.abs(printed - computed)) <= tolerance)
    near = np.abs(printed[:, None] - computed[None, :]) <= tolerance
    return bool(near.any(axis=1).all() and near.any(axis=0).all())


def check_band(curves, values, config, corner):
    """The band values in values.csv must be those of the files beside them."""
    for row in config.rows:
        name = CURVES.get(row["figure"])
        if not name or row.get("samples") or corner not in config.row_corners(row):
            continue
        printed = np.array(values[row["name"]][corner])
        computed = curves.band(name)
        if not same_values(printed, computed):
            raise DatasheetError(f"row {row['name']} at {corner}: values.csv and the {name} curve "
                                 f"in the bench folder of {corner} disagree; the run folder "
                                 f"mixes two runs")


def read_json(path, keys):
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    missing = [key for key in keys if key not in data]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    return data


def read_trim(run, corner):
    """The nominal trim record of a corner, with its enabled reads as (code, mA)."""
    folder = run / "spec" / "trim"
    found = [path for path in sorted(folder.glob(f"{corner}_temp_*"))
             if "_sample_" not in path.name]
    if len(found) != 1:
        raise DatasheetError(f"{folder} holds {len(found)} nominal trim folders of {corner}, "
                             f"not one")
    record = read_json(found[0] / "trim_record.json", TRIM_KEYS)
    if record["corner"] != corner:
        raise DatasheetError(f"{found[0]}: the trim record is of {record['corner']}")
    empty = [key for key in TRIM_KEYS if not isinstance(record[key], (int, float, list, str))]
    if empty:
        raise DatasheetError(f"{found[0]}: the trim record holds no {', '.join(empty)} "
                             f"(status {record.get('status')}, {record.get('reason')})")
    reads = [(read.get("code"), read.get("macro_ma")) for read in record["reads"]
             if read.get("enable") and read.get("macro_ma") is not None]
    if len(reads) < 2 or any(not isinstance(code, int) for code, _ in reads):
        raise DatasheetError(f"{found[0]}: the trim record holds {len(reads)} enabled reads, "
                             f"each needs a code and a current")
    record["points"] = reads
    return record


def read_model(run, corner, setting):
    folder = run / "spec" / "model"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: the run has no model bench")
    path = folder / corner / "model.json"
    model = read_json(path, MODEL_KEYS)

    # Check the model ran at this corner
    if model["corner"] != corner:
        raise DatasheetError(f"{path}: model of corner {model['corner']}, not {corner}")
    if (not math.isclose(model["vdd"], setting["vdd"], abs_tol=1e-6)
            or not math.isclose(model["temperature"], setting["temp"], abs_tol=1e-6)):
        raise DatasheetError(f"{path}: model at {model['vdd']} V and {model['temperature']} C, "
                             f"but {corner} is {setting['vdd']} V and {setting['temp']} C")

    # Check the figures and curves are whole
    for key in ("gain_28g_model_db", "gain_28g_transistor_db"):
        if not isinstance(model[key], (int, float)) or not math.isfinite(model[key]):
            raise DatasheetError(f"{path}: {key} is not a finite number")
    for key in MODEL_CURVES:
        try:
            model[key] = np.asarray(model[key], dtype=float)
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: {key} is not a list of numbers") from None
        if model[key].ndim != 1 or not np.all(np.isfinite(model[key])):
            raise DatasheetError(f"{path}: {key} is not a list of finite numbers")
    if not len(model["frequency_hz"]) == len(model["gain_model_db"]) == len(model["nf_model_db"]):
        raise DatasheetError(f"{path}: frequency_hz, gain_model_db and nf_model_db differ "
                             f"in length")
    if list(model["trim_code"]) != list(range(TRIM_CODES)):
        raise DatasheetError(f"{path}: trim_code is not 0 to {TRIM_CODES - 1}")
    if len(model["idd_model_ma"]) != TRIM_CODES or len(model["idd_model_trim_ma"]) != TRIM_CODES:
        raise DatasheetError(f"{path}: idd_model_ma and idd_model_trim_ma need {TRIM_CODES} "
                             f"values")
    return model


# Other configurations

@dataclass
class Block:
    """The sign-off run of a configuration other than the macro's: a drawn block, or the
    macro on its drawn inductors."""
    run: Path
    report: dict
    config: Config
    values: dict
    netlists: dict

    @classmethod
    def read(cls, run, root):
        report = read_report(run)
        check_inputs(report, run, root)
        config = load_config(root / "signoff" / f"{report['name']}.toml", root)
        values, netlists = read_values(run / "spec" / "values.csv", config)
        return cls(run, report, config, values, netlists)


# Tables

def number(value, unit):
    if value is None:
        return ""
    digits = DIGITS.get(unit)
    return f"{value:.3g}" if digits is None else f"{value:.{digits}f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return "reported"
    return text + " (stretch)" * bool(row.get("stretch"))


def escaped(text):
    """Text with the characters that reST marks up escaped, such as the bars of |delta|."""
    return re.sub(r"([\\|*`])", r"\\\1", str(text))


def list_table(title, header, lines):
    text = [f".. list-table:: {escaped(title)}", "   :header-rows: 1", ""]
    for cells in [header, *lines]:
        for position, cell in enumerate(cells):
            bullet = "   * -" if position == 0 else "     -"
            text.append(f"{bullet} {escaped(cell)}".rstrip())
    return text + [""]


def group_rows(config):
    """Rows that print one figure in the same way share a table."""
    groups = {}
    for row in config.rows:
        key = (row["figure"], bool(row.get("samples")), row.get("statistic"))
        groups.setdefault(key, []).append(row)
    return list(groups.values())


def row_title(row, unit, bench, label):
    """A table's title: the row's words, its draws and conditions, its unit and its source."""
    title = row.get("about", row["name"])
    if row.get("samples") and row.get("statistic"):
        title += f", {row['statistic']} of {row['samples']} draws"
    elif row.get("samples"):
        title += f", {row['samples']} draws"
    if row["name"] in QUIET_EN_ROWS:
        title += ", with EN held at a quiet 1.2 V"
    return title + (f", {unit} ({bench}, {label})" if unit else f" ({bench}, {label})")


def figure_table(group, config, values, netlists, curves, label):
    first = group[0]
    bench = first["figure"].split(".", 1)[0]
    unit = first.get("unit", "")
    statistic = first.get("statistic")
    scale = 1.0
    if statistic in PERCENT_STATISTICS:
        unit, scale = "%", 100.0
    title = row_title(first, unit, bench, label)

    lines = []
    for corner in config.corners:
        applying = [row for row in group if corner in config.row_corners(row)]
        if not applying:
            continue
        found = [scale * value for value in values[applying[0]["name"]][corner]]
        low, typical, high = None, None, None
        if len(found) == 1:
            typical = found[0]
        else:
            low, high = min(found), max(found)
            if first["figure"] in CURVES and not first.get("samples"):
                typical = curves[corner].at_typical(CURVES[first["figure"]])
        lines.append([corner, number(low, unit), number(typical, unit), number(high, unit),
                      " and ".join(limit_text(row) for row in applying),
                      config.source(bench, netlists[applying[0]["name"]])])
    header = ["Corner", "Minimum", "Typical", "Maximum", "Limit", "Source"]
    return list_table(title, header, lines)


INDUCTOR_KEYS = ("ports", "l_28ghz_ph", "q_28ghz", "self_resonance_ghz", "dc_resistance_ohm")
LARGEST_COUPLINGS = 2


def read_inductors(path):
    """The inductor model's figures of each inductor and each pair."""
    figures = read_json(path, ("model", "inductors", "couplings"))
    if not figures["inductors"]:
        raise DatasheetError(f"{path}: no inductors")
    for name, inductor in figures["inductors"].items():
        missing = [key for key in INDUCTOR_KEYS if key not in inductor]
        if missing:
            raise DatasheetError(f"{path}: {name} has no {', '.join(missing)}")
    for coupling in figures["couplings"]:
        if "pair" not in coupling or "written" not in coupling:
            raise DatasheetError(f"{path}: a coupling has no pair or written value")
        unknown = set(coupling["pair"]) - set(figures["inductors"])
        if unknown:
            raise DatasheetError(f"{path}: a coupling names {', '.join(sorted(unknown))}, "
                                 f"which is no inductor")
    return figures


def inductor_table(figures, label):
    """L, Q and self-resonance of each drawn inductor, with its largest couplings."""
    lines = []
    for name, inductor in figures["inductors"].items():
        own = [coupling for coupling in figures["couplings"] if name in coupling["pair"]]
        own.sort(key=lambda coupling: -abs(coupling["written"]))
        largest = ", ".join(f"{next(other for other in coupling['pair'] if other != name)} "
                            f"{coupling['written']:+.4f}" for coupling in own[:LARGEST_COUPLINGS])
        lines.append([name, " to ".join(inductor["ports"]), f"{inductor['l_28ghz_ph']:.1f}",
                      f"{inductor['q_28ghz']:.1f}", f"{inductor['self_resonance_ghz']:.0f}",
                      f"{inductor['dc_resistance_ohm']:.2f}", largest])
    header = ["Inductor", "Pins", "L at 28 GHz, pH", "Q at 28 GHz", "Self-resonance, GHz",
              "DC resistance, ohm", "Largest couplings, k with its error"]
    return list_table(f"Drawn inductors from their quasi-static model (inductor model, {label})",
                      header, lines)


def drawn_beside_lumped(group, config, values, em, label):
    """One figure of the macro on its drawn inductors beside the same figure on the lumped
    ones, worst values at each corner."""
    first = group[0]
    bench = first["figure"].split(".", 1)[0]
    unit = first.get("unit", "")
    lumped = next((row for row in config.rows if row["figure"] == first["figure"]
                   and not row.get("corners") and not row.get("samples")), None)
    about = (lumped or first).get("about", first["name"])
    title = f"{about}, lumped and drawn inductors"
    title += f", {unit} ({bench}, {label})" if unit else f" ({bench}, {label})"

    lines = []
    for corner in em.config.corners:
        applying = [row for row in group if corner in em.config.row_corners(row)]
        if not applying:
            continue
        drawn = em.values[applying[0]["name"]][corner]
        if lumped is not None and corner in values.get(lumped["name"], {}):
            low, high = min(values[lumped["name"]][corner]), max(values[lumped["name"]][corner])
            lumped_cells = [number(low, unit), number(high, unit)]
        else:
            lumped_cells = ["", ""]
        lines.append([corner, *lumped_cells, number(min(drawn), unit), number(max(drawn), unit),
                      " and ".join(limit_text(row) for row in applying)])
    header = ["Corner", "Lumped, least", "Lumped, greatest", "Drawn, least", "Drawn, greatest",
              "Limit"]
    return list_table(title, header, lines)


def trim_table(trims, source, label):
    lines = [[corner, f"{record['slope_ma_per_code']:.4f}", str(record["code"]),
              f"{record['idd_ma']:.3f}", f"{record['idd_error_pct']:.2f}",
              f"{record['idd_untrimmed_ma']:.3f}", source]
             for corner, record in trims.items()]
    header = ["Corner", "Slope, mA per code", "Code", "Trimmed, mA", "Error, %", "Code 16, mA",
              "Source"]
    return list_table(f"Trim records at 27 C and 1.2 V (trim, {label})", header, lines)


def model_table(models, rows, label):
    limit = " and ".join(limit_text(row) for row in rows if row["figure"] == "model.gain_error_db")
    lines = []
    for corner, model in models.items():
        modelled, simulated = model["gain_28g_model_db"], model["gain_28g_transistor_db"]
        lines.append([corner, f"{modelled:.2f}", f"{simulated:.2f}",
                      f"{abs(modelled - simulated):.2f}", limit or "reported"])
    header = ["Corner", "Model, dB", "Transistors, dB", "Difference, dB", "Limit"]
    return list_table(f"Gain at 28 GHz, model against transistors (model, {label})", header,
                      lines)


def block_table(report, config, label):
    checks = report["checks"]
    lines = []
    for check, name in (("drc", "DRC, the kit's KLayout deck"), ("lvs", "LVS, netgen"),
                        ("pex", "Extraction, Magic")):
        if check not in checks:
            raise DatasheetError(f"the report of {report['name']} has no {check} check")
        items = ", ".join(item.get("text", "") for item in checks[check].get("items", []))
        lines.append([name, checks[check]["status"], items])
    areas = [(key, value) for key, value in report["figures"].items() if key.endswith(".area_um2")]
    if len(areas) != 1:
        raise DatasheetError(f"the report of {report['name']} holds no single area_um2 figure")
    lines.append([f"Area of {areas[0][0].split('.')[0]}", "", f"{areas[0][1]:.0f} um2"])
    lines.append(["Verdict", report["verdict"], f"signoff run signoff/{config.path.name}"])
    heading = BLOCK_HEADINGS.get(report["name"], f"Drawn {report['name']}")
    return list_table(f"{heading} ({report['name']}, {label})", ["Check", "Status", "Result"],
                      lines)


def figure_directives(sources, run_name):
    captions = (
        ("gain", f"Gain against frequency at every corner, {sources['sp']} (solid) and model "
                 f"(dashed)"),
        ("s11", f"Input reflection against frequency at every corner, {sources['sp']}"),
        ("nf", f"Noise figure from .noise at every corner, {sources['noise']} (solid) and model "
               f"(dashed). The noise bench sweeps the band alone"),
        ("k", f"Stability factor K from 1 to 90 GHz at an inductor Q of 15 and of 30, "
              f"{sources['sp']}"),
        ("supply_current", f"Macro supply current at 27 C and 1.2 V against trim code, the "
                           f"model's line and the trim's reads on the {sources['trim']}"),
        ("startup", f"Supply current after EN rises, untrimmed at code 16, {sources['startup']}"),
    )
    text = ["Curves", "~" * len("Curves"), ""]
    for name, caption in captions:
        text += [f".. figure:: {FIGURES}/{name}.png", f"   :alt: {name}", "",
                 f"   {caption}. From the {run_name}.", ""]
    return text


# Plots

class Plot:
    """One 6 x 4 inch figure at 100 dpi, with a colour for each corner."""

    def __init__(self, config, run_name):
        self.figure = Figure(figsize=(6, 4))
        FigureCanvasAgg(self.figure)
        self.axes = self.figure.subplots()
        self.run_name = run_name
        cycle = matplotlib.rcParams["axes.prop_cycle"].by_key()["color"]
        self.colour = {corner: cycle[index % len(cycle)]
                       for index, corner in enumerate(config.corners)}

    def band(self):
        self.axes.axvspan(rf.BAND_HZ[0] / 1e9, rf.BAND_HZ[1] / 1e9, color="0.9", zorder=0,
                          label="26 to 30 GHz")

    def limits(self, rows, figure_name):
        for row in rows:
            if row["figure"] != figure_name or row.get("corners"):
                continue
            for key in ("min", "max"):
                if row.get(key) is not None:
                    self.axes.axhline(row[key], color="k", linestyle=":", linewidth=1,
                                      label=f"limit {row[key]:g}")

    def save(self, path, title, xlabel, ylabel):
        self.axes.set_title(title)
        self.axes.set_xlabel(xlabel)
        self.axes.set_ylabel(ylabel)
        self.axes.legend(fontsize=7, loc="best", ncol=2)
        self.figure.text(0.99, 0.01, self.run_name, ha="right", va="bottom", fontsize=7,
                         color="0.4")
        self.figure.tight_layout(rect=(0, 0.03, 1, 1))
        self.figure.savefig(path, dpi=100)
        print(f"datasheet: wrote {path}")


def plot_frequency(path, name, config, curves, models, run_name, title, ylabel, figure_name):
    plot = Plot(config, run_name)
    plot.band()
    for corner, curve in curves.items():
        frequency, values = curve.curve(name)
        shown = (frequency >= PLOT_HZ[0]) & (frequency <= PLOT_HZ[1])
        plot.axes.plot(frequency[shown] / 1e9, values[shown], color=plot.colour[corner],
                       label=corner)
        if name != "s11":
            model = models[corner]
            plot.axes.plot(model["frequency_hz"] / 1e9, model[f"{name}_model_db"],
                           color=plot.colour[corner], linestyle="--", linewidth=1)
    if name != "s11":
        plot.axes.plot([], [], color="0.3", linestyle="--", linewidth=1, label="model")
    plot.limits(config.rows, figure_name)
    if name == "nf":
        plot.axes.set_xlim(rf.BAND_HZ[0] / 1e9 - 1, rf.BAND_HZ[1] / 1e9 + 1)
    else:
        plot.axes.set_xlim(PLOT_HZ[0] / 1e9, PLOT_HZ[1] / 1e9)
    plot.save(path, title, "Frequency (GHz)", ylabel)


def plot_stability(path, config, curves, run_name, source):
    plot = Plot(config, run_name)
    for corner, curve in curves.items():
        plot.axes.plot(curve.sp_hz / 1e9, curve.k_q15, color=plot.colour[corner], label=corner)
        plot.axes.plot(curve.k_q30_hz / 1e9, curve.k_q30, color=plot.colour[corner],
                       linestyle="--", linewidth=1)
    plot.axes.plot([], [], color="0.3", linestyle="--", linewidth=1, label="inductor Q of 30")
    plot.limits(config.rows, "sp.k_min")
    plot.axes.set_xscale("log")
    plot.axes.set_yscale("log")
    plot.axes.set_ylim(0.5, 20)
    plot.save(path, f"Stability factor K, {source}", "Frequency (GHz)", "K")


def plot_supply(path, config, models, trims, run_name, source):
    plot = Plot(config, run_name)
    plot.axes.axhspan(TARGET_MA * (1 - TRIM_TOLERANCE), TARGET_MA * (1 + TRIM_TOLERANCE),
                      color="0.9", zorder=0, label="9 mA within 4 %")
    for corner, model in models.items():
        plot.axes.plot(model["trim_code"], model["idd_model_trim_ma"], color=plot.colour[corner],
                       label=corner)
        codes, currents = zip(*trims[corner]["points"])
        plot.axes.plot(codes, currents, "o", color=plot.colour[corner], markersize=4)
    plot.axes.plot([], [], "o", color="0.3", markersize=4, label=f"reads, {source}")
    plot.axes.set_xlim(0, TRIM_CODES - 1)
    plot.save(path, "Supply current at 27 C and 1.2 V, model (lines) and trim reads",
              "Trim code", "Macro supply current (mA)")


def plot_startup(path, config, curves, run_name, source):
    plot = Plot(config, run_name)
    for corner, curve in curves.items():
        plot.axes.plot(curve.startup_us, curve.startup_ma, color=plot.colour[corner],
                       label=corner)
    plot.axes.axvspan(*READ_WINDOW_US, color="0.85", label="trim read")
    plot.axes.set_xlim(-0.5, 6)
    plot.save(path, f"Start-up at code 16, {source}", "Time from EN rising (us)",
              "Supply current (mA)")


# Main

def parse_args(argv):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="the macro's sign-off run folder")
    parser.add_argument("--core-run", type=Path, required=True,
                        help="the drawn core's sign-off run folder")
    parser.add_argument("--block-run", type=Path, action="append", default=[],
                        help="the sign-off run folder of another drawn block (repeat for each)")
    parser.add_argument("--em-run", type=Path,
                        help="the sign-off run folder of the macro on its drawn inductors")
    parser.add_argument("--inductors", type=Path,
                        help="the inductor model's figures (inductors.json), with --em-run")
    parser.add_argument("--root", type=Path,
                        help="project root that made the runs (default: three levels above --run)")
    parser.add_argument("--commit", help="the runs' commit, where the root is no git clone")
    parser.add_argument("--output", type=Path, default=Path("doc"),
                        help="folder of the tables and of figures/ (default: doc)")
    return parser.parse_args(argv)


def build(args, argv):
    run = args.run
    root = args.root or run.resolve().parents[2]
    if (args.em_run is None) != (args.inductors is None):
        raise DatasheetError("--em-run and --inductors go together")
    report = read_report(run)
    check_inputs(report, run, root)
    blocks = [Block.read(folder, root) for folder in [args.core_run, *args.block_run]]
    em = Block.read(args.em_run, root) if args.em_run else None
    commit = args.commit or commit_of(root)
    run_name = f"sign-off run of commit {commit}"
    label = f"sign-off run of {commit}"
    others = [block for block in [*blocks, em] if block]
    runs = " and ".join([f"{run} ({report['name']}, {report['verdict']})",
                         *(f"{block.run} ({block.report['name']}, {block.report['verdict']})"
                           for block in others)])
    print(f"datasheet: {runs}, commit {commit}")

    # Read the configuration and values.csv
    config = load_config(root / "signoff" / f"{report['name']}.toml", root)
    values, netlists = read_values(run / "spec" / "values.csv", config)
    print(f"datasheet: {len(values)} rows of {config.path.name} at {len(config.corners)} corners")
    sources = {bench: config.source(bench, bench_netlists(config, netlists, bench))
               for bench in ("sp", "noise", "trim", "startup")}

    # Read each corner's curves, trim record and model
    curves, trims, models = {}, {}, {}
    for corner, setting in config.corners.items():
        curves[corner] = read_curves(run, corner, setting["temp"] + 273.15)
        check_band(curves[corner], values, config, corner)
        trims[corner] = read_trim(run, corner)
        models[corner] = read_model(run, corner, setting)
        print(f"datasheet: read the curves, trim record and model of {corner}")

    # Write the heading of the tables
    command = " ".join([COMMAND, *argv])
    text = [f".. Generated by radka28/datasheet.py, do not edit. Command: {command}",
            f".. Runs: {runs}, commit {commit}", ""]
    configurations = [f"``signoff/{report['name']}.toml`` (SIGNOFF {report['verdict']})",
                      *(f"``signoff/{block.report['name']}.toml`` "
                        f"(SIGNOFF {block.report['verdict']})" for block in others)]
    text += [f"These tables and plots were made by ``{command}`` from the sign-off runs of "
             f"{', '.join(configurations[:-1])} and {configurations[-1]} on commit {commit}.",
             ""]
    failed = failed_items(report)
    for block in others:
        failed += failed_items(block.report)
    if failed:
        text += ["These items of the runs failed:", ""]
        text += [f"* {escaped(item)}" for item in failed] + [""]

    # Write a table for each figure, by section
    groups = group_rows(config)
    sections = [(heading, [group for group in groups if group[0]["figure"].split(".")[0] in names])
                for heading, names in SECTIONS]
    placed = [id(group) for _, chosen in sections for group in chosen]
    sections.append(("Other figures", [group for group in groups if id(group) not in placed]))
    for heading, chosen in sections:
        if not chosen:
            continue
        text += [heading, "~" * len(heading), ""]
        for group in chosen:
            text += figure_table(group, config, values, netlists, curves, label)
        if heading == "Bias and trim":
            text += trim_table(trims, sources["trim"], label)
        if heading == "Model":
            text += model_table(models, config.rows, label)
    if em:
        heading = "Drawn inductors in the macro"
        text += [heading, "~" * len(heading), "",
                 f"The drawn inductors' figures come from their quasi-static model, and the macro's "
                 f"from ``signoff/{em.report['name']}.toml`` (SIGNOFF {em.report['verdict']}), which simulates the "
                 f"extracted core and DAC with that model in place of the lumped inductors. The "
                 f"lumped columns repeat the figures above.", ""]
        text += inductor_table(read_inductors(args.inductors), label)
        for group in group_rows(em.config):
            text += drawn_beside_lumped(group, config, values, em, label)
    for block in blocks:
        heading = BLOCK_HEADINGS.get(block.report["name"], f"Drawn {block.report['name']}")
        text += [heading, "~" * len(heading), ""]
        text += block_table(block.report, block.config, label)
        for group in group_rows(block.config):
            text += figure_table(group, block.config, block.values, block.netlists, {}, label)

    # Draw the plots
    figures = args.output / FIGURES
    figures.mkdir(parents=True, exist_ok=True)
    with matplotlib.rc_context(PLOT_STYLE):
        plot_frequency(figures / "gain.png", "gain", config, curves, models, run_name,
                       f"Gain, {sources['sp']}", "|S21| (dB)", "sp.gain_db")
        plot_frequency(figures / "s11.png", "s11", config, curves, models, run_name,
                       f"Input reflection, {sources['sp']}", "|S11| (dB)", "sp.s11_db")
        plot_frequency(figures / "nf.png", "nf", config, curves, models, run_name,
                       f"Noise figure from .noise, {sources['noise']}", "Noise figure (dB)",
                       "noise.nf_db")
        plot_stability(figures / "k.png", config, curves, run_name, sources["sp"])
        plot_supply(figures / "supply_current.png", config, models, trims, run_name,
                    sources["trim"])
        plot_startup(figures / "startup.png", config, curves, run_name, sources["startup"])
    text += figure_directives(sources, run_name)

    path = args.output / TABLES
    path.write_text("\n".join(text).rstrip() + "\n")
    print(f"datasheet: wrote {path}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parse_args(argv)
    try:
        build(args, argv)
    except (DatasheetError, ngspice.OutputError, rf.BandError, ValueError) as error:
        raise SystemExit(f"datasheet: {error}") from None


if __name__ == "__main__":
    main()
