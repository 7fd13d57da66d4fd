"""The whole macro on the tester: DC readings, trim, and sweeps over temperature."""

import numpy as np

from romtherm import sim, transfer, trim

RESET_OFS = 256
RESET_GAIN = 16
SECOND_OFS = 320
TRIM_LOW_C = 25.0
TRIM_HIGH_C = 85.0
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


def fixture(ofs_code, gain_code, nodeset=True):
    """The macro at fixed codes on a DC supply, its output held by the tracking sampler."""
    return "\n".join([
        ".include macro.spice",
        ".include nodeset.spice" if nodeset else "",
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


def vout_deck(ofs_code, gain_code, control, reltol="1e-6", abstol="1e-14", vntol="1e-9"):
    """A deck of the whole macro that runs the control lines (see vout_control)."""
    return fixture(ofs_code, gain_code) + vout_control(control, reltol, abstol, vntol)


def dc_points(corner, steps, name, workdir=None, reltol="1e-6", gmin_first=False):
    """VOUT for each (offset code, gain code, temperatures) step, all in one ngspice run.

    The temperatures of a step must be evenly spaced. The codes move by alter on the select
    sources, which keeps the setup of the 2,300-device netlist to once a run. gmin_first skips
    the plain Newton attempt of each point (ngspice's noopiter): it cut the trimmed sweep at
    sf_cold from about 210 to 160 CPU-s, but doubled the offset bench's code sweep.
    """
    workdir = workdir or sim.folder("sim")
    lines = ["option noopiter"] if gmin_first else []
    for ofs_code, gain_code, temps in steps:
        temps = [float(t) for t in temps]
        step = temps[1] - temps[0] if len(temps) > 1 else 1.0
        if len(temps) > 1 and not np.allclose(np.diff(temps), step):
            raise ValueError("temperatures must be evenly spaced")
        lines += select(ofs_code, gain_code)
        lines += [f"dc temp {temps[0]} {temps[-1] + step / 2} {step}", f"wrdata {name}.dat v(vout)", "destroy all"]
    (workdir / f"{name}.dat").unlink(missing_ok=True)
    body = vout_deck(steps[0][0], steps[0][1], lines, reltol)
    sim.run(corner, body, name, workdir)
    found = sim.table(workdir / f"{name}.dat", sum(len(temps) for _, _, temps in steps))
    result, start = [], 0
    for _, _, temps in steps:
        result.append(found[start:start + len(temps)])
        start += len(temps)
    return result


def dc_vout(corner, ofs_code, gain_code, temps, name, workdir=None, reltol="1e-6", gmin_first=False):
    """VOUT at each temperature, from one DC sweep of temperature."""
    return dc_points(corner, [(ofs_code, gain_code, temps)], name, workdir, reltol, gmin_first)[0]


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
    return temps, dc_vout(corner, ofs_code, gain_code, temps, name, workdir, gmin_first=True)
