import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from romtherm import transfer, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = CASES / "tables"


def tables(curvature="curvature_flat.csv"):
    return trim.load_tables(TABLES / "offset_codes.csv", TABLES / "gain_codes.csv", TABLES / curvature)


def run(meas, curvature="curvature_flat.csv", *extra):
    return subprocess.run([sys.executable, "-m", "romtherm.trim", str(meas), "--offset-table", str(TABLES / "offset_codes.csv"),
                           "--gain-table", str(TABLES / "gain_codes.csv"), "--curvature", str(TABLES / curvature), *extra],
                          cwd=ROOT, capture_output=True, text=True)


def codes(meas, curvature="curvature_flat.csv"):
    result = trim.compute(trim.read_measurements(CASES / meas), tables(curvature))
    return result.ofs_code, result.gain_code


def test_cases_are_current(tmp_path):
    before = {path: path.read_bytes() for path in CASES.rglob("*.csv")}
    subprocess.run([sys.executable, str(CASES / "make_cases.py")], check=True, cwd=ROOT)
    assert before == {path: path.read_bytes() for path in CASES.rglob("*.csv")}


# known answers

def test_known_sensor():
    assert codes("sensor_known.csv") == (300, 20)


def test_known_sensor_through_command(tmp_path):
    out = tmp_path / "codes.json"
    done = run(CASES / "sensor_known.csv", "curvature_flat.csv", "--out", str(out))
    assert done.returncode == 0, done.stderr
    assert "ofs_code = 300" in done.stdout and "gain_code = 20" in done.stdout
    assert out.read_text().strip() == '{"ofs_code": 300, "gain_code": 20}'


def test_gain_lowered_by_loading():
    assert codes("sensor_low_gain.csv") == (300, 20)


def test_swapped_rows_in_every_order():
    readings = trim.read_measurements(CASES / "sensor_known.csv")
    for order in itertools.permutations(readings):
        result = trim.compute(list(order), tables())
        assert (result.ofs_code, result.gain_code) == (300, 20)
    assert codes("sensor_swapped.csv") == (300, 20)


def test_other_trim_temperatures():
    """Readings at 30 and 90 C must give the same codes, so the pivot is the lower temperature and never 25 C by habit."""
    from tests.cases import make_cases

    readings = [trim.Reading(t, float(make_cases.sensor(o, 16, t)), o, 16) for t, o in ((30, 256), (90, 256), (30, 320))]
    result = trim.compute(readings, tables())
    assert (result.ofs_code, result.gain_code) == (300, 20)


def test_insertions_off_their_nominal_temperatures():
    """Readings logged at 25.4 and 84.7 C trim as the same sensor read at 25 and 85 C, in any row order."""
    for name in ("sensor_off_nominal.csv", "sensor_off_nominal_swapped.csv"):
        result = trim.compute(trim.read_measurements(CASES / name), tables())
        assert (result.ofs_code, result.gain_code) == (300, 20) and abs(result.residual_c) < 0.05

    # the same voltages taken as 25 and 85 C trim elsewhere, so the logged temperatures carry weight
    logged = trim.read_measurements(CASES / "sensor_off_nominal.csv")
    nominal = [trim.Reading(25.0 if r.temp_c < 50 else 85.0, r.vout_v, r.ofs_code, r.gain_code) for r in logged]
    result = trim.compute(nominal, tables())
    assert (result.ofs_code, result.gain_code) != (300, 20)


def test_bowed_sensor_off_its_nominal_temperatures():
    exact = trim.compute(trim.read_measurements(CASES / "sensor_bow.csv"), tables("curvature_bow.csv"))
    off = trim.compute(trim.read_measurements(CASES / "sensor_bow_off_nominal.csv"), tables("curvature_bow.csv"))
    assert (off.ofs_code, off.gain_code) == (exact.ofs_code, exact.gain_code)
    assert off.residual_c == pytest.approx(exact.residual_c, abs=0.01)


def test_residual_of_exact_sensor():
    result = trim.compute(trim.read_measurements(CASES / "sensor_known.csv"), tables())
    assert abs(result.residual_c) < 0.05


def _best_codes(vout_of, table):
    """Brute force: the code pair whose reading error over the range has the smallest peak."""
    temps = np.linspace(transfer.LOW_C, transfer.HIGH_C, 61)
    best = None
    for gain_code in range(32):
        for ofs_code in range(512):
            error = np.max(np.abs(transfer.reading(vout_of(ofs_code, gain_code, temps)) - temps))
            if best is None or error < best[0]:
                best = (error, ofs_code, gain_code)
    return best


