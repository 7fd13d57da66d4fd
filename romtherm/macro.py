"""The whole macro on the tester: DC readings, trim, and sweeps over temperature."""

import re
from pathlib import Path

import numpy as np

from romtherm import sim, transfer, trim

RESET_OFS = 256
RESET_GAIN = 16
SECOND_OFS = 320
TRIM_LOW_C = 25.0
TRIM_HIGH_C = 85.0
# the temperature of the operating point that seeds every DC run of a run folder
NODESET_C = TRIM_LOW_C
# the nodes of a nodeset: the core, the amplifier and the start-up, whose loops decide where
# Newton lands, and the nets between them (under the macro's instance, but for VOUT and SAMPLE)
NODESET_BLOCKS = ("xcore.", "xota.", "xstartup.")
NODESET_NETS = ("pbias", "pcas", "su", "vfb", "vofs", "vsense", "nb")
NODESET_OUTPUTS = ("vout", "sample")
SAMPLER_TRACKING = """
vadc vdd_adc 0 {vdd}
vclock clock_src 0 {vdd}
rclock clock_src clock 1k
vclear clear_src 0 0
rclear clear_src clear 1k
xadc vdd_adc 0 vout clock clear sample rt_sampler
"""


def select(ofs_code, gain_code):
    """Control lines that set both codes through the select sources of bench/codes.spice."""
    lines = [f"alter vofs_sel{k} dc = {(ofs_code >> k) & 1}" for k in range(9)]
    return lines + [f"alter vgain_sel{k} dc = {(gain_code >> k) & 1}" for k in range(5)]


def fixture(ofs_code, gain_code, nodeset="nodeset.spice"):
    """The macro at fixed codes on a DC supply, its output held by the tracking sampler.

    nodeset is a file of .nodeset lines (bench/nodeset.spice unless a run folder has its own), or None.
    """
    return "\n".join([
        ".include macro.spice",
        f".include {nodeset}" if nodeset else "",
        f".param ofs_code={ofs_code} gain_code={gain_code}",
        "vsupply vdd_src 0 {vdd}",
        "vreference vref_src 0 {vref}",
        SAMPLER_TRACKING,
    ])


def vout_control(control, reltol="1e-6", abstol="1e-14", vntol="1e-9"):
    """Options and a control block that runs the control lines, saving VOUT alone and appending wrdata."""
    return f"""
.option reltol={reltol} abstol={abstol} vntol={vntol}
.save v(vout)
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=12
""" + "\n".join(control) + "\n.endc\n"


def vout_deck(ofs_code, gain_code, control, reltol="1e-6", abstol="1e-14", vntol="1e-9", nodeset="nodeset.spice"):
    """A deck of the whole macro that runs the control lines (see vout_control)."""
    return fixture(ofs_code, gain_code, nodeset) + vout_control(control, reltol, abstol, vntol)


def operating_point(corner, workdir):
    """The macro's operating point at this corner and 25 C, as a nodeset for the DC runs of workdir.

    A DC sweep whose first point needs gmin stepping falls back to it at every later point too:
    at sf_cold from bench/nodeset.spice (tt, 1.8 V) the trimmed sweep took 206 CPU-s, and from
    this corner's own point plain Newton carried it from -5 to 100 C. The point is solved once a
    process, folder and corner: by the first DC run (dc_points), or else by a run of its own.
    """
    return _solved(corner, workdir, "operating", lambda: fixture(RESET_OFS, RESET_GAIN), "xdut.")


# the block decks of bench/block.spice with the amplifier in place (the gain and model benches)
BLOCK_DECK = f"""
.include block.spice
.param ofs_code={RESET_OFS} gain_code={RESET_GAIN}
xota vdd 0 vofs vfb vout pbias pcas pdi pdb rt_ota
"""


def block_point(corner, workdir):
    """The operating point of BLOCK_DECK at this corner and 25 C, as a nodeset for its DC runs (see operating_point)."""
    def deck():
        first = Path(workdir) / "block_first.spice"
        first.write_text((sim.ROOT / "bench" / "nodeset.spice").read_text().replace("v(xdut.", "v("))
        return BLOCK_DECK + f".include {first}\n"

    return _solved(corner, workdir, "block", deck, "")


