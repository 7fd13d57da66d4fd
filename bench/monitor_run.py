"""Monitor bench: the three trim readings of the whole macro, and what they give the monitor table.

VSENSE at 25 C and the slope on the target line come from the trim script's own two-point
computation, so that a single insertion whose monitor reads exactly would pick the codes that
the two-point trim picks. records/monitor.py fits the monitor table from this bench's runs at
the crossings.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from romtherm import macro, sim, trim  # noqa: E402


def main():
    corner = sim.Corner()
    tables = trim.load_tables()
    readings = macro.readings(corner)
    point, slope = trim.two_point_slope(readings, tables, corner.vref)
    if point.reading.temp_c != trim.MONITOR_C:
        raise SystemExit(f"the pivot reading is at {point.reading.temp_c:g} C, the monitor table's at {trim.MONITOR_C:g} C")
    for reading in readings:
        print(f"* reading {reading.temp_c:g} C, codes {reading.ofs_code}/{reading.gain_code}: VOUT {reading.vout_v:.7f} V")
    print(f"vsense_v = {point.vsense_v:.7f}")
    print(f"gain_now = {point.gain_now:.7f}")
    print(f"slope_v_per_c = {slope:.9f}")
    print(f"unit_slope_v_per_c = {slope / tables.gain[point.reading.gain_code]:.9f}")


if __name__ == "__main__":
    main()
