"""Trim bench: three DC readings, the trim script both ways, then the trimmed sweeps from -20 to 100 C.

Two insertions take all three readings (25 and 85 C at the reset codes, 25 C at the second
offset code). A single insertion takes the two readings at 25 C, the same ones that a tester's
first insertion gives, and the slope from the monitor table. Both sweeps run in one ngspice run
after the readings, and where both trims give the same codes one sweep serves both. The tester's
VREF is the corner's own, read exactly; the error budget carries what a VREF known less well
costs.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from romtherm import macro, sim, transfer, trim  # noqa: E402


def main():
    corner = sim.Corner()
    tables = trim.load_tables()
    readings = macro.readings(corner)
    result = trim.compute(readings, tables, corner.vref)
    first = [reading for reading in readings if reading.temp_c == macro.TRIM_LOW_C]
    # a single insertion that the script refuses leaves its row without a value, which fails it,
    # and the two-point figures still stand
    try:
        single = trim.compute_single(first, tables, trim.monitor_table(), corner.vref)
    except trim.TrimError as error:
        single = None
        print(f"* single insertion refused by the trim script: {error}")

    codes = [(result.ofs_code, result.gain_code)]
    if single is not None and (single.ofs_code, single.gain_code) != codes[0]:
        codes.append((single.ofs_code, single.gain_code))
    folder = sim.folder("sim")
    temps, vouts = macro.sweeps(corner, codes, "sweeps", folder)
    vout, single_vout = vouts[0], vouts[-1]
    macro.write_sweep(folder / "sweep.dat", temps, vout)
    error = transfer.reading(vout) - temps

    print(f"ofs_code = {result.ofs_code}")
    print(f"gain_code = {result.gain_code}")
    print(f"vofs_target_v = {result.vofs_target_v:.6f}")
    print(f"predicted_residual_c = {result.residual_c:.4f}")
    print(f"slope_mv_per_c = {result.slope_v_per_c * 1e3:.5f}")
    for temp, value in zip(temps, error):
        print(f"* {temp:6.1f} C  error {value:+.3f} C")
        print(f"error_c = {value:.5f}")
    print(f"vout_min_v = {vout.min():.6f}")
    print(f"vout_max_v = {vout.max():.6f}")

    if single is None:
        return
    macro.write_sweep(folder / "single_sweep.dat", temps, single_vout)
    single_error = transfer.reading(single_vout) - temps
    print("* single insertion at 25 C" + ("; its codes are the two-point codes, so one sweep serves both" if len(codes) == 1 else ""))
    print(f"single_ofs_code = {single.ofs_code}")
    print(f"single_gain_code = {single.gain_code}")
    print(f"monitor_vsense_v = {single.monitor_vsense_v:.6f}")
    print(f"monitor_slope_mv_per_c = {single.slope_v_per_c * 1e3:.5f}")
    print(f"single_predicted_residual_c = {single.residual_c:.4f}")
    for temp, value in zip(temps, single_error):
        print(f"* {temp:6.1f} C  single-insertion error {value:+.3f} C")
        print(f"single_error_c = {value:.5f}")


if __name__ == "__main__":
    main()
