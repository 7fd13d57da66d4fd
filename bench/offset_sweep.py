"""Offset bench: VOFS at every code on the offset trim, in C through the whole macro at 25 C and the trimmed gain."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from romtherm import macro, measure, sim  # noqa: E402

CODES = 512
# A DC sweep of one decoded code source keeps the previous point as its guess and sets the
# 19k-equation block up once, where an alter and op loop over 512 codes takes about an hour.
BLOCK = """
vsupply vdd 0 {vdd}
vreference vref_src 0 {vref}
rreference vref_src vref 100
vcode code 0 0
""" + "".join(f"bbit{k} bit{k} 0 v = {{vdd}} * (floor((v(code) + 0.5) / {2 ** k}) - 2 * floor((v(code) + 0.5) / {2 ** (k + 1)}))\n"
              f"rbit{k} bit{k} ofs{k} 1k\n" for k in range(9)) + """
* PDB at VDD, as the macro's PD buffer gives it when running, through its output resistance
rpowerup vdd pdb 1k
xtrim vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 ofs8 vofs pdb rt_offset_trim
cgate vofs 0 50f
.option reltol=1e-7 abstol=1e-15 vntol=1e-10
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vcode 0 CODES_LAST 1
wrdata offset_codes.dat v(vofs)
let iref = vecmax(-i(vreference))
print iref
.endc
"""


def vofs_by_code(corner, workdir):
    body = BLOCK.replace("CODES_LAST", str(CODES - 1))
    values = sim.run(corner, body, "offset_codes", workdir)
    return sim.table(workdir / "offset_codes.dat", CODES), values


def main():
    corner = sim.Corner()
    workdir = sim.folder("sim")
    (workdir / "offset_codes.dat").unlink(missing_ok=True)
    result = macro.trimmed(corner, workdir)
    vofs, values = vofs_by_code(corner, workdir)

    # volts of VOFS to C of reading, through the whole macro at the trimmed gain
    (step,), (step_other,), slope_points = macro.dc_points(corner, [
        (macro.RESET_OFS, result.gain_code, [25]),
        (macro.SECOND_OFS, result.gain_code, [25]),
        (result.ofs_code, result.gain_code, [20, 30])], "conversion", workdir)
    slope = (slope_points[1] - slope_points[0]) / 10
    volts_to_c = (step_other - step) / (vofs[macro.SECOND_OFS] - vofs[macro.RESET_OFS]) / slope

    steps = measure.offset_steps_c(vofs, volts_to_c)
    print(f"ofs_code = {result.ofs_code}")
    print(f"gain_code = {result.gain_code}")
    print(f"vofs_low_v = {vofs[0]:.6f}")
    print(f"vofs_high_v = {vofs[-1]:.6f}")
    print(f"iref_ua = {1e6 * sim.one(values, 'iref'):.4f}")
    print(f"step_max_c = {steps.max():.5f}")
    print(f"step_min_c = {steps.min():.5f}")
    print(f"range_margin_pct = {measure.offset_margin_pct(vofs, result.ofs_code, volts_to_c):.3f}")


if __name__ == "__main__":
    main()
