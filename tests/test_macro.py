import re

import numpy as np
import pytest

from romtherm import macro, sim

STALE = """\
* operating point at tt and 25.0 C; written by romtherm/macro.py for the DC runs of this folder
.nodeset v(vout)=0.412000
.nodeset v(xdut.vsense)=0.573000
.nodeset v(xdut.xcore.removed)=1.234000
"""


def printed(prefix):
    nets = {net: 0.5 + 0.01 * k for k, net in enumerate(macro.NODESET_NETS)}
    lines = [f"{prefix}{net} = {value:.6f}" for net, value in nets.items()]
    lines += ["vout = 0.753605", "sample = 0.753605", f"{prefix}xcore.n1 = 1.180000", f"{prefix}xota.tail = 0.310000",
              "vsupply#branch = -4.57e-05"]
    return "\n".join(lines) + "\n"


def vout(temp):
    return 0.710 + 0.006 * (temp - 25.0)


class Ngspice:
    """Stands in for sim.run: keeps each deck and writes what its control lines would have written."""

    def __init__(self, workdir, prefix="xdut.", print_point=True):
        self.workdir, self.prefix, self.print_point = workdir, prefix, print_point
        self.decks = []

    def __call__(self, corner, body, name, workdir=None, minutes=30, kit=True):
        assert workdir == self.workdir
        self.decks.append((name, body))
        printing = re.search(r"(?m)^print line all > (\S+)$", body)
        if printing and self.print_point:
            (workdir / printing[1]).write_text(printed(self.prefix))
        rows = {}
        for line in body.splitlines():
            sweep = re.match(r"dc temp (\S+) (\S+) (\S+)$", line)
            if sweep:
                start, stop, step = map(float, sweep.groups())
                temps = np.arange(start, stop, step)
            written = re.match(r"wrdata (\S+) v\(vout\)$", line)
            if written:
                rows.setdefault(written[1], []).extend(f"{t:g} {vout(t):.9f}" for t in temps)
        for file, lines in rows.items():
            (workdir / file).write_text("\n".join(lines) + "\n")
        return {}

    def solves(self):
        return [name for name, body in self.decks if re.search(r"(?m)^op$", body)]


def included(body):
    return re.findall(r"(?m)^\.include (\S+)$", body)


