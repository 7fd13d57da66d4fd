"""Runs the start-up testbench on the macro and on patched copies whose start-up is broken, and records what it reads."""

import argparse
import concurrent.futures
import hashlib
import math
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from romtherm import records  # noqa: E402

ROOT = records.ROOT
WORK = ROOT / "build/work/startup_fault"
SOURCE = WORK / "source"
UNPATCHED = "unpatched"
PATCHES = {
    "tests/faults/startup_no_injector.patch":
        "The start-up injector is taken out of the netlist and the drawn cell of rt_startup.",
    "tests/faults/startup_cascode_sink_su.patch":
        "The injector is taken out as above, and the sink of the cascode bias in rt_core is gated from SU "
        "instead of PDB, which is at VDD when running.",
}
CASES = {UNPATCHED: "The tracked files as they are, with the start-up injector and the cascode-bias sink gated from PDB.",
         **PATCHES}
RECORD = "records/startup_fault.md"
BENCH = "startup"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_cold"]
TEMPERATURES = [-20.0, 100.0]
ERROR = f"{BENCH}.error_c"
CURRENT = f"{BENCH}.idd_error_pct"
FIGURES = ["vout_early", "vout_running", "idd_early_ua", "idd_running_ua", "error_c", "idd_error_pct"]
# below this share of the running current the loop is taken as not started
OFF_SHARE = 0.1


class FaultError(Exception):
    pass


