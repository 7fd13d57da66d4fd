"""ngspice runs of the whole macro for the command benches and make targets."""

import os
import re
import resource
import subprocess

import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("rt_pdbuf", "rt_core", "rt_startup", "rt_offset_trim", "rt_gain_trim", "rt_ota", "rt_sampler")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|"
                     r"Unable to open|could not find|singular matrix|source stepping failed|Transient op", re.I | re.M)


class SimulationError(Exception):
    pass


class Corner:
    """The conditions of a run: from signoff's environment when it runs a bench, else typical."""

    def __init__(self, process=None, vdd=None, temp=None, vref=None):
        env = os.environ
        self.name = env.get("SIGNOFF_CORNER", process or "tt")
        self.process = process or env.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(vdd if vdd is not None else env.get("SIGNOFF_VDD", 1.8))
        self.temp = float(temp if temp is not None else env.get("SIGNOFF_TEMP", 27))
        self.vref = float(vref if vref is not None else env.get("SIGNOFF_VREF", 1.2))
        self.under_signoff = "SIGNOFF_HEADER" in env

    def header(self):
        env = os.environ
        if self.under_signoff:
            lines = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
        else:
            kit = Path(env.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
            lines = [f'.lib "{kit}" {self.process}', f".temp {self.temp}", ".option klu"]
            lines += [f'.include "{ROOT / "circuit" / (leaf + ".spice")}"' for leaf in LEAVES]
        # the last .param wins, so the run's own supply follows the corner's
        lines += [f".param vdd={self.vdd} vref={self.vref}"]
        return "\n".join(lines)


def folder(name):
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "runs"
    path = base / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(corner, body, name, workdir=None, minutes=30, kit=True):
    """Runs one deck and returns {name: [values]} of its 'name = value' lines.

    Without kit the deck gets only the corner's temperature and parameters, for decks of the
    behavioural model alone.
    """
    workdir = Path(workdir or folder("sim"))
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    text = re.sub(r"(?m)^\.include\s+(\S+)", lambda m: _absolute(m[1]), body)
    header = corner.header() if kit else f".temp {corner.temp}\n.param vdd={corner.vdd} vref={corner.vref}"
    deck.write_text(f"* {name}\n{header}\n{text}\n.end\n")
    started = _child_seconds()
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True, timeout=minutes * 60,
                              env=_environment())
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran over {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILURE.search(done.stdout + done.stderr):
        match = FAILURE.search(done.stdout + done.stderr)
        raise SimulationError(f"{deck}: ngspice failed ({match[0] if match else 'exit code ' + str(done.returncode)}); see {log}")
    values = {}
    for line in done.stdout.splitlines():
        found = VALUE.match(line)
        if found:
            values.setdefault(found[1].lower(), []).append(float(found[2]))
    cpu = _child_seconds() - started
    (workdir / f"{name}.cpu").write_text(f"{cpu:.2f}\n")
    return values


def table(path, rows):
    """The last column of a wrdata file (appended runs too), checked for its row count."""
    data = _rows(path)
    if len(data) != rows:
        raise SimulationError(f"{path}: {len(data)} rows where {rows} were expected")
    return np.array([row[-1] for row in data])


def columns(path, rows, count):
    """Every value column of a wrdata file with one scale column, checked for its shape."""
    data = _rows(path)
    if len(data) != rows or any(len(row) != count + 1 for row in data):
        raise SimulationError(f"{path}: expected {rows} rows of {count} values after the scale")
    return np.array(data)[:, 1:]


def _rows(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from None
    data = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].isalpha():
            continue
        try:
            data.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}: unreadable line {line!r}") from None
    return data


def one(values, name):
    if name not in values:
        raise SimulationError(f"the run printed no {name}")
    return values[name][-1]


def _absolute(path):
    path = path.strip("'\"")
    if not os.path.isabs(path):
        path = str((ROOT / "bench" / path).resolve())
    return f'.include "{path}"'


def _environment():
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        init = ROOT / "build" / "spiceinit"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
        env["SPICE_USERINIT_DIR"] = str(init)
    return env


def _child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
