"""Start-up and wake-up at the trimmed codes: the part's own trim, then both starts at those codes and lower.

The trim comes from the part's own DC readings, as in the function bench. A start-up follows a
10 us supply ramp with VREF rising with it, and is read 20 us after the ramp; a wake-up starts
from a settled power-down and is read 20 us after PD falls. Mismatch moves a part's offset code
down by up to 17 codes at 3 sigma (3.37 C of untrimmed spread over 0.206 C a code), and a lower
code puts VOFS where the offset tree conducts least, so the start-up at -20 C, where the tree is
slowest, runs again at that code. Both temperatures run in one ngspice run at the corner's
process and supply, which sets the netlist up once.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from romtherm import macro, measure, sim, transfer  # noqa: E402

MISMATCH_CODES = 17
TEMPS = {"cold": -20.0, "hot": 100.0}
RAMP = 10e-6
SETTLE = 20e-6
WAKE_AT = 1e-6
AVERAGE = 1e-6


def start_lines(tag, corner, wake=True):
    """A start-up from nothing, the running macro at the final supply, then a wake-up from power-down.

    Both supply currents are averaged over the last 1 us, because the trapezoidal rule leaves a
    ripple in them after the ramp and the PD edge.
    """
    start, woken = RAMP + SETTLE, WAKE_AT + SETTLE
    lines = [
        f"alter @vsupply[pwl] = [ 0 0 {RAMP:g} {corner.vdd:g} ]",
        f"alter @vreference[pwl] = [ 0 0 {RAMP * corner.vref / corner.vdd:g} {corner.vref:g} ]",
        "alter @vpowerdown[pulse] = [ 0 0 0 1n 1n 1 2 ]",
        f"tran 100n {start + 100e-9:g}",
        f"meas tran vout_start_{tag} find v(vout) at={start:g}",
        f"meas tran idd_start_{tag} avg i(vsupply) from={start - AVERAGE:g} to={start:g}",
        f"print idd_start_{tag}",

        # the running macro, solved from the typical running state and not from the transient's tail
        "op",
        f"let vout_running_{tag} = v(vout)",
        f"let idd_running_{tag} = i(vsupply)",
        f"print vout_running_{tag} idd_running_{tag}",
    ]
    if not wake:
        return lines
    return lines + [
        # PD high from the start is a settled power-down
        f"alter @vsupply[pwl] = [ 0 {corner.vdd:g} 1 {corner.vdd:g} ]",
        f"alter @vreference[pwl] = [ 0 {corner.vref:g} 1 {corner.vref:g} ]",
        f"alter @vpowerdown[pulse] = [ {corner.vdd:g} 0 {WAKE_AT:g} 10n 10n 1 2 ]",
        f"tran 100n {woken + 100e-9:g}",
        f"meas tran vout_wake_{tag} find v(vout) at={woken:g}",
        f"meas tran idd_wake_{tag} avg i(vsupply) from={woken - AVERAGE:g} to={woken:g}",
        f"print idd_wake_{tag}",
    ]


def deck(corner, ofs_code, gain_code, low_code):
    control = ["option numdgt=12"]
    for place, temp in TEMPS.items():
        control += [f"option temp={temp:g}", *macro.select(ofs_code, gain_code), *start_lines(f"trimmed_{place}", corner)]
    control += [f"option temp={TEMPS['cold']:g}", *macro.select(low_code, gain_code), *start_lines("low_cold", corner, wake=False)]
    return f"""
.include macro.spice
.include nodeset.spice
.param ofs_code={ofs_code} gain_code={gain_code}
vsupply vdd_src 0 dc {{vdd}} pwl(0 0 {RAMP:g} {{vdd}})
vreference vref_src 0 dc {{vref}} pwl(0 0 {RAMP * corner.vref / corner.vdd:g} {{vref}})
.include sampler_tracking.spice

* The 100 ns print step also caps the time step. At sf_cold and -20 C the default tolerances
* read within 30 uV of reltol 1e-4 in two thirds of the time. Device bypass is not used, since
* with it the operating point found a false solution there (VOUT 0.11 V, 0.47 A from VDD).
.save v(vout) i(vsupply)
.control
""" + "\n".join(control) + "\n.endc\n"


def figures(values):
    """Each start's distance from the running macro, in C and in % of supply current, then the worse of each kind."""
    result = {}
    starts = [("start", f"trimmed_{place}") for place in TEMPS] + [("wake", f"trimmed_{place}") for place in TEMPS]
    for start, tag in starts + [("start", "low_cold")]:
        running, current = sim.one(values, f"vout_running_{tag}"), sim.one(values, f"idd_running_{tag}")
        result[f"{start}_{tag}_error_c"] = measure.settled_error_c(
            sim.one(values, f"vout_{start}_{tag}"), running, transfer.SLOPE_V_PER_C)
        result[f"{start}_{tag}_idd_error_pct"] = measure.current_error_pct(sim.one(values, f"idd_{start}_{tag}"), current)
    result["error_c"] = max(value for name, value in result.items() if name.startswith("start") and name.endswith("error_c"))
    result["wakeup_error_c"] = max(value for name, value in result.items() if name.startswith("wake") and name.endswith("error_c"))
    result["idd_error_pct"] = measure.largest([value for name, value in result.items() if name.endswith("idd_error_pct")])
    return result


def main():
    corner = sim.Corner()
    workdir = sim.folder("sim")
    result = macro.trimmed(corner, workdir)
    low_code = max(result.ofs_code - MISMATCH_CODES, 0)
    values = sim.run(corner, deck(corner, result.ofs_code, result.gain_code, low_code), "starts", workdir)
    print(f"ofs_code = {result.ofs_code}")
    print(f"gain_code = {result.gain_code}")
    print(f"low_ofs_code = {low_code}")
    for place in TEMPS:
        print(f"vout_running_{place}_v = {sim.one(values, f'vout_running_trimmed_{place}'):.6f}")
        print(f"idd_running_{place}_ua = {-1e6 * sim.one(values, f'idd_running_trimmed_{place}'):.4f}")
    for name, value in figures(values).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
