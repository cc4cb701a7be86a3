"""juxel.benches.cold: the figures and judgements on made-up numbers, and live runs on the
schematics at -40 C (ss, 1.08 V): the weak written-node devices of efade50 (0.30 um) leave both DICE
cells unwritten there, and the bench must fail; the present sizing writes both."""
import re

import pytest

from juxel.benches import cold, dfdiceff, dicelat, spice
from juxel.netlist import resolve_cdl

V = 1.08


# --- figures ---------------------------------------------------------------------------------------
def delays(first, last, name="jx_dicelat_1"):
    d = {t: 1e-9 for t in cold.TEMPS}
    d[cold.TEMPS[0]], d[cold.TEMPS[-1]] = first, last
    return {name: d}


@pytest.mark.parametrize("first, last, want", [(2e-9, 1e-9, 2.0), (1e-9, 2e-9, 0.5)])
def test_ratio_is_cold_over_hot(first, last, want):
    f = cold.ratios(delays(first, last))
    assert f["dicelat_delay_ratio"] == pytest.approx(want)
    assert f["dicelat_delay_m40_ps"] == pytest.approx(first * 1e12)
    assert f["dicelat_delay_125_ps"] == pytest.approx(last * 1e12)


def test_ratio_names_the_flip_flop():
    f = cold.ratios(delays(3e-9, 4e-9, "jx_dfdiceff_1"))
    assert f["dfdiceff_delay_ratio"] == pytest.approx(0.75)
    assert "dfdiceff_delay_m10_ps" in f


def test_missing_temperature_fails():
    d = delays(1e-9, 1e-9)
    del d["jx_dicelat_1"][-25]
    with pytest.raises(spice.SimError, match="no delay at"):
        cold.ratios(d)


@pytest.mark.parametrize("bad", [0.0, -1e-12])
def test_delay_not_positive_fails(bad):
    with pytest.raises(spice.SimError, match="not positive"):
        cold.ratios(delays(bad, 1e-9))
    with pytest.raises(spice.SimError, match="not positive"):
        cold.ratios(delays(1e-9, bad))


def test_temperature_names():
    assert [cold.temp_name(t) for t in cold.TEMPS] == ["m40", "m25", "m10", "25", "125"]


# --- written ---------------------------------------------------------------------------------------
CHECKS = {"w1": (1e-9, 1), "w0": (2e-9, 0)}


@pytest.mark.parametrize("w1, w0", [(V * 0.901, V * 0.099), (V, 0.0)])
def test_written_inside_band(w1, w0):
    cold.written({"w1": w1, "w0": w0}, CHECKS, V, "stub")


@pytest.mark.parametrize("w1, w0", [(V * 0.899, 0.0), (V, V * 0.101), (V / 2, V / 2)])
def test_not_written_past_band(w1, w0):
    with pytest.raises(spice.SimError, match="not written"):
        cold.written({"w1": w1, "w0": w0}, CHECKS, V, "stub")


def test_written_missing_level_fails():
    with pytest.raises(spice.SimError, match="no Q level"):
        cold.written({"w1": V}, CHECKS, V, "stub")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimError, match="no netlist"):
        cold.sweep({"jx_dicelat_1": tmp_path / "none.spice"}, tmp_path)


def test_main_exits_1_without_netlists(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert cold.main(["--netlists", str(tmp_path), "--dir", str(tmp_path / "run")]) == 1
    assert "cold: FAIL: no netlist" in capsys.readouterr().err


# --- live, schematic ---------------------------------------------------------------------------------
def schematic(cell, folder, weak=None):
    """cell's CDL as an ngspice netlist; weak: the written nodes' wn_xw and wp_xw in um."""
    text = resolve_cdl(cell.cdl) if weak is None else resolve_cdl(sized(cell, folder, weak))
    path = folder / f"{cell.name}.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", text))
    return path


def sized(cell, folder, weak):
    src = cell.cdl.parent
    params = re.sub(r"(?m)^(\.param w[np]_xw=)\S+", rf"\g<1>{weak}u", (src / "sizing.param").read_text())
    (folder / "sizing.param").write_text(params)
    cdl = folder / cell.cdl.name
    cdl.write_text(cell.cdl.read_text())
    return cdl


def test_latch_of_efade50_is_not_written_cold(tmp_path):
    cell = dicelat.CELLS["jx_dicelat_1"]
    with pytest.raises(spice.SimError, match="not written"):
        cold.job(("jx_dicelat_1", schematic(cell, tmp_path, weak=0.30), -40, tmp_path / "run"))


def test_latch_is_written_cold(tmp_path):
    cell = dicelat.CELLS["jx_dicelat_1"]
    assert 0 < cold.job(("jx_dicelat_1", schematic(cell, tmp_path), -40, tmp_path / "run")) < 2e-9


def test_flip_flop_of_efade50_is_not_written_cold(tmp_path):
    cell = dfdiceff.CELLS["jx_dfdiceff_1"]
    with pytest.raises(spice.SimError, match="not written"):
        cold.job(("jx_dfdiceff_1", schematic(cell, tmp_path, weak=0.30), -40, tmp_path / "run"))