@pytest.fixture
def corner(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(macro, "_written", {})
    return sim.Corner("tt", 1.8, 27, 1.2)


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    fake = Ngspice(tmp_path)
    monkeypatch.setattr(sim, "run", fake)
    return fake


def new_process(monkeypatch):
    monkeypatch.setattr(macro, "_written", {})


def test_a_point_left_in_the_folder_is_never_read(corner, ngspice, tmp_path):
    stale = macro._operating_path(corner, tmp_path, "operating")
    stale.write_text(STALE)
    found = macro.dc_vout(corner, 256, 16, [25.0, 85.0], "readings", tmp_path)

    (name, body), = ngspice.decks
    assert str(stale) not in body and "nodeset.spice" in included(body)
    assert ngspice.solves() == ["readings"]
    assert "0.573" not in stale.read_text() and "removed" not in stale.read_text()
    assert ".nodeset v(xdut.vsense)=0.550000" in stale.read_text()
    assert found == pytest.approx([0.710, 1.070], abs=1e-9)


def test_operating_point_solves_over_a_left_point(corner, ngspice, tmp_path):
    stale = macro._operating_path(corner, tmp_path, "operating")
    stale.write_text(STALE)
    assert macro.operating_point(corner, tmp_path) == stale
    assert ngspice.solves() == [stale.stem]
    assert str(stale) not in ngspice.decks[0][1] and "0.573" not in stale.read_text()


def test_block_point_solves_over_a_left_point(corner, tmp_path, monkeypatch):
    fake = Ngspice(tmp_path, prefix="")
    monkeypatch.setattr(sim, "run", fake)
    stale = macro._operating_path(corner, tmp_path, "block")
    stale.write_text(STALE)
    (tmp_path / "block_first.spice").write_text(".nodeset v(removed)=1.0\n")
    assert macro.block_point(corner, tmp_path) == stale
    assert fake.solves() == [stale.stem]
    assert str(stale) not in fake.decks[0][1]
    assert "removed" not in (tmp_path / "block_first.spice").read_text()
    assert ".nodeset v(vsense)=0.550000" in stale.read_text()


def test_an_earlier_process_point_is_solved_again(corner, ngspice, tmp_path, monkeypatch):
    macro.dc_vout(corner, 256, 16, [25.0], "readings", tmp_path)
    new_process(monkeypatch)
    macro.dc_vout(corner, 256, 16, [25.0], "readings", tmp_path)
    assert ngspice.solves() == ["readings", "readings"]
    assert all("nodeset.spice" in included(body) for _, body in ngspice.decks)


def test_one_solve_serves_every_later_dc_run(corner, ngspice, tmp_path):
    operating = macro._operating_path(corner, tmp_path, "operating")
    first = macro.dc_vout(corner, 256, 16, [25.0, 85.0], "readings", tmp_path)
    later = macro.dc_vout(corner, 256, 16, [20.0, 25.0, 30.0], "sweep", tmp_path)
    assert macro.operating_point(corner, tmp_path) == operating

    assert ngspice.solves() == ["readings"]
    assert [name for name, _ in ngspice.decks] == ["readings", "sweep"]
    assert included(ngspice.decks[1][1])[-1] == str(operating) and "nodeset.spice" not in included(ngspice.decks[1][1])
    assert first == pytest.approx([0.710, 1.070], abs=1e-9)
    assert later == pytest.approx([0.680, 0.710, 0.740], abs=1e-9)


def test_another_corner_in_the_folder_solves_its_own(corner, ngspice, tmp_path):
    macro.dc_vout(corner, 256, 16, [25.0], "readings", tmp_path)
    macro.dc_vout(sim.Corner("tt", 1.8, 100, 1.2), 256, 16, [25.0], "readings_hot", tmp_path)
    macro.dc_vout(sim.Corner("sf", 1.8, 27, 1.2), 256, 16, [25.0], "readings_sf", tmp_path)
    macro.dc_vout(corner, 256, 16, [25.0], "again", tmp_path)
    assert ngspice.solves() == ["readings", "readings_hot", "readings_sf"]


def test_a_point_overwritten_since_is_solved_again(corner, ngspice, tmp_path):
    operating = macro.operating_point(corner, tmp_path)
    operating.write_text(STALE)
    macro.dc_vout(corner, 256, 16, [25.0], "readings", tmp_path)
    assert ngspice.solves() == [operating.stem, "readings"]


def test_a_solve_that_prints_no_point_fails(corner, tmp_path, monkeypatch):
    fake = Ngspice(tmp_path, print_point=False)
    monkeypatch.setattr(sim, "run", fake)
    operating = macro._operating_path(corner, tmp_path, "operating")
    operating.with_suffix(".txt").write_text(printed("xdut."))
    for _ in range(2):
        with pytest.raises(sim.SimulationError, match="No such file"):
            macro.operating_point(corner, tmp_path)
    assert fake.solves() == [operating.stem, operating.stem] and not operating.exists()


def test_a_point_without_the_macro_nets_fails(corner, tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", Ngspice(tmp_path, prefix="xother."))
    with pytest.raises(sim.SimulationError, match="lacks the macro's nets"):
        macro.dc_vout(corner, 256, 16, [25.0], "readings", tmp_path)


def test_a_resistor_corner_outside_the_file_name_solves_its_own(corner, ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "romtherm_trim.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", "tt_header.spice")
    typical = sim.Corner("tt", 1.8, 27, 1.2)
    macro.dc_vout(typical, 256, 16, [25.0], "typical", tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "tt_rlow_header.spice")
    low = sim.Corner("tt", 1.8, 27, 1.2)
    assert macro._operating_path(low, tmp_path, "operating") == macro._operating_path(typical, tmp_path, "operating")
    macro.dc_vout(low, 256, 16, [25.0], "rlow", tmp_path)
    macro.dc_vout(low, 256, 16, [25.0], "rlow_again", tmp_path)
    assert ngspice.solves() == ["typical", "rlow"]
