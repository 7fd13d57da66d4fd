"""Trim of romtherm_trim from DC readings of VOUT.

Two insertions: three readings, at 25 and 85 C at one offset code and at 25 C at a second, give
the part's gain, its VSENSE and its slope. One insertion: two readings at 25 C at two offset codes
give the gain and VSENSE, and the monitor table (romtherm/monitor.csv) gives the slope that
VSENSE predicts. Either way the gain and offset codes are then searched together.
"""

import argparse
import csv
import dataclasses
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from romtherm import transfer

ROOT = Path(__file__).resolve().parent.parent
OFFSET_TABLE = ROOT / "circuit" / "offset_codes.csv"
GAIN_TABLE = ROOT / "circuit" / "gain_codes.csv"
CURVATURE_TABLE = ROOT / "romtherm" / "curvature.csv"
MONITOR_TABLE = ROOT / "romtherm" / "monitor.csv"
COLUMNS = ("temp_c", "vout_v", "ofs_code", "gain_code")
VREF_COLUMN = "vref_v"
DEFAULT_VREF = 1.2
# the monitor table holds VSENSE at this temperature; a single insertion must lie within MONITOR_WINDOW_C of it
MONITOR_C = 25.0
MONITOR_WINDOW_C = 5.0
# The monitor's relative error in the slope that the single-insertion search hedges: about the
# sigma of the predicted less measured slope over the 30 mismatch samples at tt and sf_cold
# (records/mismatch.md: 0.13 and 0.16 %) and the largest error of the table at a process left out
# of its fit (records/monitor.md: 0.18 %).
MONITOR_ERROR = 0.002


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    temp_c: float
    vout_v: float
    ofs_code: int
    gain_code: int


@dataclass(frozen=True)
class Tables:
    ratio: np.ndarray
    gain: np.ndarray
    curvature_temp: np.ndarray
    curvature_c: np.ndarray
    curvature_vsense: np.ndarray = None
    loading_per_v: np.ndarray = None

    def _between(self, vsense_v, rows):
        """rows taken between the process points by VSENSE at the pivot, held at the outer points."""
        if vsense_v is None:
            raise TrimError("the curvature table needs VSENSE at the pivot")
        below = int(np.clip(np.searchsorted(self.curvature_vsense, vsense_v) - 1, 0, len(self.curvature_vsense) - 2))
        left, right = self.curvature_vsense[below], self.curvature_vsense[below + 1]
        weight = float(np.clip((vsense_v - left) / (right - left), 0.0, 1.0))
        return (1 - weight) * rows[below] + weight * rows[below + 1]

    def curvature(self, temp_c, vsense_v=None):
        """The trimmed output's bend at temp_c."""
        temp_c = np.asarray(temp_c, float)
        if self.curvature_vsense is None:
            return np.interp(temp_c, self.curvature_temp, self.curvature_c)
        return self._between(vsense_v, np.array([np.interp(temp_c, self.curvature_temp, row) for row in self.curvature_c]))

    def loading(self, vsense_v=None):
        """Relative change of the measured slope per volt of VOUT at the pivot, zero without a table."""
        if self.loading_per_v is None:
            return 0.0
        return float(self._between(vsense_v, self.loading_per_v))


@dataclass(frozen=True)
class Monitor:
    """Slope of VOUT on the target line per unit of the gain table, against VSENSE at MONITOR_C."""
    vsense: np.ndarray
    unit_slope: np.ndarray

    def slope(self, vsense_v, gain):
        """The slope that a part of this VSENSE has at a gain code whose table value is gain."""
        if not self.vsense[0] <= vsense_v <= self.vsense[-1]:
            raise TrimError(f"monitor out of range: VSENSE at {MONITOR_C:g} C is {vsense_v:.5f} V, the monitor table "
                            f"spans {self.vsense[0]:.5f} to {self.vsense[-1]:.5f} V")
        return float(np.interp(vsense_v, self.vsense, self.unit_slope)) * gain


@dataclass(frozen=True)
class Result:
    ofs_code: int
    gain_code: int
    residual_c: float
    residual_temp_c: float
    gain_eff: float
    vofs_target_v: float
    vsense_v: float
    slope_v_per_c: float = None
    monitor_vsense_v: float = None


@dataclass(frozen=True)
class Pivot:
    """What the two readings at the pivot temperature give: the loaded gain and VSENSE."""
    reading: Reading
    gain_now: float
    vsense_v: float


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrimError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{what}: {text!r} is not a finite number")
    return value


