"""Mismatch records: untrimmed spread at typical, each block's share of it, the trimmed error both ways and the gain steps of samples."""

import argparse
import math
import os
import re
import shlex
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from romtherm import records  # noqa: E402

BLOCKS = ["rt_core", "rt_ota", "rt_offset_trim", "rt_gain_trim", "rt_startup"]
TRIM_CORNERS = ["tt", "sf_cold"]
# the core's saturation margin under mismatch: the coldest locked corner of the output mirror and
# the slow, cold, low-resistance crossing, from the operating-point testbench (schematic only,
# since it reads device probes)
MARGIN_CORNERS = ["fs_cold", "ss_cold_rlow"]
WORK = Path("build/records/mismatch")
PARTS = ["untrimmed", "share", "margin", "trim", "gain"]
GAIN_TITLE = "Gain steps"
GAIN_SUMMARY = ["Corner", "Samples", "Largest step (%)", "Sigma of the largest (%)", "Smallest step (%)",
                "Sigma of the smallest (%)", "Largest step over gain_step"]
GAIN_SAMPLES = ["Corner", "Sample", "Largest step (%)", "Smallest step (%)"]
KIT_FILES = ["models_fet.spice", "models_resistors.spice", "models_capacitors.spice"]
QUIET = "quiet_"


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=300, help="untrimmed samples at tt")
    parser.add_argument("--share", type=int, default=30, help="samples a block for its share")
    parser.add_argument("--trimmed", type=int, default=30, help="trimmed samples at each corner")
    parser.add_argument("--corners", default=",".join(TRIM_CORNERS), help="corners of the trimmed samples")
    parser.add_argument("--margin", type=int, default=30, help="samples of the core's operating point at each margin corner")
    parser.add_argument("--gain", type=int, help="samples of the gain testbench at each trimmed corner "
                        "(default: as many as --trimmed, so the same seeds)")
    parser.add_argument("--only", default=",".join(PARTS), help=f"parts to run, some of {','.join(PARTS)}")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="samples simulated at once, one core each")
    parser.add_argument("--minutes", type=float, default=30, help="time allowed for one sample")
    parser.add_argument("--out", default="records", help="folder of mismatch.md")
    args = parser.parse_args(argv)
    if args.gain is None:
        args.gain = args.trimmed
    if min(args.samples, args.share, args.trimmed, args.margin, args.gain) < 2 or args.jobs < 1 or args.minutes <= 0:
        parser.error("sample counts need 2 or more, and -j and --minutes must be positive")
    args.only = [part for part in args.only.split(",") if part]
    if not args.only or not set(args.only) <= set(PARTS):
        parser.error(f"--only takes some of {','.join(PARTS)}, not {','.join(args.only) or 'nothing'}")
    return args


