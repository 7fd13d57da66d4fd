"""Model bench: block runs, the fit of model/romtherm_trim.va, and the model against the whole macro, running and waking."""

import json
import sys
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from romtherm import macro, model, sim, transfer, trim  # noqa: E402

CORE_TEMPS = np.arange(-20.0, 100.5, 15.0)
SWEEP_TEMPS = np.arange(transfer.LOW_C, transfer.HIGH_C + 5.0, 10.0)
OTA_TEMPS = np.arange(-20.0, 100.5, 10.0)
FAR_STEP_V = 0.1
OPTIONS = ".option reltol=1e-7 abstol=1e-15 vntol=1e-10"
WRITE = "set wr_singlescale\nset wr_vecnames\nset appendwrite\noption numdgt=12"
WAKE_STEP_S = 200e-9
WAKE_STOP_S = 20e-6
WAKE_EDGE_S = 10e-9
# wake_tau of the model's DC runs, which do not depend on it, until the wake-up fit
WAKE_TAU_START_S = 2e-6

CORE = f"""
.include codes.spice
vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 2
* power-down buffers with PD low, as in the macro
vpowerdown pd 0 0
xpdbuf vdd 0 pd pdi pdb rt_pdbuf
xcore vdd 0 vsense pbias pcas su nb pdi pdb rt_core
xstartup vdd 0 su nb pdi rt_startup
xgain vdd 0 vsense far gain0 gain1 gain2 gain3 gain4 vfb rt_gain_trim
cfb vfb 0 140f

* far end of the chain on the trimmed output line
bline line 0 v = {transfer.VOUT_AT_PIVOT_V} + {transfer.SLOPE_V_PER_C} * (temper - {transfer.PIVOT_C})
vshift far line 0
{OPTIONS}
.control
{WRITE}
dc temp {CORE_TEMPS[0]} {CORE_TEMPS[-1] + 1} {CORE_TEMPS[1] - CORE_TEMPS[0]}
wrdata core_line.dat v(far) v(vsense) i(vshift)
destroy all
alter vshift dc = {FAR_STEP_V}
dc temp {CORE_TEMPS[0]} {CORE_TEMPS[-1] + 1} {CORE_TEMPS[1] - CORE_TEMPS[0]}
wrdata core_shifted.dat v(far) v(vsense) i(vshift)
destroy all
alter vshift dc = 0
alter vsupply dc = OTHER_VDD
dc temp {CORE_TEMPS[0]} {CORE_TEMPS[-1] + 1} {CORE_TEMPS[1] - CORE_TEMPS[0]}
wrdata core_supply.dat v(far) v(vsense) i(vshift)
.endc
"""

OFFSET = f"""
.include codes.spice
vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 2
vreference vref_src 0 {{vref}}
rreference vref_src vref 100
* PDB at VDD, as the macro's PD buffer gives it when running, through its output resistance
rpowerup vdd pdb 1k
xtrim vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 ofs8 vofs pdb rt_offset_trim
cgate vofs 0 50f
* The default gmin stays, as in every run of the macro. Its shunt across each junction of the
* tree's 2,062 devices loads the string by a few nA and lowers VOFS by up to 0.18 mV at tt, so
* the fit must see the same load as the macro that it is compared with.
{OPTIONS}
.control
{WRITE}
FIRST
dc temp {CORE_TEMPS[0]} {CORE_TEMPS[-1] + 1} {CORE_TEMPS[1] - CORE_TEMPS[0]}
wrdata offset_ends.dat v(vref) v(vofs) i(vreference)
destroy all
LAST
dc temp {CORE_TEMPS[0]} {CORE_TEMPS[-1] + 1} {CORE_TEMPS[1] - CORE_TEMPS[0]}
wrdata offset_ends.dat v(vref) v(vofs) i(vreference)
.endc
"""


def core_runs(corner, workdir):
    other = 1.98 if corner.vdd < 1.8 else 1.62
    for name in ("core_line", "core_shifted", "core_supply"):
        (workdir / f"{name}.dat").unlink(missing_ok=True)
    sim.run(corner, CORE.replace("OTHER_VDD", str(other)), "core", workdir)
    runs = []
    for name, vdd in (("core_line", corner.vdd), ("core_shifted", corner.vdd), ("core_supply", other)):
        far, vsense, current = sim.columns(workdir / f"{name}.dat", len(CORE_TEMPS), 3).T
        # the source's current flows from the line into the far end
        runs.append(model.CoreRun(CORE_TEMPS, vdd, far, vsense, -current))
    return runs


