import dataclasses
import math
import subprocess

import numpy as np
import pytest

from romtherm import model, transfer

KNOWN = model.Params(
    vdd_fit=1.8, vsense_27=1.18, vsense_tc1=-2.2e-3, vsense_tc2=-1.5e-6, vsense_tc3=2e-9, vsense_psr=3e-4,
    vsense_psr_tc1=-2e-6, rout_27=7.5e3, rout_tc1=1.1e-2, rout_tc2=-2e-5, chain_res_27=4.0e6, chain_tc1=-1.2e-3,
    chain_tc2=3e-6, gain_centre=2.70, gain_ratio=1.00995, ofs_ratio_0=0.8292, ofs_ratio_0_tc1=1.4e-5, ofs_ratio_0_tc2=2e-9,
    ofs_ratio_step=2.76e-4, ofs_ratio_step_tc1=-2.7e-8, ofs_ratio_step_tc2=-4e-12,
    string_res=1.2e6, ota_gain=9.0e3, ota_offset=-1.5e-4, ota_offset_tc1=2e-7, ota_offset_tc2=-1e-9, ota_offset_tc3=3e-11,
    supply_current=45.7e-6, wake_tau=2.4e-6)
TEMPS = np.arange(-20.0, 100.5, 15.0)


def core_run(params, vdd, shift=0.0):
    far = transfer.vout(TEMPS) + shift
    vsense = params.vsense_pin(TEMPS, far, vdd)
    return model.CoreRun(TEMPS, vdd, far, vsense, (far - vsense) / params.chain_res(TEMPS))


def offset_run(params, vref=1.1999):
    vrefs = np.full(TEMPS.shape, vref)
    return model.OffsetRun(TEMPS, vrefs, params.vofs(0, vref, TEMPS), params.vofs(model.OFS_LAST, vref, TEMPS),
                           vref / params.string_res)


def gain_run(params):
    codes = np.arange(model.GAIN_CODES)
    vsense, vout = np.full(codes.shape, 1.15), np.linspace(0.76, 0.65, codes.size)
    vfb = vsense + (vout - vsense) / (1 + params.gain(codes))
    vofs = vfb + vout / params.ota_gain - params.ota_offset_at(25.0)
    temps = np.arange(-20.0, 100.5, 20.0)
    vout_ota = transfer.vout(temps)
    vsense_ota = 1.25 - 2.2e-3 * temps
    tap = 1 / (1 + params.gain(model.GAIN_RESET))
    vfb_ota = vsense_ota + tap * (vout_ota - vsense_ota)
    vofs_ota = vfb_ota + vout_ota / params.ota_gain - params.ota_offset_at(temps)
    return model.GainRun(vofs, vsense, vfb, vout, temps, vofs_ota, vsense_ota, vfb_ota, vout_ota)


def fit(params):
    return model.fit(core_run(params, 1.8), core_run(params, 1.8, 0.1), core_run(params, 1.62), offset_run(params),
                     gain_run(params), params.supply_current, params.wake_tau)


def wake_run(params, stop=20e-6, delay=0.0, seed=3):
    """A wake-up at uneven time steps, as a transient writes it, with the output held at VSS for delay."""
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.sort(rng.uniform(0, stop, 300)), [stop]])
    return model.WakeRun(time, params.vout_wake(time - delay, 27.0, 228, 14, 1.8, 1.1999))


def test_synthetic_sensor_gives_its_parameters_back():
    found = fit(KNOWN)
    for field in dataclasses.fields(model.Params):
        want, got = getattr(KNOWN, field.name), getattr(found, field.name)
        assert got == pytest.approx(want, rel=1e-4, abs=1e-12), field.name


@pytest.mark.parametrize("name, factor", [("rout_27", 2.0), ("vsense_tc1", -1.0), ("gain_ratio", 1 / 1.00995),
                                          ("ota_offset", -1.0), ("chain_res_27", 0.5), ("ofs_ratio_0_tc1", -1.0)])
def test_a_changed_sensor_is_told_apart(name, factor):
    changed = dataclasses.replace(KNOWN, **{name: getattr(KNOWN, name) * factor})
    found = fit(changed)
    assert getattr(found, name) == pytest.approx(getattr(changed, name), rel=1e-4)
    assert getattr(found, name) != pytest.approx(getattr(KNOWN, name), rel=1e-3)


