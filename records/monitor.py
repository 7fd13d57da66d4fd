"""make monitor: the monitor table of the single-insertion trim, fitted on the crossings.

The monitor bench runs the trim's three readings at every crossing whose trim conditions
(process, supply, resistor and capacitor corner) differ from those of each of the five sign-off
corners, once for each such set of conditions. A crossing that differs from a sign-off corner
only in its temperature runs the same trim and sweep as that corner, since the trim testbench
sweeps temperature itself, so fitting on it would fit the corner that the single-insertion row
judges. The slope on the target line per unit of the gain table then gets a cubic in VSENSE at
25 C (in its logarithm), written on a 5 mV grid as romtherm/monitor.csv, and the fit, its
residuals and a check with each inner process left out go to records/monitor.md.
"""

import argparse
import concurrent.futures
import math
import shlex
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from romtherm import records, trim  # noqa: E402

WORK = Path("build/records/monitor")
RECORD = Path("records/monitor.md")
# the cubic: records/monitor.md's check with each inner process left out of the fit gives its
# figure for degrees 1 to 3
DEGREE = 3
GRID_V = 0.005
# VSENSE beyond the outermost fitted process: mismatch moves it by about 2.5 mV a sigma
MARGIN_V = 0.020
FIGURES = ("vsense_v", "gain_now", "slope_v_per_c", "unit_slope_v_per_c")


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=2, help="signoff sim runs at once, one core each")
    parser.add_argument("--minutes", type=float, default=20, help="time allowed for one run")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.minutes <= 0:
        parser.error("-j and --minutes must be positive")
    return args


def conditions(corner):
    """What the trim testbench's result depends on: everything but the corner's temperature."""
    return (corner["process"], float(corner["vdd"]), corner.get("res", "nominal"), corner.get("cap", "nominal"),
            float(corner.get("params", {}).get("vref", trim.DEFAULT_VREF)))


def fit_crossings(signoff_corners, crossings):
    """The crossings to fit on, one for each set of conditions that no sign-off corner has."""
    judged = {conditions(corner) for corner in signoff_corners}
    chosen, seen = [], set()
    for corner in crossings:
        key = conditions(corner)
        if key not in judged and key not in seen:
            chosen.append(corner)
            seen.add(key)
    return chosen


def run(corner, config, minutes):
    name = corner["name"]
    folder = WORK / name
    command = ["signoff", "sim", str(config), "monitor", "--corner", name, "-j", "1", "--out", str(folder)]
    outcome = records.execute(command, WORK / f"{name}.log", minutes)
    if outcome.timed_out or outcome.returncode != 0:
        raise records.RecordError(f"monitor at {name}: " + ("timed out" if outcome.timed_out else
                                  f"signoff sim exited with {outcome.returncode}; see {WORK / (name + '.log')}"))
    values = records.log_values(records.run_log(records.ROOT / folder / "spec" / "monitor" / name))
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise records.RecordError(f"monitor at {name}: the run printed no {', '.join(missing)}")
    return {figure: values[figure][-1] for figure in FIGURES} | {"cpu_seconds": outcome.cpu_seconds}


def fit(vsense, unit_slope, degree=DEGREE):
    """Coefficients of ln(unit slope) as a polynomial in VSENSE less its mean, and that mean."""
    vsense, unit_slope = np.asarray(vsense, float), np.asarray(unit_slope, float)
    if len(set(np.round(vsense, 4))) <= degree:
        raise records.RecordError(f"a fit of degree {degree} needs more than {degree} distinct values of VSENSE")
    centre = float(vsense.mean())
    return np.polyfit(vsense - centre, np.log(unit_slope), degree), centre


def predict(coefficients, centre, vsense):
    return np.exp(np.polyval(coefficients, np.asarray(vsense, float) - centre))


def left_out(points, degree):
    """Error of the predicted slope, in %, at each crossing of an inner process fitted without that process."""
    processes = sorted({corner["process"] for corner, _ in points}, key=lambda p: np.mean(
        [value["vsense_v"] for corner, value in points if corner["process"] == p]))
    errors = []
    for process in processes[1:-1]:
        kept = [value for corner, value in points if corner["process"] != process]
        coefficients, centre = fit([v["vsense_v"] for v in kept], [v["unit_slope_v_per_c"] for v in kept], degree)
        for corner, value in points:
            if corner["process"] == process:
                predicted = predict(coefficients, centre, value["vsense_v"])
                errors.append((corner["name"], 100 * (predicted / value["unit_slope_v_per_c"] - 1)))
    return errors


