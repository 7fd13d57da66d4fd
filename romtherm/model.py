"""Parameters of model/romtherm_trim.va, their fit from block and wake-up simulations, and the model's equations."""

import math
import subprocess
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from romtherm import macro, sim, transfer

REFERENCE_C = 27.0
GAIN_CODES = 32
GAIN_MIDDLE = 15.5
GAIN_RESET = macro.RESET_GAIN
SOURCE = Path(__file__).resolve().parent.parent / "model" / "romtherm_trim.va"
OFS_LAST = 511
# as pulldown_res in model/romtherm_trim.va
PULLDOWN_OHM = 1e3
WAKE_LEVEL = 1 - math.exp(-1)


class FitError(Exception):
    pass


@dataclass
class Params:
    vdd_fit: float
    vsense_27: float
    vsense_tc1: float
    vsense_tc2: float
    vsense_tc3: float
    vsense_psr: float
    vsense_psr_tc1: float
    rout_27: float
    rout_tc1: float
    rout_tc2: float
    chain_res_27: float
    chain_tc1: float
    chain_tc2: float
    gain_centre: float
    gain_ratio: float
    ofs_ratio_0: float
    ofs_ratio_0_tc1: float
    ofs_ratio_0_tc2: float
    ofs_ratio_step: float
    ofs_ratio_step_tc1: float
    ofs_ratio_step_tc2: float
    string_res: float
    ota_gain: float
    ota_offset: float
    ota_offset_tc1: float
    ota_offset_tc2: float
    ota_offset_tc3: float
    supply_current: float
    wake_tau: float

    def card(self, name):
        """A .model line for ngspice's OSDI device of the Verilog-A module."""
        values = " ".join(f"{field.name}={getattr(self, field.name):.10g}" for field in fields(self))
        return f".model {name} romtherm_trim {values}"

    @classmethod
    def from_dict(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise FitError(f"parameters missing: {', '.join(missing)}")
        return cls(**{name: _finite(values[name], name) for name in names})

    # the model's equations, as in the Verilog-A module

    def vsense_open(self, temp_c, vdd):
        t = np.asarray(temp_c, float) - REFERENCE_C
        return (self.vsense_27 + t * (self.vsense_tc1 + t * (self.vsense_tc2 + t * self.vsense_tc3))
                + (self.vsense_psr + self.vsense_psr_tc1 * t) * (vdd - self.vdd_fit))

    def rout(self, temp_c):
        t = np.asarray(temp_c, float) - REFERENCE_C
        return self.rout_27 * np.exp(t * (self.rout_tc1 + t * self.rout_tc2))

    def chain_res(self, temp_c):
        t = np.asarray(temp_c, float) - REFERENCE_C
        return self.chain_res_27 * (1 + t * (self.chain_tc1 + t * self.chain_tc2))

    def gain(self, gain_code):
        return self.gain_centre * self.gain_ratio ** (np.asarray(gain_code, float) - GAIN_MIDDLE)

    def vofs(self, ofs_code, vref, temp_c):
        t = np.asarray(temp_c, float) - REFERENCE_C
        first = self.ofs_ratio_0 + t * (self.ofs_ratio_0_tc1 + t * self.ofs_ratio_0_tc2)
        step = self.ofs_ratio_step + t * (self.ofs_ratio_step_tc1 + t * self.ofs_ratio_step_tc2)
        return vref * (first + step * np.asarray(ofs_code, float))

    def ota_offset_at(self, temp_c):
        t = np.asarray(temp_c, float) - REFERENCE_C
        return self.ota_offset + t * (self.ota_offset_tc1 + t * (self.ota_offset_tc2 + t * self.ota_offset_tc3))

    def vsense_pin(self, temp_c, vout, vdd):
        """VSENSE with the chain's current from VOUT through the core's output resistance."""
        rout, rchain = self.rout(temp_c), self.chain_res(temp_c)
        return (self.vsense_open(temp_c, vdd) * rchain + vout * rout) / (rchain + rout)

    def vout(self, temp_c, ofs_code, gain_code, vdd, vref, powered_down=False):
        """VOUT solved with the loading of VSENSE; vref is the VREF pin's voltage.

        In power-down the pin is pulled to VSS through PULLDOWN_OHM, so it reads 0 V unloaded.
        """
        if powered_down:
            return np.zeros(np.broadcast(np.asarray(temp_c, float), np.asarray(vref, float)).shape)
        tap = 1 / (1 + self.gain(gain_code))
        drive = self.vofs(ofs_code, vref, temp_c) + self.ota_offset_at(temp_c)
        rout, rchain = self.rout(temp_c), self.chain_res(temp_c)
        share = rout / (rchain + rout)
        open_part = self.vsense_open(temp_c, vdd) * rchain / (rchain + rout)

        # VOUT (1 + A tap) = A (drive - (1 - tap) (open_part + share VOUT))
        a = self.ota_gain
        return a * (drive - (1 - tap) * open_part) / (1 + a * tap + a * (1 - tap) * share)

    def vout_wake(self, time, temp_c, ofs_code, gain_code, vdd, vref):
        """VOUT at time after PD falls, from VSS towards its DC value with one pole."""
        time = np.asarray(time, float)
        rise = np.where(time > 0, -np.expm1(-np.maximum(time, 0) / self.wake_tau), 0.0)
        return rise * self.vout(temp_c, ofs_code, gain_code, vdd, vref)

    def powered_down_res(self, temp_c):
        """VOUT's resistance to VSS in power-down: the pull-down beside the chain into the idle core."""
        return 1 / (1 / PULLDOWN_OHM + 1 / (self.chain_res(temp_c) + self.rout(temp_c)))

    def supply(self, powered_down=False):
        return 0.0 if powered_down else self.supply_current

    def vref_current(self, vref, powered_down=False):
        vref = np.asarray(vref, float)
        return np.zeros(vref.shape) if powered_down else vref / self.string_res


@dataclass
class CoreRun:
    """The core into the gain chain, whose far end a bench source holds at vfar."""
    temp_c: np.ndarray
    vdd: float
    vfar: np.ndarray
    vsense: np.ndarray
    chain_current: np.ndarray  # from the far end into VSENSE


@dataclass
class GainRun:
    """The gain block with the OTA: every gain code at 25 C, then the reset code over temperature."""
    vofs: np.ndarray
    vsense: np.ndarray
    vfb: np.ndarray
    vout: np.ndarray
    ota_temp_c: np.ndarray
    ota_vofs: np.ndarray
    ota_vsense: np.ndarray
    ota_vfb: np.ndarray
    ota_vout: np.ndarray


@dataclass
class WakeRun:
    """VOUT of the whole macro from the fall of PD (time 0), which must start in power-down."""
    time: np.ndarray
    vout: np.ndarray


@dataclass
class OffsetRun:
    """VOFS at codes 0 and 511 on the offset block over temperature, with the VREF pin's voltage and its current at 25 C.

    The merged sections of the string have other heads than its units, so the ratio at a tap drifts with temperature.
    """
    temp_c: np.ndarray
    vref: np.ndarray
    vofs_first: np.ndarray
    vofs_last: np.ndarray
    iref: float


def fit_core(line, shifted, other_supply):
    """Open-circuit VSENSE, output resistance and chain resistance from three runs of the core.

    line has the far end on the trimmed output line, shifted moves it by a fixed step, and
    other_supply repeats line at the other end of the supply range.
    """
    for run in (line, shifted, other_supply):
        _check_core(run, line.temp_c)
    if len(line.temp_c) < 4:
        raise FitError("the core fit needs at least four temperatures")
    if line.vdd == other_supply.vdd:
        raise FitError("the supply run is at the same supply as the line run")

    t = line.temp_c - REFERENCE_C
    current_step = shifted.chain_current - line.chain_current
    if np.any(np.abs(current_step) < 1e-12):
        raise FitError("the shifted far end did not change the chain's current")
    rout = (shifted.vsense - line.vsense) / current_step
    if np.any(rout <= 0):
        raise FitError(f"output resistance not positive: {rout}")
    open_line = line.vsense - rout * line.chain_current
    open_other = other_supply.vsense - rout * other_supply.chain_current
    # taken from the step, since the chain carries almost no current where VOUT crosses VSENSE
    rchain = ((shifted.vfar - shifted.vsense) - (line.vfar - line.vsense)) / current_step
    if np.any(rchain <= 0):
        raise FitError(f"chain resistance not positive: {rchain}")

    vsense = np.polyfit(t, open_line, 3)[::-1]
    ln_rout = np.polyfit(t, np.log(rout), 2)[::-1]
    chain = np.polyfit(t, rchain, 2)[::-1]
    psr = np.polyfit(t, (open_other - open_line) / (other_supply.vdd - line.vdd), 1)[::-1]
    return dict(vdd_fit=line.vdd, vsense_27=vsense[0], vsense_tc1=vsense[1], vsense_tc2=vsense[2], vsense_tc3=vsense[3],
                vsense_psr=psr[0], vsense_psr_tc1=psr[1], rout_27=math.exp(ln_rout[0]), rout_tc1=ln_rout[1],
                rout_tc2=ln_rout[2], chain_res_27=chain[0], chain_tc1=chain[1] / chain[0], chain_tc2=chain[2] / chain[0])


def fit_offset(run):
    temps = _array(run.temp_c, "temp_c")
    for name in ("vref", "vofs_first", "vofs_last"):
        values = _array(getattr(run, name), name)
        if values.shape != temps.shape or not np.all(np.isfinite(values)):
            raise FitError(f"offset run {name} must hold one finite value at each of {temps.size} temperatures")
    if temps.size < 3:
        raise FitError("the offset string's drift needs three temperatures or more")
    iref = _finite(run.iref, "iref")
    vref = np.asarray(run.vref, float)
    if np.any(vref <= 0) or iref <= 0:
        raise FitError(f"VREF {vref} V and its current {iref} A must be positive")
    first = np.asarray(run.vofs_first, float) / vref
    step = (np.asarray(run.vofs_last, float) - np.asarray(run.vofs_first, float)) / (OFS_LAST * vref)
    if np.any(step <= 0):
        raise FitError("VOFS does not rise from code 0 to code 511")
    t = temps - REFERENCE_C
    first_fit = np.polyfit(t, first, 2)[::-1]
    step_fit = np.polyfit(t, step, 2)[::-1]
    return dict(ofs_ratio_0=first_fit[0], ofs_ratio_0_tc1=first_fit[1], ofs_ratio_0_tc2=first_fit[2],
                ofs_ratio_step=step_fit[0], ofs_ratio_step_tc1=step_fit[1], ofs_ratio_step_tc2=step_fit[2],
                string_res=float(np.interp(25.0, temps, vref)) / iref)


def fit_gain(run):
    """Gain of every code from the chain's tap ratio, then the OTA's gain and offset.

    The gain codes move VOUT at a fixed VOFS, so the input's change with VOUT gives the OTA's
    gain without its common-mode term. The offset then follows from the reset code over
    temperature at one VOFS level.
    """
    for name in ("vofs", "vsense", "vfb", "vout"):
        values = np.asarray(getattr(run, name), float)
        if values.shape != (GAIN_CODES,) or not np.all(np.isfinite(values)):
            raise FitError(f"{name} must hold {GAIN_CODES} finite values, one a gain code")
    tap = (run.vfb - run.vsense) / (run.vout - run.vsense)
    if np.any(tap <= 0) or np.any(tap >= 1):
        raise FitError(f"tap ratio outside 0 to 1: {tap}")
    gain = 1 / tap - 1
    codes = np.arange(GAIN_CODES) - GAIN_MIDDLE
    slope, centre = np.polyfit(codes, np.log(gain), 1)
    residual = gain / np.exp(centre + slope * codes) - 1

    inverse = np.polyfit(run.vout, run.vofs - run.vfb, 1)[0]
    if inverse <= 0:
        raise FitError(f"the OTA's input does not rise with its output ({inverse:.3g} V/V)")

    # The offset is taken against the tap ratio at 25 C, so it carries the chain's own drift
    # of VFB with temperature too, which reaches about 0.3 mV at 100 C.
    temps = np.asarray(run.ota_temp_c, float)
    for name in ("ota_vofs", "ota_vsense", "ota_vfb", "ota_vout"):
        values = np.asarray(getattr(run, name), float)
        if values.shape != temps.shape or not np.all(np.isfinite(values)):
            raise FitError(f"{name} must hold one finite value at each of {temps.size} temperatures")
    if temps.size < 5:
        raise FitError("the OTA's offset needs five temperatures or more")
    vfb = run.ota_vsense + tap[GAIN_RESET] * (run.ota_vout - run.ota_vsense)
    offsets = run.ota_vout * inverse - (run.ota_vofs - vfb)
    offset = np.polyfit(temps - REFERENCE_C, offsets, 3)[::-1]
    return dict(gain_centre=math.exp(centre), gain_ratio=math.exp(slope), ota_gain=1 / inverse, ota_offset=offset[0],
                ota_offset_tc1=offset[1], ota_offset_tc2=offset[2], ota_offset_tc3=offset[3]), gain, residual


def fit_wake(run, settled=0.25):
    """The wake-up's time constant: the time at which VOUT first reaches 63.2 % of its final value.

    The final value is the mean of the last settled share of the run. The macro's output waits
    for the core's start-up (about 2 us at tt) and then overshoots, so a least-squares fit of
    ln|VOUT - final| follows only the ringing after the peak. The 63 % time tracks the whole
    trajectory better and gives the time at which the output becomes usable.
    """
    time, vout = _array(run.time, "time"), _array(run.vout, "vout")
    if time.ndim != 1 or time.shape != vout.shape or time.size < 10:
        raise FitError("the wake-up run needs ten points or more, one VOUT a time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout))):
        raise FitError("the wake-up run holds a value that is not a number")
    if np.any(np.diff(time) <= 0) or time[0] > 0:
        raise FitError("the wake-up run must start at the fall of PD and rise in time")
    tail = time >= time[-1] - settled * (time[-1] - time[0])
    final = float(np.mean(vout[tail]))
    if final <= 0:
        raise FitError(f"VOUT settles at {final:.4g} V, not above VSS")
    if np.ptp(vout[tail]) > 0.02 * final:
        raise FitError(f"VOUT has not settled by the end of the run ({np.ptp(vout[tail]):.3g} V in its last part)")
    if vout[0] > 0.1 * final:
        raise FitError(f"VOUT starts at {vout[0]:.4g} V, not in power-down")
    level = WAKE_LEVEL * final
    above = np.flatnonzero(vout >= level)
    if above.size == 0 or above[0] == 0:
        raise FitError("VOUT does not cross 63 % of its final value")
    k = above[0]
    tau = float(time[k - 1] + (level - vout[k - 1]) * (time[k] - time[k - 1]) / (vout[k] - vout[k - 1]))
    if tau <= 0:
        raise FitError(f"wake-up time constant not positive: {tau:.3g} s")
    return tau


def fit(line, shifted, other_supply, offset, gain, supply_current, wake_tau):
    values = fit_core(line, shifted, other_supply)
    values.update(fit_offset(offset))
    values.update(fit_gain(gain)[0])
    values["supply_current"] = supply_current
    values["wake_tau"] = wake_tau
    return Params.from_dict(values)


def compile_library(library):
    """Compiles the Verilog-A model with OpenVAF into library, its log beside it."""
    library = Path(library)
    library.parent.mkdir(parents=True, exist_ok=True)
    log = library.with_suffix(".log")
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(library)], capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise sim.SimulationError(f"openvaf did not run: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not library.exists():
        raise sim.SimulationError(f"openvaf failed on {SOURCE}; see {log}")
    return library


def error_c(vout_model, vout_macro):
    """Difference of the two readings in C, sample by sample."""
    vout_model, vout_macro = np.asarray(vout_model, float), np.asarray(vout_macro, float)
    if vout_model.shape != vout_macro.shape or vout_model.size == 0:
        raise FitError("model and macro sweeps differ in length")
    if not (np.all(np.isfinite(vout_model)) and np.all(np.isfinite(vout_macro))):
        raise FitError("a sweep holds a value that is not a number")
    return (vout_model - vout_macro) / transfer.SLOPE_V_PER_C


def _check_core(run, temps):
    if len(run.temp_c) != len(temps) or not np.allclose(run.temp_c, temps):
        raise FitError("the core runs differ in their temperatures")
    for name in ("vfar", "vsense", "chain_current"):
        values = np.asarray(getattr(run, name), float)
        if values.shape != np.shape(temps) or not np.all(np.isfinite(values)):
            raise FitError(f"core run {name} must hold one finite value a temperature")
    if np.any(run.chain_current == 0):
        raise FitError("the chain carries no current")


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    return value


def _array(values, name):
    try:
        return np.asarray(values, float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: {values!r} is not a list of numbers") from None