def test_output_resistance_is_read_from_the_far_end_step():
    line, shifted = core_run(KNOWN, 1.8), core_run(KNOWN, 1.8, 0.1)
    values = model.fit_core(line, shifted, core_run(KNOWN, 1.62))
    assert values["rout_27"] == pytest.approx(KNOWN.rout_27, rel=1e-4)
    with pytest.raises(model.FitError):
        model.fit_core(line, dataclasses.replace(shifted, vsense=2 * line.vsense - shifted.vsense), core_run(KNOWN, 1.62))


def test_vout_solves_the_loop():
    temps = np.array([-20.0, 25.0, 100.0])
    vout = KNOWN.vout(temps, 228, 14, 1.8, 1.1999)
    vsense = KNOWN.vsense_pin(temps, vout, 1.8)
    vfb = vsense + (vout - vsense) / (1 + KNOWN.gain(14))
    drive = KNOWN.vofs(228, 1.1999, temps) + KNOWN.ota_offset_at(temps)
    assert np.allclose(vout, KNOWN.ota_gain * (drive - vfb), atol=1e-12)


def test_error_is_read_in_degrees():
    assert model.error_c([0.716], [0.710])[0] == pytest.approx(1.0)
    assert model.error_c([0.710], [0.716])[0] == pytest.approx(-1.0)


@pytest.mark.parametrize("model_v, macro_v", [([0.7, 0.8], [0.7]), ([], []), ([0.7, math.nan], [0.7, 0.8])])
def test_unequal_or_garbled_sweeps_fail(model_v, macro_v):
    with pytest.raises(model.FitError):
        model.error_c(model_v, macro_v)


def test_garbled_block_results_fail():
    line = core_run(KNOWN, 1.8)
    with pytest.raises(model.FitError):
        model.fit_core(line, dataclasses.replace(line, vsense=line.vsense.copy()), core_run(KNOWN, 1.62))
    broken = line.vsense.copy()
    broken[3] = math.nan
    with pytest.raises(model.FitError):
        model.fit_core(dataclasses.replace(line, vsense=broken), core_run(KNOWN, 1.8, 0.1), core_run(KNOWN, 1.62))
    with pytest.raises(model.FitError):
        model.fit_core(line, core_run(KNOWN, 1.8, 0.1), core_run(KNOWN, 1.8))
    with pytest.raises(model.FitError):
        model.fit_gain(dataclasses.replace(gain_run(KNOWN), vfb=gain_run(KNOWN).vfb[:31]))
    with pytest.raises(model.FitError):
        model.fit_gain(dataclasses.replace(gain_run(KNOWN), vofs=gain_run(KNOWN).vofs[::-1]))
    with pytest.raises(model.FitError):
        model.fit_offset(dataclasses.replace(offset_run(KNOWN), vofs_last="1.1x"))
    with pytest.raises(model.FitError):
        model.Params.from_dict({"vdd_fit": 1.8})


def test_wake_trajectory_gives_its_time_constant_back():
    assert model.fit_wake(wake_run(KNOWN)) == pytest.approx(KNOWN.wake_tau, rel=2e-3)
    slower = dataclasses.replace(KNOWN, wake_tau=4.1e-6)
    assert model.fit_wake(wake_run(slower, stop=40e-6)) == pytest.approx(slower.wake_tau, rel=2e-3)


def test_wake_fit_keeps_the_start_up_delay():
    found = model.fit_wake(wake_run(KNOWN, delay=2e-6))
    assert found == pytest.approx(KNOWN.wake_tau + 2e-6, rel=2e-3)


def test_garbled_wake_runs_fail():
    run = wake_run(KNOWN)
    with pytest.raises(model.FitError):
        model.fit_wake(wake_run(KNOWN, stop=3e-6))
    with pytest.raises(model.FitError):
        model.fit_wake(dataclasses.replace(run, vout=run.vout + 0.5))
    with pytest.raises(model.FitError):
        model.fit_wake(dataclasses.replace(run, vout=-run.vout))
    with pytest.raises(model.FitError):
        model.fit_wake(dataclasses.replace(run, time=run.time[::-1]))
    broken = run.vout.copy()
    broken[40] = math.nan
    with pytest.raises(model.FitError):
        model.fit_wake(dataclasses.replace(run, vout=broken))
    with pytest.raises(model.FitError):
        model.fit_wake(dataclasses.replace(run, vout=run.vout[:-1]))