def nodeset_lines(text, prefix):
    """.nodeset lines, sorted by node, of the core, amplifier and start-up nodes in ngspice's 'name = value' lines.

    prefix is the macro's instance ("xdut.") or "" for the block decks.
    """
    blocks = tuple(prefix + block for block in NODESET_BLOCKS)
    nets = {prefix + net for net in NODESET_NETS} | set(NODESET_OUTPUTS)
    found = sorted((node, float(value)) for node, value in re.findall(r"(?m)^(\S+) = (\S+)$", text)
                   if "#" not in node and (node.startswith(blocks) or node in nets))
    if not {node for node, _ in found} >= nets or not any(node.startswith(blocks) for node, _ in found):
        raise sim.SimulationError("the operating point lacks the macro's nets")
    return [f".nodeset v({node})={value:.6f}" for node, value in found]


# the nodeset files that this process solved and wrote: {path: (corner key, text)}
_written = {}


def _solved(corner, workdir, name, deck, prefix):
    """Solves deck() unless this process has already written its point for this folder and corner."""
    path = _operating_path(corner, workdir, name)
    if not _ours(corner, path):
        path.with_suffix(".txt").unlink(missing_ok=True)
        sim.run(corner, deck() + "\n.control\n" + "\n".join(_operating_lines(path)) + "\n.endc\n", path.stem, workdir)
        _keep_operating(corner, path, prefix)
    return path


def _corner_key(corner):
    return corner.name, corner.process, corner.vdd, corner.temp, corner.vref, corner.header()


def _ours(corner, path):
    """Whether path holds the point that this process wrote for this corner.

    A point left in the folder by an earlier process may come from another circuit, temperature,
    or resistor or capacitor corner, and Newton can follow it to the core's second solution
    (VSENSE near 0.573 V), so it is solved again and overwritten. The text is compared as well,
    in case another process has written the same file since.
    """
    kept = _written.get(path.resolve())
    if kept is None or kept[0] != _corner_key(corner):
        return False
    try:
        return path.read_text() == kept[1]
    except OSError:
        return False


def _operating_path(corner, workdir, name):
    return Path(workdir) / f"{name}_{corner.name}_{corner.process}_{corner.vdd:g}_{corner.temp:g}_{corner.vref:g}.spice"


def _operating_lines(path):
    """Control lines that solve the deck at NODESET_C and its codes and print every node to a file.

    The temperature option holds for later analyses too, so only DC sweeps of temperature may follow.
    """
    return [f"option temp={NODESET_C}", "save all", "op", f"print line all > {path.stem}.txt", "destroy all"]


def _keep_operating(corner, path, prefix):
    """Writes the nodes printed by _operating_lines under prefix as the .nodeset lines of path."""
    printed = path.with_suffix(".txt")
    try:
        lines = nodeset_lines(printed.read_text(), prefix)
    except OSError as error:
        raise sim.SimulationError(f"{printed}: {error}") from None
    except sim.SimulationError as error:
        raise sim.SimulationError(f"{printed}: {error}") from None
    header = f"* operating point at {corner.name} and {NODESET_C} C; written by romtherm/macro.py and read only by the process that wrote it"
    text = "\n".join([header] + lines) + "\n"
    path.write_text(text)
    _written[path.resolve()] = (_corner_key(corner), text)


def sweep_lines(temps, write):
    """Control lines that sweep temperature outward from the point nearest the nodeset's 25 C.

    The first point of a sweep starts from the nodeset and each later one from the point before;
    once a point has needed gmin stepping, every later point of that sweep needed it too. From
    the corner's own operating point (operating_point) plain Newton carries both sweeps down to
    -5 C at every corner; from -10 C down each point still falls back to gmin stepping, which the
    start-up's sense node causes (doc/failures.rst). Returns the lines and, for each row written,
    its index in temps.
    """
    temps = [float(t) for t in temps]
    step = temps[1] - temps[0] if len(temps) > 1 else 1.0
    if len(temps) > 1 and not np.allclose(np.diff(temps), step):
        raise ValueError("temperatures must be evenly spaced")
    first = min(range(len(temps)), key=lambda k: abs(temps[k] - NODESET_C))
    lines = [f"dc temp {temps[first]} {temps[-1] + step / 2} {step}", write, "destroy all"]
    order = list(range(first, len(temps)))
    if first > 0:
        lines += [f"dc temp {temps[first - 1]} {temps[0] - step / 2} {-step}", write, "destroy all"]
        order += list(range(first - 1, -1, -1))
    return lines, order