def _code(text, what, top):
    value = _number(text, what)
    if value != int(value) or not 0 <= value <= top:
        raise TrimError(f"{what}: {text!r} is not a code from 0 to {top}")
    return int(value)


def _rows(path):
    """The data rows of a CSV as dicts, with '#' comment lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such file")
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not a text file") from None
    if not lines:
        raise TrimError(f"{path}: empty")
    reader = csv.DictReader(lines)
    rows = list(reader)
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values():
            raise TrimError(f"{path}: row {number} has {'more' if None in row else 'fewer'} fields than the header")
    return reader.fieldnames, rows


def _table(path, column, count):
    fields, rows = _rows(path)
    for name in ("code", column):
        if name not in fields:
            raise TrimError(f"{path}: no column {name}")
    codes = [_code(row["code"], f"{path} code", count - 1) for row in rows]
    if codes != list(range(count)):
        raise TrimError(f"{path}: needs codes 0 to {count - 1} in order")
    return np.array([_number(row[column], f"{path} {column}") for row in rows])


def load_tables(offset=OFFSET_TABLE, gain=GAIN_TABLE, curvature=CURVATURE_TABLE):
    ratio = _table(offset, "ratio", 512)
    gains = _table(gain, "gain", 32)
    if np.any(np.diff(ratio) <= 0) or np.any(np.diff(gains) <= 0):
        raise TrimError("code tables must rise with the code")
    return Tables(ratio, gains, *curvature_table(curvature))


def monitor_table(path=MONITOR_TABLE):
    """The monitor table: VSENSE at MONITOR_C against the slope per unit of the gain table."""
    fields, rows = _rows(path)
    for name in ("vsense_v", "unit_slope_v_per_c"):
        if name not in fields:
            raise TrimError(f"{path}: no column {name}")
    vsense = np.array([_number(row["vsense_v"], f"{path} vsense_v") for row in rows])
    slope = np.array([_number(row["unit_slope_v_per_c"], f"{path} unit_slope_v_per_c") for row in rows])
    if len(vsense) < 2 or np.any(np.diff(vsense) <= 0):
        raise TrimError(f"{path}: needs two or more rising values of vsense_v")
    if np.any(slope <= 0):
        raise TrimError(f"{path}: slopes must be positive")
    return Monitor(vsense, slope)


def curvature_table(path):
    """(temperatures, bends, VSENSE of each process point, slope loading of each) from the curvature table.

    A table with a vsense_v column holds one curve for each process point, all on the same
    temperatures, and the trim takes the bend between points by the part's own VSENSE. Its
    optional loading_per_v column gives each point's change of slope per volt of VOUT.
    """
    fields, rows = _rows(path)
    for name in ("temp_c", "error_c"):
        if name not in fields:
            raise TrimError(f"{path}: no column {name}")
    temps = np.array([_number(row["temp_c"], f"{path} temp_c") for row in rows])
    errors = np.array([_number(row["error_c"], f"{path} error_c") for row in rows])
    if "vsense_v" not in fields:
        if len(temps) < 2 or np.any(np.diff(temps) <= 0):
            raise TrimError(f"{path}: needs two or more rising temperatures")
        return temps, errors, None, None
    vsense = np.array([_number(row["vsense_v"], f"{path} vsense_v") for row in rows])
    points = sorted(set(vsense))
    orders = [np.flatnonzero(vsense == point)[np.argsort(temps[vsense == point])] for point in points]
    curves = [temps[order] for order in orders]
    if len(points) < 2 or any(len(curve) != len(curves[0]) or np.any(curve != curves[0]) for curve in curves):
        raise TrimError(f"{path}: needs two or more process points on the same temperatures")
    if len(curves[0]) < 2 or np.any(np.diff(curves[0]) <= 0):
        raise TrimError(f"{path}: needs two or more rising temperatures")
    per_volt = None
    if "loading_per_v" in fields:
        values = np.array([_number(row["loading_per_v"], f"{path} loading_per_v") for row in rows])
        if any(len(set(values[order])) != 1 for order in orders):
            raise TrimError(f"{path}: loading_per_v must be one value for each process point")
        per_volt = np.array([values[order[0]] for order in orders])
    return curves[0], np.array([errors[order] for order in orders]), np.array(points), per_volt


def read_measurements(path):
    return read_file(path)[0]


def read_file(path):
    """(readings, measured VREF) of a measurement file; VREF is None without a vref_v column.

    The vref_v column, where there is one, must hold the same positive value in every row.
    """
    fields, rows = _rows(path)
    missing = [name for name in COLUMNS if name not in fields]
    if missing:
        raise TrimError(f"{path}: no column {', '.join(missing)}")
    readings = [Reading(_number(row["temp_c"], f"{path} row {n} temp_c"),
                        _number(row["vout_v"], f"{path} row {n} vout_v"),
                        _code(row["ofs_code"], f"{path} row {n} ofs_code", 511),
                        _code(row["gain_code"], f"{path} row {n} gain_code", 31))
                for n, row in enumerate(rows, 2)]
    vref = None
    if VREF_COLUMN in fields:
        values = {_number(row[VREF_COLUMN], f"{path} row {n} {VREF_COLUMN}") for n, row in enumerate(rows, 2)}
        if len(values) != 1:
            raise TrimError(f"{path}: {VREF_COLUMN} differs between rows ({', '.join(f'{v:g}' for v in sorted(values))}); "
                            "one insertion has one measured VREF")
        vref = values.pop()
        if vref <= 0:
            raise TrimError(f"{path}: {VREF_COLUMN} {vref:g} is not a positive voltage")
    return readings, vref


def single_insertion(readings):
    """Whether the readings are those of one insertion: every reading at one temperature."""
    return len({reading.temp_c for reading in readings}) == 1


def _arrange(readings):
    """(low pivot, high pivot, low at the second offset code), independent of row order."""
    if len(readings) != 3:
        raise TrimError(f"needs three readings, found {len(readings)}")
    temps = sorted({reading.temp_c for reading in readings})
    if len(temps) == 1:
        raise TrimError(f"all readings are at {temps[0]:g} C: the two temperatures must differ")
    if len(temps) != 2:
        raise TrimError("needs readings at exactly two temperatures")
    if len({reading.gain_code for reading in readings}) != 1:
        raise TrimError("the gain code must match in all three readings")
    low = sorted((r for r in readings if r.temp_c == temps[0]), key=lambda r: r.ofs_code)
    high = [r for r in readings if r.temp_c == temps[1]]
    if len(low) != 2 or len(high) != 1:
        raise TrimError(f"needs two readings at {temps[0]:g} C and one at {temps[1]:g} C")
    if low[0].ofs_code == low[1].ofs_code:
        raise TrimError(f"the two readings at {temps[0]:g} C must use different offset codes")
    pivot = [r for r in low if r.ofs_code == high[0].ofs_code]
    if not pivot:
        raise TrimError(f"the offset code at {temps[1]:g} C must match one of the codes at {temps[0]:g} C")
    other = next(r for r in low if r is not pivot[0])
    return pivot[0], high[0], other


def pivot(low, other, tables, vref):
    """The loaded gain from the output's step per offset code, and VSENSE at the pivot."""
    vofs_low = vref * tables.ratio[low.ofs_code]
    step_v = vref * (tables.ratio[other.ofs_code] - tables.ratio[low.ofs_code])
    gain_now = (other.vout_v - low.vout_v) / step_v - 1
    if gain_now <= 0:
        raise TrimError(f"the offset step gives a gain of {gain_now:.3g}: the readings are inconsistent")
    # sensor voltage at the pivot, which also places the part between the process points
    return Pivot(low, gain_now, vofs_low - (low.vout_v - vofs_low) / gain_now)


