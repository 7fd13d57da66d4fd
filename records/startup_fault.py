"""Runs the start-up testbench on patched copies of the project whose start-up is broken, and records what it reads."""

import argparse
import concurrent.futures
import hashlib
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
PATCHES = {
    "tests/faults/startup_no_injector.patch":
        "The start-up injector is taken out of the netlist and the drawn cell of rt_startup.",
    "tests/faults/startup_cascode_sink_su.patch":
        "The injector is taken out as above, and the sink of the cascode bias in rt_core is gated from SU "
        "instead of VDD.",
}
RECORD = "records/startup_fault.md"
BENCH = "startup"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_cold"]
TEMPERATURES = [-20.0, 100.0]
FIGURES = ["vout_early", "vout_running", "idd_early_ua", "idd_running_ua", "error_c"]
# below this share of the running current the loop is taken as not started
OFF_SHARE = 0.1


class FaultError(Exception):
    pass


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

def folder(patch):
    return WORK / Path(patch).stem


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


def prepare(patch, minutes):
    """A patched and drawn copy of the source, and the offsets that patch reported."""
    tree = folder(patch) / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(SOURCE, tree, symlinks=True)

    code, text, _, _ = run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)], tree,
                           folder(patch) / "patch.log", minutes)
    if code != 0:
        raise FaultError(f"{patch} does not apply: {text.strip()}")
    offsets = [line.strip() for line in text.splitlines() if line.startswith("Hunk")]

    python = os.environ.get("PYTHON_EXE") or "python3"
    code, text, _, timed_out = run([python, "layout/core.py"], tree, folder(patch) / "layout.log", minutes)
    if code != 0 or timed_out:
        raise FaultError(f"layout/core.py failed in {tree}: {text.strip()[-500:]}")
    return offsets


# runs

class Run:
    def __init__(self, patch, corner, temperature):
        self.patch, self.corner, self.temperature = patch, corner, temperature
        self.tree = folder(patch) / "tree"
        self.folder = folder(patch) / "runs" / corner
        self.command = ["signoff", "sim", records.CONFIG, BENCH, "--corner", corner, "-j", "1", "--out", str(self.folder)]
        self.cpu_seconds = 0.0
        self.figures = {}
        self.row = ""
        self.error = ""

    def start(self, minutes):
        code, text, self.cpu_seconds, timed_out = run(self.command, self.tree, self.folder.with_name(self.corner + ".log"),
                                                      minutes)
        groups, rows = records.parse_sim(text)
        if timed_out:
            self.error = f"stopped after {minutes:g} minutes"
        elif faults := [group.fault for group in groups if group.fault]:
            self.error = "; ".join(faults)
        self.row = rows.get(BENCH, ("", ""))[0]
        for group in groups:
            if group.bench == BENCH and not group.mismatch:
                self.figures[group.changes.get("temp", self.temperature)] = group.figures
        missing = [f"{name} at {temperature:g} C" for temperature in TEMPERATURES for name in FIGURES
                   if (self.figures.get(temperature) or {}).get(name) is None]
        if not self.error and missing:
            self.error = f"no value for {', '.join(missing)} (exit code {code})"
        # signoff sim also exits with 1 when the row is missed, which is what a dead copy should do
        if not self.error and code != 0 and not (code == 1 and self.row.startswith("missed")):
            self.error = f"signoff sim exited with {code}"
        return self


def readings(item, temperature):
    figures = {name: value[0] for name, value in item.figures[temperature].items() if value is not None}
    return figures, figures["idd_early_ua"] < OFF_SHARE * figures["idd_running_ua"]


def places(pairs):
    names = [f"{corner} at {temperature:g} °C" for corner, temperature in pairs]
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def runs_of(pairs, every):
    count = f"{len(pairs)} of {len(every)} runs"
    if len(pairs) == len(every):
        return count
    if len(pairs) > len(every) / 2:
        return f"{count}, all but {places([pair for pair in every if pair not in pairs])}"
    return f"{count} ({places(pairs)})"


