"""juxel.benches.cold: the figures and judgements on made-up numbers, and live runs on the
schematics at -40 C (ss, 1.08 V): the weak written-node devices of efade50 (0.30 um) leave both DICE
cells unwritten there, and the bench must fail; the present sizing writes both."""
import re

import pytest

from juxel import sizing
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


@pytest.mark.parametrize("dr, df", [(1.2e-9, 0.9e-9), (0.9e-9, 1.2e-9)])
def test_latch_takes_the_worse_edge(dr, df):
    assert cold.worse_edge({"dr": dr, "df": df}, "stub") == pytest.approx(1.2e-9)


@pytest.mark.parametrize("dr, df", [(-1e-12, 1e-9), (1e-9, -1e-12), (0.0, 1e-9), (1e-9, 0.0)])
def test_latch_edge_not_positive_fails(dr, df):
    with pytest.raises(spice.SimError, match="not positive"):
        cold.worse_edge({"dr": dr, "df": df}, "stub")


@pytest.mark.parametrize("f, gone", [({"dr": 1e-9}, "df"), ({"df": 1e-9}, "dr")])
def test_latch_edge_missing_fails(f, gone):
    with pytest.raises(spice.SimError, match=f"no delay {gone}"):
        cold.worse_edge(f, "stub")


def clean_meas(cqr, cqf):
    f = {"cqr": cqr, "cqf": cqf}
    f.update({f"q{c}{k}": 0.0 for k in dfdiceff.ENERGY_CYCLES.values() for c in "vcd"})
    return f


@pytest.mark.parametrize("cqr, cqf", [(2.4e-9, 2.1e-9), (2.1e-9, 2.4e-9)])
def test_flip_flop_takes_the_worse_edge(tmp_path, monkeypatch, cqr, cqf):
    monkeypatch.setattr(dfdiceff, "clean",
                        lambda b, period: (dfdiceff.clean_figures(clean_meas(cqr, cqf), b.vdd), [], {}))
    cell = dfdiceff.CELLS["jx_dfdiceff_1"]
    assert cold.flop_delay(cell, tmp_path / "none.spice", -40, tmp_path) == pytest.approx(2.4e-9)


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


# --- reading a failed run ---------------------------------------------------------------------------
@pytest.mark.parametrize("failed", [{"dr": "v(q)"}, {"dr": "v(q)", "df": "v(q)"}])
def test_q_that_never_crosses_is_not_written(failed):
    e = cold.reading(spice.MeasureError("ngspice: stub failed!", failed), "stub")
    assert "not written" in str(e) and "dr" in str(e)


@pytest.mark.parametrize("failed", [{"dr": "v(gate)"}, {"dr": "v(q)", "df": "v(gate)"},
                                    {"dr": "v(gate)", "df": "v(q)"}])
def test_other_vector_that_never_crosses_reads_as_itself(failed):
    e = cold.reading(spice.MeasureError("ngspice: stub failed!", failed), "stub")
    assert "not written" not in str(e) and "stub failed!" in str(e)


def test_q_off_its_rail_in_the_clean_run_is_not_written():
    e = cold.reading(dfdiceff.NotCaptured("clean run: Q = 0.500 V"), "stub")
    assert "not written" in str(e) and "Q = 0.500 V" in str(e)


@pytest.mark.parametrize("fault", ["ngspice is not on PATH", "ngspice exited 1: latch.log",
                                   "ngspice: Error: unknown subckt", "clean run: slave node XS1"])
def test_other_fault_reads_as_itself(fault):
    e = cold.reading(spice.SimError(fault), "stub")
    assert str(e) == f"stub: {fault}"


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
    name = sizing.param_file(cell.name)
    params = re.sub(rf"(?m)^(\.param {cell.name}_w[np]_xw=)\S+", rf"\g<1>{weak}u", (src / name).read_text())
    (folder / name).write_text(params)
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


def test_flip_flop_is_written_cold(tmp_path):
    cell = dfdiceff.CELLS["jx_dfdiceff_1"]
    assert 0 < cold.job(("jx_dfdiceff_1", schematic(cell, tmp_path), -40, tmp_path / "run")) < 4e-9


# --- live, faults that are not an unwritten cell ----------------------------------------------------
CELLS = {"jx_dicelat_1": dicelat.CELLS["jx_dicelat_1"], "jx_dfdiceff_1": dfdiceff.CELLS["jx_dfdiceff_1"]}


@pytest.mark.parametrize("name", CELLS)
def test_no_ngspice_reads_as_such(tmp_path, monkeypatch, name):
    netlist = schematic(CELLS[name], tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SimError, match="ngspice is not on PATH") as e:
        cold.job((name, netlist, -40, tmp_path / "run"))
    assert "not written" not in str(e.value)


def first_device(text):
    return next(ln for ln in text.splitlines() if ln.startswith("XM"))


def unknown_model(text):
    line = first_device(text)
    return text.replace(line, line.replace("sg13_lv_", "nokit_"))


def no_value(text):
    # a resistor with no value: ngspice warns, drops the line and runs the cell without it
    line = first_device(text)
    return text.replace(line, "R" + " ".join(line.split()[:3])[1:])


def truncated(text):
    return text[:len(text) // 2]


@pytest.mark.parametrize("name, garble, says", [
    ("jx_dicelat_1", unknown_model, "ngspice exited 1"),
    ("jx_dicelat_1", truncated, "ngspice exited 1"),
    ("jx_dicelat_1", no_value, "not a valid resistor instance line"),
    ("jx_dfdiceff_1", unknown_model, "ngspice exited 1"),
])
def test_garbled_netlist_reads_as_itself(tmp_path, name, garble, says):
    netlist = schematic(CELLS[name], tmp_path)
    netlist.write_text(garble(netlist.read_text()))
    with pytest.raises(spice.SimError, match=says) as e:
        cold.job((name, netlist, -40, tmp_path / "run"))
    assert "not written" not in str(e.value)