def two_point_slope(readings, tables, vref=DEFAULT_VREF):
    """(pivot, slope of VOUT on the target line at the readings' gain code) from three readings."""
    low, high, other = _arrange(readings)
    point = pivot(low, other, tables, vref)

    # best-fit slope from the chord, less the curvature
    span = high.temp_c - low.temp_c
    chord = (high.vout_v - low.vout_v) / span
    bend = float(tables.curvature(high.temp_c, point.vsense_v) - tables.curvature(low.temp_c, point.vsense_v)) / span
    slope_now = chord / (1 + bend)

    # the slope as it will be on the target line, whose VOUT at the pivot differs from this reading's
    slope_now *= 1 + tables.loading(point.vsense_v) * (low.vout_v - transfer.vout(low.temp_c))
    if slope_now <= 0:
        raise TrimError(f"the output falls with temperature ({chord * 1e3:.3g} mV/C)")
    return point, slope_now


def compute(readings, tables, vref=DEFAULT_VREF, low_c=transfer.LOW_C, high_c=transfer.HIGH_C):
    """Codes from three readings at two insertions."""
    point, slope_now = two_point_slope(readings, tables, vref)
    return search(point, slope_now, tables, vref, low_c, high_c)


def _arrange_single(readings):
    """(pivot at the lower offset code, reading at the higher one) of one insertion, independent of row order."""
    if len(readings) != 2:
        raise TrimError(f"a single insertion needs two readings, found {len(readings)}")
    if not single_insertion(readings):
        raise TrimError("the two readings of a single insertion must be at one temperature")
    temp = readings[0].temp_c
    if abs(temp - MONITOR_C) > MONITOR_WINDOW_C:
        raise TrimError(f"a single insertion at {temp:g} C is more than {MONITOR_WINDOW_C:g} C from the monitor "
                        f"table's {MONITOR_C:g} C")
    if readings[0].gain_code != readings[1].gain_code:
        raise TrimError("the gain code must match in both readings")
    low, other = sorted(readings, key=lambda reading: reading.ofs_code)
    if low.ofs_code == other.ofs_code:
        raise TrimError(f"the two readings at {temp:g} C must use different offset codes")
    return low, other


