"""juxel.hardening: edge-to-edge distance on drawn regions, the choice of the failing pair, and the
real jx_setfilt_1 build (build/gds, build/extract from `make cells`) against hand figures."""
import gzip
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from juxel import hardening as h

ROOT = Path(__file__).resolve().parents[1]
CELL = "jx_setfilt_1"
LVSDB = ROOT / h.lvsdb_path(CELL)
GDS = ROOT / h.gds_path(CELL)
PARAM = ROOT / "build" / "cells" / CELL / f"{CELL}_sizing.param"


def box(x0, y0, x1, y1):   # um -> Region in DBU
    return kdb.Region(kdb.Box(round(x0 / h.DBU), round(y0 / h.DBU), round(x1 / h.DBU), round(y1 / h.DBU)))


@pytest.fixture
def built():
    missing = [str(p) for p in (LVSDB, GDS, PARAM) if not p.is_file()]
    if missing:
        pytest.fail(f"no setfilt build ({', '.join(missing)}): run `make cells`")


def sizing():
    text = PARAM.read_text()
    return {k: float(v) for k, v in re.findall(rf"(?m)^\.param\s+{CELL}_(\w+)\s*=\s*([0-9.eE+-]+)u\s*$", text)}


# --- distance_um on drawn regions ---------------------------------------------------------------
@pytest.mark.parametrize("gap", [1.995, 2.0, 2.005])
def test_distance_either_side_of_rule(gap):
    a, b = box(0, 0, 0.34, 0.3), box(0.34 + gap, 0, 1.0 + gap, 1.2)
    assert h.distance_um(a, b) == pytest.approx(gap, abs=1e-9)
    assert h.distance_um(b, a) == pytest.approx(gap, abs=1e-9)
    rows = h._judge({"a": a, "b": b}, [("a", "b")], 2.0)
    assert rows[0][3] is (gap >= 2.0)


def test_distance_touch_overlap_diagonal_empty():
    a = box(0, 0, 1, 1)
    assert h.distance_um(a, box(1, 0, 2, 1)) == 0.0          # shared edge
    assert h.distance_um(a, box(1, 1, 2, 2)) == 0.0          # shared corner
    assert h.distance_um(a, box(0.5, 0.5, 2, 2)) == 0.0      # overlap
    assert h.distance_um(a, box(0.2, 0.2, 0.4, 0.4)) == 0.0  # inside
    assert h.distance_um(a, box(4, 5, 5, 6)) == pytest.approx(5.0)  # corner to corner, 3-4-5
    with pytest.raises(h.HardeningError):
        h.distance_um(a, kdb.Region())


@pytest.mark.parametrize("order", [0, 1])
def test_check_picks_failing_pair_in_either_order(monkeypatch, order):
    regions = {"X1": box(0, 0, 1, 1), "X3": box(3.5, 0, 4, 1),       # 2.5 um: ok
               "X2": box(0, 2, 1, 3), "X4": box(2.9, 2, 4, 3)}       # 1.9 um: below
    monkeypatch.setattr(h, "drain_regions", lambda path, cell, nets: {n: regions[n] for n in nets})
    pairs = [("X1", "X3"), ("X2", "X4")][::1 - 2 * order]
    rows = {(a, b): (round(d, 6), ok) for a, b, d, ok in h.check("jx_dicelat_1", "x", pairs=pairs)}
    assert rows == {("X1", "X3"): (2.5, True), ("X2", "X4"): (1.9, False)}
    assert [r[:2] for r in h.check("jx_dicelat_1", "x", pairs=pairs)] == pairs