def offset_run(corner, workdir):
    (workdir / "offset_ends.dat").unlink(missing_ok=True)
    body = OFFSET.replace("FIRST", "\n".join(macro.select(0, macro.RESET_GAIN)[:9]))
    body = body.replace("LAST", "\n".join(macro.select(model.OFS_LAST, macro.RESET_GAIN)[:9]))
    sim.run(corner, body, "offset", workdir)
    first, last = sim.columns(workdir / "offset_ends.dat", 2 * len(CORE_TEMPS), 3).reshape(2, len(CORE_TEMPS), 3)
    current = float(np.interp(25.0, CORE_TEMPS, -first[:, 2]))
    return model.OffsetRun(CORE_TEMPS, first[:, 0], first[:, 1], last[:, 1], current)


def gain_run(corner, workdir):
    """Tap voltages at every gain code at 25 C, then the reset code over temperature."""
    control = ["option temp=25", "dc vofs 0.85 1.3 0.05", f"meas dc vofs_v when v(vout) = {transfer.VOUT_AT_PIVOT_V}",
               "alter vofs dc = vofs_v", 'echo "vofs_v = $&vofs_v"', "destroy all"]
    for code in range(model.GAIN_CODES):
        control += [*macro.select(macro.RESET_OFS, code)[9:], "dc temp 25 25.5 1",
                    "wrdata gain_taps.dat v(vofs) v(vsense) v(vfb) v(vout)", "destroy all"]
    control += [*macro.select(macro.RESET_OFS, model.GAIN_RESET)[9:],
                f"dc temp {OTA_TEMPS[0]} {OTA_TEMPS[-1] + 1} {OTA_TEMPS[1] - OTA_TEMPS[0]}",
                "wrdata gain_ota.dat v(vofs) v(vsense) v(vfb) v(vout)"]
    for name in ("gain_taps", "gain_ota"):
        (workdir / f"{name}.dat").unlink(missing_ok=True)
    body = macro.BLOCK_DECK + f"""
.include {macro.block_point(corner, workdir)}
{OPTIONS}
.control
{WRITE}
""" + "\n".join(control) + "\n.endc\n"
    sim.run(corner, body, "gain", workdir)
    taps = sim.columns(workdir / "gain_taps.dat", model.GAIN_CODES, 4).T
    ota = sim.columns(workdir / "gain_ota.dat", len(OTA_TEMPS), 4).T
    return model.GainRun(*taps, OTA_TEMPS, *ota)


def wake_lines(corner, name):
    """Control lines of a transient with PD high from the start and falling at time 0.

    The transient runs at ngspice's default tolerances, as the wake-up testbench does, and its
    operating point is in power-down. Device bypass is turned on, which keeps a transistor's last
    evaluation while its terminals move by less than the tolerances. It halves the CPU time of
    the macro's wake-up and moves wake_tau by about 0.2 % and the settled VOUT by 0.03 mV at tt.
    """
    return ["option reltol=1e-3 abstol=1e-12 vntol=1e-6 bypass=1",
            f"alter @vpowerdown[pulse] = [ {corner.vdd} 0 0 {WAKE_EDGE_S} {WAKE_EDGE_S} 1 2 ]",
            f"tran {WAKE_STEP_S} {WAKE_STOP_S}", f"wrdata {name}.dat time v(vout) i(vsupply)",
            "let wake_points = length(time)", "print wake_points"]


def wake_result(values, path):
    """The wake-up run and the supply current drawn at each of its points."""
    time, vout, supply = sim.columns(path, int(sim.one(values, "wake_points")), 3).T
    return model.WakeRun(time, vout), -supply


def macro_sweep(corner, ofs_code, gain_code, workdir):
    """The whole macro at the trimmed codes: VOUT, VSENSE, VOFS, VREF and the supply current, then its wake-up.

    The wake-up transient shares the run of the sweeps to avoid a second setup of the netlist.
    """
    for name in ("macro_sweep", "macro_wake"):
        (workdir / f"{name}.dat").unlink(missing_ok=True)
    lines, order = macro.sweep_lines(SWEEP_TEMPS, "wrdata macro_sweep.dat v(vout) v(xdut.vsense) v(xdut.vofs) v(vref) i(vsupply)")
    body = macro.fixture(ofs_code, gain_code, macro.operating_point(corner, workdir)) + f"""
.option reltol=1e-6 abstol=1e-14 vntol=1e-9
.save v(vout) v(xdut.vsense) v(xdut.vofs) v(vref) i(vsupply)
.control
{WRITE}
""" + "\n".join(lines + wake_lines(corner, "macro_wake")) + "\n.endc\n"
    values = sim.run(corner, body, "macro_sweep", workdir)
    sweep = macro.in_order(sim.columns(workdir / "macro_sweep.dat", len(SWEEP_TEMPS), 5), order).T
    return sweep, wake_result(values, workdir / "macro_wake.dat")