def single_slope(readings, tables, monitor, vref):
    """(pivot, predicted slope on the target line at the readings' gain code, VSENSE at MONITOR_C) of one insertion.

    VSENSE falls with temperature by the slope over the loaded gain, so a reading away from
    MONITOR_C is moved there before the table is read; two passes settle that move.
    """
    low, other = _arrange_single(readings)
    point = pivot(low, other, tables, vref)
    unit = tables.gain[low.gain_code]
    vsense = point.vsense_v
    for _ in range(2):
        slope_now = monitor.slope(vsense, unit)
        vsense = point.vsense_v + slope_now / point.gain_now * (low.temp_c - MONITOR_C)
    return point, monitor.slope(vsense, unit), vsense


def compute_single(readings, tables, monitor, vref, low_c=transfer.LOW_C, high_c=transfer.HIGH_C, hedge=MONITOR_ERROR):
    """Codes from two readings at one insertion, with the slope that the monitor table predicts.

    The search takes the pair whose predicted peak error is least for the predicted slope lower and
    higher by the relative hedge, so that a part whose slope sits near the middle of two gain codes
    gets the pair that is safe for both.
    """
    point, slope_now, vsense = single_slope(readings, tables, monitor, vref)
    result = search(point, slope_now, tables, vref, low_c, high_c, hedge)
    return dataclasses.replace(result, monitor_vsense_v=vsense)


