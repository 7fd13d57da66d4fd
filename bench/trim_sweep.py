"""Trim bench: three DC readings, the trim script, then the trimmed sweep from -20 to 100 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from romtherm import macro, sim, transfer  # noqa: E402


def main():
    corner = sim.Corner()
    result = macro.trimmed(corner)
    temps, vout = macro.sweep(corner, result.ofs_code, result.gain_code)
    error = transfer.reading(vout) - temps

    print(f"ofs_code = {result.ofs_code}")
    print(f"gain_code = {result.gain_code}")
    print(f"vofs_target_v = {result.vofs_target_v:.6f}")
    print(f"predicted_residual_c = {result.residual_c:.4f}")
    for temp, value in zip(temps, error):
        print(f"* {temp:6.1f} C  error {value:+.3f} C")
        print(f"error_c = {value:.5f}")
    print(f"vout_min_v = {vout.min():.6f}")
    print(f"vout_max_v = {vout.max():.6f}")


if __name__ == "__main__":
    main()
