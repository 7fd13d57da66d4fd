import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def named_rows():
    config = datasheet.load_config(CASES / "config.toml", CASES)
    return datasheet.name_rows(datasheet.read_table(CASES / "table.md"), config["spec"], CASES / "table.md")


# signoff's table and values

def test_rows_take_their_names_from_the_configuration_in_order():
    rows = named_rows()
    assert [row.name for row in rows] == ["trim_error", "trim_error_stretch", "model_error", "vref_sensitivity"]
    trim = rows[0]
    assert (trim.worst, trim.unit, trim.where, trim.limit) == ("0.80623", "°C", "sf_cold", "at least -1.5, at most 1.5")
    assert rows[1].stretch and not rows[0].stretch
    assert not rows[2].measured and rows[3].measured


def test_values_group_by_row_with_corner_and_conditions():
    values = datasheet.read_values(CASES / "values.csv")
    assert [value.value for value in values["trim_error"]] == [-0.38204, 0.80623]
    last = values["vref_sensitivity"][1]
    assert (last.corner, last.conditions, last.unit) == ("sf_cold", {"temp": "-20"}, "°C/mV")
    datasheet.check_values(named_rows(), values, CASES / "values.csv")


def test_missing_files_fail_with_their_path(tmp_path):
    for reader in (datasheet.read_table, datasheet.read_values):
        with pytest.raises(DatasheetError, match="nothing.here"):
            reader(tmp_path / "nothing.here")