def search(point, slope_now, tables, vref, low_c=transfer.LOW_C, high_c=transfer.HIGH_C, hedge=0.0):
    """The gain and offset codes whose predicted peak error from low_c to high_c is least.

    point is the pivot reading with its loaded gain and VSENSE, and slope_now the slope of VOUT
    on the target line at the pivot's gain code, measured or predicted. With a hedge, the peak of
    a pair is the larger of its peaks at slope_now times 1 - hedge and 1 + hedge.
    """
    low, gain_now, vsense = point.reading, point.gain_now, point.vsense_v
    slope_target = transfer.SLOPE_V_PER_C

    # gain code
    wanted = tables.gain[low.gain_code] * slope_target / slope_now
    steps = np.log(tables.gain)
    gain_code = int(np.argmin(np.abs(steps - math.log(wanted))))
    half = 0.5 * np.diff(steps).mean()
    if not steps[0] - half <= math.log(wanted) <= steps[-1] + half:
        raise TrimError(f"gain code out of range: needs {wanted:.4f}, the table spans {tables.gain[0]:.4f} to {tables.gain[-1]:.4f}")
    # offset code at the low pivot
    target = transfer.vout(low.temp_c) + slope_target * float(tables.curvature(low.temp_c, vsense))
    temps = np.linspace(low_c, high_c, 121)
    bend_c = tables.curvature(temps, vsense)

    def aim(code):
        gain = gain_now * tables.gain[code] / tables.gain[low.gain_code]
        return gain, (target + gain * vsense) / (1 + gain)

    def predicted(code, ofs, factor=1.0):
        """Reading error over the range at these codes: offset, slope times factor, and bend."""
        gain, vofs = aim(code)
        offset_c = (vref * tables.ratio[ofs] - vofs) * (1 + gain) / slope_target
        slope_error = tables.gain[code] / tables.gain[low.gain_code] * factor * slope_now / slope_target - 1
        return offset_c + slope_error * (temps - low.temp_c) + bend_c

    gain_new, vofs = aim(gain_code)
    ratio = vofs / vref
    ofs_code = int(np.argmin(np.abs(tables.ratio - ratio)))
    half = 0.5 * np.diff(tables.ratio).mean()
    if not tables.ratio[0] - half <= ratio <= tables.ratio[-1] + half:
        raise TrimError(f"offset code out of range: needs VOFS = {vofs:.5f} V, the string spans "
                        f"{vref * tables.ratio[0]:.5f} to {vref * tables.ratio[-1]:.5f} V")

    # The nearest codes round the slope and the offset apart. A neighbour pair whose rounding
    # errors cancel over the range has a smaller peak, so take the best of the pairs nearby.
    best = None
    for code in range(max(gain_code - 1, 0), min(gain_code + 2, len(tables.gain))):
        centre = int(np.argmin(np.abs(tables.ratio - aim(code)[1] / vref)))
        for ofs in range(max(centre - 3, 0), min(centre + 4, len(tables.ratio))):
            peak = max(float(np.max(np.abs(predicted(code, ofs, factor)))) for factor in {1 - hedge, 1 + hedge})
            if best is None or peak < best[0] - 1e-9:
                best = (peak, code, ofs)
    _, gain_code, ofs_code = best
    gain_new, vofs = aim(gain_code)
    error = predicted(gain_code, ofs_code)
    worst = int(np.argmax(np.abs(error)))
    return Result(ofs_code, gain_code, float(error[worst]), float(temps[worst]), float(gain_new), float(vofs), float(vsense),
                  float(slope_now))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim", description="trim codes of romtherm_trim from DC readings at one or two insertions")
    parser.add_argument("meas", help="CSV with columns temp_c, vout_v, ofs_code, gain_code and, for one insertion, vref_v")
    parser.add_argument("--vref", type=float, help=f"reference used while measuring, in volts (default: the file's vref_v, else {DEFAULT_VREF})")
    parser.add_argument("--offset-table", default=OFFSET_TABLE)
    parser.add_argument("--gain-table", default=GAIN_TABLE)
    parser.add_argument("--curvature", default=CURVATURE_TABLE)
    parser.add_argument("--monitor", default=MONITOR_TABLE, help="monitor table of a single insertion")
    parser.add_argument("--out", help="write the codes as JSON here")
    args = parser.parse_args(argv)
    try:
        tables = load_tables(args.offset_table, args.gain_table, args.curvature)
        readings, measured = read_file(args.meas)
        if measured is not None and args.vref is not None and not math.isclose(measured, args.vref, rel_tol=1e-9):
            raise TrimError(f"--vref {args.vref:g} differs from the file's {VREF_COLUMN} {measured:g}")
        vref = measured if measured is not None else args.vref if args.vref is not None else DEFAULT_VREF
        single = single_insertion(readings)
        if single:
            if len(readings) != 2:
                raise TrimError(f"all {len(readings)} readings are at {readings[0].temp_c:g} C: the two temperatures must "
                                "differ, or a single insertion takes two readings")
            if measured is None:
                raise TrimError(f"a single insertion needs the measured VREF in a {VREF_COLUMN} column, since the "
                                "monitor reads VSENSE through it")
            result = compute_single(readings, tables, monitor_table(args.monitor), vref)
        else:
            result = compute(readings, tables, vref)
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 2
    if single:
        print(f"single insertion at {readings[0].temp_c:g} C, VREF {vref:.5f} V")
        print(f"monitor: VSENSE at {MONITOR_C:g} C = {result.monitor_vsense_v:.5f} V, predicted slope "
              f"{result.slope_v_per_c * 1e3:.4f} mV/C at gain code {readings[0].gain_code}")
    print(f"ofs_code = {result.ofs_code}")
    print(f"gain_code = {result.gain_code}")
    print(f"range: offset code {result.ofs_code} in 0..511, gain code {result.gain_code} in 0..31, ok")
    print(f"residual_c = {result.residual_c:.3f}")
    print(f"residual_temp_c = {result.residual_temp_c:.1f}")
    if args.out:
        Path(args.out).write_text(json.dumps({"ofs_code": result.ofs_code, "gain_code": result.gain_code}) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
