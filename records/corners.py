"""Runs each block's shortest testbench at the sign-off corners and the crossings, and records the figures."""

import argparse
import concurrent.futures
import shlex
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from romtherm import records, transfer  # noqa: E402

BENCHES = ["trim", "pm", "gain", "offset", "offset_drift", "supply", "startup", "startup_trimmed", "wakeup", "powerdown",
           "core_loop", "core_op"]
# device probes name nothing in an extracted netlist
SCHEMATIC = {"core_op"}
WORK = Path("build/records/corners")


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="signoff sim runs at once, one core each")
    parser.add_argument("--corners", help="corner names with commas between them (default: every corner and crossing)")
    parser.add_argument("--benches", default=",".join(BENCHES), help="bench names with commas between them")
    parser.add_argument("--minutes", type=float, default=40, help="time allowed for one bench at one corner")
    parser.add_argument("--out", default="records", help="folder of corners.md and sweeps/")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.minutes <= 0:
        parser.error("-j and --minutes must be positive")
    return args


class Job:
    def __init__(self, bench, corner, config, known, rows):
        self.bench, self.corner = bench, corner
        self.folder = WORK / corner["name"] / bench
        self.status, self.message, self.cpu_seconds = "not run", "", 0.0
        self.groups, self.rows = [], {}
        self.command = None
        if bench not in known:
            self.message = f"there is no bench {bench} in {records.CONFIG}"
            return
        self.command = ["signoff", "sim", str(config), bench, "--corner", corner["name"], "-j", "1", "--out", str(self.folder)]
        if bench in SCHEMATIC:
            self.command.append("--schematic")
        # a row at the corner's own supply would run the bench twice under two names
        vdd = float(corner["vdd"])
        if any(_bench_of(row) == bench and vdd in _listed(row.at.get("vdd")) for row in rows):
            self.command += ["--at", f"vdd={vdd:g}"]

    def run(self, minutes):
        if self.command is None:
            return self
        outcome = records.execute(self.command, self.folder.with_name(self.bench + ".log"), minutes)
        self.cpu_seconds = outcome.cpu_seconds
        self.groups, self.rows = records.parse_sim(outcome.text)
        faults = [f"{group.bench} {group.corner} {records.describe(group.changes.items())}: {group.fault}".replace(" :", ":")
                  for group in self.groups if group.fault]
        if outcome.timed_out:
            self.status, self.message = "timed out", f"stopped after {minutes:g} minutes"
        elif faults:
            self.status, self.message = "failed", "; ".join(faults)
        elif not self.groups:
            self.status = "failed"
            self.message = f"signoff sim printed no figures (exit code {outcome.returncode}): " + _last_lines(outcome.text)
        else:
            self.status = "ok"
            none = [name for group in self.groups for name, value in group.figures.items() if value is None]
            unmeasured = [name for name, (status, _) in self.rows.items() if status.startswith("not measured")]
            if none or unmeasured:
                self.status = "failed"
                self.message = "; ".join(["no value for " + ", ".join(dict.fromkeys(none))] * bool(none)
                                         + ["rows not measured: " + ", ".join(unmeasured)] * bool(unmeasured))
        return self


def _bench_of(row):
    return row.figure.rpartition(".")[0]


def _listed(value):
    if value is None:
        return []
    return [float(item) for item in (value if isinstance(value, list) else [value])]


def _last_lines(text, count=3):
    return " / ".join(line.strip() for line in text.strip().splitlines()[-count:]) or "no output"