def grid(vsense):
    low = math.floor((min(vsense) - MARGIN_V) / GRID_V) * GRID_V
    high = math.ceil((max(vsense) + MARGIN_V) / GRID_V) * GRID_V
    return np.round(np.arange(low, high + GRID_V / 2, GRID_V), 6)


def write_table(path, coefficients, centre, vsense, names, command):
    lines = [f"# generated by make monitor (records/monitor.py) with `{command}` from the monitor testbench at "
             f"{', '.join(names)}; do not edit",
             f"# slope of VOUT on the target line per unit of the gain table, against VSENSE at {trim.MONITOR_C:g} C",
             "vsense_v,unit_slope_v_per_c"]
    lines += [f"{v:.3f},{s:.9f}" for v, s in zip(vsense, predict(coefficients, centre, vsense))]
    path.write_text("\n".join(lines) + "\n")


def write_record(points, coefficients, centre, checks, skipped, command):
    rows = []
    for corner, value in points:
        predicted = predict(coefficients, centre, value["vsense_v"])
        rows.append([corner["name"], corner["process"], f"{float(corner['vdd']):g}", corner.get("res", "nominal"),
                     f"{value['vsense_v']:.5f}", f"{value['gain_now']:.4f}", f"{value['slope_v_per_c'] * 1e3:.4f}",
                     f"{100 * (predicted / value['unit_slope_v_per_c'] - 1):+.3f}", f"{value['cpu_seconds']:.0f}"])
    check_rows = [[str(degree)] + [f"{name} {error:+.3f}" for name, error in errors] for degree, errors in checks.items()]
    width = max(len(row) for row in check_rows)
    text = [f"Generated by records/monitor.py (make monitor) with `{command}`. Do not edit.", "",
            "# Monitor table", "",
            "The monitor testbench ran the trim's three readings of the whole macro (extracted rt_core and rt_startup) "
            "with `signoff sim` at each crossing below, one run a core. VSENSE at 25 °C and the slope on the target "
            "line come from the trim script's two-point computation. The table `romtherm/monitor.csv` holds "
            f"exp(cubic in VSENSE) of the slope per unit of the gain table on a {GRID_V * 1e3:g} mV grid, "
            f"{MARGIN_V * 1e3:g} mV beyond the outermost points.", "",
            "Crossings left out because their trim conditions are those of a sign-off corner (only the corner's "
            "temperature differs, which the trim testbench sweeps itself): " + (", ".join(skipped) or "none") + ".", "",
            "## Fit", "",
            records.table(["Crossing", "Process", "VDD (V)", "Resistors", "VSENSE at 25 °C (V)", "Loaded gain",
                           "Slope at gain code 16 (mV/°C)", "Fit less run (%)", "CPU (s)"], rows), "",
            "## Each inner process left out", "",
            "The slope predicted at a process's crossings by a fit on the other processes, less the run's, in %. "
            f"The table uses degree {DEGREE}.", "",
            records.table(["Degree"] + [""] * (width - 1), [row + [""] * (width - len(row)) for row in check_rows]), ""]
    (records.ROOT / RECORD).write_text("\n".join(text))


def main(argv=None):
    args = arguments(argv)
    command = "python3 records/monitor.py " + " ".join(shlex.quote(w) for w in (argv if argv is not None else sys.argv[1:]))
    config = records.crossing_config("build/records/monitor.toml")
    signoff_corners = records.settings(records.CONFIG)["corner"]
    crossings = records.load("records/crossings.toml")["corner"]
    chosen = fit_crossings(signoff_corners, crossings)
    skipped = [corner["name"] for corner in crossings if corner not in chosen]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        values = list(pool.map(lambda corner: run(corner, config, args.minutes), chosen))
    points = list(zip(chosen, values))
    vsense = [value["vsense_v"] for value in values]
    coefficients, centre = fit(vsense, [value["unit_slope_v_per_c"] for value in values])
    checks = {degree: left_out(points, degree) for degree in (1, 2, 3)}
    write_table(trim.MONITOR_TABLE, coefficients, centre, grid(vsense), [c["name"] for c in chosen], command.strip())
    write_record(points, coefficients, centre, checks, skipped, command.strip())
    trim.monitor_table(trim.MONITOR_TABLE)
    for corner, value in points:
        print(f"{corner['name']}: VSENSE {value['vsense_v']:.5f} V, slope {value['slope_v_per_c'] * 1e3:.4f} mV/C")
    print(f"wrote {trim.MONITOR_TABLE.relative_to(records.ROOT)} and {RECORD}")
    return 0


if __name__ == "__main__":
    records.command_line(main, "monitor")
