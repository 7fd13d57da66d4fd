import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from romtherm import records

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import startup_fault  # noqa: E402

ERROR_ROW = {"name": "startup", "figure": "startup.error_c", "max": 0.5}
CURRENT_ROW = {"name": "startup_current", "figure": "startup.idd_error_pct", "min": -10, "max": 10}


def figures(early, running, error=1e-4, percent=None):
    if percent is None:
        percent = 100 * (early - running) / running
    return {"vout_early": 1.2, "vout_running": 1.2, "idd_early_ua": early, "idd_running_ua": running,
            "error_c": error, "idd_error_pct": percent}


def judge(*args, **more):
    return startup_fault.judge(figures(*args, **more), ERROR_ROW, CURRENT_ROW)


# judging

def test_judge_known_runs():
    assert judge(24.865, 24.883, percent=-0.073176) == (False, False, False)
    assert judge(0.368, 24.742, error=0.0579, percent=-98.513) == (True, False, True)
    assert judge(29.271, 24.652, error=140, percent=18.737) == (False, True, True)


def test_judge_current_row_on_both_sides():
    assert judge(110.5, 100)[2] and judge(89.5, 100)[2]
    assert not judge(109.5, 100)[2] and not judge(90.5, 100)[2]


@pytest.mark.parametrize("percent", [98.513, -197.03, -9.8513])
def test_judge_refuses_a_percentage_that_the_currents_do_not_give(percent):
    with pytest.raises(startup_fault.FaultError, match="currents give"):
        judge(0.368, 24.742, percent=percent)


@pytest.mark.parametrize("name, value", [("idd_error_pct", None), ("error_c", math.nan), ("idd_running_ua", "24.7")])
def test_judge_refuses_a_missing_or_garbled_figure(name, value):
    broken = figures(24.865, 24.883)
    broken[name] = value
    with pytest.raises(startup_fault.FaultError):
        startup_fault.judge(broken, ERROR_ROW, CURRENT_ROW)


def test_judge_refuses_a_running_current_of_zero():
    with pytest.raises(startup_fault.FaultError, match="running current"):
        judge(0.368, 0.0, percent=0.0)


# rows

def test_rows_of_the_configuration():
    config = records.settings(records.CONFIG)
    current = startup_fault.row(config, startup_fault.CURRENT, ["min", "max"])
    assert (current["name"], current["min"], current["max"]) == ("startup_current", -10, 10)
    assert current["at"] == {"temp": [-20, 100]}
    assert startup_fault.row(config, startup_fault.ERROR, ["max"])["max"] == 0.5
    locked = records.load("signoff/romtherm_trim.limits.toml")
    assert startup_fault.CURRENT not in [entry.get("figure") for entry in locked.get("spec", [])]


@pytest.mark.parametrize("spec", [[], [CURRENT_ROW, dict(CURRENT_ROW, name="again")],
                                  [{key: value for key, value in CURRENT_ROW.items() if key != "min"}]])
def test_row_must_be_one_with_its_bounds(spec):
    with pytest.raises(startup_fault.FaultError, match="exactly one row"):
        startup_fault.row({"spec": spec}, startup_fault.CURRENT, ["min", "max"])


def test_bounds_text():
    assert startup_fault.bounds(CURRENT_ROW) == "±10 %"
    assert startup_fault.bounds({"min": -5, "max": 10}) == "-5 to 10 %"


# record

def run(corner, cold, hot, verdicts=None):
    wrap = {temperature: {name: (value, value) for name, value in found.items()}
            for temperature, found in ((-20.0, cold), (100.0, hot))}
    return SimpleNamespace(case="tests/faults/startup_cascode_sink_su.patch", corner=corner, figures=wrap,
                           verdicts=verdicts or {})


def test_section_reports_the_current_row():
    runs = [run("tt", figures(69.794, 69.797), figures(0.368, 24.742, error=0.0579))]
    text = "\n".join(startup_fault.section(runs[0].case, runs, [], ERROR_ROW, CURRENT_ROW))
    assert "| tt | 100 | 1.2 | 1.2 | 0.368 | 24.742 | 0.0579 | -98.5 | yes | passes | fails |" in text
    assert "| tt | -20 |" in text and "| -0.0043 | no | passes | passes |" in text
    assert "The startup row was met in every run." in text
    assert "The startup_current row failed in 1 of 2 runs (tt at 100 °C)." in text
    assert "At tt at 100 °C the loop was off, but the error stayed within the startup row." in text


def test_section_of_a_loop_that_started_late():
    late = figures(29.271, 24.652, error=140)
    runs = [run("ff_hot", late, late), run("tt", figures(0.149, 69.584, error=81.7), late)]
    text = "\n".join(startup_fault.section(runs[0].case, runs, [], ERROR_ROW, CURRENT_ROW))
    assert "The startup_current row failed in all 4 runs." in text
    assert "The loop stayed off in 1 of 4 runs (tt at -20 °C)." in text
    assert "At ff_hot at 100 °C the loop had started by 30 us, and the startup and startup_current rows still failed." in text
    assert "At tt at -20 °C the loop had started" not in text