@pytest.mark.parametrize("text, message", [
    ("", "not signoff's table"),
    ("| Row | Limit | Worst |\n|---|---|---|\n| a | b | c |\n", "not signoff's table"),
    ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n", "no rows"),
    ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
     "| error | at most 1 | 0.5 | °C | tt |\n", "line 3"),
    ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
     "error, at most 1, 0.5\n", "line 3"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_table(path)


@pytest.mark.parametrize("text, message", [
    ("row,value\ntrim_error,0.1\n", "header"),
    ("row,where,value,unit,netlist\ntrim_error,tt,0.1x,°C,schematic\n", "line 2.*not a number"),
    ("row,where,value,unit,netlist\ntrim_error,tt,0.1,°C\n", "line 2 has 4 fields"),
    ("row,where,value,unit,netlist\ntrim_error,tt,nan,°C,schematic\n", "no finite value"),
    ("row,where,value,unit,netlist\n", "no values"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_rows_out_of_step_with_the_configuration_fail():
    config = datasheet.load_config(CASES / "config.toml", CASES)
    table = datasheet.read_table(CASES / "table.md")
    with pytest.raises(DatasheetError, match="stands where the configuration has trim_error"):
        datasheet.name_rows(table[1:] + table[:1], config["spec"], CASES / "table.md")
    with pytest.raises(DatasheetError, match="3 rows where the configuration has 4"):
        datasheet.name_rows(table[:3], config["spec"], CASES / "table.md")


def test_a_measured_row_without_values_fails():
    values = datasheet.read_values(CASES / "values.csv")
    del values["vref_sensitivity"]
    with pytest.raises(DatasheetError, match="no values for row vref_sensitivity"):
        datasheet.check_values(named_rows(), values, CASES / "values.csv")


def test_report_gives_pending_reasons_and_fails_without_an_area(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "OPEN", "figures": {"rt_core.area_um2": 9743.9}, "checks": {"spec": {"items": '
                    '[{"name": "model_error", "status": "fail", "pending": "not built"}]}}}')
    report = datasheet.read_report(path)
    assert datasheet.pending_reasons(report) == {"model_error": "not built"}
    assert datasheet.cell_area(report, "rt_core", path) == 9743.9
    with pytest.raises(DatasheetError, match="rt_startup.area_um2"):
        datasheet.cell_area(report, "rt_startup", path)
    path.write_text('{"verdict": "OPEN"')
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.read_report(path)


def test_source_follows_the_netlists_of_the_run(tmp_path):
    for name in ("rt_core.spice", "rt_startup.spice", "rt_ota.schematic.spice"):
        (tmp_path / name).write_text("*\n")
    assert datasheet.source_of(*datasheet.extracted_cells(tmp_path)) == "extracted core, other blocks schematic"
    assert datasheet.source_of([], ["rt_ota"]) == "schematic"
    with pytest.raises(DatasheetError, match="no netlists"):
        datasheet.extracted_cells(tmp_path / "empty")


# code steps, converted as the testbenches convert them

def write_offset(folder, printed):
    (folder / "sim").mkdir(parents=True)
    codes = np.arange(512)
    (folder / "sim" / "offset_codes.dat").write_text(
        " v-sweep v(vofs)\n" + "".join(f"{code} {1.0 + 3e-4 * code:.9f}\n" for code in codes))
    # reset and second code at 25 C, then the trimmed codes at 20 and 30 C
    (folder / "sim" / "conversion.dat").write_text(
        " temp-sweep v(vout)\n25 0.700\n temp-sweep v(vout)\n25 0.760\n temp-sweep v(vout)\n20 0.700\n30 0.760\n")
    (folder / "command.log").write_text(f"step_max_c = {printed}\niref_ua = 1.0\n")


def test_offset_steps_in_output_temperature(tmp_path):
    write_offset(tmp_path, 0.15625)
    steps, current = datasheet.offset_steps(tmp_path)
    # 0.3 mV of VOFS, 3.125 V/V to VOUT, 6 mV/C
    assert len(steps) == 511 and np.allclose(steps, 0.15625) and current == 1.0


def test_offset_steps_that_disagree_with_the_testbench_fail(tmp_path):
    write_offset(tmp_path, 0.3125)
    with pytest.raises(DatasheetError, match="largest step"):
        datasheet.offset_steps(tmp_path)


def test_gain_steps_in_percent(tmp_path):
    (tmp_path / "sim").mkdir()
    slopes = 5e-3 * 1.01 ** np.arange(32)
    text = "".join(f" temp-sweep v(vout)\n20 0.7\n30 {0.7 + 10 * slope:.12f}\n" for slope in slopes)
    (tmp_path / "sim" / "gain_codes.dat").write_text(text)
    (tmp_path / "command.log").write_text("step_max_pct = 1.0\n")
    assert np.allclose(datasheet.gain_steps(tmp_path), 1.0, atol=1e-6)
    (tmp_path / "command.log").write_text("step_max_pct = 2.0\n")
    with pytest.raises(DatasheetError, match="largest step"):
        datasheet.gain_steps(tmp_path)


# area estimate

def test_device_footprints_of_a_small_netlist():
    totals = datasheet.device_areas(CASES / "devices.spice")
    assert totals["mos"] == [1, pytest.approx(1.65 * 2.4)]
    assert totals["res"] == [1, pytest.approx(1.61 * 14.56)]
    assert totals["mim"] == [1, pytest.approx(10.4 * 10.4)]


def test_fingers_and_unknown_devices_fail(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("xn a b c c sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2\n")
    with pytest.raises(DatasheetError, match="line 1: fingers"):
        datasheet.device_areas(path)
    path.write_text("xd a b sky130_fd_pr__diode_pw2nd_05v5 area=1\n")
    with pytest.raises(DatasheetError, match="no w and l"):
        datasheet.device_areas(path)
    path.write_text("* nothing\n")
    with pytest.raises(DatasheetError, match="no devices"):
        datasheet.device_areas(path)


# records

def test_recorded_sweep_splits_by_supply(tmp_path):
    path = tmp_path / "tt_hot.csv"
    path.write_text("# generated\nvdd_v,temp_c,vout_v,error_c,single_vout_v,single_error_c\n"
                    "1.98,-20,0.44,+0.1,0.445,+0.9\n1.98,100,1.16,-0.2,1.158,-0.5\n1.62,-20,0.45,+0.3,0.45,+0.3\n")
    curves = datasheet.read_sweep(path)
    assert sorted(curves) == [1.62, 1.98]
    temps, _, errors = curves[1.98]
    assert list(temps) == [-20, 100] and list(errors) == [0.1, -0.2]
    temps, vout, errors = datasheet.read_sweep(path, single=True)[1.98]
    assert list(vout) == [0.445, 1.158] and list(errors) == [0.9, -0.5]
    path.write_text("vdd_v,temp_c,vout_v,error_c,single_vout_v,single_error_c\n1.98,-20,0.44\n")
    with pytest.raises(DatasheetError, match="unreadable line"):
        datasheet.read_sweep(path)
    path.write_text("vdd_v,temp_c,vout_v,error_c\n1.98,-20,0.44,0.1\n")
    with pytest.raises(DatasheetError, match="expected the columns"):
        datasheet.read_sweep(path)


SWEEP = " temp-sweep v(vout)\n-20 0.44\n25 0.71\n100 1.161\n"
# readings.dat as the trim testbench writes it: 25 and 85 C at the reset codes, then 25 C at offset code 320
READINGS = " temp-sweep v(vout)\n25 0.7381922\n85 1.1054852\n25 0.8164983\n"


def write_trim(folder, errors, single_errors=(0.0, 0.0, 0.16667)):
    (folder / "sim").mkdir(parents=True, exist_ok=True)
    (folder / "sim" / "sweep.dat").write_text(SWEEP)
    (folder / "sim" / "single_sweep.dat").write_text(SWEEP)
    (folder / "sim" / "readings.dat").write_text(READINGS)
    (folder / "command.log").write_text(
        "ofs_code = 228\ngain_code = 14\nslope_mv_per_c = 6.17571\n" + "".join(f"error_c = {e}\n" for e in errors)
        + "single_ofs_code = 228\nsingle_gain_code = 14\nmonitor_vsense_v = 1.206554\nmonitor_slope_mv_per_c = 6.17500\n"
        + "".join(f"single_error_c = {e}\n" for e in single_errors))


def test_trim_codes_and_errors_of_a_corner(tmp_path):
    write_trim(tmp_path, [0.0, 0.0, 0.16667])
    trim = datasheet.read_trim(tmp_path)
    assert (trim.ofs_code, trim.gain_code) == (228, 14)
    assert list(trim.temps) == [-20, 25, 100] and trim.error[2] == 0.16667
    assert (trim.single.ofs_code, trim.single.gain_code) == (228, 14)
    assert trim.single.monitor_error_pct == pytest.approx(100 * (6.175 / 6.17571 - 1))
    assert [(r.temp_c, r.vout_v, r.ofs_code) for r in trim.single.readings] == [
        (25.0, 0.7381922, 256), (85.0, 1.1054852, 256), (25.0, 0.8164983, 320)]


def test_trim_errors_that_the_sweep_does_not_give_fail(tmp_path):
    write_trim(tmp_path, [0.0, 0.0, -0.16667])
    with pytest.raises(DatasheetError, match="do not follow"):
        datasheet.read_trim(tmp_path)
    write_trim(tmp_path, [0.0, 0.0])
    with pytest.raises(DatasheetError, match="2 errors for 3 temperatures"):
        datasheet.read_trim(tmp_path)
    write_trim(tmp_path, [0.0, 0.0, 0.16667], [0.0, 0.0, 0.5])
    with pytest.raises(DatasheetError, match="do not follow"):
        datasheet.read_trim(tmp_path)
    (tmp_path / "sim" / "single_sweep.dat").unlink()
    with pytest.raises(DatasheetError, match="single_sweep.dat"):
        datasheet.read_trim(tmp_path)


def test_monitor_moves_with_the_measured_vref():
    """At tt's readings the monitor moves by about 0.7 gain code per 1 % of VREF, as worked by hand in the design review."""
    readings = [datasheet.trim.Reading(25.0, 0.7381922, 256, 16), datasheet.trim.Reading(85.0, 1.1054852, 256, 16),
                datasheet.trim.Reading(25.0, 0.8164983, 320, 16)]
    codes = datasheet.vref_codes_per_pct(readings, 1.2)
    assert 0.4 < abs(codes) < 1.0


def test_curvature_gives_the_largest_bend_of_each_process(tmp_path):
    path = tmp_path / "curvature.csv"
    path.write_text("# generated\nvsense_v,loading_per_v,temp_c,error_c\n1.2,0.01,-20,0.3\n1.2,0.01,100,-0.4\n"
                    "1.1,0.02,-20,0.1\n1.1,0.02,100,-0.05\n")
    assert datasheet.read_curvature(path) == [(1.1, 0.1), (1.2, 0.4)]
    path.write_text("vsense_v,temp_c\n1.2,-20\n1.1,-20\n")
    with pytest.raises(DatasheetError, match="no column error_c"):
        datasheet.read_curvature(path)
    path.write_text("temp_c,error_c\n-20,0.3\n100,-0.4\n")
    with pytest.raises(DatasheetError, match="no vsense_v"):
        datasheet.read_curvature(path)


def test_deck_codes_are_those_of_the_last_param_line(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* deck\n.param ofs_code=256 gain_code=16\nv1 a 0 1\n.param ofs_code=228 gain_code=14\n")
    assert datasheet.deck_codes(path) == (228, 14)
    path.write_text("* deck\nv1 a 0 1\n")
    with pytest.raises(DatasheetError, match="no .param"):
        datasheet.deck_codes(path)


# the composed datasheet

RUN = "`signoff run signoff/romtherm_trim.toml` of commit abc1234"
PSRR = {"vout_v": 0.7255, "psrr_1khz_db": 49.5, "psrr_1mhz_db": 29.1,
        "ripple_1khz_c": 0.1 * 10 ** (-49.5 / 20) / 6e-3, "ripple_1mhz_c": 0.1 * 10 ** (-29.1 / 20) / 6e-3}


LOOPS = {"tracking": {"phase_margin_deg": 115.0, "gain_margin_db": 28.0, "crossover_hz": (0.9e6, 1.1e6), "zero_db_crossings": 1},
         "open": {"phase_margin_deg": 121.0, "gain_margin_db": 21.2, "crossover_hz": (1.0e6, 1.2e6), "zero_db_crossings": 1}}
STARTS = {"ofs_code": 228, "gain_code": 14, "low_ofs_code": 211, "start_trimmed_cold_error_c": 0.0013,
          "start_trimmed_hot_error_c": 0.0042, "start_low_cold_error_c": 0.031, "wake_trimmed_cold_error_c": 0.0007,
          "wake_trimmed_hot_error_c": 0.0039, "idd_error_pct": -0.0021}
POWERDOWN = {"idd_na": 3.1, "iref_na": 1.1, "vout_mv": 0.04, "idd_peak_ua": 163.0, "stage1_min": 0.79,
             "held_change_c": 0.0003, "after_pd_change_c": 82.6}


def composed(argv):
    def value(name, number, where="tt"):
        return datasheet.Value(where, number, "", "schematic")

    values = {name: [value(name, number)] for name, number in (
        ("output_low", 0.438), ("output_high", 1.162), ("function", 0.17), ("vref_sensitivity", 0.54),
        ("phase_margin", 115.0), ("supply_current", 45.7))}
    for name in ("supply_shift", "startup", "startup_current", "wakeup", "wakeup_current"):
        values[name] = [value(name, 0.1, f"tt temp={temp}") for temp in ("-20", "100")]
    temps = np.array([-20.0, 25.0, 100.0])
    block = {"mos": [1, 10.0], "res": [1, 10.0], "mim": [1, 10.0], "devices": 20.0, "placed": 60.0}
    bench = {"codes": (228, 14), "tree": "commit def5678", "source": "extracted core, other blocks schematic",
             "cpu_seconds": 80.0}
    leak = datasheet.Row("startup_leak", "leak", "at most 1", "2e-06", "nA", "tt", "", "", "met", source="extracted cell")
    facts = SimpleNamespace(
        run_name=datasheet.run_title("commit abc1234"), report={"verdict": "PASS"}, rows=named_rows(), cell_rows=[leak],
        values=values, pending={}, corners=["tt"], cell_verdicts={"rt_core": "PASS", "rt_startup": "PASS"},
        trims={"tt": datasheet.Trim(228, 14, temps, 0.71 + 6e-3 * (temps - 25), np.zeros(3),
                                    datasheet.Single(229, 13, 1.2066, 6.1757, 6.1750, np.array([-0.4, 0.1, 0.6]), []))},
        single_spread=datasheet.read_single_mismatch(CASES / "mismatch.md"), vref_codes={"tt": -0.71}, single_crossings=[],
        offsets={"tt": (np.full(511, 0.204), 1.0)}, gains={"tt": np.full(31, 0.993)},
        gain_spread=datasheet.read_gain_mismatch(CASES / "mismatch.md"), gain_limit=1.0, loops={"tt": LOOPS},
        currents={"tt": 45.7}, powerdowns={"tt": POWERDOWN}, starts={"tt": STARTS}, benches={"psrr": bench | {"figures": PSRR}, "noise": bench | {"figures": {
            "noise_uv_rms": 480, "noise_c_rms": 0.08, "density_hz": 1e3, "density_nv_per_rthz": 942}}},
        blocks={name: block for name in datasheet.DRAWN + datasheet.UNDRAWN},
        areas={"rt_core": 9743.9, "rt_startup": 1030.3}, bends=[(1.1, 0.4)], typical={"name": "tt", "temp": 27},
        circuits="`circuit/` of commit abc1234", command=datasheet.recorded_command(datasheet.arguments(argv)))
    return datasheet.compose(facts)


def test_datasheet_names_its_run_by_configuration_and_commit(tmp_path):
    run = datasheet.ROOT / "build" / "signoff" / "romtherm_trim"
    text = composed(["--run", str(run), "--out", str(tmp_path / "datasheet.md"), "--reuse"])
    first = text.splitlines()[0]
    assert first.startswith(f"Generated by doc/datasheet.py (make datasheet) from {RUN} with ")
    assert first.endswith("`python3 doc/datasheet.py --run build/signoff/romtherm_trim --out datasheet.md --reuse`. Do not edit.")
    # every mention of the run's commit but that of the netlists names the configuration too
    assert text.count("commit abc1234") == text.count(RUN) + 1 and text.count(RUN) >= 4
    assert not re.search(r"(^|[\s`(])/[A-Za-z]", text, re.M)


def test_run_and_command_keep_to_the_checkout(tmp_path, monkeypatch):
    assert datasheet.commit_name("abc1234") == "commit abc1234"
    assert datasheet.commit_name("commit abc1234") == "commit abc1234"
    monkeypatch.chdir(datasheet.ROOT)
    args = datasheet.arguments(["--run", "build/signoff/romtherm_trim", "--cells", str(tmp_path / "cells")])
    assert datasheet.recorded_command(args) == "python3 doc/datasheet.py --run build/signoff/romtherm_trim --cells cells"


def test_tolerated_ripple_follows_the_rejection():
    assert datasheet.tolerated_ripple_mv(29.1, PSRR["ripple_1mhz_c"]) == pytest.approx(17.106, abs=0.01)
    assert datasheet.tolerated_ripple_mv(49.5, PSRR["ripple_1khz_c"]) == pytest.approx(179.12, abs=0.1)
    with pytest.raises(DatasheetError, match="printed"):
        datasheet.tolerated_ripple_mv(29.1, 2 * PSRR["ripple_1mhz_c"])


def test_supply_rejection_gives_the_tolerated_ripple():
    text = composed(["--run", "build/signoff/romtherm_trim"])
    assert "| 1 kHz | 49.5 | 0.0558 | 179 |" in text and "| 1 MHz | 29.1 | 0.585 | 17.1 |" in text
    assert "ripple must stay below 179 mV at 1 kHz and 17 mV at 1 MHz" in text


def test_tester_accuracy_and_its_cost_after_trim():
    assert [round(datasheet.tester_cost_c(temp), 3) for temp in (-20, 25, 55, 85, 100)] == [0.3, 0.12, 0.12, 0.12, 0.18]
    text = composed(["--run", "build/signoff/romtherm_trim"])
    assert "within ±0.12 °C at each insertion, which costs up to 0.30 °C at -20 °C and 0.18 °C at 100 °C" in text


# gain steps under mismatch

def test_gain_mismatch_record_gives_both_steps_of_every_sample():
    spread = datasheet.read_gain_mismatch(CASES / "mismatch.md")
    assert sorted(spread) == ["sf_cold", "tt"]
    assert spread["tt"] == {1: (1.014, 0.955), 2: (1.047, 0.979), 3: (1.02, 0.96)}
    assert spread["sf_cold"][1] == (0.998, 0.970)


def test_gain_mismatch_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(DatasheetError, match="absent.md"):
        datasheet.read_gain_mismatch(tmp_path / "absent.md")
    with pytest.raises(DatasheetError, match=re.escape("unreadable sample row tt | 2 | 1.0x47")):
        datasheet.read_gain_mismatch(CASES / "mismatch_garbled.md")
    good = (CASES / "mismatch.md").read_text()
    path = tmp_path / "mismatch.md"
    for old, new, message in [
        ("## Gain steps", "## Gain", "no section Gain steps"),
        ("| sf_cold | 3 | 1.045 | 0.958 |\n", "", "3 of 3 samples at sf_cold and 2 sample rows"),
        ("| tt | 3 of 3 | 1.014 to 1.047", "| tt | 3 of 3 | 1.014 to 1.050", "does not follow from its samples"),
        ("| tt | 3 of 3 |", "| tt | 2 of 3 |", "every sample must give both steps"),
        ("| Largest step (%) | Sigma", "| Largest (%) | Sigma", "expected a table with the header"),
        ("| sf_cold | 3 of 3 | 0.998 to 1.045 | 0.0240 |", "| sf_cold | 3 of 3 | 0.998 to 1.045 |", "not a row of 7"),
    ]:
        assert old in good
        path.write_text(good.replace(old, new))
        with pytest.raises(DatasheetError, match=message):
            datasheet.read_gain_mismatch(path)
    path.write_text(good.replace("| sf_cold |", "| ss_cold |"))
    with pytest.raises(DatasheetError, match="no gain steps at sf_cold"):
        datasheet.read_gain_mismatch(path)
    path.write_text(good.replace("| sf_cold | 3 | 1.045 | 0.958 |\n", "| sf_cold | 3 | 1.045 | 0.958 |\n| ff_hot | 1 | 1.0 | 0.9 |\n"))
    with pytest.raises(DatasheetError, match="are not those of the samples"):
        datasheet.read_gain_mismatch(path)


def test_gain_mismatch_round_trip_through_the_record_script(tmp_path):
    sys.path.insert(0, str(datasheet.ROOT / "records"))
    import mismatch

    printed = {corner: ({1: {"step_max_pct": [1.0312], "step_min_pct": [0.9621]},
                         2: {"step_max_pct": [1.0158], "step_min_pct": [0.9704]}}, 2) for corner in ("tt", "sf_cold")}
    failures = []
    path = tmp_path / "mismatch.md"
    path.write_text("\n".join(["# Mismatch records", "", *mismatch.gain_section(printed, [], failures), "## Runs", ""]))
    assert not failures
    assert datasheet.read_gain_mismatch(path)["sf_cold"] == {1: (1.031, 0.962), 2: (1.016, 0.970)}


def test_slope_cost_of_a_gain_step():
    error, extra, cost = datasheet.gain_slope_cost(1.05, 1.0)
    assert error == pytest.approx(0.525) and extra == pytest.approx(0.025)
    # 0.025 % of slope, 60 C from the middle of -20 to 100 C
    assert cost == pytest.approx(0.015)
    assert datasheet.gain_slope_cost(0.98, 1.0)[2] == pytest.approx(-0.006)


def test_worst_gain_step_in_both_orders():
    first = {"tt": {1: (1.047, 0.955)}, "sf_cold": {1: (1.045, 0.958), 2: (1.013, 0.96)}}
    second = {"tt": {1: (1.045, 0.955)}, "sf_cold": {1: (1.013, 0.958), 2: (1.047, 0.96)}}
    assert datasheet.worst_gain_step(first) == ("tt", 1, 1.047)
    assert datasheet.worst_gain_step(second) == ("sf_cold", 2, 1.047)
    assert datasheet.worst_gain_step(dict(reversed(list(first.items())))) == ("tt", 1, 1.047)


def test_datasheet_states_the_gain_steps_under_mismatch():
    text = "\n".join(datasheet.gain_mismatch_lines(datasheet.read_gain_mismatch(CASES / "mismatch.md"), 1.0))
    assert "| tt | 3 | 1.014 to 1.047 | 0.955 to 0.979 | 3 |" in text
    assert "| sf_cold | 3 | 0.998 to 1.045 | 0.958 to 0.970 | 2 |" in text
    assert "1.047 % (sample 2 at tt), leaves at most 0.52 % against 0.50 %" in text
    assert "the extra 0.0235 % of slope moves the reading by at most 0.014 °C at -20 and 100 °C, 60 °C away" in text
    within = {"tt": {1: (0.99, 0.98)}, "sf_cold": {1: (0.995, 0.97)}}
    assert "extra" not in "\n".join(datasheet.gain_mismatch_lines(within, 1.0))


# single insertion

def test_single_mismatch_record_gives_every_sample():
    spread = datasheet.read_single_mismatch(CASES / "mismatch.md")
    assert sorted(spread) == ["sf_cold", "tt"]
    second = spread["sf_cold"][2]
    assert (second.low, second.high, second.monitor_error_pct) == (-0.7, 1.62, 0.53)
    assert second.two_point == (58, 9) and second.single == (61, 10)


def test_single_mismatch_record_missing_or_garbled_fails(tmp_path):
    good = (CASES / "mismatch.md").read_text()
    path = tmp_path / "mismatch.md"
    for old, new, message in [
        ("## Single-insertion error", "## Single", "no section Single-insertion error"),
        ("| sf_cold | 2 | 58/9 |", "| sf_cold | 2 | 58-9 |", "unreadable single-insertion sample row"),
        ("| -0.7 to 1.62 |", "| -0.7 to x |", "unreadable single-insertion sample row"),
        ("| tt | 3 of 3 | -0.620 |", "| tt | 2 of 3 | -0.620 |", "every sample must give"),
        ("| Within ±1.5 °C | Within ±1.0 °C | Sigma of VSENSE", "| Within | Within ±1.0 °C | Sigma of VSENSE", "expected a table"),
    ]:
        assert old in good
        path.write_text(good.replace(old, new))
        with pytest.raises(DatasheetError, match=message):
            datasheet.read_single_mismatch(path)


def test_single_mismatch_round_trip_through_the_record_script(tmp_path):
    sys.path.insert(0, str(datasheet.ROOT / "records"))
    import mismatch

    def sample(low, high):
        return {"single_error_c": [low, high], "slope_mv_per_c": [6.4], "monitor_slope_mv_per_c": [6.42],
                "monitor_vsense_v": [1.1358], "ofs_code": [60.0], "gain_code": [10.0], "single_ofs_code": [60.0],
                "single_gain_code": [10.0]}

    printed = {corner: ({1: sample(-0.5, 0.9), 2: sample(-0.6, 1.1)}, 2) for corner in ("tt", "sf_cold")}
    failures = []
    path = tmp_path / "mismatch.md"
    path.write_text("\n".join(["# Mismatch records", "", *mismatch.single_section(printed, [], failures), "## Runs", ""]))
    assert not failures
    spread = datasheet.read_single_mismatch(path)
    assert (spread["sf_cold"][2].low, spread["sf_cold"][2].high) == (-0.6, 1.1)
    assert spread["tt"][1].monitor_error_pct == pytest.approx(0.31)


def test_share_within_counts_and_estimates():
    samples = {k: datasheet.SingleSample(-0.5, high, 0.0, (1, 1), (1, 1)) for k, high in enumerate([0.8, 1.0, 1.2, 1.4, 1.6])}
    count, share = datasheet.share_within(samples, 1.5)
    assert count == 4
    # the greatest errors have mean 1.2 and sigma 0.316, so 82.9 % lie below 1.5; the least never reach -1.5
    assert share == pytest.approx(82.9, abs=0.3)


def test_datasheet_states_the_single_insertion():
    text = composed(["--run", "build/signoff/romtherm_trim"])
    assert "### Trim at one insertion" in text
    assert "| tt | 228/14 | 229/13 | 1.2066 | -0.01 | -0.40 to +0.60 | -0.71 |" in text
    assert "must be known within ±0.1 % (1.2 mV at 1.2 V)" in text and "up to 0.71 gain codes per 1 % of VREF" in text
    assert "| sf_cold | 3 | -0.22 to +0.53 | 1 of 3 | -0.80 to +1.62 | 2 of 3 (" in text


def test_power_down_states_its_currents_and_the_pd_rule(tmp_path):
    text = composed(["--run", str(tmp_path), "--out", str(tmp_path / "datasheet.md"), "--reuse"])
    section = text.split("## Power-down", 1)[1].split("\n## ", 1)[0]
    assert "| tt | 3.10 | 1.10 | 0.0400 | 163 | 0.100 | 0.100 | 0.100 | 0.100 |" in section
    assert "PD may therefore rise only after the ADC's conversion has ended" in section
    assert "at most 0.0003 °C during the conversion" in section and "by 82.6 to 82.6 °C within 2 µs" in section
    assert "| PD | input | CMOS |" in text


def test_power_down_figures_must_all_be_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idd_na = 3.1\niref_na = 1.1\nvout_mv = 0.04\n")
    with pytest.raises(datasheet.DatasheetError, match="no idd_peak_ua"):
        datasheet.powerdown_figures(log)


def test_start_up_names_the_codes_of_each_start(tmp_path):
    text = composed(["--run", str(tmp_path), "--out", str(tmp_path / "datasheet.md"), "--reuse"])
    section = text.split("### Supply and start-up", 1)[1].split("\n### ", 1)[0]
    assert "at the reset codes (offset 256, gain 16)" in section
    assert "VREF must reach 1.20 V by the end of the ramp for them to hold." in section
    assert "| tt | 228/14 | 0.0013 | 0.0042 | 0.031 (211) | 7.0e-04 | 0.0039 |" in section
    assert "within 0.0021 % of the running macro's" in section


def test_start_figures_must_all_be_printed(tmp_path):
    (tmp_path / "command.log").write_text("ofs_code = 60\ngain_code = 10\nlow_ofs_code = 43\n")
    with pytest.raises(datasheet.DatasheetError, match="no start_trimmed_cold_error_c"):
        datasheet.start_figures(tmp_path)


def _loop_log(folder, vdd, figures):
    """A phase-margin log: for each switch state, one (crossover, margin, gain margin) line group a source."""
    lines = []
    for code in (0, 31):
        lines.append(f"gain_code = {code}")
        for state, groups in figures.items():
            lines.append(f"switch_open = {state}")
            for crossover, margin, gain in groups:
                lines += [f"crossover_hz        =  {crossover:e}", "vofs_source_ohm = 150e3", f"crossover_hz = {crossover}",
                          f"phase_margin_deg = {margin}", f"gain_margin_db = {gain}", "zero_db_crossings = 1"]
    path = folder / f"tt_vdd_{vdd}"
    path.mkdir(parents=True)
    (path / "run.log").write_text("\n".join(lines) + "\n")


def test_loop_figures_split_by_switch_state_over_both_supplies(tmp_path):
    _loop_log(tmp_path, "1.62", {0: [(1.2e6, 97.0, 30.0)], 1: [(1.3e6, 105.0, 21.0), (1.25e6, 104.0, 22.0)]})
    _loop_log(tmp_path, "1.98", {0: [(1.1e6, 98.0, 28.0)], 1: [(1.4e6, 106.0, 20.5)]})
    loops = datasheet.loop_figures(tmp_path, "tt")
    assert loops["tracking"]["phase_margin_deg"] == 97.0 and loops["tracking"]["gain_margin_db"] == 28.0
    assert loops["tracking"]["crossover_hz"] == (1.1e6, 1.2e6)
    assert loops["open"]["phase_margin_deg"] == 104.0 and loops["open"]["gain_margin_db"] == 20.5
    assert loops["open"]["crossover_hz"] == (1.25e6, 1.4e6)


def test_loop_figures_without_a_state_or_a_supply_fail(tmp_path):
    _loop_log(tmp_path, "1.62", {0: [(1.2e6, 97.0, 30.0)]})
    with pytest.raises(datasheet.DatasheetError, match="1 runs of tt"):
        datasheet.loop_figures(tmp_path, "tt")
    _loop_log(tmp_path, "1.98", {0: [(1.1e6, 98.0, 28.0)]})
    with pytest.raises(datasheet.DatasheetError, match="open runs of tt"):
        datasheet.loop_figures(tmp_path, "tt")
    (tmp_path / "tt_vdd_1.98" / "run.log").write_text("phase_margin_deg = 50\n")
    with pytest.raises(datasheet.DatasheetError, match="before any switch_open"):
        datasheet.loop_figures(tmp_path, "tt")


def test_sampling_load_gives_both_switch_states(tmp_path):
    text = composed(["--run", str(tmp_path), "--out", str(tmp_path / "datasheet.md"), "--reuse"])
    section = text.split("### Sampling load", 1)[1].split("\n### ", 1)[0]
    assert "| tt | 115 | 121 | 28.0 | 21.2 | 0.90 to 1.10 | 1.00 to 1.20 |" in section
    assert "crosses 0 dB once in every case" in section