def simulate(config, bench, corner, samples, args, folder, extra=()):
    """One signoff sim with samples; returns (per-sample values, row verdicts, failures, CPU seconds)."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples),
               "-j", str(args.jobs), "--out", str(folder), *extra]
    bound = args.minutes * (math.ceil(samples / args.jobs) + 1) + 5
    outcome = records.execute(command, folder.with_name(folder.name + ".log"), bound)
    _, rows = records.parse_sim(outcome.text)
    failures = []
    if outcome.timed_out:
        failures.append(f"signoff sim {bench} at {corner} was stopped after {bound:g} minutes")
    found = records.sample_folders(folder / "spec" / bench)
    values = {}
    for sample in range(1, samples + 1):
        if sample not in found:
            failures.append(f"{bench} at {corner}, sample {sample}: no run folder")
            continue
        try:
            values[sample] = records.log_values(records.run_log(found[sample]))
        except records.RecordError as error:
            failures.append(f"{bench} at {corner}, sample {sample}: {error}")
    if not values and not failures:
        failures.append(f"signoff sim {bench} at {corner} ran no sample (exit code {outcome.returncode})")
    return values, rows, failures, outcome.cpu_seconds


def figure(values, name, label, failures):
    """{sample: the one value of name}; a sample that printed none or several is a failure."""
    found = {}
    for sample, printed in values.items():
        numbers = printed.get(name, [])
        if len(numbers) != 1 or not math.isfinite(numbers[0]):
            failures.append(f"{label}, sample {sample}: {name} printed {len(numbers)} times")
        else:
            found[sample] = numbers[0]
    return found


# devices without mismatch

def quiet_models(devices, path):
    """Copies of the kit's device subcircuits under other names with their mismatch switch at 0.

    Only the switch is replaced, so each copy still draws its AGAUSS numbers in the same order
    and every other device keeps its own draw.
    """
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
    texts = {name: (kit / name).read_text() for name in KIT_FILES}
    parts = [f"* generated by records/mismatch.py from {kit}: kit devices with MC_MM_SWITCH = 0"]
    for device in sorted(devices):
        body = None
        for text in texts.values():
            found = re.search(rf"(?ms)^\.subckt\s+{device}\s.*?^\.ends\b[^\n]*", text)
            if found:
                body = found[0]
                break
        if body is None:
            raise records.RecordError(f"{device} is not in {', '.join(KIT_FILES)} under {kit}")
        if "MC_MM_SWITCH" not in body:
            raise records.RecordError(f"{device} has no mismatch switch in the kit")
        body = re.sub(rf"\b{device}\b", quiet_name(device), body).replace("MC_MM_SWITCH", "0")
        parts.append(body)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n\n".join(parts) + "\n")


def quiet_name(device):
    return QUIET + device.removeprefix("sky130_fd_pr__")


def share_config(block, cells, models):
    """A configuration whose block uses the devices without mismatch, every other block unchanged."""
    folder = WORK / f"share_{block}"
    devices = set()
    for cell in cells:
        text = (records.ROOT / "circuit" / f"{cell}.spice").read_text()
        if cell == block:
            # signoff looks for every subcircuit of a cell in its own file, so the copies go there
            devices = set(re.findall(r"\bsky130_fd_pr__\w+", text))
            text = re.sub(r"\bsky130_fd_pr__\w+", lambda found: quiet_name(found[0]), text)
            text += "\n" + (records.ROOT / models).read_text()
        (records.ROOT / folder / "cells").mkdir(parents=True, exist_ok=True)
        (records.ROOT / folder / "cells" / f"{cell}.spice").write_text(text)
    if not devices:
        raise records.RecordError(f"{block} holds no kit devices")
    data = records.load(records.CONFIG)
    data["library"]["schematic"] = str(folder / "cells" / "{cell}.spice")
    config = records.write_config(folder / "config.toml", data,
                                  f"# generated by records/mismatch.py from {records.CONFIG}: {block} without mismatch")
    return config, devices


# record

def untrimmed_section(full, rows, samples, ran, all_limits, failures):
    values = [full[k] for k in range(1, samples + 1) if k in full]
    lines = ["## Untrimmed reading", ""]
    if len(values) < 2:
        failures.append(f"untrimmed: only {len(values)} of {samples} samples gave a reading")
        return lines + [f"**Not measured**: only {len(values)} of {samples} samples gave a reading.", ""]
    sigma = records.sigma(values)
    table = []
    for limit in all_limits:
        if limit.figure == "untrimmed.reading_c" and limit.max is not None:
            verdict = "met" if sigma <= limit.max else "**missed**"
            table.append([limit.name + " (stretch)" * limit.stretch, f"{3 * limit.max:.3g}", f"{3 * sigma:.3f}", verdict])
    lines += [
        f"The reading at 27 °C and the reset codes at tt, from {len(values)} samples with the fixed seeds "
        f"1 to {samples}: mean {statistics.fmean(values):.3f} °C, sigma {sigma:.3f} °C, "
        f"least {min(values):.3f} °C and greatest {max(values):.3f} °C.",
        "",
        records.table(["Row", "3 sigma limit (°C)", "3 sigma (°C)", "Verdict"], table),
        "",
    ]
    judged = [f"- row {name}, {status}: {text}" for name, (status, text) in rows.items()]
    if judged:
        lines += [f"signoff sim judged the {ran} samples of its run as follows.", "", *judged, ""]
    return lines


def share_section(full, shares, count, failures):
    error = 100 / math.sqrt(2 * (count - 1))
    lines = ["## Share of each block", "",
             f"The untrimmed testbench was run on the schematic with the same {count} seeds as the record above, then once "
             f"for each block with that block's own devices free of mismatch, every other "
             "device keeping its draw (on the schematic, since extraction renumbers the core's devices and so their draws). "
             "The sigma of the sample-by-sample difference from the full schematic run is that block's "
             f"share. With {count} samples a sigma is known to about {error:.0f} % (one standard error)"
             + (", which is enough to rank the blocks." if error <= 15 else ", too coarse to rank the blocks."), ""]
    common = [k for k in range(1, count + 1) if k in full]
    total = records.sigma(full[k] for k in common) if len(common) >= 2 else None
    table, variance = [], 0.0
    for block, (quiet, note) in shares.items():
        if note:
            table.append([block, "", "", f"**failed**: {note}"])
            continue
        try:
            share, used = records.paired_share(full, quiet)
        except records.RecordError as error:
            failures.append(f"share of {block}: {error}")
            table.append([block, "", "", f"**failed**: {error}"])
            continue
        variance += share ** 2
        fraction = f"{100 * share ** 2 / total ** 2:.0f}" if total else ""
        status = "ok" if len(used) == count else f"**{count - len(used)} samples missing**"
        table.append([block, f"{share:.3f}", fraction, status])
    if total:
        table.append(["full run (schematic)", f"{total:.3f}", "100", f"{len(common)} samples"])
        table.append(["sum of the shares", f"{math.sqrt(variance):.3f}", f"{100 * variance / total ** 2:.0f}", "root of the summed variances"])
    return lines + [records.table(["Block", "Sigma (°C)", "Share of the variance (%)", "Status"], table), ""]


def margin_section(margins, count, failures):
    lines = ["## Saturation margin of the core", "",
             "The core's operating-point testbench on the schematic, with mismatch: the smallest margin of VDS above "
             "VDSAT over the core's devices that must stay saturated (the triode pair, the m1 bottoms and the sink "
             "stacks excluded), at each corner. The design keeps it positive at 3 sigma.", ""]
    table = []
    for corner, values in margins.items():
        if len(values) < 2:
            failures.append(f"core margin at {corner}: only {len(values)} of {count} samples")
            table.append([corner, f"{len(values)} of {count}", "", "", "", "**not measured**"])
            continue
        mean, sigma = statistics.fmean(values.values()), records.sigma(values.values())
        low = mean - 3 * sigma
        table.append([corner, f"{len(values)} of {count}", f"{mean:.2f}", f"{sigma:.2f}",
                      f"{min(values.values()):.2f}", f"{low:.2f}, " + ("met" if low > 0 else "**missed**")])
    return lines + [records.table(["Corner", "Samples", "Mean (mV)", "Sigma (mV)", "Least (mV)", "Mean - 3 sigma (mV)"],
                                  table), ""]


def trimmed_section(results, all_limits, failures):
    lines = ["## Trimmed error", "",
             "Each sample was trimmed by the trim script from its own three readings and swept from -20 to 100 °C "
             "(the trim testbench with samples), at the corner's own supply.", ""]
    summary, detail = [], []
    for corner, (values, count) in results.items():
        errors = {}
        for sample, printed in sorted(values.items()):
            numbers = printed.get("error_c", [])
            if not numbers or not all(map(math.isfinite, numbers)):
                failures.append(f"trim at {corner}, sample {sample}: no error_c")
                detail.append([corner, sample, "", "", "**no value**"])
                continue
            low, high = min(numbers), max(numbers)
            misses = [limit for limit in all_limits if limit.figure == "trim.error_c" and limit.misses(low, high)]
            errors[sample] = records.worst(numbers)
            codes = "/".join(f"{printed[name][-1]:.0f}" if name in printed else "?" for name in ("ofs_code", "gain_code"))
            detail.append([corner, sample, codes, records.fmt(low, high),
                           ", ".join(("stretch " if m.stretch else "") + f"{m.name} missed" for m in misses) or "met"])
        if not errors:
            summary.append([corner, f"0 of {count}", "", "", "", "**not measured**"])
            continue
        worst = records.worst(errors.values())
        misses = [limit for limit in all_limits if limit.figure == "trim.error_c" and limit.misses(worst, worst)]
        spread = f"{records.sigma(errors.values()):.3f}" if len(errors) > 1 else ""
        summary.append([corner, f"{len(errors)} of {count}", f"{worst:+.3f}", f"{statistics.fmean(map(abs, errors.values())):.3f}",
                        spread, ", ".join(("stretch " if m.stretch else "") + f"{m.name} missed" for m in misses) or "met"])
    lines += [records.table(["Corner", "Samples", "Worst error (°C)", "Mean of each sample's worst (°C, magnitude)",
                             "Sigma of each sample's worst (°C)", "Verdict"], summary), "",
              "Every sample (offset and gain code, least and greatest error over temperature):", "",
              records.table(["Corner", "Sample", "Codes", "Error (°C)", "Verdict"], detail), ""]
    return lines


SINGLE_LIMIT_C = 1.5


def single_section(results, all_limits, failures):
    """The same trimmed samples after a single-insertion trim, with what the monitor saw of their slope."""
    lines = ["## Single-insertion error", "",
             "The same samples, trimmed by the trim script from their two readings at 25 °C alone, with the slope "
             "that the monitor table predicts from VSENSE, and swept from -20 to 100 °C in the same run. The slope is "
             "that of the output on the target line at gain code 16: measured is what the two-point trim derives from "
             "the readings at 25 and 85 °C, predicted is the monitor's. One gain code steepens the output by about "
             "1 %, so their difference in % is about the monitor's error in gain codes.", ""]
    rows = [limit for limit in all_limits if limit.figure == "trim.single_error_c"]
    summary, detail = [], []
    for corner, (values, count) in results.items():
        worst, misses, monitor = {}, {}, {}
        for sample, printed in sorted(values.items()):
            numbers = printed.get("single_error_c", [])
            names = ("slope_mv_per_c", "monitor_slope_mv_per_c", "monitor_vsense_v", "single_ofs_code", "single_gain_code",
                     "ofs_code", "gain_code")
            if not numbers or not all(map(math.isfinite, numbers)) or any(name not in printed for name in names):
                failures.append(f"trim at {corner}, sample {sample}: no single-insertion figures")
                detail.append([corner, sample] + [""] * 5 + ["**no value**"])
                continue
            low, high = min(numbers), max(numbers)
            missed = [limit for limit in rows if limit.misses(low, high)]
            worst[sample], misses[sample] = records.worst(numbers), missed
            measured, predicted = printed["slope_mv_per_c"][-1], printed["monitor_slope_mv_per_c"][-1]
            monitor[sample] = (printed["monitor_vsense_v"][-1], 100 * (predicted / measured - 1))
            detail.append([corner, sample,
                           f"{printed['ofs_code'][-1]:.0f}/{printed['gain_code'][-1]:.0f}",
                           f"{printed['single_ofs_code'][-1]:.0f}/{printed['single_gain_code'][-1]:.0f}",
                           f"{measured:.4f} / {predicted:.4f}", f"{monitor[sample][1]:+.2f}", records.fmt(low, high),
                           ", ".join(("stretch " if m.stretch else "") + f"{m.name} missed" for m in missed) or "met"])
        if len(worst) < 2:
            failures.append(f"single insertion at {corner}: only {len(worst)} of {count} samples")
            summary.append([corner, f"{len(worst)} of {count}"] + [""] * 5 + ["**not measured**"])
            continue
        within = sum(abs(value) <= SINGLE_LIMIT_C for value in worst.values())
        within_stretch = sum(abs(value) <= 1.0 for value in worst.values())
        vsense = [value[0] for value in monitor.values()]
        slope_error = [value[1] for value in monitor.values()]
        summary.append([corner, f"{len(worst)} of {count}", f"{records.worst(worst.values()):+.3f}",
                        f"{records.sigma(worst.values()):.3f}", f"{within} of {len(worst)}", f"{within_stretch} of {len(worst)}",
                        f"{records.sigma(vsense) * 1e3:.2f}",
                        f"{min(slope_error):+.2f} to {max(slope_error):+.2f} (sigma {records.sigma(slope_error):.2f})"])
    lines += [records.table(["Corner", "Samples", "Worst error (°C)", "Sigma of each sample's worst (°C)",
                             f"Within ±{SINGLE_LIMIT_C:g} °C", "Within ±1.0 °C", "Sigma of VSENSE at 25 °C (mV)",
                             "Predicted less measured slope (%)"], summary), "",
              "Every sample (two-point codes, single-insertion codes, measured and predicted slope in mV/°C, their "
              "difference, the single-insertion error over temperature):", "",
              records.table(["Corner", "Sample", "Two-point codes", "Single codes", "Slope measured / predicted",
                             "Difference (%)", "Error (°C)", "Verdict"], detail), ""]
    return lines


def gain_section(results, all_limits, failures):
    lines = [f"## {GAIN_TITLE}", "",
             "The gain testbench with samples, at 25 °C and the corner's own supply, on the same seeds as the trimmed "
             "error above: the largest and smallest step of the output slope from one gain code to the next. The "
             "gain_step row is judged on the largest step at the corners without mismatch.", ""]
    bounds = [limit for limit in all_limits if limit.figure == "gain.step_max_pct" and limit.max is not None and not limit.stretch]
    summary, detail = [], []
    for corner, (values, count) in results.items():
        largest = figure(values, "step_max_pct", f"gain at {corner}", failures)
        smallest = figure(values, "step_min_pct", f"gain at {corner}", failures)
        for sample in sorted(values):
            detail.append([corner, sample] + [f"{found[sample]:.3f}" if sample in found else "**no value**"
                                              for found in (largest, smallest)])
        both = sorted(set(largest) & set(smallest))
        if len(both) < 2:
            failures.append(f"gain at {corner}: only {len(both)} of {count} samples gave both steps")
            summary.append([corner, f"{len(both)} of {count}", "", "", "", "", "**not measured**"])
            continue
        high, low = [largest[k] for k in both], [smallest[k] for k in both]
        over = ", ".join(f"{sum(step > limit.max for step in high)} of {len(high)} above {limit.max:g} %"
                         for limit in bounds) or "no row"
        summary.append([corner, f"{len(both)} of {count}", f"{min(high):.3f} to {max(high):.3f}",
                        f"{records.sigma(high):.4f}", f"{min(low):.3f} to {max(low):.3f}", f"{records.sigma(low):.4f}", over])
    return lines + [records.table(GAIN_SUMMARY, summary), "", "Every sample:", "",
                    records.table(GAIN_SAMPLES, detail), ""]


def main(argv=None):
    args = arguments(argv)
    command = "python3 records/mismatch.py " + " ".join(shlex.quote(word) for word in (argv if argv is not None else sys.argv[1:]))
    config = records.CONFIG
    known = records.settings(config)
    all_limits = records.limits(known)
    cells = records.load(config)["library"]["cells"]
    corners = {corner["name"]: corner for corner in known["corner"]}
    trim_corners = args.corners.split(",")
    if unknown := [name for name in trim_corners if name not in corners]:
        raise records.RecordError(f"there is no corner {', '.join(unknown)}")
    failures, cpu = [], {}

    full, rows, reference, shares, margins, trimmed, gains = {}, {}, {}, {}, {}, {}, {}
    full_count = max(args.samples, args.share)
    if "untrimmed" in args.only:
        printed, rows, lost, cpu["untrimmed"] = simulate(config, "untrimmed", "tt", full_count, args, WORK / "untrimmed")
        failures += lost
        full = figure(printed, "reading_c", "untrimmed at tt", failures)
        print(f"untrimmed: {len(full)} of {full_count} samples, {cpu['untrimmed'] / 60:.1f} CPU-min")

    # shares: the extracted core renumbers its devices, so the paired runs are all on the schematic
    schematic = ["--schematic"]
    if "share" in args.only:
        printed, _, lost, cpu["untrimmed, schematic"] = simulate(config, "untrimmed", "tt", args.share, args,
                                                                 WORK / "schematic", schematic)
        failures += lost
        reference = figure(printed, "reading_c", "untrimmed at tt on the schematic", failures)
        print(f"untrimmed on the schematic: {len(reference)} of {args.share} samples, "
              f"{cpu['untrimmed, schematic'] / 60:.1f} CPU-min")
        models = WORK / "quiet_models.spice"
        devices = set()
        for cell in cells:
            devices |= set(re.findall(r"\bsky130_fd_pr__\w+", (records.ROOT / "circuit" / f"{cell}.spice").read_text()))
        quiet_models(devices, records.ROOT / models)
        for block in BLOCKS:
            if block not in cells:
                shares[block] = ({}, f"{block} is not a cell of {config}")
                continue
            block_config, _ = share_config(block, cells, models)
            printed, _, lost, cpu[block] = simulate(block_config, "untrimmed", "tt", args.share, args,
                                                    WORK / f"share_{block}" / "run", schematic)
            failures += lost
            quiet = figure(printed, "reading_c", f"untrimmed at tt without {block} mismatch", failures)
            shares[block] = (quiet, "" if quiet else "no sample gave a reading")
            print(f"share of {block}: {len(quiet)} of {args.share} samples, {cpu[block] / 60:.1f} CPU-min")

    if "margin" in args.only:
        crossings = records.crossing_config(WORK / "crossings.toml")
        for corner in MARGIN_CORNERS:
            printed, _, lost, cpu[f"core_op {corner}"] = simulate(crossings, "core_op", corner, args.margin, args,
                                                                  WORK / f"margin_{corner}", schematic)
            failures += lost
            margins[corner] = figure(printed, "margin_min_mv", f"core_op at {corner}", failures)
            print(f"core margin at {corner}: {len(margins[corner])} of {args.margin} samples")

    if "trim" in args.only:
        for corner in trim_corners:
            at = ["--at", f"vdd={float(corners[corner]['vdd']):g}"]
            printed, _, lost, cpu[f"trim {corner}"] = simulate(config, "trim", corner, args.trimmed, args,
                                                               WORK / f"trim_{corner}", at)
            failures += lost
            trimmed[corner] = (printed, args.trimmed)
            print(f"trimmed at {corner}: {len(printed)} of {args.trimmed} samples, {cpu[f'trim {corner}'] / 60:.1f} CPU-min")

    # no --seed, as in the trimmed runs, so the gain samples are the trimmed ones
    if "gain" in args.only:
        for corner in trim_corners:
            printed, _, lost, cpu[f"gain {corner}"] = simulate(config, "gain", corner, args.gain, args, WORK / f"gain_{corner}")
            failures += lost
            gains[corner] = (printed, args.gain)
            print(f"gain at {corner}: {len(printed)} of {args.gain} samples, {cpu[f'gain {corner}'] / 60:.1f} CPU-min")

    short = (min(args.samples, args.share, args.trimmed, args.margin, args.gain) < 30 or args.samples < 300
             or trim_corners != TRIM_CORNERS)
    partial = [part for part in PARTS if part not in args.only]
    note = ""
    if short:
        note += ", a short test run with fewer samples or corners than the record needs"
    if partial:
        note += f", a partial run without {', '.join(partial)}"
    text = [f"Generated by records/mismatch.py (make mismatch) with `{command.strip()}`{note}. Do not edit.", "",
            "# Mismatch records", ""]
    sections = {
        "untrimmed": ("Untrimmed reading", lambda: untrimmed_section(full, rows, args.samples, full_count, all_limits, failures)),
        "share": ("Share of each block", lambda: share_section(reference, shares, args.share, failures)),
        "margin": ("Saturation margin of the core", lambda: margin_section(margins, args.margin, failures)),
        "trim": ("Trimmed error", lambda: trimmed_section(trimmed, all_limits, failures)
                 + single_section(trimmed, all_limits, failures)),
        "gain": (GAIN_TITLE, lambda: gain_section(gains, all_limits, failures)),
    }
    for part, (title, section) in sections.items():
        if part in args.only:
            text += section()
        else:
            text += [f"## {title}", "", f"Not run by this invocation (`--only {','.join(args.only)}`).", ""]
    text += ["## Runs", "", records.table(["Run", "CPU time (min)"], [[name, f"{seconds / 60:.1f}"] for name, seconds in cpu.items()]),
             "", "## Failures", "", "\n".join(f"- {line}" for line in failures) if failures else "None.", ""]
    out = records.ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    (out / "mismatch.md").write_text("\n".join(text))
    print(f"wrote {args.out}/mismatch.md, {len(failures)} failures, {sum(cpu.values()) / 60:.1f} CPU-min")
    return int(bool(failures))


if __name__ == "__main__":
    records.command_line(main, "mismatch")
