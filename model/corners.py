"""Fits the model at every corner, writes its parameters, and records a trimmed population of model parts."""

import argparse
import concurrent.futures
import dataclasses
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from romtherm import macro, model, records, sim, transfer, trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/model")
PARAMS = Path("model/corners.spice")
RECORD = Path("records/model.md")
MISMATCH = Path("records/mismatch.md")
SHARES = ("rt_core", "rt_ota", "rt_offset_trim", "rt_gain_trim")
CHUNK = 50


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="signoff sim runs at once, one core each")
    parser.add_argument("--corners", help="corner names with commas between them (default: every corner)")
    parser.add_argument("--parts", type=int, default=1000, help="model parts drawn at each corner")
    parser.add_argument("--seed", type=int, default=1, help="seed of the parts' draw")
    parser.add_argument("--minutes", type=float, default=30, help="time allowed for one model bench run")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.parts < CHUNK or args.parts % CHUNK or args.minutes <= 0:
        parser.error(f"-j and --minutes must be positive and --parts a multiple of {CHUNK}")
    return args


@dataclasses.dataclass
class Fit:
    corner: dict
    params: model.Params = None
    ofs_code: int = 0
    gain_code: int = 0
    values: dict = dataclasses.field(default_factory=dict)
    verdict: str = ""
    cpu_seconds: float = 0.0
    message: str = ""


def fit_corner(corner, minutes):
    name = corner["name"]
    folder = WORK / name
    found = Fit(corner)
    command = ["signoff", "sim", records.CONFIG, "model", "--corner", name, "-j", "1", "--out", str(folder)]
    outcome = records.execute(command, WORK / f"{name}.log", minutes)
    found.cpu_seconds = outcome.cpu_seconds
    rows = records.parse_sim(outcome.text)[1]
    found.verdict = rows.get("model_error", ("not judged", ""))[0]
    if outcome.timed_out or outcome.returncode != 0:
        found.message = "timed out" if outcome.timed_out else f"signoff sim exited with {outcome.returncode}"
        return found
    run = ROOT / folder / "spec" / "model" / name
    try:
        saved = json.loads((run / "sim" / "model_params.json").read_text())
        found.params = model.Params.from_dict(saved["params"])
        found.ofs_code, found.gain_code = int(saved["ofs_code"]), int(saved["gain_code"])
        found.values = records.log_values(records.run_log(run))
    except (OSError, KeyError, ValueError, model.FitError, records.RecordError) as error:
        found.message = f"no parameters from the run: {error}"
    return found


def mismatch_shares(path=MISMATCH):
    """Sigma of the untrimmed reading due to each block, in C, from the mismatch record's share table."""
    try:
        text = (ROOT / path).read_text()
    except OSError as error:
        raise records.RecordError(f"{path}: {error}") from None
    shares = {}
    for block in SHARES:
        found = re.search(rf"^\| {block} \| ([-+0-9.eE]+) \|", text, re.M)
        if not found:
            raise records.RecordError(f"{path}: no share of {block}")
        shares[block] = float(found[1])
    return shares


def spreads(params, shares, vdd, vref):
    """Standard deviations of the model parameters that give each block's share of the reading at 27 C."""
    def sensitivity(name, delta, relative=False):
        shifted = getattr(params, name) * (1 + delta) if relative else getattr(params, name) + delta
        moved = dataclasses.replace(params, **{name: shifted})
        change = moved.vout(model.REFERENCE_C, macro.RESET_OFS, macro.RESET_GAIN, vdd, vref) \
            - params.vout(model.REFERENCE_C, macro.RESET_OFS, macro.RESET_GAIN, vdd, vref)
        return abs(float(change)) / transfer.SLOPE_V_PER_C / delta

    return {"vsense_27": shares["rt_core"] / sensitivity("vsense_27", 1e-4),
            "ota_offset": shares["rt_ota"] / sensitivity("ota_offset", 1e-5),
            "ofs_ratio_0": shares["rt_offset_trim"] / sensitivity("ofs_ratio_0", 1e-6),
            "gain_centre": shares["rt_gain_trim"] / sensitivity("gain_centre", 1e-4, relative=True)}


def draw(params, sigma, parts, seed):
    rng = np.random.default_rng(seed)
    drawn = []
    for _ in range(parts):
        changes = {name: getattr(params, name) + rng.normal(0, value) for name, value in sigma.items()
                   if name != "gain_centre"}
        changes["gain_centre"] = params.gain_centre * (1 + rng.normal(0, sigma["gain_centre"]))
        drawn.append(dataclasses.replace(params, **changes))
    return drawn


