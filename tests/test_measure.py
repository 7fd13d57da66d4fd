import importlib.util
from pathlib import Path

import numpy as np
import pytest

from romtherm import measure, sim, transfer


def test_transfer_round_trip():
    assert transfer.vout(25) == pytest.approx(0.710)
    assert transfer.vout(100) == pytest.approx(1.160)
    assert transfer.reading(0.440) == pytest.approx(-20)
    assert transfer.reading(transfer.vout(63.7)) == pytest.approx(63.7)


def test_offset_steps_known_answer():
    vofs = 1.0 + 0.3e-3 * np.arange(5)
    steps = measure.offset_steps_c(vofs, 1000.0)
    assert steps == pytest.approx([0.3] * 4)


def test_offset_steps_catch_a_backward_code():
    vofs = np.array([1.0, 1.0003, 1.0002, 1.0006])
    assert measure.offset_steps_c(vofs, 1000.0).min() == pytest.approx(-0.1)


def test_offset_margin_takes_the_nearer_end_in_both_orders():
    vofs = np.linspace(1.0, 1.1, 101)
    low = measure.offset_margin_pct(vofs, 20, 1000.0)
    high = measure.offset_margin_pct(vofs, 80, 1000.0)
    assert low == pytest.approx(100 * (20 / 8 - 1))
    assert high == pytest.approx(low)
    assert measure.offset_margin_pct(vofs, 50, 1000.0) == pytest.approx(100 * (50 / 8 - 1))


def test_gain_steps_and_range_known_answer():
    slopes = 5e-3 * 1.01 ** np.arange(32)
    assert measure.gain_steps_pct(slopes) == pytest.approx([1.0] * 31)
    assert measure.gain_range_pct(slopes) == pytest.approx(100 * (1.01 ** 31 - 1) / (1.01 ** 31 + 1))


def test_gain_worst_step_in_both_orders():
    slopes = np.array([1.0, 1.01, 1.03, 1.04])
    assert measure.gain_steps_pct(slopes).max() == pytest.approx(100 * (1.03 / 1.01 - 1))
    assert measure.gain_range_pct(slopes[::-1]) == pytest.approx(measure.gain_range_pct(slopes))
    assert measure.gain_steps_pct(slopes[::-1]).min() < 0


@pytest.mark.parametrize("bad", [[], [1.0], [1.0, np.nan], [[1.0, 2.0]]])
def test_bad_sweeps_fail(bad):
    with pytest.raises(ValueError):
        measure.gain_steps_pct(bad)
    with pytest.raises(ValueError):
        measure.offset_steps_c(bad, 1.0)


def test_margin_code_outside_sweep():
    with pytest.raises(ValueError):
        measure.offset_margin_pct([1.0, 1.1], 5, 1.0)


def test_wrdata_table(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" temp-sweep v(vout)\n 2.5e+01 7.1e-01\n 8.5e+01 1.07e+00\n temp-sweep v(vout)\n 2.5e+01 7.9e-01\n")
    assert sim.table(path, 3) == pytest.approx([0.71, 1.07, 0.79])
    with pytest.raises(sim.SimulationError):
        sim.table(path, 4)
    path.write_text(" temp-sweep v(vout)\n 2.5e+01 7.1e-0x\n")
    with pytest.raises(sim.SimulationError):
        sim.table(path, 1)
    with pytest.raises(sim.SimulationError):
        sim.table(tmp_path / "missing.dat", 1)


def test_current_error_known_answer_and_zero():
    assert measure.current_error_pct(-22e-6, -20e-6) == pytest.approx(10.0)
    assert measure.current_error_pct(-18e-6, -20e-6) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        measure.current_error_pct(1e-6, 0.0)


def test_largest_keeps_the_sign_in_both_orders():
    assert measure.largest([0.2, -0.5, 0.4]) == pytest.approx(-0.5)
    assert measure.largest([0.4, -0.5, 0.2][::-1]) == pytest.approx(-0.5)
    assert measure.largest([0.6, -0.5]) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        measure.largest([])


def _starts_bench():
    path = Path(__file__).resolve().parent.parent / "bench" / "startup_trimmed.py"
    spec = importlib.util.spec_from_file_location("startup_trimmed", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _start_values(low_start_v):
    """Readings of every start; the low code's cold start-up is the one that a test moves."""
    values = {}
    for place in ("cold", "hot"):
        values.update({f"vout_running_trimmed_{place}": [0.440], f"idd_running_trimmed_{place}": [-40e-6],
                       f"vout_start_trimmed_{place}": [0.443], f"idd_start_trimmed_{place}": [-40e-6],
                       f"vout_wake_trimmed_{place}": [0.4394], f"idd_wake_trimmed_{place}": [-44e-6],
                       f"vout_running_low_{place}": [0.380], f"idd_running_low_{place}": [-40e-6],
                       f"vout_start_low_{place}": [0.3806], f"idd_start_low_{place}": [-38e-6],
                       f"vout_wake_low_{place}": [0.3806], f"idd_wake_low_{place}": [-40e-6]})
    values["vout_start_low_cold"] = [low_start_v]
    return values


@pytest.mark.parametrize("low_start_v, worse", [(0.3812, 0.2), (0.3788, 0.2), (0.392, 2.0)])
def test_start_figures_take_the_worse_code(low_start_v, worse):
    figures = _starts_bench().figures(_start_values(low_start_v))
    assert figures["start_trimmed_cold_error_c"] == pytest.approx(0.5)
    assert figures["start_low_cold_error_c"] == pytest.approx(abs(low_start_v - 0.380) / 6e-3)
    assert figures["error_c"] == pytest.approx(max(0.5, worse))
    assert figures["wakeup_error_c"] == pytest.approx(0.1)
    assert figures["idd_error_pct"] == pytest.approx(10.0)
    assert figures["start_low_cold_idd_error_pct"] == pytest.approx(-5.0)
    assert "wake_low_cold_error_c" not in figures


def test_start_figures_fail_on_a_missing_measure():
    values = _start_values(0.381)
    del values["vout_wake_trimmed_hot"]
    with pytest.raises(sim.SimulationError):
        _starts_bench().figures(values)
