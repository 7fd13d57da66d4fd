"""Gain bench: output slope at every gain code of the gain block with its real neighbours, at 25 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from romtherm import macro, measure, sim  # noqa: E402

CODES = 32
TARGET_V = 0.710
TEMP_C = 25.0
VOFS_SWEEP = "0.90 1.25 0.05"


def deck(control, nodeset):
    """The block netlist with the OTA in place, VOFS from its source through the tree's impedance."""
    control = macro.vout_control(control, reltol="1e-7", abstol="1e-15", vntol="1e-10")
    return macro.BLOCK_DECK + f".include {nodeset}\n" + control


def slopes(corner, workdir):
    """VOFS that puts VOUT on the target at the reset gain code, then the slope at every code there."""
    control = [f"option temp={TEMP_C}", f"dc vofs {VOFS_SWEEP}", f"meas dc vofs_v when v(vout) = {TARGET_V}",
               "alter vofs dc = vofs_v", 'echo "vofs_v = $&vofs_v"', "destroy all"]
    for code in range(CODES):
        control += [*macro.select(macro.RESET_OFS, code)[9:], f"dc temp {TEMP_C - 5} {TEMP_C + 5.5} 10",
                    "wrdata gain_codes.dat v(vout)", "destroy all"]
    (workdir / "gain_codes.dat").unlink(missing_ok=True)
    values = sim.run(corner, deck(control, macro.block_point(corner, workdir)), "gain_codes", workdir)
    points = sim.table(workdir / "gain_codes.dat", 2 * CODES).reshape(CODES, 2)
    return sim.one(values, "vofs_v"), points, (points[:, 1] - points[:, 0]) / 10


def main():
    corner = sim.Corner()
    workdir = sim.folder("sim")
    level, points, found = slopes(corner, workdir)
    steps = measure.gain_steps_pct(found)
    print(f"vofs_v = {level:.6f}")
    print(f"vout_reset_v = {(points[macro.RESET_GAIN, 0] + points[macro.RESET_GAIN, 1]) / 2:.6f}")
    print(f"slope_min_mv_per_c = {1e3 * found.min():.5f}")
    print(f"slope_max_mv_per_c = {1e3 * found.max():.5f}")
    print(f"step_min_pct = {steps.min():.5f}")
    print(f"step_max_pct = {steps.max():.5f}")
    print(f"range_pct = {measure.gain_range_pct(found):.4f}")
    if np.any(steps <= 0):
        print("* gain steps are not monotonic")


if __name__ == "__main__":
    main()