def population_deck(parts, codes, temps):
    """Every part behind its own VREF resistor on one supply; codes are tied to VDD or VSS, PD to VSS."""
    lines = [parts[k].card(f"part{k}") for k in range(len(parts))]
    lines += ["vsupply vdd 0 {vdd}", "vreference vref_src 0 {vref}"]
    for k, (ofs_code, gain_code) in enumerate(codes):
        pins = ["vdd" if (ofs_code >> bit) & 1 else "0" for bit in range(9)]
        pins += ["vdd" if (gain_code >> bit) & 1 else "0" for bit in range(5)]
        lines += [f"rref{k} vref_src vref{k} 100", f"npart{k} vdd 0 vref{k} {' '.join(pins)} out{k} 0 part{k % len(parts)}"]
    step = temps[1] - temps[0] if len(temps) > 1 else 1.0
    lines += [".option reltol=1e-7 abstol=1e-15 vntol=1e-10", ".control", "pre_osdi LIBRARY",
              "set wr_singlescale", "set appendwrite", "option numdgt=12",
              f"dc temp {temps[0]} {temps[-1] + step / 2} {step}"]
    for start in range(0, len(codes), CHUNK):
        lines.append("wrdata population.dat " + " ".join(f"v(out{k})" for k in range(start, start + CHUNK)))
    return "\n".join(lines + [".endc"])


