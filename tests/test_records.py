import math
import sys
import tomllib
from pathlib import Path

import pytest

from romtherm import records

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import corners  # noqa: E402
import mismatch  # noqa: E402
import monitor  # noqa: E402

CORNER = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -20, "params": {"vref": 1.2}}
HOT = {"name": "tt_hot", "process": "tt", "vdd": 1.98, "temp": 100, "params": {"vref": 1.2}}
PRINTED = """\
supply ss_cold: vout_low=0.4629, vout_high=0.4642, shift_c=0.21732
supply ss_cold temp=100: vout_low=1.2015, shift_c=0.14079
trim tt_hot vdd=1.62: error_c=-0.58..0.62, ofs_code=261, vout_min_v=none
pm ff_hot: 1 of 2 runs failed: ngspice stopped: Timestep too small; see build/x/run.log
untrimmed tt mismatch: reading_c=30.612..31.758(sigma 0.81)
offset tt: a=1, b=2 and 4 more
row supply_shift, met on the schematic: 0.2173162 °C (at most 2) at ss_cold temp=-20; 2 values from 0.14079 to 0.21732
row phase_margin, not measured: 1 of 2 runs gave no value
Not a sign-off. Schematic of rt_sampler; runs in build/x/spec
"""


def limit(name="trim_error", figure="trim.error_c", low=-1.5, high=1.5, **more):
    return records.Limit(name, figure, low, high, **more)


# signoff sim output

def test_parse_sim_reads_values_ranges_and_conditions():
    groups, rows = records.parse_sim(PRINTED)
    supply = groups[0]
    assert (supply.bench, supply.corner, supply.changes) == ("supply", "ss_cold", {})
    assert supply.figures["shift_c"] == (0.21732, 0.21732)
    assert groups[1].changes == {"temp": 100.0}
    trim = groups[2]
    assert trim.changes == {"vdd": 1.62}
    assert trim.figures["error_c"] == (-0.58, 0.62)
    assert trim.figures["vout_min_v"] is None
    assert groups[4].mismatch and groups[4].figures["reading_c"] == (30.612, 31.758)
    assert rows["supply_shift"][0] == "met on the schematic"
    assert rows["phase_margin"][0] == "not measured"


def test_parse_sim_keeps_a_failed_run_as_a_fault():
    groups, _ = records.parse_sim(PRINTED)
    failed = groups[3]
    assert failed.bench == "pm" and not failed.figures
    assert "Timestep too small" in failed.fault


def test_parse_sim_counts_figures_it_did_not_print():
    groups, _ = records.parse_sim(PRINTED)
    assert groups[5].more == 4 and groups[5].figures == {"a": (1.0, 1.0), "b": (2.0, 2.0)}


def test_parse_sim_garbled_figure_is_a_fault():
    groups, _ = records.parse_sim("trim tt: error_c=0.5x, ofs_code=3\n")
    assert groups[0].fault and not groups[0].figures


def test_log_values_and_a_missing_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("reading_c = 3.1757659359e+01\nnoise\nerror_c = -0.5\nerror_c = 0.25\nx = 1.2.3\n")
    assert records.log_values(log) == {"reading_c": [31.757659359], "error_c": [-0.5, 0.25]}
    with pytest.raises(records.RecordError):
        records.log_values(tmp_path / "absent.log")


def test_sample_folders_in_order(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "tt", "tt_vdd_1.8_sample_1"):
        (tmp_path / name).mkdir()
    assert list(records.sample_folders(tmp_path)) == [1, 2, 10]


# conditions and limits

def test_condition_drops_only_the_corner_own_supply():
    assert records.condition({"vdd": 1.62}, CORNER) == ()
    assert records.condition({"vdd": 1.62, "temp": -20}, HOT) == (("temp", -20), ("vdd", 1.62))
    assert records.condition({"temp": -20.0}, CORNER) == (("temp", -20.0),)


def test_limit_misses_either_side():
    row = limit()
    assert not row.misses(-1.5, 1.5)
    assert row.misses(-1.6, 0.0) and row.misses(0.0, 1.6)
    assert limit(low=0.3, high=None).misses(0.29, 0.5)
    assert not limit(low=None, high=2.0).misses(-5.0, 1.9)