def model_fixture(params, ofs_code, gain_code):
    """The compiled model in the macro's fixture, PD driven as in bench/macro.spice."""
    return f"""
{params.card("romtherm_model")}
.include codes.spice
.param ofs_code={ofs_code} gain_code={gain_code}
vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 2
vreference vref_src 0 {{vref}}
rreference vref_src vref 100
cvout vout 0 50f
vpowerdown pd_src 0 dc 0 pulse(0 0 0 1n 1n 1 2)
rpowerdown pd_src pd 1k
ndut vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 ofs8 gain0 gain1 gain2 gain3 gain4 vout pd romtherm_model
.include sampler_tracking.spice
"""


def model_wake(corner, params, library, ofs_code, gain_code, workdir):
    """The compiled model through the wake-up transient of the macro."""
    (workdir / "model_wake.dat").unlink(missing_ok=True)
    body = model_fixture(params, ofs_code, gain_code) + f"""
.control
pre_osdi {library}
{WRITE}
""" + "\n".join(wake_lines(corner, "model_wake")) + "\n.endc\n"
    values = sim.run(corner, body, "model_wake", workdir)
    return wake_result(values, workdir / "model_wake.dat")


def model_points(corner, params, library, steps, name, workdir):
    """VOUT and VREF of the compiled model in the macro's fixture, for each (offset code, gain code, temperatures)."""
    control = []
    for ofs_code, gain_code, temps in steps:
        step = temps[1] - temps[0] if len(temps) > 1 else 1.0
        control += [*macro.select(ofs_code, gain_code), f"dc temp {temps[0]} {temps[-1] + step / 2} {step}",
                    f"wrdata {name}.dat v(vout) v(vref)", "destroy all"]
    (workdir / f"{name}.dat").unlink(missing_ok=True)
    body = model_fixture(params, steps[0][0], steps[0][1]) + f"""
.option reltol=1e-7 abstol=1e-15 vntol=1e-10
.control
pre_osdi {library}
{WRITE}
""" + "\n".join(control) + "\n.endc\n"
    sim.run(corner, body, name, workdir)
    found = sim.columns(workdir / f"{name}.dat", sum(len(temps) for _, _, temps in steps), 2)
    result, start = [], 0
    for _, _, temps in steps:
        result.append(found[start:start + len(temps)].T)
        start += len(temps)
    return result


def model_trim(corner, params, library, workdir):
    """The codes that the trim script gives from the model's three readings."""
    (pivot, _), (other, _) = model_points(corner, params, library, [
        (macro.RESET_OFS, macro.RESET_GAIN, [macro.TRIM_LOW_C, macro.TRIM_HIGH_C]),
        (macro.SECOND_OFS, macro.RESET_GAIN, [macro.TRIM_LOW_C])], "model_readings", workdir)
    readings = [trim.Reading(macro.TRIM_LOW_C, float(pivot[0]), macro.RESET_OFS, macro.RESET_GAIN),
                trim.Reading(macro.TRIM_HIGH_C, float(pivot[1]), macro.RESET_OFS, macro.RESET_GAIN),
                trim.Reading(macro.TRIM_LOW_C, float(other[0]), macro.SECOND_OFS, macro.RESET_GAIN)]
    return trim.compute(readings, trim.load_tables(), corner.vref)