def run_population(corner, parts, codes, temps, library, workdir, name):
    (workdir / "population.dat").unlink(missing_ok=True)
    sim.run(corner, population_deck(parts, codes, temps).replace("LIBRARY", str(library)), name, workdir, kit=False)
    data = sim.columns(workdir / "population.dat", len(temps) * len(codes) // CHUNK, CHUNK)
    blocks = data.reshape(len(codes) // CHUNK, len(temps), CHUNK)
    (workdir / "population.dat").rename(workdir / f"{name}.dat")
    return np.concatenate(list(blocks), axis=1)


def trimmed_population(fit, shares, parts, seed, library):
    """Each drawn part trimmed by the trim script from its own model readings, at two insertions and at one.

    The single insertion takes the two readings at 25 C of the two-point trim's three, as a
    tester's first insertion does, and the measured VREF is the corner's own.
    """
    corner = fit.corner
    vdd, vref = float(corner["vdd"]), float(corner.get("params", {}).get("vref", 1.2))
    run_corner = sim.Corner(process=corner["process"], vdd=vdd, temp=float(corner["temp"]), vref=vref)
    workdir = ROOT / WORK / corner["name"] / "population"
    workdir.mkdir(parents=True, exist_ok=True)
    drawn = draw(fit.params, spreads(fit.params, shares, vdd, vref), parts, seed)

    codes = [(macro.RESET_OFS, macro.RESET_GAIN)] * parts + [(macro.SECOND_OFS, macro.RESET_GAIN)] * parts
    found = run_population(run_corner, drawn, codes, [macro.TRIM_LOW_C, macro.TRIM_HIGH_C], library, workdir, "readings")
    tables, monitor = trim.load_tables(), trim.monitor_table()
    trimmed_codes, single_codes, failed, single_failed, monitor_error = [], [], 0, 0, []
    for k in range(parts):
        readings = [trim.Reading(macro.TRIM_LOW_C, found[0, k], macro.RESET_OFS, macro.RESET_GAIN),
                    trim.Reading(macro.TRIM_HIGH_C, found[1, k], macro.RESET_OFS, macro.RESET_GAIN),
                    trim.Reading(macro.TRIM_LOW_C, found[0, parts + k], macro.SECOND_OFS, macro.RESET_GAIN)]
        try:
            result = trim.compute(readings, tables, vref)
            trimmed_codes.append((result.ofs_code, result.gain_code))
        except trim.TrimError:
            failed += 1
            trimmed_codes.append((macro.RESET_OFS, macro.RESET_GAIN))
        try:
            result = trim.compute_single([readings[0], readings[2]], tables, monitor, vref)
            single_codes.append((result.ofs_code, result.gain_code))
            measured = trim.two_point_slope(readings, tables, vref)[1]
            monitor_error.append(100 * (result.slope_v_per_c / measured - 1))
        except trim.TrimError:
            single_failed += 1
            single_codes.append((macro.RESET_OFS, macro.RESET_GAIN))
    temps = np.arange(transfer.LOW_C, transfer.HIGH_C + 2.5, 5.0)
    vout = run_population(run_corner, drawn, trimmed_codes + single_codes, temps, library, workdir, "trimmed")
    error = transfer.reading(vout) - temps[:, None]
    return error[:, :parts], failed, error[:, parts:], single_failed, np.array(monitor_error)


def write_params(fits, command):
    lines = [f"* generated by model/corners.py (make model) with `{command}`; do not edit",
             "* fitted parameters of model/romtherm_trim.va at each corner, for ngspice's OSDI device:",
             "* pre_osdi romtherm_trim.osdi, then",
             "* nsensor VDD VSS VREF OFS0 ... OFS8 GAIN0 ... GAIN4 VOUT PD romtherm_trim_<corner>"]
    for fit in fits:
        if fit.params is not None:
            lines.append(fit.params.card(f"romtherm_trim_{fit.corner['name']}"))
    (ROOT / PARAMS).write_text("\n".join(lines) + "\n")


def write_record(fits, population, shares, parts, seed, command):
    lines = [f"Generated by model/corners.py (make model) with `{command}`. Do not edit.", "", "# Model records", "",
             "## Model against the whole macro", "",
             "Each corner's model bench fits model/romtherm_trim.va from its block runs, trims the whole macro "
             "(extracted rt_core and rt_startup, the other blocks as netlists) with the trim script, and runs the "
             "compiled model at the same codes from -20 to 100 °C. The error is the model's reading minus the "
             "macro's.", ""]
    rows = []
    for fit in fits:
        value = fit.values
        if fit.params is None:
            rows.append([fit.corner["name"], "", "", "", "", "", "", f"{fit.cpu_seconds / 60:.1f}", fit.message])
            continue
        rows.append([fit.corner["name"], f"{fit.ofs_code}/{fit.gain_code}",
                     records.fmt(value["error_signed_min_c"][-1], value["error_signed_max_c"][-1]),
                     f"{value['vsense_miss_mv'][-1]:.3f}", f"{value['vofs_miss_mv'][-1]:.3f}",
                     f"{value['rout_low_ohm'][-1] / 1e3:.2f} / {value['rout_high_ohm'][-1] / 1e3:.2f}",
                     f"{value['gain_fit_residual_pct'][-1]:.3f}", f"{fit.cpu_seconds / 60:.1f}", fit.verdict])
    lines.append(records.table(["Corner", "Codes ofs/gain", "Error (°C)", "VSENSE miss (mV)", "VOFS miss (mV)",
                                "Rout -20/100 °C (kΩ)", "Gain fit residual (%)", "CPU (min)", "model_error"], rows))
    lines += ["", "## Trimmed parts", "",
              f"{parts} model parts a corner, drawn with seed {seed} from each corner's fitted parameters. Each "
              "block's share of the untrimmed sigma in the mismatch record (tt, schematic) sets the spread of one "
              "parameter: "
              + ", ".join(f"{block} {shares[block]:.3f} °C" for block in SHARES)
              + " (VSENSE at 27 °C, the OTA's offset, the offset string's ratio and the gain). The same shares are "
              "used at every corner, because the record holds them at tt only. The mismatch's effect on curvature "
              "and on the core's output resistance is not modelled. Each part is trimmed by the trim script from "
              "its own three model readings and read from -20 to 100 °C in 5 °C steps.", ""]
    two_point, single = [], []
    for name, (error, failed, single_error, single_failed, monitor_error) in population.items():
        for table, values, failures in ((two_point, error, failed), (single, single_error, single_failed)):
            worst = np.abs(values).max(axis=0)
            table.append([name, records.fmt(values.min(), values.max()), f"{np.std(worst, ddof=1):.3f}",
                          f"{np.mean(worst > 1.5) * 100:.2f}", f"{np.mean(worst > 1.0) * 100:.2f}", str(failures)])
        single[-1].insert(-1, f"{monitor_error.mean():+.2f} / {np.std(monitor_error, ddof=1):.2f}")
    header = ["Corner", "Trimmed error (°C)", "Sigma of each part's worst (°C)", "Outside ±1.5 °C (%)",
              "Outside ±1.0 °C (%)", "Trim failures"]
    lines += ["Two insertions (25 and 85 °C):", "", records.table(header, two_point), "",
              "One insertion (25 °C): the two readings at 25 °C of the same parts, with the codes from the monitor "
              "table. The slope column gives the mean and sigma of the monitor's predicted slope less the slope that "
              "the two-point computation measures from the same part's three readings. The model parts differ from "
              "their corner in VSENSE, the OTA's offset, the string ratio and the gain only. The monitor reads the first "
              "three as a move of VSENSE, while the part's slope stays the corner's, so the whole of the monitor's move "
              "is error here; the gain's spread moves the slope, which the monitor cannot see. In the transistor-level "
              "samples of `records/mismatch.md` the slope partly follows VSENSE, so compare their monitor error with "
              "this one before taking the shares below as the part's.", "",
              records.table(header[:-1] + ["Slope, predicted less measured, mean / sigma (%)", header[-1]], single)]
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")


def main(argv=None):
    args = arguments(argv)
    corners = records.settings(records.CONFIG)["corner"]
    if args.corners:
        wanted = args.corners.split(",")
        unknown = set(wanted) - {corner["name"] for corner in corners}
        if unknown:
            raise records.RecordError(f"unknown corners: {', '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner["name"] in wanted]
    shares = mismatch_shares()
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        fits = list(pool.map(lambda corner: fit_corner(corner, args.minutes), corners))
    try:
        library = model.compile_library(ROOT / WORK / "romtherm_trim.osdi")
    except sim.SimulationError as error:
        raise records.RecordError(str(error)) from None
    population = {fit.corner["name"]: trimmed_population(fit, shares, args.parts, args.seed, library)
                  for fit in fits if fit.params is not None}
    command = "python3 model/corners.py " + " ".join(argv if argv is not None else sys.argv[1:])
    write_params(fits, command.strip())
    write_record(fits, population, shares, args.parts, args.seed, command.strip())
    for fit in fits:
        print(f"{fit.corner['name']}: {fit.verdict or fit.message}")
    return 0 if all(fit.params is not None for fit in fits) else 1


if __name__ == "__main__":
    records.command_line(main, "model/corners.py")