def figure_table(jobs, corners, all_limits):
    """Rows of (figure, condition) with one cell per corner, misses and failed runs marked."""
    cells, order = {}, []
    for job in jobs:
        for group in job.groups:
            pairs = records.condition(group.changes, job.corner)
            for name, value in group.figures.items():
                key = (job.bench, name, pairs)
                if key not in cells:
                    cells[key], order = {}, order + [key]
                cells[key].setdefault(job.corner["name"], []).append(value)
    benches = list(dict.fromkeys(job.bench for job in jobs))
    order.sort(key=lambda key: (benches.index(key[0]), key[2]))
    by_place = {(job.bench, job.corner["name"]): job for job in jobs}
    rows = []
    for bench, name, pairs in order:
        label = f"{bench}.{name}" + (f" ({records.describe(pairs)})" if pairs else "")
        line = [label]
        for corner in corners:
            values = cells[(bench, name, pairs)].get(corner["name"])
            job = by_place[(bench, corner["name"])]
            if job.status in ("failed", "timed out") and not values:
                line.append(f"**{job.status}**")
            elif not values:
                line.append("")
            elif any(value is None for value in values):
                line.append("**no value**")
            else:
                low, high = min(value[0] for value in values), max(value[1] for value in values)
                line.append(records.mark(low, high, records.missed(all_limits, f"{bench}.{name}", corner, pairs, low, high)))
        rows.append(line)
    for bench in benches:
        if not any(key[0] == bench for key in order):
            rows.append([f"{bench} (no figures)"] + [f"**{by_place[(bench, corner['name'])].status}**" for corner in corners])
    return rows


def write_sweeps(jobs, out):
    """records/sweeps/CORNER.csv from the trim bench's temperature sweeps; returns the failures."""
    folder = out / "sweeps"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    failures = []
    for job in jobs:
        if job.bench != "trim" or job.status == "not run":
            continue
        runs = sorted((job.folder / "spec" / "trim").glob("*/sim/sweep.dat"))
        lines = []
        try:
            if not runs:
                raise records.RecordError(f"no sweep.dat under {job.folder / 'spec' / 'trim'}")
            for path in runs:
                vdd = _folder_changes(path.parent.parent.name, job.corner).get("vdd", float(job.corner["vdd"]))
                single = records.sweep_table(path.with_name("single_sweep.dat"))
                both = records.sweep_table(path)
                if [temp for temp, _ in single] != [temp for temp, _ in both]:
                    raise records.RecordError(f"{path.parent}: the two sweeps differ in their temperatures")
                for (temp, vout), (_, single_vout) in zip(both, single):
                    lines.append(f"{vdd:g},{temp:g},{vout:.6f},{transfer.reading(vout) - temp:+.4f},"
                                 f"{single_vout:.6f},{transfer.reading(single_vout) - temp:+.4f}")
        except records.RecordError as error:
            failures.append(f"trim sweep at {job.corner['name']}: {error}")
            continue
        text = [f"# generated by records/corners.py (make corners) from the trim testbench at {job.corner['name']}: "
                "two-point trim, then single-insertion trim",
                "vdd_v,temp_c,vout_v,error_c,single_vout_v,single_error_c"] + lines
        (folder / f"{job.corner['name']}.csv").write_text("\n".join(text) + "\n")
    return failures


