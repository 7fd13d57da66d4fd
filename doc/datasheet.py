"""make datasheet: doc/datasheet.md and its plots from a signoff run of the macro, the drawn cells and the records."""

import argparse
import concurrent.futures
import csv
import json
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from romtherm import macro, records, sim, transfer, trim  # noqa: E402

CONFIG = "signoff/romtherm_trim.toml"
DEFAULT_RUN = "build/signoff/romtherm_trim"
WORK = Path("build/datasheet")
DRAWN = ("rt_core", "rt_startup")
UNDRAWN = ("rt_offset_trim", "rt_gain_trim", "rt_ota", "rt_sampler")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# testbenches of the datasheet alone: their figures and what each must print
BENCHES = {
    "psrr": ("bench/psrr.sp", ["vout_v", "psrr_1khz_db", "psrr_1mhz_db", "ripple_1khz_c", "ripple_1mhz_c"]),
    "noise": ("bench/noise.sp", ["noise_uv_rms", "noise_c_rms", "density_hz", "density_nv_per_rthz"]),
}
BENCH_MINUTES = 15

# what the reading tolerates, and the die temperature that the trim assumes of the tester
READING_STEP_C = 0.1
INSERTIONS_C = (25.0, 85.0)
TESTER_ACCURACY_C = 0.12
# the measured VREF that a single insertion's monitor assumes, in %
VREF_ACCURACY_PCT = 0.1

# area estimate: footprint of each device (um), then one placement factor
MOS_EXTRA_L = 1.4     # two 0.29 um contacted diffusions and 0.8 um to the next strip
MOS_EXTRA_W = 0.65    # gate contact above the diffusion and implant enclosure below
RES_EXTRA_L = 4.56    # two 2.08 um contact heads and the rpm overlap
RES_EXTRA_W = 0.92    # rpm and p+ implant on both sides
MIM_EXTRA = 0.4       # met3 margin, both sides
PLACEMENT = 2.5

# the gain section of make mismatch's record
MISMATCH = "records/mismatch.md"
MISMATCH_CORNERS = ("tt", "sf_cold")
GAIN_SUMMARY = ["Corner", "Samples", "Largest step (%)", "Sigma of the largest (%)", "Smallest step (%)",
                "Sigma of the smallest (%)", "Largest step over gain_step"]
GAIN_SAMPLES = ["Corner", "Sample", "Largest step (%)", "Smallest step (%)"]
SINGLE_TITLE = "Single-insertion error"
SINGLE_SUMMARY = ["Corner", "Samples", "Worst error (°C)", "Sigma of each sample's worst (°C)", "Within ±1.5 °C",
                  "Within ±1.0 °C", "Sigma of VSENSE at 25 °C (mV)", "Predicted less measured slope (%)"]
SINGLE_SAMPLES = ["Corner", "Sample", "Two-point codes", "Single codes", "Slope measured / predicted",
                  "Difference (%)", "Error (°C)", "Verdict"]

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "fs_cold": "tab:green", "sf_cold": "tab:orange"}


class DatasheetError(Exception):
    pass


# signoff's tables

@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str
    stretch: bool = False
    source: str = ""

    @property
    def measured(self):
        return not self.status.startswith("not measured")


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]

    @property
    def conditions(self):
        return dict(re.findall(r"(\w+)=(\S+)", self.where))


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None


def read_table(path):
    """The rows of signoff's spec/table.md as lists of cells, in order."""
    lines = [line.strip() for line in _text(path).splitlines() if line.strip()]
    try:
        return _record_rows(lines, TABLE_HEADER, path)
    except DatasheetError as error:
        raise DatasheetError(f"not signoff's table: {error}") from None