def test_bowed_sensor_against_brute_force():
    from tests.cases import make_cases

    result = trim.compute(trim.read_measurements(CASES / "sensor_bow.csv"), tables("curvature_bow.csv"))
    error, ofs_code, gain_code = _best_codes(lambda o, g, t: make_cases.sensor(o, g, t, curvature=True), tables())
    assert abs(result.ofs_code - ofs_code) <= 1 and abs(result.gain_code - gain_code) <= 1
    temps = np.linspace(transfer.LOW_C, transfer.HIGH_C, 61)
    got = np.max(np.abs(transfer.reading(make_cases.sensor(result.ofs_code, result.gain_code, temps, curvature=True)) - temps))
    assert got <= error + 0.15


def test_chord_trim_would_be_worse():
    """The curvature table moves the offset code; without it the bowed sensor trims to the chord."""
    readings = trim.read_measurements(CASES / "sensor_bow.csv")
    with_table = trim.compute(readings, tables("curvature_bow.csv"))
    without = trim.compute(readings, tables())
    assert with_table.ofs_code != without.ofs_code


# bad input

@pytest.mark.parametrize("name, words", [
    ("missing_column.csv", "no column gain_code"),
    ("missing_row.csv", "three readings"),
    ("garbled_number.csv", "not a number"),
    ("equal_temperatures.csv", "must differ"),
    ("gain_codes_differ.csv", "gain code must match"),
    ("code_out_of_range.csv", "not a code from 0 to 511"),
    ("flat_sensor.csv", "gain code out of range"),
    ("not_a_table.csv", ""),
    ("no_such_file.csv", "no such file"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, name, words):
    out = tmp_path / "codes.json"
    done = run(CASES / name, "curvature_flat.csv", "--out", str(out))
    assert done.returncode != 0
    assert done.stderr.startswith("trim: error:") and words in done.stderr
    assert "ofs_code" not in done.stdout
    assert not out.exists()


def test_offset_out_of_range():
    readings = trim.read_measurements(CASES / "sensor_known.csv")
    shifted = [trim.Reading(r.temp_c, r.vout_v + 0.5, r.ofs_code, r.gain_code) for r in readings]
    with pytest.raises(trim.TrimError, match="offset code out of range"):
        trim.compute(shifted, tables())


def test_product_tables_read():
    product = trim.load_tables()
    assert len(product.ratio) == 512 and len(product.gain) == 32


# curvature between process points

def _family(tmp_path, rows, header="vsense_v,temp_c,error_c"):
    path = tmp_path / "curvature.csv"
    path.write_text("\n".join(["# test table", header, *rows]) + "\n")
    return trim.load_tables(TABLES / "offset_codes.csv", TABLES / "gain_codes.csv", path)


def test_curvature_between_process_points(tmp_path):
    table = _family(tmp_path, ["1.10,-20,0.8", "1.10,100,-0.4", "1.30,-20,-0.2", "1.30,100,0.6"])
    assert table.curvature(-20, 1.10) == pytest.approx(0.8)
    assert table.curvature(100, 1.30) == pytest.approx(0.6)
    assert table.curvature(-20, 1.15) == pytest.approx(0.55)
    assert table.curvature(40, 1.20) == pytest.approx(0.5 * (0.2 + 0.2))
    # beyond the outer points the nearest curve holds, never an extrapolation
    assert table.curvature(-20, 1.00) == pytest.approx(0.8)
    assert table.curvature(-20, 1.50) == pytest.approx(-0.2)


def test_curvature_rows_in_any_order(tmp_path):
    ordered = _family(tmp_path, ["1.10,-20,0.8", "1.10,100,-0.4", "1.30,-20,-0.2", "1.30,100,0.6"])
    shuffled = _family(tmp_path, ["1.30,100,0.6", "1.10,-20,0.8", "1.30,-20,-0.2", "1.10,100,-0.4"])
    for vsense in (1.0, 1.17, 1.4):
        assert shuffled.curvature(30, vsense) == pytest.approx(ordered.curvature(30, vsense))


@pytest.mark.parametrize("rows, words", [
    (["1.10,-20,0.8", "1.10,100,-0.4", "1.30,-20,-0.2", "1.30,90,0.6"], "same temperatures"),
    (["1.10,-20,0.8", "1.10,100,-0.4"], "two or more process points"),
    (["1.10,-20,0.8", "1.10,100,-0.4", "x,-20,-0.2", "1.30,100,0.6"], "not a number"),
])
def test_bad_curvature_family(tmp_path, rows, words):
    with pytest.raises(trim.TrimError, match=words):
        _family(tmp_path, rows)


def test_part_takes_its_own_process_curve(tmp_path):
    """A bowed part trims to the same codes whether the bow sits alone or beside a flat curve far off in VSENSE."""
    from tests.cases import make_cases

    readings = trim.read_measurements(CASES / "sensor_bow.csv")
    alone = trim.compute(readings, tables("curvature_bow.csv"))
    bow = make_cases.bow(make_cases.BOW_TEMPS)
    rows = [f"{alone.vsense_v:.6f},{t},{e:.6f}" for t, e in zip(make_cases.BOW_TEMPS, bow)]
    rows += [f"{alone.vsense_v + 0.3:.6f},{t},0" for t in make_cases.BOW_TEMPS]
    family = trim.compute(readings, _family(tmp_path, rows))
    assert (family.ofs_code, family.gain_code) == (alone.ofs_code, alone.gain_code)
    flat = trim.compute(readings, tables())
    assert (flat.ofs_code, flat.gain_code) != (alone.ofs_code, alone.gain_code)


def test_neighbour_codes_never_raise_the_peak():
    """The chosen pair's predicted peak is no worse than that of the nearest codes, across slope errors."""
    from tests.cases import make_cases

    for gamma in (0.985, 0.995, 1.0, 1.004, 1.012):
        readings = [trim.Reading(t, float(make_cases.sensor(o, 16, t, gamma=gamma, curvature=True)), o, 16)
                    for t, o in ((25, 256), (85, 256), (25, 320))]
        result = trim.compute(readings, tables("curvature_bow.csv"))
        temps = np.linspace(transfer.LOW_C, transfer.HIGH_C, 61)
        got = np.max(np.abs(transfer.reading(make_cases.sensor(result.ofs_code, result.gain_code, temps, gamma=gamma,
                                                               curvature=True)) - temps))
        error, _, _ = _best_codes(lambda o, g, t: make_cases.sensor(o, g, t, gamma=gamma, curvature=True), tables())
        assert got <= error + 0.05


def test_slope_loading_moves_the_gain_code(tmp_path):
    """A part whose slope at the reset level is off by 50 % per volt trims to the unloaded codes only with the table."""
    from tests.cases import make_cases

    per_volt = 0.5
    known = trim.read_measurements(CASES / "sensor_known.csv")
    low = next(r for r in known if r.temp_c == 25 and r.ofs_code == 256)
    high = next(r for r in known if r.temp_c == 85)
    other = next(r for r in known if r.ofs_code == 320)
    lift = low.vout_v - transfer.vout(25)
    assert abs(lift) > 0.03
    loaded_high = low.vout_v + (high.vout_v - low.vout_v) / (1 + per_volt * lift)
    readings = [low, trim.Reading(85, loaded_high, 256, 16), other]
    temps = make_cases.BOW_TEMPS
    rows = [f"{v},{per_volt},{t},0" for v in (1.0, 1.5) for t in temps]
    with_table = trim.compute(readings, _family(tmp_path, rows, "vsense_v,loading_per_v,temp_c,error_c"))
    assert (with_table.ofs_code, with_table.gain_code) == (300, 20)
    without = trim.compute(readings, tables())
    assert without.gain_code != 20


def test_loading_must_hold_for_a_whole_process_point(tmp_path):
    rows = ["1.1,0.01,-20,0", "1.1,0.02,100,0", "1.3,0.01,-20,0", "1.3,0.01,100,0"]
    with pytest.raises(trim.TrimError, match="one value for each process point"):
        _family(tmp_path, rows, "vsense_v,loading_per_v,temp_c,error_c")


# single insertion: two readings at one temperature, the slope from the monitor table

def monitor():
    return trim.monitor_table(TABLES / "monitor.csv")


def single_codes(meas):
    readings, vref = trim.read_file(CASES / meas)
    result = trim.compute_single(readings, tables(), monitor(), vref)
    return result.ofs_code, result.gain_code


def test_single_insertion_known_sensor():
    assert single_codes("single_known.csv") == (300, 20)
    result = trim.compute_single(*trim.read_file(CASES / "single_known.csv")[:1], tables(), monitor(), 1.2)
    assert abs(result.residual_c) < 0.05


def test_single_insertion_through_command(tmp_path):
    out = tmp_path / "codes.json"
    done = run(CASES / "single_known.csv", "curvature_flat.csv", "--monitor", str(TABLES / "monitor.csv"), "--out", str(out))
    assert done.returncode == 0, done.stderr
    assert "single insertion at 25 C" in done.stdout and "monitor: VSENSE at 25 C" in done.stdout
    assert "ofs_code = 300" in done.stdout and "gain_code = 20" in done.stdout and "range: " in done.stdout
    assert "residual_c = " in done.stdout
    assert out.read_text().strip() == '{"ofs_code": 300, "gain_code": 20}'


def test_single_insertion_rows_in_any_order():
    assert single_codes("single_swapped.csv") == (300, 20)


def test_single_insertion_off_its_nominal_temperature():
    """Readings logged at 25.4 C trim as the same sensor read at 25 C: VSENSE is moved to the table's 25 C first."""
    assert single_codes("single_off_nominal.csv") == (300, 20)
    readings, vref = trim.read_file(CASES / "single_off_nominal.csv")
    result = trim.compute_single(readings, tables(), monitor(), vref)
    assert result.monitor_vsense_v == pytest.approx(make_cases_module().vsense_25(), abs=2e-5)


def make_cases_module():
    from tests.cases import make_cases
    return make_cases


def test_single_insertion_takes_the_monitors_slope(tmp_path):
    """A table that predicts the slope 2 % low or high moves the gain code by two codes of about 1 % each,
    and an exact table gives the two-point codes."""
    make_cases = make_cases_module()
    readings = [trim.Reading(25.0, float(make_cases.sensor(o, 16, 25.0)), o, 16) for o in (256, 320)]
    hot = trim.Reading(85.0, float(make_cases.sensor(256, 16, 85.0)), 256, 16)
    two_point = trim.compute([readings[0], hot, readings[1]], tables())
    for factor, expected in ((0.98, 22), (1.0, 20), (1.02, 18)):
        table = tmp_path / f"monitor_{factor}.csv"
        rows = [f"{v:.3f},{make_cases.UNIT_SLOPE * factor:.9f}" for v in make_cases.MONITOR_VSENSE]
        table.write_text("vsense_v,unit_slope_v_per_c\n" + "\n".join(rows) + "\n")
        single = trim.compute_single(readings, tables(), trim.monitor_table(table), 1.2)
        assert single.gain_code == expected
    assert (single.ofs_code, single.gain_code) != (two_point.ofs_code, two_point.gain_code)
    exact = trim.compute_single(readings, tables(), monitor(), 1.2)
    assert (exact.ofs_code, exact.gain_code) == (two_point.ofs_code, two_point.gain_code) == (300, 20)


@pytest.mark.parametrize("name, words", [
    ("single_no_vref.csv", "vref_v"),
    ("single_vref_differs.csv", "differs between rows"),
    ("single_garbled_vref.csv", "not a number"),
    ("single_same_codes.csv", "different offset codes"),
    ("single_gain_differs.csv", "gain code must match"),
    ("single_far_from_25.csv", "monitor table's 25 C"),
    ("single_one_row.csv", "two readings"),
])
def test_bad_single_insertion_fails_and_writes_nothing(tmp_path, name, words):
    out = tmp_path / "codes.json"
    done = run(CASES / name, "curvature_flat.csv", "--monitor", str(TABLES / "monitor.csv"), "--out", str(out))
    assert done.returncode == 2
    assert done.stderr.startswith("trim: error:") and words in done.stderr, done.stderr
    assert "ofs_code" not in done.stdout
    assert not out.exists()


def test_vref_flag_against_the_files_vref(tmp_path):
    done = run(CASES / "single_known.csv", "curvature_flat.csv", "--monitor", str(TABLES / "monitor.csv"), "--vref", "1.19")
    assert done.returncode == 2 and "differs from the file's vref_v" in done.stderr
    done = run(CASES / "single_known.csv", "curvature_flat.csv", "--monitor", str(TABLES / "monitor.csv"), "--vref", "1.2")
    assert done.returncode == 0, done.stderr


def test_monitor_out_of_range(tmp_path):
    table = tmp_path / "narrow.csv"
    table.write_text("vsense_v,unit_slope_v_per_c\n1.30,0.0017\n1.40,0.0016\n")
    done = run(CASES / "single_known.csv", "curvature_flat.csv", "--monitor", str(table))
    assert done.returncode == 2 and "monitor out of range" in done.stderr


@pytest.mark.parametrize("text, words", [
    ("vsense_v,unit_slope_v_per_c\n1.2,0.002\n1.1,0.002\n", "rising"),
    ("vsense_v,unit_slope_v_per_c\n1.1,0.002\n1.2,-0.002\n", "positive"),
    ("vsense_v,slope\n1.1,0.002\n1.2,0.002\n", "no column unit_slope_v_per_c"),
    ("vsense_v,unit_slope_v_per_c\n1.1,0.002\n", "two or more"),
])
def test_bad_monitor_table(tmp_path, text, words):
    table = tmp_path / "monitor.csv"
    table.write_text(text)
    with pytest.raises(trim.TrimError, match=words):
        trim.monitor_table(table)


def test_two_point_file_with_measured_vref(tmp_path):
    """A two-insertion file may carry vref_v as well, and the two-point trim then uses it."""
    rows = (CASES / "sensor_known.csv").read_text().splitlines()
    for vref, same in (("1.2", True), ("1.25", False)):
        path = tmp_path / f"two_point_{vref}.csv"
        path.write_text("\n".join([rows[0] + ",vref_v"] + [row + "," + vref for row in rows[1:]]) + "\n")
        done = run(path)
        assert done.returncode == 0, done.stderr
        assert ("ofs_code = 300" in done.stdout and "gain_code = 20" in done.stdout) == same
        assert "single insertion" not in done.stdout


def test_product_monitor_table():
    table = trim.monitor_table()
    assert table.vsense[0] < 1.14 and table.vsense[-1] > 1.27
    assert trim.MONITOR_TABLE.read_text().startswith("# generated by make monitor (records/monitor.py)")


def test_single_insertion_hedges_the_monitors_error():
    """Between two gain codes the hedged search takes the pair that is safer when the slope is 0.2 % off either way."""
    make_cases = make_cases_module()
    bowed = tables("curvature_bow.csv")
    readings = [trim.Reading(25.0, float(make_cases.sensor(o, 16, 25.0)), o, 16) for o in (256, 320)]
    point = trim.pivot(readings[0], readings[1], bowed, 1.2)
    exact = make_cases.UNIT_SLOPE * bowed.gain[16]
    temps = np.linspace(transfer.LOW_C, transfer.HIGH_C, 121)
    bend = bowed.curvature(temps, point.vsense_v)
    target = transfer.vout(25.0) + transfer.SLOPE_V_PER_C * float(bowed.curvature(25.0, point.vsense_v))

    def worst(result, slope):
        """The larger peak error of a pair for a slope 0.2 % lower and higher, as the trim predicts it."""
        gain = point.gain_now * bowed.gain[result.gain_code] / bowed.gain[16]
        offset_c = (1.2 * bowed.ratio[result.ofs_code] - (target + gain * point.vsense_v) / (1 + gain)) * (1 + gain) \
            / transfer.SLOPE_V_PER_C
        return max(np.abs(offset_c + (bowed.gain[result.gain_code] / bowed.gain[16] * factor * slope
                                      / transfer.SLOPE_V_PER_C - 1) * (temps - 25.0) + bend).max() for factor in (0.998, 1.002))

    differ = 0
    for shift in np.linspace(-0.01, 0.01, 81):
        slope = exact * (1 + shift)
        plain = trim.search(point, slope, bowed, 1.2)
        hedged = trim.search(point, slope, bowed, 1.2, hedge=0.002)
        differ += (plain.ofs_code, plain.gain_code) != (hedged.ofs_code, hedged.gain_code)
        assert worst(hedged, slope) <= worst(plain, slope) + 1e-9
    assert differ > 0
    # at the sensor's own slope the hedge keeps the codes of the exact trim
    exact_codes = trim.search(point, exact, bowed, 1.2)
    hedged = trim.search(point, exact, bowed, 1.2, hedge=0.002)
    assert (hedged.ofs_code, hedged.gain_code) == (exact_codes.ofs_code, exact_codes.gain_code)