def test_missed_follows_the_row_conditions():
    rows = [limit(), limit("trim_error_stretch", low=-1.0, high=1.0, stretch=True),
            limit("output_low", "trim.vout_min_v", 0.3, None, at={"vdd": 1.62})]
    assert [row.name for row in records.missed(rows, "trim.error_c", HOT, (), -1.2, 0.4)] == ["trim_error_stretch"]
    assert [row.name for row in records.missed(rows, "trim.error_c", HOT, (), 0.4, 1.7)] == ["trim_error", "trim_error_stretch"]
    assert records.missed(rows, "trim.vout_min_v", HOT, (), 0.2, 0.2) == []
    assert [row.name for row in records.missed(rows, "trim.vout_min_v", HOT, (("vdd", 1.62),), 0.2, 0.2)] == ["output_low"]
    assert [row.name for row in records.missed(rows, "trim.vout_min_v", CORNER, (), 0.2, 0.2)] == ["output_low"]
    shift = [limit("supply_shift", "supply.shift_c", None, 2.0, at={"temp": [-20, 100]})]
    assert records.missed(shift, "supply.shift_c", CORNER, (), 3.0, 3.0) == []
    assert records.missed(shift, "supply.shift_c", CORNER, (("temp", 100.0),), 3.0, 3.0) == shift


def test_missed_keeps_a_row_to_its_corners():
    rows = [limit("supply_current", "current.idd_ua", None, 60, corners=("tt",))]
    assert records.missed(rows, "current.idd_ua", CORNER, (), 70, 70) == []
    assert records.missed(rows, "current.idd_ua", dict(HOT, name="tt"), (), 70, 70) == rows


def test_mark_and_format():
    assert records.fmt(0.5) == "0.5" and records.fmt(-0.58, 0.62) == "-0.58 to 0.62"
    assert records.mark(1.0, 1.0, []) == "1"
    assert records.mark(0.4, 1.7, [limit()]) == "**0.4 to 1.7** (trim_error missed)"


# statistics

def test_sigma_known_answer():
    assert records.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert records.sigma([10.0, 12.0, 14.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan]])
def test_sigma_refuses_too_few_or_broken_values(values):
    with pytest.raises(records.RecordError):
        records.sigma(values)


def test_paired_share_known_answer_in_both_orders():
    full = {1: 10.0, 2: 12.0, 3: 14.0, 4: 99.0}
    quiet = {1: 10.0, 2: 11.0, 3: 12.0}
    share, used = records.paired_share(full, quiet)
    assert share == pytest.approx(1.0) and used == [1, 2, 3]
    assert records.paired_share(quiet, full)[0] == pytest.approx(1.0)


def test_paired_share_needs_common_samples():
    with pytest.raises(records.RecordError):
        records.paired_share({1: 1.0, 2: 2.0}, {3: 1.0})


def test_worst_keeps_the_sign_in_both_orders():
    assert records.worst([0.5, -1.2]) == -1.2
    assert records.worst([-1.2, 0.5]) == -1.2
    assert records.worst([1.2, -0.5]) == 1.2
    assert records.worst([-0.5, 1.2]) == 1.2
    with pytest.raises(records.RecordError):
        records.worst([])


def test_sweep_table_known_and_broken(tmp_path):
    good = tmp_path / "sweep.dat"
    good.write_text(" temp-sweep v(vout)\n -2.0e+01 4.4e-01\n 1.0e+02 1.16e+00\n")
    assert records.sweep_table(good) == [(-20.0, 0.44), (100.0, 1.16)]
    broken = tmp_path / "broken.dat"
    broken.write_text(" temp-sweep v(vout)\n -2.0e+01 4.4e-01\n 1.0e+02 1.1x\n")
    with pytest.raises(records.RecordError):
        records.sweep_table(broken)
    short = tmp_path / "short.dat"
    short.write_text(" temp-sweep v(vout)\n 25 0.71\n")
    with pytest.raises(records.RecordError):
        records.sweep_table(short)
    with pytest.raises(records.RecordError):
        records.sweep_table(tmp_path / "absent.dat")


def test_sweep_table_of_two_sweeps_out_from_25(tmp_path):
    split = tmp_path / "split.dat"
    split.write_text(" temp-sweep v(vout)\n 25 0.71\n 30 0.74\n temp-sweep v(vout)\n 20 0.68\n 15 0.65\n")
    assert records.sweep_table(split) == [(15.0, 0.65), (20.0, 0.68), (25.0, 0.71), (30.0, 0.74)]
    twice = tmp_path / "twice.dat"
    twice.write_text(" temp-sweep v(vout)\n 25 0.71\n 30 0.74\n temp-sweep v(vout)\n 25 0.71\n")
    with pytest.raises(records.RecordError):
        records.sweep_table(twice)


# configurations and runs

def test_dump_round_trips():
    data = {"include": "signoff/x.limits.toml", "spice": {"options": "klu", "init": ["a \"b\""]},
            "bench": [{"name": "trim", "cell": ["rt_core"]}], "corner": [{"name": "tt", "vdd": 1.8, "params": {"vref": 1.2}}]}
    assert tomllib.loads(records.dump(data)) == data