def _cells(line):
    if not (line.startswith("|") and line.endswith("|")) or len(line) < 2:
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_values(path):
    """{row: [Value]} of signoff's spec/values.csv."""
    reader = csv.reader(_text(path).splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header must be {','.join(VALUES_HEADER)}, not {','.join(header or [])!r}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value) or not name:
            raise DatasheetError(f"{path}: line {number} has no row name or no finite value")
        values.setdefault(name, []).append(Value(where, number_value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def load_config(path, root):
    """Corners and rows of a configuration with everything that it includes."""
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_config(root / name, root).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def name_rows(table, specs, path):
    """Table rows with the names of the configuration's rows, which they follow one for one."""
    if len(table) != len(specs):
        raise DatasheetError(f"{path}: {len(table)} rows where the configuration has {len(specs)}")
    rows = []
    for cells, spec in zip(table, specs):
        about = spec.get("about", spec["name"])
        if cells[0] != about:
            raise DatasheetError(f"{path}: row {cells[0]!r} stands where the configuration has {spec['name']} ({about!r})")
        rows.append(Row(spec["name"], *cells, stretch=bool(spec.get("stretch"))))
    return rows


def check_values(rows, values, path):
    for row in rows:
        if row.measured and row.name not in values:
            raise DatasheetError(f"{path}: no values for row {row.name}, which the table gives as {row.status}")
    unknown = set(values) - {row.name for row in rows}
    if unknown:
        raise DatasheetError(f"{path}: values of rows that the table lacks: {', '.join(sorted(unknown))}")


def read_report(path):
    try:
        report = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def pending_reasons(report):
    reasons = {}
    for check in report["checks"].values():
        for item in check.get("items", []):
            if "pending" in item:
                reasons[item["name"]] = item["pending"]
    return reasons


def cell_area(report, cell, path):
    key = f"{cell}.area_um2"
    if key not in report["figures"]:
        raise DatasheetError(f"{path}: no figure {key}")
    return float(report["figures"][key])


def extracted_cells(folder):
    """Cells that a run simulated from their extraction, and those from their schematic."""
    names = sorted(path.name for path in Path(folder).glob("*.spice"))
    if not names:
        raise DatasheetError(f"{folder}: no netlists")
    schematic = [name.removesuffix(".schematic.spice") for name in names if name.endswith(".schematic.spice")]
    extracted = [name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice")]
    return extracted, schematic


def source_of(extracted, schematic):
    if set(extracted) == set(DRAWN) and schematic:
        return "extracted core, other blocks schematic"
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


# the run's bench folders

def log_values(path):
    try:
        return records.log_values(path)
    except records.RecordError as error:
        raise DatasheetError(str(error)) from None


def one(values, name, path):
    if name not in values:
        raise DatasheetError(f"{path}: no {name}")
    return values[name][-1]


def wrdata(path, rows):
    try:
        return sim.table(path, rows)
    except sim.SimulationError as error:
        raise DatasheetError(str(error)) from None


@dataclass
class Trim:
    ofs_code: int
    gain_code: int
    temps: np.ndarray
    vout: np.ndarray
    error: np.ndarray
    single: "Single" = None


@dataclass
class Single:
    """The single-insertion trim of the same run: its codes, the monitor and the error after it."""
    ofs_code: int
    gain_code: int
    vsense_v: float
    slope_mv_per_c: float
    monitor_slope_mv_per_c: float
    error: np.ndarray
    readings: list

    @property
    def monitor_error_pct(self):
        return 100 * (self.monitor_slope_mv_per_c / self.slope_mv_per_c - 1)


def _checked_sweep(folder, name, errors, log):
    try:
        sweep = np.array(records.sweep_table(folder / "sim" / name))
    except records.RecordError as error:
        raise DatasheetError(str(error)) from None
    temps, vout = sweep[:, 0], sweep[:, 1]
    if len(errors) != len(temps):
        raise DatasheetError(f"{log}: {len(errors)} errors for {len(temps)} temperatures of its sweep")
    # the sweep and the printed error must tell the same story
    if np.abs(transfer.reading(vout) - temps - errors).max() > 2e-3:
        raise DatasheetError(f"{folder}: the printed errors do not follow from the sweep's VOUT")
    return temps, vout


def read_trim(folder, single=True):
    log = folder / "command.log"
    values = log_values(log)
    errors = np.array(values.get("error_c", []))
    temps, vout = _checked_sweep(folder, "sweep.dat", errors, log)
    found = Trim(int(one(values, "ofs_code", log)), int(one(values, "gain_code", log)), temps, vout, errors)
    if single:
        single_errors = np.array(values.get("single_error_c", []))
        single_temps, _ = _checked_sweep(folder, "single_sweep.dat", single_errors, log)
        if not np.array_equal(single_temps, temps):
            raise DatasheetError(f"{folder}: the two sweeps differ in their temperatures")
        found.single = Single(int(one(values, "single_ofs_code", log)), int(one(values, "single_gain_code", log)),
                              one(values, "monitor_vsense_v", log), one(values, "slope_mv_per_c", log),
                              one(values, "monitor_slope_mv_per_c", log), single_errors, recorded_readings(folder / "sim"))
    return found


def recorded_readings(folder):
    """The three readings of a trim testbench run, from its readings.dat, as macro.readings made them."""
    found = wrdata(folder / "readings.dat", 3)
    pivot = macro.in_order(found[:2], macro.sweep_lines([macro.TRIM_LOW_C, macro.TRIM_HIGH_C], "")[1])
    return [trim.Reading(macro.TRIM_LOW_C, float(pivot[0]), macro.RESET_OFS, macro.RESET_GAIN),
            trim.Reading(macro.TRIM_HIGH_C, float(pivot[1]), macro.RESET_OFS, macro.RESET_GAIN),
            trim.Reading(macro.TRIM_LOW_C, float(found[2]), macro.SECOND_OFS, macro.RESET_GAIN)]


def vref_codes_per_pct(readings, vref, tables=None, monitor=None):
    """Gain codes by which the monitor moves per 1 % of error in the measured VREF, from one insertion's readings."""
    tables, monitor = tables or trim.load_tables(), monitor or trim.monitor_table()
    first = [reading for reading in readings if reading.temp_c == macro.TRIM_LOW_C]
    try:
        slopes = [trim.single_slope(first, tables, monitor, vref * factor)[1] for factor in (0.995, 1.005)]
    except trim.TrimError as error:
        raise DatasheetError(f"the monitor at VREF within ±0.5 %: {error}") from None
    step = float(np.log(tables.gain[1:] / tables.gain[:-1]).mean())
    return float(np.log(slopes[1] / slopes[0]) / step)


def offset_steps(folder):
    """Output step of every offset code in C, converted as the offset testbench converts it."""
    log = folder / "command.log"
    values = log_values(log)
    vofs = wrdata(folder / "sim" / "offset_codes.dat", 512)
    reset, second, low, high = wrdata(folder / "sim" / "conversion.dat", 4)
    slope = (high - low) / 10
    volts_to_c = (second - reset) / (vofs[macro.SECOND_OFS] - vofs[macro.RESET_OFS]) / slope
    steps = np.diff(vofs) * volts_to_c
    printed = one(values, "step_max_c", log)
    if abs(steps.max() - printed) > 1e-4:
        raise DatasheetError(f"{folder}: largest step {steps.max():.5f} C where the testbench printed {printed}")
    return steps, one(values, "iref_ua", log)


def powerdown_figures(path):
    values = log_values(path)
    return {name: one(values, name, path) for name in
            ("idd_na", "iref_na", "vout_mv", "idd_peak_ua", "stage1_min", "held_change_c", "after_pd_change_c")}


START_FIGURES = ("ofs_code", "gain_code", "low_ofs_code", "start_trimmed_cold_error_c", "start_trimmed_hot_error_c",
                 "start_low_cold_error_c", "wake_trimmed_cold_error_c", "wake_trimmed_hot_error_c", "idd_error_pct")


def start_figures(folder):
    """Start-ups and wake-ups at the trimmed codes, from the startup_trimmed testbench's output."""
    log = folder / "command.log"
    values = log_values(log)
    return {name: one(values, name, log) for name in START_FIGURES}


def model_current(folder):
    """Supply current of the trimmed macro at 27 C, from the model testbench's DC sweep."""
    log = folder / "command.log"
    return one(log_values(log), "supply_current_ua", log)


def gain_steps(folder):
    log = folder / "command.log"
    points = wrdata(folder / "sim" / "gain_codes.dat", 64).reshape(32, 2)
    slopes = (points[:, 1] - points[:, 0]) / 10
    steps = 100 * (slopes[1:] / slopes[:-1] - 1)
    printed = one(log_values(log), "step_max_pct", log)
    if abs(steps.max() - printed) > 1e-4:
        raise DatasheetError(f"{folder}: largest step {steps.max():.5f} % where the testbench printed {printed}")
    return steps


SWITCH_STATES = {0: "tracking", 1: "open"}
LOOP_FIGURES = ("crossover_hz", "phase_margin_deg", "gain_margin_db", "zero_db_crossings")


def loop_figures(folder, corner):
    """Least margins and crossover range with the sampler's switch tracking and open, over both supply ends.

    Every figure of the phase-margin testbench's log follows the switch_open line of its state.
    """
    logs = sorted(folder.glob(f"{corner}_vdd_*/run.log"))
    if len(logs) != 2:
        raise DatasheetError(f"{folder}: {len(logs)} runs of {corner} where the phase_margin row runs two supplies")
    found = {state: {name: [] for name in LOOP_FIGURES} for state in SWITCH_STATES.values()}
    for log in logs:
        state = None
        for line in _text(log).splitlines():
            match = sim.VALUE.match(line)
            if not match:
                continue
            name, value = match[1], float(match[2])
            if name == "switch_open":
                if value not in SWITCH_STATES:
                    raise DatasheetError(f"{log}: switch_open = {match[2]}")
                state = SWITCH_STATES[value]
            elif name in LOOP_FIGURES:
                if state is None:
                    raise DatasheetError(f"{log}: {name} before any switch_open line")
                found[state][name].append(value)
    for state, figures in found.items():
        if not all(figures.values()):
            raise DatasheetError(f"{folder}: the {state} runs of {corner} lack some of {', '.join(LOOP_FIGURES)}")
    return {state: {"phase_margin_deg": min(figures["phase_margin_deg"]), "gain_margin_db": min(figures["gain_margin_db"]),
                    "crossover_hz": (min(figures["crossover_hz"]), max(figures["crossover_hz"])),
                    "zero_db_crossings": max(figures["zero_db_crossings"])} for state, figures in found.items()}


# area estimate

DEVICE = re.compile(r"^x\S*\s.*?\b(sky130_fd_pr__\w+)\b(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


def device_areas(path):
    """Summed footprints in um^2 of the MOSFETs, res_high_po units and MIM capacitors of a netlist."""
    totals = {"mos": [0, 0.0], "res": [0, 0.0], "mim": [0, 0.0]}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        found = DEVICE.match(line.split("$")[0].strip())
        if not found:
            continue
        model = found[1].lower()
        parameters = {key.lower(): value for key, value in PARAMETER.findall(found[2])}
        if int(float(parameters.get("nf", 1))) != 1 or "m" in parameters or "mult" in parameters:
            raise DatasheetError(f"{path}: line {number}: fingers or multipliers are not counted: {line.strip()}")
        try:
            width, length = float(parameters["w"]), float(parameters["l"])
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: line {number}: no w and l: {line.strip()}") from None
        if "fet" in model:
            kind, area = "mos", (width + MOS_EXTRA_W) * (length + MOS_EXTRA_L)
        elif "res_high_po" in model:
            kind, area = "res", (width + RES_EXTRA_W) * (length + RES_EXTRA_L)
        elif "cap_mim" in model:
            kind, area = "mim", (width + MIM_EXTRA) * (length + MIM_EXTRA)
        else:
            raise DatasheetError(f"{path}: line {number}: no footprint for {model}")
        totals[kind][0] += 1
        totals[kind][1] += area
    if not any(count for count, _ in totals.values()):
        raise DatasheetError(f"{path}: no devices")
    return totals


def estimate(circuits):
    blocks = {}
    for block in UNDRAWN + DRAWN:
        totals = device_areas(circuits / f"{block}.spice")
        devices = totals["mos"][1] + totals["res"][1]
        blocks[block] = totals | {"devices": devices, "placed": PLACEMENT * devices + totals["mim"][1]}
    return blocks


# the run and the command, as they read outside this machine

def run_title(commit, code=True):
    """The macro's run by its configuration and commit."""
    command = f"signoff run {CONFIG}"
    return f"{f'`{command}`' if code else command} of {commit}"


def commit_name(name):
    return f"commit {name}" if re.fullmatch(r"[0-9a-f]{7,40}", name) else name


def portable(path):
    """A path as it reads inside the checkout that holds it, or its last part outside any checkout."""
    path = Path(path).resolve()
    folder = path
    while not folder.is_dir():
        folder = folder.parent
    top = _git(folder, "rev-parse", "--show-toplevel")
    if top and path.is_relative_to(Path(top).resolve()):
        return path.relative_to(Path(top).resolve()).as_posix()
    return path.name


def recorded_command(args):
    words = ["python3", "doc/datasheet.py", "--run", portable(args.run)]
    if args.name:
        words += ["--name", args.name]
    if args.cells:
        words += ["--cells", portable(args.cells)]
    if args.out:
        words += ["--out", portable(args.out)]
    if args.reuse:
        words.append("--reuse")
    return shlex.join(words)


# the datasheet's own testbenches

def tree_name(root):
    head = _git(root, "rev-parse", "--short", "HEAD")
    if head is None:
        return "a tree outside git"
    changed = _git(root, "status", "--porcelain", "--", "bench", "circuit", "romtherm", "signoff", "layout")
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def _git(root, *words):
    done = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else None


def bench_config():
    """The macro's configuration, which must list the datasheet's testbenches."""
    try:
        data = records.load(CONFIG)
    except records.RecordError as error:
        raise DatasheetError(str(error)) from None
    missing = set(BENCHES) - {bench["name"] for bench in data.get("bench", [])}
    if missing:
        raise DatasheetError(f"{CONFIG} has no testbench {', '.join(sorted(missing))}")
    return Path(CONFIG)


def run_bench(config, name):
    folder = WORK / name
    command = ["signoff", "sim", str(config), name, "--corner", "tt", "-j", "1", "--out", str(folder)]
    outcome = records.execute(command, WORK / f"{name}.log", BENCH_MINUTES)
    if outcome.timed_out or outcome.returncode != 0:
        state = "ran out of time" if outcome.timed_out else f"exit code {outcome.returncode}"
        raise DatasheetError(f"{shlex.join(command)}: {state}; see {WORK / (name + '.log')}")
    made = {"command": shlex.join(command), "tree": tree_name(ROOT), "cpu_seconds": round(outcome.cpu_seconds, 1)}
    (ROOT / WORK / f"{name}.json").write_text(json.dumps(made, indent=1) + "\n")
    return made


def bench_results(run_them):
    if run_them:
        config = bench_config()
        with concurrent.futures.ThreadPoolExecutor(len(BENCHES)) as pool:
            list(pool.map(lambda name: run_bench(config, name), BENCHES))
    results = {}
    for name, (_, figures) in BENCHES.items():
        made_path = ROOT / WORK / f"{name}.json"
        try:
            made = json.loads(_text(made_path))
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{made_path}: {error}") from None
        log = ROOT / WORK / name / "spec" / name / "tt" / "run.log"
        values = log_values(log)
        made["figures"] = {figure: one(values, figure, log) for figure in figures}
        made["source"] = source_of(*extracted_cells(ROOT / WORK / name / "netlists"))
        made["codes"] = deck_codes(ROOT / WORK / name / "spec" / name / "tt" / "run.sp")
        results[name] = made
    return results


def tolerated_ripple_mv(psrr_db, ripple_c):
    """Ripple on VDD that moves the reading by 0.1 C, from the rejection, checked against the reading per 100 mV."""
    tolerated = 1e3 * READING_STEP_C * transfer.SLOPE_V_PER_C * 10 ** (psrr_db / 20)
    if not math.isclose(tolerated * ripple_c, 100 * READING_STEP_C, rel_tol=0.01):
        raise DatasheetError(f"bench/psrr.sp: {psrr_db} dB of rejection gives {READING_STEP_C * 100 / tolerated:.4g} °C "
                             f"per 100 mV, where it printed {ripple_c}")
    return tolerated


def tester_cost_c(temp_c, accuracy_c=TESTER_ACCURACY_C):
    """Largest reading error at temp_c after trim from a die temperature known within accuracy_c at each insertion."""
    low, high = INSERTIONS_C
    share = (temp_c - low) / (high - low)
    return accuracy_c * (abs(1 - share) + abs(share))


def deck_codes(path):
    """The codes of a deck, whose last .param line holds them as ngspice's last definition wins."""
    found = re.findall(r"^\.param\s+ofs_code\s*=\s*(\d+)\s+gain_code\s*=\s*(\d+)", _text(path), re.M | re.I)
    if not found:
        raise DatasheetError(f"{path}: no .param ofs_code= gain_code= line")
    return int(found[-1][0]), int(found[-1][1])


# records of make corners and make typ

SWEEP_COLUMNS = "vdd_v,temp_c,vout_v,error_c,single_vout_v,single_error_c"


def read_sweep(path, single=False):
    """{supply: (temperatures, VOUT, errors)} of a trimmed sweep that make corners recorded, two-point or single-insertion."""
    lines = [line for line in _text(path).splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != SWEEP_COLUMNS:
        raise DatasheetError(f"{path}: expected the columns {SWEEP_COLUMNS}")
    curves = {}
    for line in lines[1:]:
        try:
            vdd, temp, vout, error, single_vout, single_error = (float(word) for word in line.split(","))
        except ValueError:
            raise DatasheetError(f"{path}: unreadable line {line!r}") from None
        curves.setdefault(vdd, ([], [], []))
        for column, value in zip(curves[vdd], (temp, single_vout, single_error) if single else (temp, vout, error)):
            column.append(value)
    return {vdd: tuple(np.array(column) for column in columns) for vdd, columns in curves.items()}


def read_curvature(path):
    """[(VSENSE at 25 C, largest bend about the minimax line)] of the curvature table, read as the trim script reads it."""
    try:
        _, bends, vsense, _ = trim.curvature_table(path)
    except trim.TrimError as error:
        raise DatasheetError(str(error)) from None
    if vsense is None:
        raise DatasheetError(f"{path}: no vsense_v column, so no process points")
    return [(float(point), float(np.abs(curve).max())) for point, curve in zip(vsense, bends)]


def read_gain_mismatch(path):
    """{corner: {sample: (largest step, smallest step)}} of the mismatch record's gain section.

    The summary table must follow from the table of samples, and every sample of a corner must have been measured.
    """
    tables = _section_tables(path, "Gain steps", "gain")
    summary = _record_rows(tables[0], GAIN_SUMMARY, path)
    samples = {}
    for cells in _record_rows(tables[1], GAIN_SAMPLES, path):
        try:
            sample, largest, smallest = int(cells[1]), float(cells[2]), float(cells[3])
        except ValueError:
            raise DatasheetError(f"{path}: unreadable sample row {' | '.join(cells)}") from None
        if not (math.isfinite(largest) and math.isfinite(smallest)) or sample in samples.get(cells[0], {}):
            raise DatasheetError(f"{path}: sample {sample} at {cells[0]} is not finite or given twice")
        samples.setdefault(cells[0], {})[sample] = (largest, smallest)
    for cells in summary:
        corner = cells[0]
        counted = re.fullmatch(r"(\d+) of (\d+)", cells[1])
        ranges = [re.fullmatch(rf"({records.NUMBER}) to ({records.NUMBER})", cell) for cell in (cells[2], cells[4])]
        if not counted or not all(ranges):
            raise DatasheetError(f"{path}: unreadable summary row {' | '.join(cells)}")
        measured = samples.get(corner, {})
        if int(counted[1]) != int(counted[2]) or len(measured) != int(counted[2]):
            raise DatasheetError(f"{path}: {cells[1]} samples at {corner} and {len(measured)} sample rows; "
                                 "every sample must give both steps")
        for column, bounds in enumerate(ranges):
            steps = [pair[column] for pair in measured.values()]
            if not (math.isclose(float(bounds[1]), min(steps), abs_tol=1e-9)
                    and math.isclose(float(bounds[2]), max(steps), abs_tol=1e-9)):
                raise DatasheetError(f"{path}: the summary at {corner} does not follow from its samples")
    summarised = [cells[0] for cells in summary]
    if set(summarised) != set(samples) or len(summarised) != len(samples):
        raise DatasheetError(f"{path}: the summary's corners {', '.join(summarised)} are not those of the samples")
    if missing := [corner for corner in MISMATCH_CORNERS if corner not in samples]:
        raise DatasheetError(f"{path}: no gain steps at {', '.join(missing)}")
    return samples


def _section_tables(path, title, what):
    """The two tables (summary, then samples) of a section of the mismatch record, as lists of lines."""
    text = _text(path)
    found = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not found:
        raise DatasheetError(f"{path}: no section {title}; make mismatch writes it")
    tables, current = [], None
    for line in found[1].splitlines():
        if line.startswith("|"):
            if current is None:
                current = []
                tables.append(current)
            current.append(line.strip())
        else:
            current = None
    if len(tables) != 2:
        raise DatasheetError(f"{path}: the {what} section holds {len(tables)} tables, not its summary and its samples")
    return tables


def read_single_mismatch(path):
    """{corner: {sample: SingleSample}} of the mismatch record's single-insertion section.

    Every sample of a corner that its summary counts must have a row, with its error over temperature.
    """
    summary_lines, sample_lines = _section_tables(path, SINGLE_TITLE, "single-insertion")
    summary = _record_rows(summary_lines, SINGLE_SUMMARY, path)
    samples = {}
    for cells in _record_rows(sample_lines, SINGLE_SAMPLES, path):
        error = re.fullmatch(rf"({records.NUMBER})(?: to ({records.NUMBER}))?", cells[6])
        codes = [re.fullmatch(r"(\d+)/(\d+)", cell) for cell in cells[2:4]]
        try:
            sample, difference = int(cells[1]), float(cells[5])
        except ValueError:
            error = None
        if not error or not all(codes):
            raise DatasheetError(f"{path}: unreadable single-insertion sample row {' | '.join(cells)}")
        low = float(error[1])
        high = float(error[2]) if error[2] else low
        if sample in samples.get(cells[0], {}):
            raise DatasheetError(f"{path}: sample {sample} at {cells[0]} is given twice")
        samples.setdefault(cells[0], {})[sample] = SingleSample(
            low, high, difference, (int(codes[0][1]), int(codes[0][2])), (int(codes[1][1]), int(codes[1][2])))
    for cells in summary:
        counted = re.fullmatch(r"(\d+) of (\d+)", cells[1])
        if not counted:
            raise DatasheetError(f"{path}: unreadable single-insertion summary row {' | '.join(cells)}")
        measured = samples.get(cells[0], {})
        if int(counted[1]) != int(counted[2]) or len(measured) != int(counted[2]):
            raise DatasheetError(f"{path}: {cells[1]} samples at {cells[0]} and {len(measured)} sample rows; "
                                 "every sample must give its single-insertion error")
    if set(cells[0] for cells in summary) != set(samples):
        raise DatasheetError(f"{path}: the single-insertion summary's corners are not those of the samples")
    if missing := [corner for corner in MISMATCH_CORNERS if corner not in samples]:
        raise DatasheetError(f"{path}: no single-insertion samples at {', '.join(missing)}")
    return samples


@dataclass
class SingleSample:
    low: float
    high: float
    monitor_error_pct: float
    two_point: tuple
    single: tuple


def share_within(samples, limit):
    """(count within ±limit, estimated share within it in %) of samples' least and greatest errors.

    The estimate takes each part's greatest and least error as independent normal variables with the
    samples' mean and sigma, and is the product of the two one-sided shares.
    """
    values = list(samples.values())
    count = sum(-limit <= value.low and value.high <= limit for value in values)
    if len(values) < 2:
        raise DatasheetError("a share needs two or more samples")
    highs, lows = [value.high for value in values], [value.low for value in values]

    def below(mean, sigma, bound):
        return 0.5 * (1 + math.erf((bound - mean) / (sigma * math.sqrt(2)))) if sigma > 0 else float(mean <= bound)

    share = below(np.mean(highs), np.std(highs, ddof=1), limit) * (1 - below(np.mean(lows), np.std(lows, ddof=1), -limit))
    return count, 100 * share


def _record_rows(lines, header, path):
    if len(lines) < 2 or _cells(lines[0]) != header or not re.fullmatch(r"\|(-+\|)+", lines[1]):
        raise DatasheetError(f"{path}: expected a table with the header {' | '.join(header)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(header):
            raise DatasheetError(f"{path}: line {number} of the table is not a row of {len(header)} cells: {line!r}")
        rows.append(cells)
    if not rows:
        raise DatasheetError(f"{path}: a table with no rows under {' | '.join(header)}")
    return rows


def gain_slope_cost(step_pct, limit_pct):
    """Half the step, its excess over half the limit (both in % of slope), and that excess in C at the ends of the range."""
    error = step_pct / 2
    extra = error - limit_pct / 2
    return error, extra, extra / 100 * (transfer.HIGH_C - transfer.LOW_C) / 2


def worst_gain_step(spread):
    """(corner, sample, step) of the largest step of any sample at any corner."""
    return max(((corner, sample, pair[0]) for corner, samples in spread.items() for sample, pair in samples.items()),
               key=lambda found: found[2])


def last_commit(path):
    found = _git(ROOT, "log", "-1", "--format=%h", "--", str(path))
    return f"commit {found}" if found else "files not in git"


# plots

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    _pyplot().close(figure)
    if path.stat().st_size > 100_000:
        raise DatasheetError(f"{path}: {path.stat().st_size} bytes, more than a datasheet plot should take")


def plot_error(path, trims, crossings, run_name, single=False):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    names = sorted({name for name, _, _, _ in crossings})
    for index, (_, _, temps, errors) in enumerate(crossings):
        label = f"{len(names)} crossings (make corners)" if index == 0 else None
        axes.plot(temps, errors, color="0.7", linewidth=0.8, label=label)
    for corner, trim in trims.items():
        errors = trim.single.error if single else trim.error
        axes.plot(trim.temps, errors, "o-", markersize=2.5, color=COLOURS.get(corner), label=corner)
    for limit in (-1.5, 1.5):
        axes.axhline(limit, color="red", linewidth=0.8)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("error after trim (°C)")
    axes.set_ylim(-1.7, 1.7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    kind = "single-insertion trim at 25 °C" if single else "two-point trim at 25 and 85 °C"
    axes.set_title(f"error after {kind} at the corners of\n{run_name}", fontsize=9)
    _save(figure, path)


def plot_vout(path, trims, run_name):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    temps = np.array([transfer.LOW_C, transfer.HIGH_C])
    axes.plot(temps, transfer.vout(temps), "--", color="0.5", linewidth=1, label="0.710 V + 6.00 mV/°C (T - 25 °C)")
    for corner, trim in trims.items():
        axes.plot(trim.temps, trim.vout, "o", markersize=2.5, color=COLOURS.get(corner), label=corner)
    for index, limit in enumerate((0.3, 1.3)):
        axes.axhline(limit, color="red", linewidth=0.8, label="output limits" if index == 0 else None)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("VOUT (V)")
    axes.set_ylim(0.2, 1.4)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"trimmed VOUT at each corner's supply\n{run_name}", fontsize=9)
    _save(figure, path)


def plot_steps(path, steps, limit, ylabel, title):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner, values in steps.items():
        axes.plot(np.arange(1, len(values) + 1), values, ".-" if len(values) < 64 else "-", markersize=3,
                  linewidth=0.8, color=COLOURS.get(corner), label=corner)
    axes.axhline(limit, color="red", linewidth=0.8, label=f"limit {limit:g}")
    axes.set_xlabel("code (step from the code below)")
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    axes.set_title(title, fontsize=9)
    _save(figure, path)


# text

def fmt(value, digits=3):
    if value == 0:
        return "0"
    if abs(value) < 1e-3 or abs(value) >= 1e5:
        return f"{value:.{digits - 1}e}"
    return f"{value:.{max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))}f}"


def rounded(value, digits=3):
    """A figure of an estimate, to so many significant digits."""
    return f"{round(value, digits - 1 - int(math.floor(math.log10(abs(value))))):,.0f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def values_at(values, name, corner):
    return [value.value for value in values.get(name, []) if value.corner == corner]


def per_corner(values, name, corner, condition=None):
    found = [value.value for value in values.get(name, []) if value.corner == corner
             and (condition is None or value.conditions.get(condition[0]) == condition[1])]
    if not found:
        place = corner + (f" {condition[0]}={condition[1]}" if condition else "")
        raise DatasheetError(f"values.csv: no value of {name} at {place}")
    return found


def write(args):
    run = Path(args.run).resolve()
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such run folder; signoff run {CONFIG} writes it")
    checkout = _git(run, "rev-parse", "--show-toplevel")
    source_root = Path(checkout) if checkout else ROOT
    if args.name:
        commit = commit_name(args.name)
    else:
        head = _git(run, "rev-parse", "--short", "HEAD") if checkout else None
        if not head:
            raise DatasheetError(f"{run} is not in a git checkout, so --name must give the run's commit")
        commit = f"commit {head}"
    cells_folder = Path(args.cells).resolve() if args.cells else run.parent
    out = Path(args.out or ROOT / "doc" / "datasheet.md").resolve()
    doc = out.parent

    # the macro's run
    config = load_config(source_root / CONFIG, source_root)
    rows = name_rows(read_table(run / "spec" / "table.md"), config["spec"], run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    check_values(rows, values, run / "spec" / "values.csv")
    report = read_report(run / "report.json")
    pending = pending_reasons(report)
    macro_source = source_of(*extracted_cells(run / "netlists"))
    for row in rows:
        row.source = "model against extracted core" if row.name == "model_error" else macro_source
    corners = [corner["name"] for corner in config["corner"]]

    # the drawn cells' runs
    areas, cell_rows, cell_verdicts = {}, [], {}
    for cell in DRAWN:
        folder = cells_folder / cell
        cell_report = read_report(folder / "report.json")
        areas[cell] = cell_area(cell_report, cell, folder / "report.json")
        cell_verdicts[cell] = cell_report["verdict"]
        cell_config = load_config(source_root / "signoff" / f"{cell}.toml", source_root)
        named = name_rows(read_table(folder / "spec" / "table.md"), cell_config["spec"], folder / "spec" / "table.md")
        cell_values = read_values(folder / "spec" / "values.csv")
        check_values(named, cell_values, folder / "spec" / "values.csv")
        for row in named:
            row.source = "extracted cell"
        cell_rows += named
        values |= cell_values

    # per corner from the run's testbench folders
    spec = run / "spec"
    trims = {corner: read_trim(spec / "trim" / corner) for corner in corners}
    offsets = {corner: offset_steps(spec / "offset" / corner) for corner in corners}
    gains = {corner: gain_steps(spec / "gain" / corner) for corner in corners}
    loops = {corner: loop_figures(spec / "pm", corner) for corner in corners}
    currents = {corner: model_current(spec / "model" / corner) for corner in corners}
    powerdowns = {corner: powerdown_figures(spec / "powerdown" / corner / "run.log") for corner in corners}
    starts = {corner: start_figures(spec / "startup_trimmed" / corner) for corner in corners}

    # records and the new testbenches
    sweeps = sorted((ROOT / "records" / "sweeps").glob("*.csv"))
    if not sweeps:
        raise DatasheetError("records/sweeps: no sweeps; make corners writes them")
    crossings, single_crossings = [], []
    for path in sweeps:
        if path.stem not in corners:
            crossings += [(path.stem, vdd, temps, errors) for vdd, (temps, _, errors) in read_sweep(path).items()]
            single_crossings += [(path.stem, vdd, temps, errors)
                                 for vdd, (temps, _, errors) in read_sweep(path, single=True).items()]
    bends = read_curvature(ROOT / "romtherm" / "curvature.csv")
    if len(bends) != 3:
        raise DatasheetError(f"romtherm/curvature.csv: {len(bends)} processes where make typ writes 3")
    gain_spread = read_gain_mismatch(ROOT / MISMATCH)
    single_spread = read_single_mismatch(ROOT / MISMATCH)
    vref_codes = {corner: vref_codes_per_pct(trims[corner].single.readings,
                                             float(next(c for c in config["corner"] if c["name"] == corner)
                                                   .get("params", {}).get("vref", trim.DEFAULT_VREF)))
                  for corner in corners}
    gain_limit = next((spec.get("max") for spec in config["spec"] if spec["name"] == "gain_step"), None)
    if gain_limit is None:
        raise DatasheetError(f"{CONFIG}: no row gain_step with a max")
    benches = bench_results(not args.reuse)
    typical = next((corner for corner in config["corner"] if corner["name"] == "tt"), None)
    if typical is None:
        raise DatasheetError(f"{CONFIG}: no corner tt")
    # both testbenches must hold a trimmed part, not the reset codes
    reading = transfer.reading(benches["psrr"]["figures"]["vout_v"])
    if abs(reading - typical["temp"]) > 1.5:
        raise DatasheetError(f"bench/psrr.sp: VOUT reads {reading:.2f} °C at {typical['temp']} °C, so its codes do not trim tt")
    blocks = estimate(source_root / "circuit")

    facts = SimpleNamespace(run_name=run_title(commit), report=report, rows=rows, cell_rows=cell_rows, values=values,
                            pending=pending, corners=corners, cell_verdicts=cell_verdicts, trims=trims, offsets=offsets,
                            gains=gains, gain_spread=gain_spread, gain_limit=gain_limit, single_spread=single_spread,
                            vref_codes=vref_codes, single_crossings=single_crossings, loops=loops, currents=currents,
                            powerdowns=powerdowns, starts=starts,
                            benches=benches, blocks=blocks, areas=areas, bends=bends,
                            typical=typical, circuits=f"`circuit/` of {commit if checkout else 'this checkout'}",
                            command=recorded_command(args))
    text = compose(facts)

    title = run_title(commit, code=False)
    plot_error(doc / "datasheet_error.png", trims, crossings, title)
    plot_error(doc / "datasheet_single_error.png", trims, single_crossings, title, single=True)
    plot_vout(doc / "datasheet_vout.png", trims, title)
    plot_steps(doc / "datasheet_offset_steps.png", {corner: steps for corner, (steps, _) in offsets.items()}, 0.25,
               "offset step (°C)", f"offset trim, step of each code at the trimmed gain\n{title}")
    plot_steps(doc / "datasheet_gain_steps.png", gains, gain_limit, "gain step (%)",
               f"gain trim, slope step of each code at 25 °C\n{title}")

    out.write_text(text)
    print(f"wrote {out} and five plots beside it")


def compose(d):
    run_name, rows, values, corners = d.run_name, d.rows, d.values, d.corners
    trims, offsets, gains, loops, benches, blocks, areas = d.trims, d.offsets, d.gains, d.loops, d.benches, d.blocks, d.areas
    report, command = d.report, d.command
    lines = [f"Generated by doc/datasheet.py (make datasheet) from {run_name} with `{command}`. Do not edit.", ""]

    # what it is
    lines += [
        "# romtherm_trim",
        "",
        "romtherm_trim is a trimmed on-die temperature sensor hard macro for a SKY130 radio transceiver. It delivers "
        "a buffered voltage that the radio's housekeeping ADC reads as die temperature from -20 to 100 °C, running "
        "from 1.62 to 1.98 V. A self-biased threshold-voltage loop with an active attenuator presents VSENSE, which "
        "falls by about 2.2 mV/°C. A two-stage Miller OTA wired as a difference amplifier subtracts VSENSE from VOFS, "
        "a tap of a resistor string fed from VREF, and scales the difference by its feedback chain. After a two-point "
        "trim at 25 and 85 °C, or a single-insertion trim at 25 °C, every part follows one transfer function, so the "
        "ADC needs no table of its own.",
        "",
        f"Every figure below names its source. The specification's rows come from {run_name} "
        f"(verdict SIGNOFF {report['verdict']}). Its testbenches simulate the extracted rt_core and "
        "rt_startup and the offset trim, gain trim, OTA and sampler from their netlists with estimated wire loads, "
        "which signoff prints as \"met on the schematic\".",
        "",
        "## Pins",
        "",
        *table(["Pin", "Direction", "Level", "Function"], [
            ["VDD", "supply", "1.62 to 1.98 V", "only supply"],
            ["VSS", "ground", "0 V", "substrate and ground"],
            ["VREF", "input", "1.20 V", "reference of the offset string, about 1 µA"],
            ["OFS[8:0]", "input", "CMOS", "offset code, reset value 256, a higher code gives a higher VOUT"],
            ["GAIN[4:0]", "input", "CMOS", "gain code, reset value 16, a higher code gives a steeper VOUT"],
            ["VOUT", "output", "0.3 to 1.3 V", "buffered temperature voltage into the ADC's switch and 2 pF"],
            ["PD", "input", "CMOS", "power-down, high turns every branch off and pulls VOUT to VSS"],
        ]),
        "",
        "Code pins are static levels. Nothing in the macro is clocked. PD may rise only after the ADC's conversion "
        "has ended (see Power-down).",
        "",
        "## Transfer function",
        "",
        "    VOUT = VOFS + G (VOFS - VSENSE)",
        "    trimmed: VOUT = 0.710 V + 6.00 mV/°C × (T - 25 °C)     (0.440 V at -20 °C, 1.160 V at 100 °C)",
        "    reading: T = 25 °C + (VOUT - 0.710 V) / 6.00 mV/°C",
        "",
        "![trimmed VOUT](datasheet_vout.png)",
        "",
        "![trimmed error](datasheet_error.png)",
        "",
        f"The coloured curves are the trimmed sweeps of the trim testbench at the five corners of {run_name}, "
        "each trimmed and read at its own supply. The grey curves are the crossings that `make corners` recorded in "
        f"`records/sweeps/` (last changed in {last_commit('records/sweeps')}, extracted core, other blocks "
        "schematic). The red lines are the specification's limits.",
        "",
    ]

    # the specification's rows
    table_rows = []
    for row in rows + d.cell_rows:
        if row.measured:
            worst = f"{row.worst} {row.unit}".strip()
            where = row.where
        else:
            worst = "not measured" + (f": {d.pending[row.name]}" if row.name in d.pending else "")
            where = ""
        limit = row.limit + (" (stretch)" if row.stretch else "")
        table_rows.append([row.name, row.about, limit, worst, where, row.status, row.source])
    lines += [
        "## Performance against the specification",
        "",
        f"Each row of `signoff run` with its limit, its worst figure and where that occurs. The rows "
        f"{' and '.join(row.name for row in d.cell_rows)} come from the configurations of the drawn cells "
        "(`signoff/rt_core.toml` and `signoff/rt_startup.toml`), which simulate the extracted cell alone, from their "
        f"runs beside that of the macro (verdicts SIGNOFF {d.cell_verdicts['rt_core']} and "
        f"SIGNOFF {d.cell_verdicts['rt_startup']}). Stretch rows gate nothing.",
        "",
        *table(["Row", "Description", "Limit", "Worst", "Where", "Status", "Source"], table_rows),
        "",
    ]

    # trim
    trim_rows = []
    for corner in corners:
        trim = trims[corner]
        # the cold corners run at 1.62 V already and judge the output as the _cold rows
        cold = not values_at(values, "output_low", corner)
        low = per_corner(values, "output_low_cold" if cold else "output_low", corner)
        high = per_corner(values, "output_high_cold" if cold else "output_high", corner)
        trim_rows.append([corner, trim.ofs_code, trim.gain_code, f"{trim.error.min():+.2f} to {trim.error.max():+.2f}",
                          f"{min(low):.3f} to {max(high):.3f}", f"{per_corner(values, 'function', corner)[0]:+.2f}"])
    lines += [
        "## Normal operation",
        "",
        "### Trim at two insertions",
        "",
        "The part is read three times on the tester: at 25 and 85 °C with the reset codes (offset 256, gain 16), and "
        "at 25 °C with offset code 320. `make trim MEAS=meas.csv` (`romtherm/trim.py`) takes these readings, corrects "
        "them by the curvature table of `make typ`, and prints both codes, their range check and the predicted "
        "residual error. The part is trimmed and read at the same supply.",
        "",
        f"The codes below are those that the trim testbench found from each corner's own readings in {run_name}. The "
        "error is over -20 to 100 °C at the corner's supply, the output range at 1.62 V, and the function figure is the "
        "sampled output after power-up and trim, read as temperature, at the corner's temperature.",
        "",
        *table(["Corner", "Offset code", "Gain code", "Error after trim (°C)", "VOUT at 1.62 V (V)", "Function (°C)"],
               trim_rows),
        "",
        "The trim script takes each reading's temperature from the measurement file, so an insertion need not sit at "
        "exactly 25 or 85 °C, but the die temperature that the tester logs must be right. The two readings fix a line "
        "that is extrapolated over the range, so an error of the logged die temperature costs more at the ends of the "
        f"range than at the insertions. The trim assumes a die temperature known within ±{TESTER_ACCURACY_C:g} °C at each "
        f"insertion, which costs up to {tester_cost_c(transfer.LOW_C):.2f} °C at {transfer.LOW_C:g} °C and "
        f"{tester_cost_c(transfer.HIGH_C):.2f} °C at {transfer.HIGH_C:g} °C after trim. These figures are not in the "
        "errors above, whose testbench reads its temperatures exactly.",
        "",
    ]
    lines += single_lines(d)

    # reference, supply and start-up
    sensitivities = {corner: per_corner(values, "vref_sensitivity", corner)[0] for corner in corners}
    vref_rows = [[corner, fmt(sensitivities[corner]), fmt(offsets[corner][1])] for corner in corners]
    lines += [
        "### VREF",
        "",
        "The offset string is ratiometric to VREF but VSENSE is not, so the reading follows VREF, and the part must be "
        "trimmed on the reference that it uses in operation. Between trim and use VREF may change by at most ±0.2 mV, "
        f"drift and source resistance included, which costs up to {0.2 * max(sensitivities.values()):.2f} °C at the "
        "steepest corner below. A drop across VREF's source resistance counts the same way, "
        f"{-sensitivities['tt'] * offsets['tt'][1]:.2f} °C per kΩ at tt. The reading per mV is from the VREF "
        "testbench of the trimmed macro, and the current is the largest over all offset codes in the offset "
        "testbench, with VREF fed through 100 Ω.",
        "",
        *table(["Corner", "Reading per mV of VREF (°C/mV)", "VREF current (µA)"], vref_rows),
        "",
    ]
    shift_rows = [[corner, f"{d.currents[corner]:.1f}"]
                  + [fmt(per_corner(values, "supply_shift", corner, ("temp", temp))[0], 2) for temp in ("-20", "100")]
                  + [fmt(per_corner(values, "startup", corner, ("temp", temp))[0], 2) for temp in ("-20", "100")]
                  + [fmt(per_corner(values, "startup_current", corner, ("temp", temp))[0], 2) for temp in ("-20", "100")]
                  for corner in corners]
    starts = d.starts
    start_rows = [[corner, f"{starts[corner]['ofs_code']:.0f}/{starts[corner]['gain_code']:.0f}",
                   fmt(starts[corner]["start_trimmed_cold_error_c"], 2), fmt(starts[corner]["start_trimmed_hot_error_c"], 2),
                   f"{fmt(starts[corner]['start_low_cold_error_c'], 2)} ({starts[corner]['low_ofs_code']:.0f})",
                   fmt(starts[corner]["wake_trimmed_cold_error_c"], 2), fmt(starts[corner]["wake_trimmed_hot_error_c"], 2)]
                  for corner in corners]
    start_current = max((starts[corner]["idd_error_pct"] for corner in corners), key=abs)
    current = per_corner(values, "supply_current", "tt")[0]
    lines += [
        "### Supply and start-up",
        "",
        f"The supply current is {current:.1f} µA at tt (average of a transient with the reset codes), the figure that the "
        "specification states at typical. The table gives it at every corner at 27 °C and the corner's supply with the "
        "trimmed codes, from the DC sweep of the model testbench. The supply shift is the change of the "
        "reading from 1.62 to 1.98 V. Start-up is the distance from the final reading 20 µs after a 10 µs supply ramp, "
        "and the start-up current is the supply current at the same moment against the running macro's, which a loop "
        "that never started misses even where its output happens to rest near the running reading. The start-up "
        "figures are taken with VREF rising with VDD and at 1.20 V before the supply ramp ends. VREF must reach 1.20 V "
        "by the end of the ramp for them to hold. This table starts the macro at the reset codes (offset 256, gain 16), "
        "the state of a part before trim. "
        f"The start-up cell's leak into SU while the loop runs is at most {by_name_cell(d.cell_rows, 'startup_leak')}.",
        "",
        *table(["Corner", "Supply current (µA)", "Supply shift at -20 °C (°C)", "at 100 °C (°C)",
                "Start-up error at -20 °C (°C)", "at 100 °C (°C)", "Start-up current at -20 °C (%)", "at 100 °C (%)"],
               shift_rows),
        "",
        "A trimmed part starts at its own codes. The next table starts the macro at the codes to which the trim "
        "testbench of the same run trimmed each corner, from a supply ramp and from a settled power-down (read 20 µs "
        "after PD falls), and starts it again at -20 °C at an offset code 17 lower, the code that 3 sigma of the "
        "untrimmed spread can give. A lower code puts VOFS where the offset tree conducts least. The supply current "
        f"20 µs after each of these starts is within {abs(start_current):.2g} % of the running macro's.",
        "",
        *table(["Corner", "Trimmed codes (offset/gain)", "Start-up error at -20 °C (°C)", "at 100 °C (°C)",
                "Start-up error 17 codes lower at -20 °C (°C, code)", "Wake-up error at -20 °C (°C)", "at 100 °C (°C)"],
               start_rows),
        "",
    ]

    # sampling load and the output amplifier
    pm_rows = []
    for corner in corners:
        track, held = loops[corner]["tracking"], loops[corner]["open"]
        if min(track["phase_margin_deg"], held["phase_margin_deg"]) != min(per_corner(values, "phase_margin", corner)):
            raise DatasheetError(f"the phase-margin testbench's log and values.csv differ in the least margin at {corner}")
        pm_rows.append([corner, fmt(track["phase_margin_deg"]), fmt(held["phase_margin_deg"]), fmt(track["gain_margin_db"]),
                        fmt(held["gain_margin_db"])]
                       + [f"{loop['crossover_hz'][0] / 1e6:.2f} to {loop['crossover_hz'][1] / 1e6:.2f}" for loop in (track, held)])
    crossings = max(loop["zero_db_crossings"] for corner in corners for loop in loops[corner].values())
    lines += [
        "### Sampling load",
        "",
        "VOUT drives the ADC's sampler directly, a transmission gate with its PMOS well on the input onto 2 pF. The "
        "function rows above read that sampler's capacitor after about 10 µs of tracking. The ADC opens the switch "
        "at every conversion, and the output amplifier holds its margin with the switch tracking and open. Each "
        "figure below is the worst at 1.62 and 1.98 V, at gain codes 0 and 31 and with VOFS sources of 0.15, 0.7 "
        "and 3.3 MΩ, which span the offset tree's impedance over its codes and the corners (0.13 to 2.1 MΩ). The "
        f"loop gain crosses 0 dB {'once' if crossings == 1 else f'up to {crossings:.0f} times'} in every case.",
        "",
        *table(["Corner", "Least phase margin, tracking (degrees)", "open (degrees)", "Least gain margin, tracking (dB)",
                "open (dB)", "Crossover, tracking (MHz)", "open (MHz)"], pm_rows),
        "",
    ]

    # supply rejection and noise
    psrr, noise = benches["psrr"], benches["noise"]
    figures_psrr, figures_noise = psrr["figures"], noise["figures"]
    tt_codes = (trims["tt"].ofs_code, trims["tt"].gain_code)
    if psrr["codes"] != noise["codes"]:
        raise DatasheetError(f"bench/psrr.sp holds codes {psrr['codes']} and bench/noise.sp {noise['codes']}")
    codes_note = (f"the codes to which {run_name} trimmed tt" if psrr["codes"] == tt_codes else
                  f"while {run_name} trimmed tt to {tt_codes[0]} and {tt_codes[1]}")
    ripple_rows, ripple_mv = [], {}
    for label, key in (("1 kHz", "1khz"), ("1 MHz", "1mhz")):
        ripple_mv[label] = tolerated_ripple_mv(figures_psrr[f"psrr_{key}_db"], figures_psrr[f"ripple_{key}_c"])
        ripple_rows.append([label, fmt(figures_psrr[f"psrr_{key}_db"]), fmt(figures_psrr[f"ripple_{key}_c"]),
                            fmt(ripple_mv[label])])
    if not math.isclose(figures_noise["density_hz"], 1e3, rel_tol=1e-6):
        raise DatasheetError(f"noise testbench: its spot density is at {figures_noise['density_hz']} Hz, not 1 kHz")
    lines += [
        "### Supply rejection and noise",
        "",
        f"Both figures are at tt with offset code {psrr['codes'][0]} and gain code {psrr['codes'][1]}, {codes_note}. "
        "VOUT drives the tracking sampler, VDD is fed through its 2 Ω source with 1 V of AC, and VREF is quiet. The "
        "figures come from testbenches of this datasheet alone, `bench/psrr.sp` and `bench/noise.sp`, which "
        f"`make datasheet` ran with `signoff sim` on {psrr['tree']} ({psrr['source']}), and no row of the "
        f"specification judges them. At these codes VOUT reads {transfer.reading(figures_psrr['vout_v']):.2f} °C at "
        f"{d.typical['temp']} °C.",
        "",
        *table(["Ripple on VDD", "Rejection at VOUT (dB)", "Reading per 100 mV of ripple (°C)",
                f"Ripple for {READING_STEP_C:g} °C (mV)"], ripple_rows),
        "",
        f"The last column is the amplitude of ripple on VDD that moves the reading by {READING_STEP_C:g} °C. To keep "
        f"the reading within {READING_STEP_C:g} °C, ripple must stay below {fmt(ripple_mv['1 kHz'], 2)} mV at 1 kHz and "
        f"{fmt(ripple_mv['1 MHz'], 2)} mV at 1 MHz.",
        "",
        f"The output noise from 1 Hz to 10 MHz, past the loop's crossover of "
        f"{loops['tt']['tracking']['crossover_hz'][0] / 1e6:.1f} to {loops['tt']['tracking']['crossover_hz'][1] / 1e6:.1f} "
        "MHz at tt, is "
        f"{fmt(figures_noise['noise_uv_rms'])} µV rms, or {fmt(figures_noise['noise_c_rms'], 2)} °C rms at 6.00 mV/°C, "
        f"with {fmt(figures_noise['density_nv_per_rthz'])} nV/√Hz at 1 kHz. This is an estimate from ngspice's small-signal "
        "noise analysis at the operating point. The sampler's switching and the noise that it folds onto 2 pF are not "
        "in it, because ngspice has no periodic noise analysis. ngspice runs no noise analysis with KLU, so "
        "`bench/noise.sp` selects Sparse 1.3 for itself.",
        "",
        f"CPU time of these runs: {psrr['cpu_seconds']:.0f} s for `bench/psrr.sp` and {noise['cpu_seconds']:.0f} s for "
        "`bench/noise.sp`, each on one ngspice thread, extraction of the drawn cells included.",
        "",
    ]

    lines += powerdown_lines(d)

    # code steps
    offset_rows = [[corner, fmt(offsets[corner][0].max()), fmt(offsets[corner][0].min()), fmt(gains[corner].max()),
                    fmt(gains[corner].min())] for corner in corners]
    lines += [
        "## Trim codes in detail",
        "",
        "The offset testbench sweeps all 512 codes of the offset trim and converts each VOFS step into output "
        "temperature through the whole macro at the trimmed gain. The gain testbench measures the output slope "
        "from 20 to 30 °C at each of the 32 gain codes, with the gain block, the OTA and the sampler.",
        "",
        *table(["Corner", "Largest offset step (°C)", "Smallest (°C)", "Largest gain step (%)", "Smallest (%)"],
               offset_rows),
        "",
        "![offset steps](datasheet_offset_steps.png)",
        "",
        "![gain steps](datasheet_gain_steps.png)",
        "",
    ]
    lines += gain_mismatch_lines(d.gain_spread, d.gain_limit)

    # make typ
    bend_rows = [[f"{vsense:.3f}", f"{bend:.2f}"] for vsense, bend in d.bends]
    lines += [
        "## Curvature at 1.8 V",
        "",
        "`make typ` trims the macro at sf, tt and fs at 1.8 V and 27 °C and sweeps it from -20 to 100 °C, on the "
        "schematic of every block. Its curvature table (`romtherm/curvature.csv`, "
        f"last changed in {last_commit('romtherm/curvature.csv')}) holds each process's bend about its best straight "
        "line. The trim script corrects its two readings by it, so that the trimmed line is that best fit, and the "
        "largest bend of each process is the nonlinearity that remains after trim.",
        "",
        *table(["VSENSE at 25 °C (V)", "Nonlinearity (°C)"], bend_rows),
        "",
        "![make typ at tt](typ_transfer.png)",
        "",
        f"The trimmed transfer at tt from `make typ` (last changed in {last_commit('doc/typ_transfer.png')}, schematic).",
        "",
    ]

    # area
    drawn_total = sum(areas.values())
    undrawn_total = sum(blocks[block]["placed"] for block in UNDRAWN)
    core = blocks["rt_core"]
    core_ratio = areas["rt_core"] / core["devices"]
    area_rows = [[cell, f"{areas[cell]:,.0f}", "drawn (CELL.area_um2 of its signoff run)"] for cell in DRAWN]
    for block in UNDRAWN:
        totals = blocks[block]
        counts = ", ".join(f"{totals[kind][0]:,} {label}" for kind, label in
                           (("mos", "MOSFETs"), ("res", "res_high_po"), ("mim", "MIM")) if totals[kind][0])
        area_rows.append([block, rounded(totals["placed"]), f"estimate from {counts}"])
    total = drawn_total + undrawn_total
    area_rows.append(["romtherm_trim", rounded(total), "drawn cells and estimate"])
    high = drawn_total + sum(core_ratio * blocks[block]["devices"] + blocks[block]["mim"][1] for block in UNDRAWN)
    offset = blocks["rt_offset_trim"]
    lines += [
        "## Area",
        "",
        "rt_core and rt_startup are drawn. The other four blocks are not, so their area is an estimate from their "
        f"netlists ({d.circuits}), not a layout. Each MOSFET counts as (W + 0.65 µm) × (L + 1.4 µm) for its contacted diffusions, "
        "gate contact and spacing, and each res_high_po unit as (W + 0.92 µm) × (L + 4.56 µm) for its two contact "
        f"heads and implant. The sum is multiplied by a placement factor of {PLACEMENT:g} for wells, taps and routing. "
        "MIM capacitors count as their plate plus 0.2 µm on each side, on their own area, although they may sit over "
        "other devices.",
        "",
        *table(["Block", "Area (µm²)", "Basis"], area_rows),
        "",
        f"By the same rule the drawn rt_core holds {core['devices']:,.0f} µm² of MOSFET and resistor footprint in "
        f"{areas['rt_core']:,.0f} µm², {core_ratio:.1f} times, with its MIM over the devices and its matching dummies, "
        "guard rings and deep n-well. The trims are regular arrays that need less. At the drawn core's density the "
        f"macro would take about {rounded(high)} µm² ({high / 1e6:.2f} mm² against {total / 1e6:.2f} mm²). The offset "
        f"trim is {100 * offset['placed'] / total:.0f} % of the estimate, most of it the footprint of its "
        f"{offset['res'][0]:,} resistor units.",
        "",
        "![rt_core](rt_core.png)",
        "",
        "![rt_startup](rt_startup.png)",
        "",
    ]
    return "\n".join(lines)


def single_lines(d):
    """The single-insertion trim: readings, what it assumes of the tester, the corners and the mismatch samples."""
    run_name, trims, corners, values = d.run_name, d.trims, d.corners, d.values
    rows = []
    for corner in corners:
        found = trims[corner].single
        rows.append([corner, f"{trims[corner].ofs_code}/{trims[corner].gain_code}", f"{found.ofs_code}/{found.gain_code}",
                     f"{found.vsense_v:.4f}", f"{found.monitor_error_pct:+.2f}",
                     f"{found.error.min():+.2f} to {found.error.max():+.2f}", f"{d.vref_codes[corner]:+.2f}"])
    steepest = max(abs(codes) for codes in d.vref_codes.values())
    span = transfer.HIGH_C - transfer.PIVOT_C
    lines = [
        "### Trim at one insertion",
        "",
        "Production may read each part at one temperature only. The part is then read twice at 25 °C, with the reset "
        "codes and with offset code 320, and the tester's measured VREF goes into the measurement file as a column "
        "`vref_v`. `make trim MEAS=meas.csv` recognises such a file by its single temperature. The two readings give "
        "the loaded gain and VSENSE at 25 °C. The monitor table (`romtherm/monitor.csv`, written by `make monitor`, "
        f"last changed in {last_commit('romtherm/monitor.csv')}) gives the slope that VSENSE predicts, and the script "
        "searches the gain and offset codes together as the two-point trim does, judging each pair by the larger of its "
        f"predicted peaks for that slope {100 * trim.MONITOR_ERROR:g} % lower and higher, so that a part between two "
        "gain codes gets the pair that is safe for both. The table is fitted on the crossings "
        "whose process, supply and resistor corner no corner below repeats (`records/monitor.md`), so the corners "
        "below test it.",
        "",
        f"The codes and errors below are those of the trim testbench in {run_name}, which trims each corner both ways "
        "from the same readings. The slope column is the monitor's predicted slope less the slope that the two-point "
        "trim measured, in %; one gain code is about 1 %. The last column is the monitor's move in gain codes per 1 % "
        "of error in the measured VREF.",
        "",
        *table(["Corner", "Two-point codes", "Single-insertion codes", "VSENSE at 25 °C (V)", "Slope, predicted less measured (%)",
                "Error after single-insertion trim (°C)", "Gain codes per 1 % of VREF"], rows),
        "",
        "![single-insertion error](datasheet_single_error.png)",
        "",
        f"A single insertion assumes the die temperature known within ±{TESTER_ACCURACY_C:g} °C at its one insertion. "
        "Its slope comes from the monitor and not from a second temperature, so that error moves the reading by the "
        f"same ±{TESTER_ACCURACY_C:g} °C over the whole range rather than growing towards its ends. The measured VREF "
        f"must be known within ±{VREF_ACCURACY_PCT:g} % ({VREF_ACCURACY_PCT / 100 * 1200:.1f} mV at 1.2 V): the "
        f"monitor moves by up to {steepest:.2f} gain codes per 1 % of VREF, so that accuracy holds it within "
        f"{steepest * VREF_ACCURACY_PCT:.2f} code, about {steepest * VREF_ACCURACY_PCT * span / 100:.2f} °C at "
        f"{transfer.HIGH_C:g} °C for a step of 1 %. The offset code does not depend on the measured VREF, since the "
        "string is ratiometric to it. The VREF that the radio feeds the macro in use must still be the tester's, "
        "as for the two-point trim.",
        "",
    ]
    counts = []
    for corner, samples in d.single_spread.items():
        within, share = share_within(samples, 1.5)
        within_stretch, share_stretch = share_within(samples, 1.0)
        differences = [sample.monitor_error_pct for sample in samples.values()]
        moved = sum(sample.single[1] != sample.two_point[1] for sample in samples.values())
        counts.append([corner, len(samples), f"{min(differences):+.2f} to {max(differences):+.2f}",
                       f"{moved} of {len(samples)}",
                       f"{min(s.low for s in samples.values()):+.2f} to {max(s.high for s in samples.values()):+.2f}",
                       f"{within} of {len(samples)} ({share:.1f} %)", f"{within_stretch} of {len(samples)} ({share_stretch:.1f} %)"])
    lines += [
        "Under mismatch the slope spreads about its corner's value while VSENSE, which the monitor reads, hardly moves, "
        "so the monitor cannot see that spread. `make mismatch` trims its samples at tt and sf_cold both ways from the "
        f"same readings (`records/mismatch.md`, last changed in {last_commit(MISMATCH)}). The share in brackets takes "
        "each part's greatest and least error as normal with the samples' mean and sigma.",
        "",
        *table(["Corner", "Samples", "Slope, predicted less measured (%)", "Gain code other than the two-point one",
                "Error after single-insertion trim (°C)", "Within ±1.5 °C", "Within ±1.0 °C"], counts),
        "",
    ]
    return lines


def powerdown_lines(d):
    values, corners, pd = d.values, d.corners, d.powerdowns
    rows = []
    for corner in corners:
        wake = [max(per_corner(values, "wakeup", corner, ("temp", temp))) for temp in ("-20", "100")]
        wake_current = [max(per_corner(values, "wakeup_current", corner, ("temp", temp)), key=abs)
                        for temp in ("-20", "100")]
        rows.append([corner, fmt(pd[corner]["idd_na"]), fmt(pd[corner]["iref_na"]), fmt(pd[corner]["vout_mv"]),
                     fmt(pd[corner]["idd_peak_ua"]), fmt(wake[0]), fmt(wake[1]), fmt(wake_current[0]),
                     fmt(wake_current[1])])
    held = max(pd[corner]["held_change_c"] for corner in corners)
    emptied = [pd[corner]["after_pd_change_c"] for corner in corners]
    return [
        "## Power-down",
        "",
        "PD high stops every branch of the macro. The core's mirror gate PBIAS is pulled to VDD, its attenuator "
        "input SU and the mirror master's drain NB to VSS, and its two sinks are gated off. The start-up's pull-up "
        "stack is cut and its sense node held low. The OTA's stage1 is clamped to VDD, its bias and branch mirror "
        "are pulled to VSS, and VOUT is pulled to VSS. An NMOS at the VSS end of the offset string stops VREF's "
        "current. Two inverters inside the macro buffer PD.",
        "",
        f"The figures come from {d.run_name}. Power-down is entered in a transient from the running macro at offset "
        "code 511 and gain code 31, its highest output, and the currents and VOUT are read 6 to 11 µs later, at "
        "the corner's temperature. The peak is the largest supply current at the entry. A wake-up is read 20 µs "
        "after PD falls against the running macro, at -20 and 100 °C and the reset codes (offset 256, gain 16). "
        "Each figure is the worse of two wake-ups, the first after 4 µs in power-down and the second with NB preset "
        "at VDD for the last 3 µs of its stay, the state a floating master drain could take. Releasing PD starts the "
        "loop as a supply ramp does. Wake-ups at the trimmed codes are under Supply and start-up.",
        "",
        *table(["Corner", "Supply current (nA)", "VREF current (nA)", "VOUT (mV)", "Peak at entry (µA)",
                "Wake-up error at -20 °C (°C)", "at 100 °C (°C)", "Wake-up current at -20 °C (%)", "at 100 °C (%)"],
               rows),
        "",
        "The ADC's sampler holds its sample against VOUT, and its PMOS well sits on VOUT, so a VOUT pulled low "
        "during the hold forward-biases that junction and empties the sample. PD may therefore rise only after "
        "the ADC's conversion has ended. The power-down testbench holds a sample for 2 µs of conversion and "
        f"raises PD when it ends: the held sample moves by at most {held:.2g} °C during the conversion at any "
        f"corner, and by {min(emptied):.3g} to {max(emptied):.3g} °C within 2 µs after PD rises, most where the held "
        "sample is highest.",
        "",
    ]


def gain_mismatch_lines(spread, limit):
    rows = []
    for corner, samples in spread.items():
        largest, smallest = [pair[0] for pair in samples.values()], [pair[1] for pair in samples.values()]
        rows.append([corner, len(samples), f"{min(largest):.3f} to {max(largest):.3f}",
                     f"{min(smallest):.3f} to {max(smallest):.3f}", sum(step > limit for step in largest)])
    corner, sample, step = worst_gain_step(spread)
    error, extra, cost = gain_slope_cost(step, limit)
    span = (transfer.HIGH_C - transfer.LOW_C) / 2
    lines = [
        "### Gain trim under mismatch",
        "",
        f"The specification limits the gain step to {limit:.1f} %, and the gain_step row judges it at the corners "
        "without mismatch. Under mismatch the steps spread about their nominal value. `make mismatch` runs the gain "
        "testbench on the same mismatch samples as its trimmed error, at tt and at sf_cold (`records/mismatch.md`, "
        f"last changed in {last_commit(MISMATCH)}).",
        "",
        *table(["Corner", "Samples", "Largest step (%)", "Smallest step (%)",
                f"Samples whose largest step exceeds {limit:.1f} %"], rows),
        "",
        "The trim script's gain code leaves at most half a step of slope error, so the largest step of any sample, "
        f"{step:.3f} % (sample {sample} at {corner}), leaves at most {error:.2f} % against {limit / 2:.2f} % for a "
        f"step of {limit:.1f} %.",
    ]
    if extra > 0:
        lines[-1] += (f" The trimmed line pivots near the middle of the range, so the extra {extra:.4f} % of slope "
                      f"moves the reading by at most {cost:.3f} °C at {transfer.LOW_C:g} and {transfer.HIGH_C:g} °C, "
                      f"{span:g} °C away.")
    return lines + [""]


def by_name_cell(rows, name):
    for row in rows:
        if row.name == name:
            return f"{row.worst} {row.unit} ({row.where})"
    raise DatasheetError(f"no row {name} in the drawn cells' tables")


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=DEFAULT_RUN, help="signoff's run folder of the macro")
    parser.add_argument("--name", help="the run's commit (default: HEAD of the checkout that holds the run)")
    parser.add_argument("--cells", help="folder of the drawn cells' run folders (default: beside the run)")
    parser.add_argument("--out", help="datasheet file, doc/datasheet.md unless given; plots go beside it")
    parser.add_argument("--reuse", action="store_true", help="take the PSRR and noise runs of an earlier make datasheet")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        write(arguments(argv))
    except DatasheetError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