def test_power_down_holds_the_output_low_and_draws_nothing():
    temps = np.array([-20.0, 25.0, 100.0])
    assert np.all(KNOWN.vout(temps, 228, 14, 1.8, 1.2, powered_down=True) == 0)
    assert np.all(KNOWN.vout(temps, 228, 14, 1.8, 1.2) > 0.5)
    assert KNOWN.supply(powered_down=True) == 0
    assert KNOWN.supply() == KNOWN.supply_current
    assert KNOWN.vref_current(1.2, powered_down=True) == 0
    assert KNOWN.vref_current(1.2) == pytest.approx(1.2 / KNOWN.string_res)
    assert np.all(KNOWN.vout_wake(np.array([-1e-6, 0.0]), 25.0, 228, 14, 1.8, 1.2) == 0)


def run_deck(tmp_path, body, control):
    library = model.compile_library(tmp_path / "romtherm_trim.osdi")
    deck = tmp_path / "model.sp"
    deck.write_text(f"* compiled model against its equations\n{KNOWN.card('sensor')}\n{body}\n"
                    f".control\npre_osdi {library}\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    return [line.split() for line in done.stdout.splitlines() if line[:1].isdigit()], done.stdout + done.stderr


@pytest.mark.parametrize("powered_down", [False, True])
def test_compiled_model_follows_its_equations(tmp_path, powered_down):
    ofs_code, gain_code = 300, 9
    pins = [f"{'h' if (ofs_code >> k) & 1 else '0'}" for k in range(9)]
    pins += [f"{'h' if (gain_code >> k) & 1 else '0'}" for k in range(5)]
    load = 1e-6
    rows, log = run_deck(tmp_path, f"""vdd h 0 1.8
vref ref 0 1.2
iload 0 out {load}
nsensor h 0 ref {' '.join(pins)} out {'h' if powered_down else '0'} sensor""",
                         "dc temp -20 100 60\nprint v(out) i(vref) i(vdd)")
    assert len(rows) == 3, log
    found = np.array([[float(word) for word in row[2:5]] for row in rows])
    temps = np.array([-20.0, 40.0, 100.0])
    want = KNOWN.vout(temps, ofs_code, gain_code, 1.8, 1.2, powered_down)
    if powered_down:
        want = want + load * KNOWN.powered_down_res(temps)
    assert np.allclose(found[:, 0], want, atol=1e-9)
    assert np.allclose(-found[:, 1], KNOWN.vref_current(1.2, powered_down), rtol=1e-9, atol=1e-18)
    assert np.allclose(-found[:, 2], KNOWN.supply(powered_down), rtol=1e-9, atol=1e-18)


def test_compiled_model_wakes_as_its_equations(tmp_path):
    ofs_code, gain_code = 228, 14
    pins = [f"{'h' if (ofs_code >> k) & 1 else '0'}" for k in range(9)]
    pins += [f"{'h' if (gain_code >> k) & 1 else '0'}" for k in range(5)]
    # PD falls through half of VDD at 0.5 ns
    rows, log = run_deck(tmp_path, f"""vdd h 0 1.8
vref ref 0 1.2
vpd pd 0 dc 0 pulse(1.8 0 0 1n 1n 1 2)
nsensor h 0 ref {' '.join(pins)} out pd sensor
.option reltol=1e-6""", "tran 20n 10u\nprint v(out)")
    assert len(rows) > 100, log
    found = np.array([[float(word) for word in row[1:3]] for row in rows])
    want = KNOWN.vout_wake(found[:, 0] - 0.5e-9, 27.0, ofs_code, gain_code, 1.8, 1.2)
    assert found[0, 1] == pytest.approx(0, abs=1e-12)
    assert np.allclose(found[:, 1], want, atol=1e-5)