# --- the real setfilt build --------------------------------------------------------------------
def test_setfilt_measured_against_hand(built):
    s = sizing()
    # juxel/layout/row.py place() on the chain island of jx_setfilt_1 (C n1 | G AB | C VSS/VDD |
    # G n1 | C AD), Cnt.a 0.16: n1's diffusion ends at the left edge of gate AB; AD's starts at the
    # right edge of gate n1; between them gate AB (l_dly), a gap, the VSS/VDD contact, a gap, gate n1
    # (l_dly). The NMOS gates (wn_dly 0.25 um) are narrower than a contact's diffusion (0.30 um), so
    # each gap is Cnt.c 0.07 + Gat.d 0.07 = 0.14 um, more than Cnt.f 0.11 and more than the roomy
    # step asks beside a gate this long. Both diffusions span the chain's NMOS and PMOS heights, so
    #   d(n1, AD) = 2 l_dly + 2 * 0.14 + 0.16 = 2 * 1.22 + 0.44 = 2.880 um  (l_dly = 1.22 um)
    hand_n1_ad = 2 * s["l_dly"] + 2 * 0.14 + 0.16
    # nm (NMOS only, between the series gates AB and AD) and pm (PMOS only) share x; NMOS Activ from
    # Y_N0 = 0.48 up by wn_c, PMOS Activ from Y_P1 = 3.30 down by wp_c:
    #   d(nm, pm) = (3.30 - wp_c) - (0.48 + wn_c) = 2.10 - 0.98 = 1.120 um  (wp_c 1.2, wn_c 0.5 um)
    hand_nm_pm = (3.30 - s["wp_c"]) - (0.48 + s["wn_c"])
    rows = h.check(CELL, LVSDB, pairs=[("n1", "AD"), ("nm", "pm")], gds=GDS)
    assert rows[0][2] == pytest.approx(hand_n1_ad, abs=0.005)
    assert rows[1][2] == pytest.approx(hand_nm_pm, abs=0.005)
    assert [r[3] for r in rows] == [True, False]
    rev = h.check(CELL, LVSDB, pairs=[("pm", "nm"), ("AD", "n1")], gds=GDS)
    assert [(r[0], r[3]) for r in rev] == [("pm", False), ("AD", True)]


def test_setfilt_cli_below_rule_exits_1(built, monkeypatch, capsys):
    monkeypatch.setattr(h, "PAIRS", {CELL: [("n1", "AD"), ("nm", "pm")]})
    assert h.main([CELL, "--lvsdb", str(LVSDB), "--gds", str(GDS)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"hardening: jx_setfilt_1 n1/AD = 2\.880 um \(rule 2\.000 um\) ok", out[0])
    assert out[1].endswith("nm/pm = 1.120 um (rule 2.000 um) BELOW RULE")
    assert out[2] == "setfilt_min_pair_um = 1.120"
    monkeypatch.setattr(h, "PAIRS", {CELL: [("nm", "pm"), ("n1", "AD")]})   # the other order
    assert h.main([CELL, "--lvsdb", str(LVSDB), "--gds", str(GDS)]) == 1
    assert capsys.readouterr().out.splitlines()[2] == "setfilt_min_pair_um = 1.120"
    monkeypatch.setattr(h, "PAIRS", {CELL: [("n1", "AD")]})
    monkeypatch.chdir(ROOT)                           # default paths, from the project's root
    assert h.main([CELL]) == 0
    assert h.main([CELL, "--rule", "3.005"]) == 1     # just past the measured 3.000 um


def test_cli_cell_not_in_pairs_fails(built, capsys):
    assert h.main([CELL, "--lvsdb", str(LVSDB), "--gds", str(GDS)]) == 1
    got = capsys.readouterr()
    assert "no sensitive pairs" in got.err and got.out == ""      # no figure on a failure


# --- missing and garbled inputs ----------------------------------------------------------------
def test_missing_garbled_and_unknown(built, tmp_path):
    with pytest.raises(h.HardeningError, match="no LVS database"):
        h.drain_regions(tmp_path / "none.lvsdb.gz", CELL, ["n1"])
    text = gzip.decompress(LVSDB.read_bytes())
    (tmp_path / "cut.lvsdb.gz").write_bytes(LVSDB.read_bytes()[:2500])       # truncated gzip
    (tmp_path / "cut.lvsdb").write_bytes(text[: len(text) // 2])             # truncated text
    (tmp_path / "junk.lvsdb").write_text("hello\n")                          # KLayout reads it "ok"
    (tmp_path / "empty.lvsdb").write_text("")
    for name in ("cut.lvsdb.gz", "cut.lvsdb", "junk.lvsdb", "empty.lvsdb"):
        with pytest.raises(h.HardeningError):
            h.drain_regions(tmp_path / name, CELL, ["n1"])
    with pytest.raises(h.HardeningError, match="not in the cross-reference"):
        h.drain_regions(LVSDB, CELL, ["n1", "X9"])
    with pytest.raises(h.HardeningError, match="no source/drain diffusion"):
        h.drain_regions(LVSDB, CELL, ["A"])                     # gate-only net
    with pytest.raises(h.HardeningError, match="circuit pairs"):
        h.drain_regions(LVSDB, "jx_dicelat_1", ["X1"])


def test_lvsdb_not_of_this_gds_fails(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(GDS))
    layout.cell(CELL).transform(kdb.Trans(0, 480))              # everything 0.48 um up
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    with pytest.raises(h.HardeningError, match="not of this GDS"):
        h.check(CELL, LVSDB, pairs=[("n1", "AD")], gds=moved)
    with pytest.raises(h.HardeningError, match="no GDS"):
        h.check(CELL, LVSDB, pairs=[("n1", "AD")], gds=tmp_path / "none.gds")