def row(config, figure, bounds):
    """The one row of the configuration on this figure, which must carry every bound named."""
    found = [entry for entry in config["spec"] if entry.get("figure") == figure]
    if len(found) != 1 or any(not isinstance(found[0].get(bound), (int, float)) for bound in bounds):
        raise FaultError(f"{records.CONFIG} must hold exactly one row with {' and '.join(bounds)} on {figure}")
    return found[0]


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="signoff sim runs at once, one core each")
    parser.add_argument("--minutes", type=float, default=20, help="time allowed for one corner")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.minutes <= 0:
        parser.error("-j and --minutes must be positive")
    return args


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True)
    if done.returncode != 0:
        raise FaultError(f"git {' '.join(words)} failed: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def run(command, cwd, log, minutes):
    """Runs a command in its own process group and returns its exit code, output and CPU seconds with its children."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise FaultError(f"{command[0]} did not start: {error}") from None
        deadline = time.monotonic() + minutes * 60
        found = (0, 0, None)
        while not found[0] and time.monotonic() < deadline:
            time.sleep(1)
            found = os.wait4(process.pid, os.WNOHANG)
        timed_out = not found[0]
        if timed_out:
            os.killpg(process.pid, signal.SIGKILL)
            found = os.wait4(process.pid, 0)
    _, status, usage = found
    text = log.read_text(errors="replace")
    return os.waitstatus_to_exitcode(status), text, usage.ru_utime + usage.ru_stime, timed_out


# trees

def folder(case):
    return WORK / Path(case).stem


def copy_source():
    """The tracked files as they stand in the working tree, and the line that says where they came from."""
    commit = git("rev-parse", "HEAD").decode().strip()
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").decode().splitlines() if line]
    if SOURCE.exists():
        shutil.rmtree(SOURCE)
    SOURCE.mkdir(parents=True)
    digest = hashlib.sha256()
    for name in sorted(git("ls-files", "-z").decode().split("\0")):
        source = ROOT / name
        if not name or not os.path.lexists(source):
            continue
        target = SOURCE / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
        digest.update(name.encode() + b"\0")
        digest.update((os.readlink(source).encode() if source.is_symlink() else source.read_bytes()) + b"\0")

    state = f"commit {commit[:12]}"
    if changed:
        state += (f" with {len(changed)} tracked files changed in the working tree "
                  f"(SHA-256 of the copied files {digest.hexdigest()[:12]})")
    return state


def prepare(case, minutes):
    """A drawn copy of the source, patched unless it is the unpatched case, and the offsets that patch reported."""
    tree = folder(case) / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(SOURCE, tree, symlinks=True)

    offsets = []
    if case != UNPATCHED:
        code, text, _, _ = run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / case)], tree,
                               folder(case) / "patch.log", minutes)
        if code != 0:
            raise FaultError(f"{case} does not apply: {text.strip()}")
        offsets = [line.strip() for line in text.splitlines() if line.startswith("Hunk")]

    python = os.environ.get("PYTHON_EXE") or "python3"
    code, text, _, timed_out = run([python, "layout/core.py"], tree, folder(case) / "layout.log", minutes)
    if code != 0 or timed_out:
        raise FaultError(f"layout/core.py failed in {tree}: {text.strip()[-500:]}")
    return offsets


# runs

class Run:
    def __init__(self, case, corner, temperature):
        self.case, self.corner, self.temperature = case, corner, temperature
        self.tree = folder(case) / "tree"
        self.folder = folder(case) / "runs" / corner
        self.command = ["signoff", "sim", records.CONFIG, BENCH, "--corner", corner, "-j", "1", "--out", str(self.folder)]
        self.cpu_seconds = 0.0
        self.figures = {}
        self.verdicts = {}
        self.error = ""

    def start(self, minutes, names):
        code, text, self.cpu_seconds, timed_out = run(self.command, self.tree, self.folder.with_name(self.corner + ".log"),
                                                      minutes)
        groups, rows = records.parse_sim(text)
        if timed_out:
            self.error = f"stopped after {minutes:g} minutes"
        elif faults := [group.fault for group in groups if group.fault]:
            self.error = "; ".join(faults)
        self.verdicts = {name: rows.get(name, ("", ""))[0] for name in names}
        for group in groups:
            if group.bench == BENCH and not group.mismatch:
                self.figures[group.changes.get("temp", self.temperature)] = group.figures
        missing = [f"{name} at {temperature:g} C" for temperature in TEMPERATURES for name in FIGURES
                   if (self.figures.get(temperature) or {}).get(name) is None]
        if not self.error and missing:
            self.error = f"no value for {', '.join(missing)} (exit code {code})"
        # signoff sim also exits with 1 when a row is missed, which is what a dead copy should do
        missed = any(verdict.startswith("missed") for verdict in self.verdicts.values())
        if not self.error and code != 0 and not (code == 1 and missed):
            self.error = f"signoff sim exited with {code}"
        return self


# judging

def judge(figures, error_row, current_row):
    """Whether the loop was off, the start-up row failed and the current row failed, from one run's figures."""
    values = {}
    for name in FIGURES:
        value = figures.get(name)
        value = value[0] if isinstance(value, tuple) else value
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FaultError(f"{name} is {value!r}, not a number")
        values[name] = value
    running = values["idd_running_ua"]
    if running <= 0:
        raise FaultError(f"the running current is {running:g} uA")

    # the printed figures carry five digits, so the percentage is only checked to 0.05 points
    expected = 100 * (values["idd_early_ua"] - running) / running
    if not math.isclose(values["idd_error_pct"], expected, rel_tol=1e-3, abs_tol=0.05):
        raise FaultError(f"idd_error_pct is {values['idd_error_pct']:g}, and the currents give {expected:.4g}")

    current = values["idd_error_pct"]
    return (values["idd_early_ua"] < OFF_SHARE * running, values["error_c"] > error_row["max"],
            current < current_row["min"] or current > current_row["max"])


def bounds(current_row):
    low, high = current_row["min"], current_row["max"]
    return f"±{high:g} %" if low == -high else f"{low:g} to {high:g} %"


# record

def places(pairs):
    names = [f"{corner} at {temperature:g} °C" for corner, temperature in pairs]
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def runs_of(pairs, every):
    if len(pairs) == len(every):
        return f"all {len(every)} runs"
    count = f"{len(pairs)} of {len(every)} runs"
    if len(pairs) > len(every) / 2:
        return f"{count}, all but {places([pair for pair in every if pair not in pairs])}"
    return f"{count} ({places(pairs)})"


def section(case, runs, offsets, error_row, current_row):
    title = "Unpatched macro" if case == UNPATCHED else case
    lines = [f"## {title}", "", CASES[case], ""]
    if offsets:
        lines += [f"The patch applied with offsets ({'; '.join(offsets)}).", ""]
    rows, every, off, fails, current_fails = [], [], [], [], []
    for item in runs:
        for temperature in TEMPERATURES:
            place = (item.corner, temperature)
            every.append(place)
            figures = {name: value[0] for name, value in item.figures[temperature].items() if value is not None}
            stayed_off, failed, current_failed = judge(figures, error_row, current_row)
            for found, pairs in ((stayed_off, off), (failed, fails), (current_failed, current_fails)):
                if found:
                    pairs.append(place)
            rows.append([item.corner, f"{temperature:g}", f"{figures['vout_early']:.5g}", f"{figures['vout_running']:.5g}",
                         f"{figures['idd_early_ua']:.3f}", f"{figures['idd_running_ua']:.3f}", f"{figures['error_c']:.3g}",
                         f"{figures['idd_error_pct']:+.3g}", "yes" if stayed_off else "no",
                         "fails" if failed else "passes", "fails" if current_failed else "passes"])
    lines.append(records.table(["Corner", "Temperature (°C)", "VOUT at 30 us (V)", "Running VOUT (V)", "IDD at 30 us (uA)",
                                "Running IDD (uA)", "Error (°C)", "Current error (%)", "Loop off",
                                f"{error_row['name']}, at most {error_row['max']:g} °C",
                                f"{current_row['name']}, {bounds(current_row)}"], rows))
    lines.append("")
    if off:
        lines.append(f"The loop stayed off in {runs_of(off, every)}.")
    else:
        lines.append(f"The loop started in every one of the {len(every)} runs.")
    for name, failed in ((error_row["name"], fails), (current_row["name"], current_fails)):
        if failed:
            lines.append(f"The {name} row failed in {runs_of(failed, every)}.")
        else:
            lines.append(f"The {name} row was met in every run.")
    if missed := [pair for pair in off if pair not in fails]:
        lines.append(f"At {places(missed)} the loop was off, but the error stayed within the {error_row['name']} row.")
    for place in every:
        late = [name for name, failed in ((error_row["name"], fails), (current_row["name"], current_fails))
                if place in failed and place not in off]
        if late:
            rows_text = f"the {late[0]} row" if len(late) == 1 else f"the {' and '.join(late)} rows"
            lines.append(f"At {places([place])} the loop had started by 30 us, and {rows_text} still failed.")
    return lines + [""]


def record(runs, state, offsets, error_row, current_row, minutes, jobs):
    lines = [
        f"Generated by records/startup_fault.py (make startup-fault) from {state}. Do not edit.",
        "",
        "# Start-up faults",
        "",
        "The start-up testbench was run on a copy of the tracked files and on further copies with each patch below "
        "applied with `patch -p1`. The layout was drawn again in every copy, and the testbench was run at every corner with "
        f"`signoff sim {records.CONFIG} {BENCH} --corner CORNER -j 1`, {jobs} at a time. "
        f"The loop is taken as off when its supply current 30 us after the start of the ramp is under {OFF_SHARE:.0%} "
        f"of the running current. The {error_row['name']} row holds the output within {error_row['max']:g} °C of the "
        f"running macro's, and the {current_row['name']} row holds the supply current within {bounds(current_row)} "
        "of the running macro's, both at -20 and 100 °C.",
        "",
    ]
    for case in CASES:
        lines += section(case, [item for item in runs if item.case == case], offsets[case], error_row, current_row)
    lines += ["## Runs", "", f"Each corner was allowed {minutes:g} minutes.", ""]
    lines.append(records.table(["Case", "Corner", "CPU time (s)", f"{error_row['name']} row verdict",
                                f"{current_row['name']} row verdict"],
                               [[Path(item.case).stem, item.corner, f"{item.cpu_seconds:.0f}",
                                 item.verdicts[error_row["name"]], item.verdicts[current_row["name"]]] for item in runs]))
    lines += ["", f"The runs took {sum(item.cpu_seconds for item in runs):.0f} CPU seconds in all."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = arguments(argv)
    config = records.settings(records.CONFIG)
    error_row = row(config, ERROR, ["max"])
    current_row = row(config, CURRENT, ["min", "max"])
    names = [error_row["name"], current_row["name"]]

    state = copy_source()
    offsets = {case: prepare(case, args.minutes) for case in CASES}
    temperatures = {corner["name"]: float(corner["temp"]) for corner in config["corner"]}
    runs = [Run(case, corner, temperatures.get(corner)) for case in CASES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for item in pool.map(lambda item: item.start(args.minutes, names), runs):
            print(f"{Path(item.case).stem} {item.corner}: {item.error or 'ok'} ({item.cpu_seconds:.0f} CPU s)", flush=True)

    failed = [f"{Path(item.case).stem} {item.corner}: {item.error}" for item in runs if item.error]
    for item in runs:
        if not item.error:
            try:
                for temperature in TEMPERATURES:
                    judge({name: value[0] for name, value in item.figures[temperature].items() if value is not None},
                          error_row, current_row)
            except FaultError as error:
                failed.append(f"{Path(item.case).stem} {item.corner}: {error}")
    if failed:
        raise FaultError("runs failed, so the record is left as it was:\n  " + "\n  ".join(failed))
    (ROOT / RECORD).write_text(record(runs, state, offsets, error_row, current_row, args.minutes, args.jobs))
    print(f"wrote {RECORD}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FaultError, records.RecordError) as error:
        print(f"records/startup_fault.py: {error}", file=sys.stderr)
        sys.exit(2)
