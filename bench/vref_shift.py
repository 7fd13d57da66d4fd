"""VREF bench: how far the trimmed reading moves when VREF or its source resistance differs from the trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from romtherm import macro, sim, transfer  # noqa: E402

SHIFT_V = 1e-3
EXTRA_OHM = 1000


def main():
    corner = sim.Corner()
    workdir = sim.folder("sim")
    result = macro.trimmed(corner, workdir)
    body = macro.vout_deck(result.ofs_code, result.gain_code, [
        "dc temp 25 25.5 1", "wrdata vref_shift.dat v(vout)",
        f"alter vreference dc = {corner.vref + SHIFT_V}", "dc temp 25 25.5 1", "wrdata vref_shift.dat v(vout)",
        f"alter vreference dc = {corner.vref}", f"alter rreference = {100 + EXTRA_OHM}", "dc temp 25 25.5 1",
        "wrdata vref_shift.dat v(vout)"], nodeset=macro.operating_point(corner, workdir))
    (workdir / "vref_shift.dat").unlink(missing_ok=True)
    sim.run(corner, body, "vref_shift", workdir)
    base, shifted, loaded = sim.table(workdir / "vref_shift.dat", 3)
    print(f"ofs_code = {result.ofs_code}")
    print(f"gain_code = {result.gain_code}")
    print(f"sensitivity_c_per_mv = {(transfer.reading(shifted) - transfer.reading(base)) / (SHIFT_V * 1e3):.4f}")
    print(f"source_c_per_kohm = {(transfer.reading(loaded) - transfer.reading(base)) / (EXTRA_OHM / 1e3):.4f}")


if __name__ == "__main__":
    main()