def section(patch, runs, offsets, limit):
    lines = [f"## {patch}", "", PATCHES[patch], ""]
    if offsets:
        lines += [f"The patch applied with offsets ({'; '.join(offsets)}).", ""]
    rows, every, off, fails = [], [], [], []
    for item in runs:
        for temperature in TEMPERATURES:
            every.append((item.corner, temperature))
            figures, stayed_off = readings(item, temperature)
            failed = figures["error_c"] > limit
            if stayed_off:
                off.append((item.corner, temperature))
            if failed:
                fails.append((item.corner, temperature))
            rows.append([item.corner, f"{temperature:g}", f"{figures['vout_early']:.5g}", f"{figures['vout_running']:.5g}",
                         f"{figures['idd_early_ua']:.3f}", f"{figures['idd_running_ua']:.3f}", f"{figures['error_c']:.3g}",
                         "yes" if stayed_off else "no", "fails" if failed else "passes"])
    lines.append(records.table(["Corner", "Temperature (°C)", "VOUT at 30 us (V)", "Running VOUT (V)", "IDD at 30 us (uA)",
                                "Running IDD (uA)", "Error (°C)", "Loop off", f"Limit {limit:g} °C"], rows))
    lines.append("")
    if off:
        lines.append(f"The loop stayed off in {runs_of(off, every)}.")
    else:
        lines.append(f"The loop started in every one of the {len(every)} runs.")
    if fails:
        lines.append(f"The error exceeded the limit in {runs_of(fails, every)}, so the start-up row fails.")
    else:
        lines.append("The error stayed within the limit in every run, so the start-up row passes.")
    if missed := [pair for pair in off if pair not in fails]:
        lines.append(f"At {places(missed)} the loop was off, but the error stayed within the limit.")
    if late := [pair for pair in fails if pair not in off]:
        lines.append(f"At {places(late)} the loop had started by 30 us, and the error still exceeded the limit.")
    return lines + [""]


def record(runs, state, offsets, limit, minutes):
    lines = [
        f"Generated by records/startup_fault.py (make startup-fault) from {state}. Do not edit.",
        "",
        "# Start-up faults",
        "",
        "Each patch below was applied with `patch -p1` to a copy of the tracked files, the layout was drawn again, "
        "and the start-up testbench was run at every corner with "
        f"`signoff sim {records.CONFIG} {BENCH} --corner CORNER -j 1`, two runs at once. "
        f"The loop is taken as off when its supply current 30 us after the start of the ramp is under {OFF_SHARE:.0%} "
        f"of the running current. The limit of the start-up row is {limit:g} °C.",
        "",
    ]
    for patch in PATCHES:
        lines += section(patch, [item for item in runs if item.patch == patch], offsets[patch], limit)
    lines += ["## Runs", "", f"Each corner was allowed {minutes:g} minutes.", ""]
    lines.append(records.table(["Patch", "Corner", "CPU time (s)", "signoff sim row verdict"],
                               [[Path(item.patch).stem, item.corner, f"{item.cpu_seconds:.0f}", item.row] for item in runs]))
    lines += ["", f"The runs took {sum(item.cpu_seconds for item in runs):.0f} CPU seconds in all."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = arguments(argv)
    config = records.settings(records.CONFIG)
    limits = [row for row in config["spec"] if row.get("figure") == f"{BENCH}.error_c"]
    if len(limits) != 1 or "max" not in limits[0]:
        raise FaultError(f"{records.CONFIG} must hold exactly one row with a max on {BENCH}.error_c")

    state = copy_source()
    offsets = {patch: prepare(patch, args.minutes) for patch in PATCHES}
    temperatures = {corner["name"]: float(corner["temp"]) for corner in config["corner"]}
    runs = [Run(patch, corner, temperatures.get(corner)) for patch in PATCHES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for item in pool.map(lambda item: item.start(args.minutes), runs):
            print(f"{Path(item.patch).stem} {item.corner}: {item.error or 'ok'} ({item.cpu_seconds:.0f} CPU s)", flush=True)

    failed = [f"{Path(item.patch).stem} {item.corner}: {item.error}" for item in runs if item.error]
    if failed:
        raise FaultError("runs failed, so the record is left as it was:\n  " + "\n  ".join(failed))
    (ROOT / RECORD).write_text(record(runs, state, offsets, limits[0]["max"], args.minutes))
    print(f"wrote {RECORD}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FaultError, records.RecordError) as error:
        print(f"records/startup_fault.py: {error}", file=sys.stderr)
        sys.exit(2)
