"""Function bench: trim from the part's own DC readings, then power-up, reset and track, read as temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from romtherm import macro, sim, transfer  # noqa: E402

# one ADC conversion after the supply ramp: clear, track, read before the switch opens
RAMP = 10e-6
CLEAR_AT = 30e-6
TRACK_AT = 31e-6
READ_AT = 40.95e-6
STOP = 41e-6
EDGE = 1e-9


def deck(ofs_code, gain_code, corner):
    clear_end = TRACK_AT - 20e-9
    return f"""
.include macro.spice
.param ofs_code={ofs_code} gain_code={gain_code}
vsupply vdd_src 0 pwl(0 0 {RAMP} {{vdd}})
vreference vref_src 0 pwl(0 0 {RAMP * corner.vref / corner.vdd} {{vref}})

* ADC stand-in on its own supply, clocked from the tester
vadc vdd_adc 0 {{vdd}}
vclock clock_src 0 pwl(0 0 {TRACK_AT} 0 {TRACK_AT + EDGE} {{vdd}} {STOP + 1e-6} {{vdd}})
rclock clock_src clock 1k
vclear clear_src 0 pwl(0 0 {CLEAR_AT} 0 {CLEAR_AT + EDGE} {{vdd}} {clear_end} {{vdd}} {clear_end + EDGE} 0)
rclear clear_src clear 1k
xadc vdd_adc 0 vout clock clear sample rt_sampler

.tran 20n {STOP}
.control
run
meas tran sample_v find v(sample) at={READ_AT}
meas tran vout_v find v(vout) at={READ_AT}
meas tran cleared_v find v(sample) at={TRACK_AT - 0.05e-6}
.endc
"""


def main():
    corner = sim.Corner()
    workdir = sim.folder("sim")
    result = macro.trimmed(corner, workdir)
    values = sim.run(corner, deck(result.ofs_code, result.gain_code, corner), "function", workdir)
    sample = sim.one(values, "sample_v")
    print(f"ofs_code = {result.ofs_code}")
    print(f"gain_code = {result.gain_code}")
    print(f"cleared_v = {sim.one(values, 'cleared_v'):.6f}")
    print(f"vout_v = {sim.one(values, 'vout_v'):.6f}")
    print(f"sample_v = {sample:.6f}")
    print(f"error_c = {transfer.reading(sample) - corner.temp:.4f}")


if __name__ == "__main__":
    main()