def test_crossings_file_must_hold_corners_only(tmp_path):
    wrong = tmp_path / "crossings.toml"
    wrong.write_text('[[corner]]\nname = "a"\n\n[[bench]]\nname = "b"\n')
    with pytest.raises(records.RecordError):
        records.crossing_config(tmp_path / "out.toml", crossings=wrong)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = \n")
    with pytest.raises(records.RecordError):
        records.crossing_config(tmp_path / "out.toml", crossings=garbled)


def test_execute_reports_output_exit_code_and_time_out(tmp_path):
    done = records.execute([sys.executable, "-c", "print('a = 1'); raise SystemExit(3)"], tmp_path / "a.log", 1)
    assert done.returncode == 3 and "a = 1" in done.text and not done.timed_out
    stopped = records.execute([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "b.log", 1 / 60)
    assert stopped.timed_out and stopped.returncode != 0


# scripts

def test_folder_changes_from_run_folder_names():
    assert corners._folder_changes("tt_vdd_1.62", {"name": "tt"}) == {"vdd": 1.62}
    assert corners._folder_changes("ss_cold_temp_-20", CORNER) == {"temp": -20.0}
    assert corners._folder_changes("ss_cold", CORNER) == {}


def test_record_lists_a_missed_row_only_at_its_own_corners(tmp_path):
    rows = [limit("pd_tt", "powerdown.idd_na", None, 50, corners=("tt",)), limit("pd", "powerdown.idd_na", None, 2000)]
    tt = dict(HOT, name="tt")

    def job(corner):
        done = corners.Job("powerdown", corner, "x.toml", {"powerdown"}, [])
        done.status, done.cpu_seconds = "ok", 6.0
        done.rows = {"pd_tt": ("missed on the schematic", "1292 nA"), "pd": ("missed on the schematic", "2500 nA")}
        return done

    corners.write_record([job(tt), job(HOT)], [tt, HOT], rows, tmp_path, "x", [], True)
    text = (tmp_path / "corners.md").read_text()
    assert "row pd_tt at tt," in text and "row pd_tt at tt_hot" not in text
    assert "row pd at tt," in text and "row pd at tt_hot," in text


def test_figure_takes_one_value_a_sample():
    failures = []
    found = mismatch.figure({1: {"reading_c": [30.5]}, 2: {"reading_c": [1.0, 2.0]}, 3: {}}, "reading_c", "x", failures)
    assert found == {1: 30.5}
    assert len(failures) == 2


def test_trimmed_section_marks_misses_and_missing_values():
    rows = [limit(), limit("trim_error_stretch", low=-1.0, high=1.0, stretch=True)]
    printed = {1: {"error_c": [-0.4, 0.3], "ofs_code": [261.0], "gain_code": [17.0]},
               2: {"error_c": [0.2, -1.3], "ofs_code": [300.0], "gain_code": [16.0]},
               3: {"ofs_code": [1.0]}}
    failures = []
    text = "\n".join(mismatch.trimmed_section({"tt": (printed, 3)}, rows, failures))
    assert "| tt | 2 of 3 | -1.300 |" in text
    assert "stretch trim_error_stretch missed" in text
    assert "| tt | 3 |  |  | **no value** |" in text
    assert failures == ["trim at tt, sample 3: no error_c"]


def test_single_section_counts_parts_within_and_the_monitors_error():
    rows = [limit("single_error", "trim.single_error_c"), limit("single_error_stretch", "trim.single_error_c", -1.0, 1.0, stretch=True)]
    common = {"ofs_code": [60.0], "gain_code": [10.0], "single_ofs_code": [58.0], "single_gain_code": [9.0]}
    printed = {1: common | {"single_error_c": [-0.5, 0.9], "slope_mv_per_c": [6.40], "monitor_slope_mv_per_c": [6.432],
                            "monitor_vsense_v": [1.1358]},
               2: common | {"single_error_c": [0.2, -1.6], "slope_mv_per_c": [6.40], "monitor_slope_mv_per_c": [6.368],
                            "monitor_vsense_v": [1.1378]},
               3: common | {"single_error_c": [1.2], "slope_mv_per_c": [6.40], "monitor_slope_mv_per_c": [6.40],
                            "monitor_vsense_v": [1.1368]},
               4: {"error_c": [0.1]}}
    failures = []
    text = "\n".join(mismatch.single_section({"sf_cold": (printed, 4)}, rows, failures))
    assert "| sf_cold | 3 of 4 | -1.600 |" in text
    assert "| 2 of 3 | 1 of 3 | 1.00 | -0.50 to +0.50 (sigma 0.50) |" in text
    assert "| sf_cold | 2 | 60/10 | 58/9 | 6.4000 / 6.3680 | -0.50 | -1.6 to 0.2 | single_error missed, stretch single_error_stretch missed |" in text
    assert failures == ["trim at sf_cold, sample 4: no single-insertion figures"]


def test_gain_section_ranges_sigma_and_a_missing_step():
    rows = [limit("gain_step", "gain.step_max_pct", None, 1.0)]
    printed = {1: {"step_max_pct": [1.047], "step_min_pct": [0.955]},
               2: {"step_max_pct": [0.998], "step_min_pct": [0.979]},
               3: {"step_max_pct": [1.02]}}
    failures = []
    text = "\n".join(mismatch.gain_section({"tt": (printed, 3)}, rows, failures))
    assert "| tt | 2 of 3 | 0.998 to 1.047 | 0.0346 | 0.955 to 0.979 | 0.0170 | 1 of 2 above 1 % |" in text
    assert "| tt | 3 | 1.020 | **no value** |" in text
    assert failures == ["gain at tt, sample 3: step_min_pct printed 0 times"]
    swapped = {1: printed[2], 2: printed[1]}
    text = "\n".join(mismatch.gain_section({"tt": (swapped, 2)}, rows, []))
    assert "| tt | 2 of 2 | 0.998 to 1.047 |" in text


def test_gain_section_without_samples_fails():
    failures = []
    text = "\n".join(mismatch.gain_section({"sf_cold": ({1: {}}, 30)}, [], failures))
    assert "| sf_cold | 0 of 30 |" in text and "**not measured**" in text
    assert failures[-1] == "gain at sf_cold: only 0 of 30 samples gave both steps"


def test_only_takes_known_parts_and_gain_follows_trimmed():
    args = mismatch.arguments(["--only", "gain", "--trimmed", "12"])
    assert args.only == ["gain"] and args.gain == 12
    assert mismatch.arguments([]).only == mismatch.PARTS
    for wrong in (["--only", "gain,nokit"], ["--only", ","], ["--gain", "1"]):
        with pytest.raises(SystemExit):
            mismatch.arguments(wrong)


# the monitor table's fit

def test_monitor_fits_on_crossings_that_no_corner_repeats():
    corners = records.settings(records.CONFIG)["corner"]
    crossings = records.load("records/crossings.toml")["corner"]
    chosen = monitor.fit_crossings(corners, crossings)
    judged = {monitor.conditions(corner) for corner in corners}
    keys = [monitor.conditions(corner) for corner in chosen]
    assert chosen and not set(keys) & judged and len(set(keys)) == len(keys)
    # every crossing left out repeats a corner's or a chosen crossing's conditions
    for corner in crossings:
        assert corner in chosen or monitor.conditions(corner) in judged | set(keys)
    # sf_hot_low is sf_cold but for the temperature, which the trim testbench sweeps itself
    assert "sf_hot_low" not in [corner["name"] for corner in chosen]
    assert {"sf_hot", "fs_hot", "tt_hot"} <= {corner["name"] for corner in chosen}


def test_monitor_fit_and_the_check_with_a_process_left_out():
    import numpy as np

    vsense = np.array([1.13, 1.17, 1.171, 1.21, 1.24, 1.28])
    slope = 0.0024 * np.exp(-0.5 * (vsense - 1.2) + 2.0 * (vsense - 1.2) ** 2)
    coefficients, centre = monitor.fit(vsense, slope, 2)
    assert np.allclose(monitor.predict(coefficients, centre, vsense), slope, rtol=1e-9)
    points = [({"name": f"c{k}", "process": process}, {"vsense_v": v, "unit_slope_v_per_c": s})
              for k, (process, v, s) in enumerate(zip(["sf", "ff", "ff", "tt", "ss", "fs"], vsense, slope))]
    errors = monitor.left_out(points, 2)
    assert [name for name, _ in errors] == ["c1", "c2", "c3", "c4"]
    assert all(abs(error) < 1e-6 for _, error in errors)
    assert any(abs(error) > 0.01 for _, error in monitor.left_out(points, 1))
    with pytest.raises(records.RecordError):
        monitor.fit(vsense[:3], slope[:3], 3)


def test_monitor_grid_reaches_beyond_the_points():
    grid = monitor.grid([1.1354, 1.2766])
    assert grid[0] <= 1.1354 - monitor.MARGIN_V and grid[-1] >= 1.2766 + monitor.MARGIN_V
    assert all(abs(step - monitor.GRID_V) < 1e-9 for step in (grid[1:] - grid[:-1]))