def in_order(rows, order):
    """Rows written in the order of sweep_lines, put back in the order of the temperatures."""
    result = np.empty_like(rows)
    result[np.array(order)] = rows
    return result


def dc_points(corner, steps, name, workdir=None, reltol="1e-6"):
    """VOUT for each (offset code, gain code, temperatures) step, all in one ngspice run.

    The temperatures of a step must be evenly spaced. The codes move by alter on the select
    sources, which keeps the setup of the 2,300-device netlist to once a run. The first DC run of
    a process in a folder starts from bench/nodeset.spice and solves the operating point as well,
    and the later ones start from that point.
    """
    workdir = workdir or sim.folder("sim")
    operating = _operating_path(corner, workdir, "operating")
    known = _ours(corner, operating)
    if not known:
        operating.with_suffix(".txt").unlink(missing_ok=True)
    lines, orders = [] if known else _operating_lines(operating), []
    for ofs_code, gain_code, temps in steps:
        sweep, order = sweep_lines(temps, f"wrdata {name}.dat v(vout)")
        lines += select(ofs_code, gain_code) + sweep
        orders.append(order)
    (workdir / f"{name}.dat").unlink(missing_ok=True)
    body = vout_deck(steps[0][0], steps[0][1], lines, reltol, nodeset=operating if known else "nodeset.spice")
    sim.run(corner, body, name, workdir)
    if not known:
        _keep_operating(corner, operating, "xdut.")
    found = sim.table(workdir / f"{name}.dat", sum(len(temps) for _, _, temps in steps))
    result, start = [], 0
    for (_, _, temps), order in zip(steps, orders):
        result.append(in_order(found[start:start + len(temps)], order))
        start += len(temps)
    return result


def dc_vout(corner, ofs_code, gain_code, temps, name, workdir=None, reltol="1e-6"):
    """VOUT at each temperature, from DC sweeps of temperature."""
    return dc_points(corner, [(ofs_code, gain_code, temps)], name, workdir, reltol)[0]


def readings(corner, workdir=None):
    pivot, other = dc_points(corner, [(RESET_OFS, RESET_GAIN, [TRIM_LOW_C, TRIM_HIGH_C]),
                                      (SECOND_OFS, RESET_GAIN, [TRIM_LOW_C])], "readings", workdir)
    return [trim.Reading(TRIM_LOW_C, float(pivot[0]), RESET_OFS, RESET_GAIN),
            trim.Reading(TRIM_HIGH_C, float(pivot[1]), RESET_OFS, RESET_GAIN),
            trim.Reading(TRIM_LOW_C, float(other[0]), SECOND_OFS, RESET_GAIN)]


def trimmed(corner, workdir=None, tables=None):
    """The codes that the trim script gives from this part's own three readings."""
    tables = tables or trim.load_tables()
    return trim.compute(readings(corner, workdir), tables, corner.vref)


def sweep(corner, ofs_code, gain_code, name="sweep", workdir=None, step=5.0):
    temps = np.arange(transfer.LOW_C, transfer.HIGH_C + step / 2, step)
    return temps, dc_vout(corner, ofs_code, gain_code, temps, name, workdir)


def sweeps(corner, codes, name="sweeps", workdir=None, step=5.0):
    """(temperatures, VOUT at each (offset code, gain code) pair), all swept in one ngspice run."""
    temps = np.arange(transfer.LOW_C, transfer.HIGH_C + step / 2, step)
    return temps, dc_points(corner, [(ofs_code, gain_code, temps) for ofs_code, gain_code in codes], name, workdir)


def write_sweep(path, temps, vout):
    """A sweep as (temperature, VOUT) rows, in the form of ngspice's wrdata with one scale column."""
    lines = ["temp-sweep v(vout)"] + [f"{temp:.6e} {volts:.12e}" for temp, volts in zip(temps, vout)]
    Path(path).write_text("\n".join(lines) + "\n")