def _folder_changes(name, corner):
    """The conditions that signoff wrote into a run folder's name (CORNER_vdd_1.62)."""
    words = name[len(corner["name"]):].split("_")[1:]
    return {key: float(value) for key, value in zip(words[::2], words[1::2]) if _is_number(value)}


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def write_record(jobs, corners, all_limits, out, command, failures, partial):
    total = sum(job.cpu_seconds for job in jobs) / 60
    corner_rows = [[c["name"], c["process"], f"{float(c['vdd']):g}", f"{float(c['temp']):g}", c.get("res", "nominal"),
                    c.get("cap", "nominal")] for c in corners]
    names = [corner["name"] for corner in corners]
    benches = list(dict.fromkeys(job.bench for job in jobs))
    by_place = {(job.bench, job.corner["name"]): job for job in jobs}
    run_rows = []
    for bench in benches:
        line = [bench]
        for name in names:
            job = by_place[(bench, name)]
            line.append(f"{job.status}, {job.cpu_seconds / 60:.1f} min" if job.command else job.status)
        run_rows.append(line)
    problems = [f"- {job.bench} at {job.corner['name']}, {job.status}: {job.message}" for job in jobs if job.status != "ok"]
    problems += [f"- {text}" for text in failures]
    # signoff sim judges every row of a bench at the corner it is given; a row that names its corners holds only there
    named = {limit.name: limit.corners for limit in all_limits if limit.corners}
    for job in jobs:
        for row, (status, text) in job.rows.items():
            if job.corner["name"] not in named.get(row, (job.corner["name"],)):
                continue
            if status.startswith("missed") or status.startswith("not measured"):
                problems.append(f"- row {row} at {job.corner['name']}, {status}: {text}")
    text = [
        f"Generated by records/corners.py (make corners) with `{command}`" + (", a partial test run" if partial else "") + ". Do not edit.",
        "",
        "# Corner and crossing records",
        "",
        "Each block's shortest testbench was run with `signoff sim` at every corner below, each run on one core. "
        "A cell gives the value, or the least and greatest value, that the testbench printed at that corner. "
        "A value outside a limit of the locked specification is in bold with the row that it misses, "
        "and a run that failed or ran out of time is marked in place of its figures. "
        "A row's limit applies to every condition of its testbench at a corner unless the row names its own conditions, "
        "and a row that names its corners (powerdown_current_tt names tt alone) is judged only at those. "
        "The trimmed output and error over temperature at each corner, after the two-point and after the "
        "single-insertion trim, are in `sweeps/CORNER.csv`. "
        "core_op runs on the schematic, because its saturation margins come from device probes, and its cascode "
        "figure is the least margin of the core's cascodes from -20 to 100 °C at the corner's supply. "
        "offset_drift gives the offset string's ratio at codes 0 and 511 from -20 to 100 °C, and what a trim "
        "through 25 and 85 °C leaves of its drift, in output temperature. "
        "startup and wakeup run at the reset codes; wakeup wakes the macro from power-down twice, the second time "
        "with nb preset at VDD, at -20 and 100 °C. startup_trimmed trims the part, then starts it from a supply ramp "
        "and wakes it from a settled power-down at its codes at -20 and 100 °C, and starts it at -20 °C 17 offset codes "
        "lower. powerdown enters power-down from the running macro at its highest codes.",
        "",
        "## Corners",
        "",
        records.table(["Corner", "Process", "VDD (V)", "Temperature (°C)", "Resistors", "Capacitors"], corner_rows),
        "",
        "## Figures",
        "",
        records.table(["Figure"] + names, figure_table(jobs, corners, all_limits)),
        "",
        "## Runs",
        "",
        f"Status and CPU time of each run ({total:.1f} CPU-minutes in all).",
        "",
        records.table(["Testbench"] + names, run_rows),
        "",
        "## Failures and misses",
        "",
        "\n".join(problems) if problems else "None.",
        "",
    ]
    (out / "corners.md").write_text("\n".join(text))


def main(argv=None):
    args = arguments(argv)
    command = "python3 records/corners.py " + " ".join(shlex.quote(word) for word in (argv if argv is not None else sys.argv[1:]))
    config = records.crossing_config("build/records/crossings.toml")
    known_settings = records.settings(config)
    known = {bench["name"] for bench in known_settings["bench"]}
    all_limits = records.limits(known_settings)
    corners = known_settings["corner"]
    if args.corners:
        wanted = args.corners.split(",")
        if unknown := [name for name in wanted if name not in {c["name"] for c in corners}]:
            raise records.RecordError(f"there is no corner {', '.join(unknown)}")
        corners = [next(c for c in corners if c["name"] == name) for name in wanted]
    benches = [name for name in args.benches.split(",") if name]
    jobs = [Job(bench, corner, config, known, all_limits) for corner in corners for bench in benches]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: job.run(args.minutes), jobs))
    for job in done:
        print(f"{job.bench} {job.corner['name']}: {job.status}, {job.cpu_seconds / 60:.1f} CPU-min {job.message}".rstrip())
    out = records.ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    failures = write_sweeps(done, out)
    partial = bool(args.corners) or benches != BENCHES
    write_record(done, corners, all_limits, out, command.strip(), failures, partial)
    print(f"wrote {args.out}/corners.md and {args.out}/sweeps/")
    return int(any(job.status != "ok" for job in done) or bool(failures))


if __name__ == "__main__":
    records.command_line(main, "corners")
