"""Gain bench: output slope at every gain code through the real core, at 25 C and the trimmed offset code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from romtherm import macro, measure, sim  # noqa: E402

CODES = 32


def slopes(corner, ofs_code, workdir):
    control = [line for code in range(CODES) for line in
               [*macro.select(ofs_code, code), "dc temp 20 30.5 10", "wrdata gain_codes.dat v(vout)", "destroy all"]]
    body = macro.vout_deck(ofs_code, 0, control, reltol="1e-7", abstol="1e-15", vntol="1e-10")
    (workdir / "gain_codes.dat").unlink(missing_ok=True)
    sim.run(corner, body, "gain_codes", workdir)
    points = sim.table(workdir / "gain_codes.dat", 2 * CODES).reshape(CODES, 2)
    return (points[:, 1] - points[:, 0]) / 10


def main():
    corner = sim.Corner()
    workdir = sim.folder("sim")
    result = macro.trimmed(corner, workdir)
    found = slopes(corner, result.ofs_code, workdir)
    steps = measure.gain_steps_pct(found)
    print(f"ofs_code = {result.ofs_code}")
    print(f"gain_code = {result.gain_code}")
    print(f"slope_min_mv_per_c = {1e3 * found.min():.5f}")
    print(f"slope_max_mv_per_c = {1e3 * found.max():.5f}")
    print(f"step_min_pct = {steps.min():.5f}")
    print(f"step_max_pct = {steps.max():.5f}")
    print(f"range_pct = {measure.gain_range_pct(found):.4f}")
    if np.any(steps <= 0):
        print("* gain steps are not monotonic")


if __name__ == "__main__":
    main()