def main():
    corner = sim.Corner()
    workdir = sim.folder("sim")

    # block runs and the fit
    line, shifted, other_supply = core_runs(corner, workdir)
    offset = offset_run(corner, workdir)
    gain = gain_run(corner, workdir)
    params = model.fit(line, shifted, other_supply, offset, gain, 0.0, WAKE_TAU_START_S)
    gains, residual = model.fit_gain(gain)[1:]

    # codes from the trim script on the model's readings, then the whole macro at those codes
    library = model.compile_library(workdir / "romtherm_trim.osdi")
    result = model_trim(corner, params, library, workdir)
    (vout, vsense, vofs, vref, supply), (wake, wake_supply) = macro_sweep(corner, result.ofs_code, result.gain_code, workdir)
    params.supply_current = float(np.interp(model.REFERENCE_C, SWEEP_TEMPS, -supply))
    params.wake_tau = model.fit_wake(wake)
    (workdir / "model_params.json").write_text(json.dumps(
        {"corner": corner.name, "ofs_code": result.ofs_code, "gain_code": result.gain_code, "params": asdict(params)}, indent=1))

    # the compiled model at the same codes, and its own equations
    (vout_model, vref_model), = model_points(corner, params, library, [(result.ofs_code, result.gain_code, SWEEP_TEMPS)],
                                             "model_sweep", workdir)
    vout_equations = params.vout(SWEEP_TEMPS, result.ofs_code, result.gain_code, corner.vdd, vref_model)
    vsense_model = params.vsense_pin(SWEEP_TEMPS, vout_model, corner.vdd)
    vofs_model = params.vofs(result.ofs_code, vref_model, SWEEP_TEMPS)
    error = model.error_c(vout_model, vout)

    # the compiled model through the same wake-up, and both in power-down at its start
    wake_model, wake_model_supply = model_wake(corner, params, library, result.ofs_code, result.gain_code, workdir)
    woken_model = float(np.interp(WAKE_STOP_S, wake_model.time, wake_model.vout))
    woken_macro = float(np.interp(WAKE_STOP_S, wake.time, wake.vout))

    print(f"ofs_code = {result.ofs_code}")
    print(f"gain_code = {result.gain_code}")
    for temp, value, here, there in zip(SWEEP_TEMPS, error, vsense_model, vsense):
        print(f"* {temp:6.1f} C  error {value:+.4f} C  vsense model {here:.6f} macro {there:.6f} V")
        print(f"error_c = {abs(value):.5f}")
    print(f"error_signed_min_c = {error.min():.5f}")
    print(f"error_signed_max_c = {error.max():.5f}")
    worst = int(np.argmax(np.abs(vsense_model - vsense)))
    print(f"vsense_model_v = {vsense_model[worst]:.6f}")
    print(f"vsense_macro_v = {vsense[worst]:.6f}")
    print(f"vsense_miss_mv = {1e3 * np.max(np.abs(vsense_model - vsense)):.4f}")
    worst = int(np.argmax(np.abs(vofs_model - vofs)))
    print(f"vofs_model_v = {vofs_model[worst]:.6f}")
    print(f"vofs_macro_v = {vofs[worst]:.6f}")
    print(f"vofs_miss_mv = {1e3 * np.max(np.abs(vofs_model - vofs)):.4f}")
    print(f"vref_miss_uv = {1e6 * np.max(np.abs(vref_model - vref)):.3f}")
    print(f"equations_miss_uv = {1e6 * np.max(np.abs(vout_equations - vout_model)):.3f}")
    print(f"gain_reset = {gains[macro.RESET_GAIN]:.6f}")
    print(f"gain_fit_residual_pct = {100 * np.max(np.abs(residual)):.4f}")
    print(f"gain_fit_worst_code = {int(np.argmax(np.abs(residual)))}")
    print(f"rout_low_ohm = {params.rout(transfer.LOW_C):.1f}")
    print(f"rout_high_ohm = {params.rout(transfer.HIGH_C):.1f}")
    print(f"chain_res_ohm = {params.chain_res_27:.1f}")
    print(f"ota_gain = {params.ota_gain:.1f}")
    print(f"ota_offset_uv = {1e6 * params.ota_offset:.2f}")
    print(f"supply_current_ua = {1e6 * params.supply_current:.3f}")
    print(f"wake_tau_us = {1e6 * params.wake_tau:.4f}")
    print(f"wake_vout_model_v = {woken_model:.6f}")
    print(f"wake_vout_macro_v = {woken_macro:.6f}")
    print(f"wake_error_mv = {1e3 * (woken_model - woken_macro):+.4f}")
    print(f"wake_error_signed_c = {float(model.error_c([woken_model], [woken_macro])[0]):+.5f}")
    print(f"powerdown_supply_model_na = {round(1e9 * wake_model_supply[0], 4) + 0.0:.4f}")
    print(f"powerdown_supply_macro_na = {1e9 * wake_supply[0]:.4f}")
    print(f"powerdown_vout_model_uv = {round(1e6 * wake_model.vout[0], 3) + 0.0:.3f}")
    print(f"powerdown_vout_macro_uv = {round(1e6 * wake.vout[0], 3) + 0.0:.3f}")


if __name__ == "__main__":
    main()
