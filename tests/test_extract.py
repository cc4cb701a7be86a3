"""juxel.extract: port parsing and reordering, net renaming by the LVS cross-reference,
failure paths, and two real kpex 2.5D runs.

The kpex runs (marker `kpex`, one thread each) extract, in tmp_path, a one-transistor cell `tn`
(sg13_lv_nmos W=0.74 um L=0.13 um plus a ptap, Metal1 pins D G S B; it took 5.1 s) and the
generated jx_setfilt_1 with its five unlabelled internal nets n1 AD X nm pm (6.6 s).
"""
import os
import stat
from pathlib import Path

import pytest

from juxel.extract import (ExtractError, cdl_nets, extract, lvsdb_pairs, net_map,
                           rename_nets, reorder_ports, subckt_ports)

KPEX_NETLIST = """\
*** NGSPICE file created by KLayout-PEX
.SUBCKT tn S D G
+ B
X$1 D G S B sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=3.959e-13 ad=3.959e-13
+ ps=2.55e-06 pd=2.55e-06
Cext_1 B D 0.00712281f
Cext_6 D S 0.0358434f
.ENDS tn
"""
CDL = ".SUBCKT tn D G S B\nMN0 D G S B sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n.ENDS\n"


def test_subckt_ports_continuation_and_params():
    text = "* x\n.subckt other A\n.ends\n.SUBCKT tn D G\n+ S B W=1u\nM1 D G S B n\n.ENDS\n"
    assert subckt_ports(text, "tn") == ["D", "G", "S", "B"]
    assert subckt_ports(text, "other") == ["A"]


def test_subckt_ports_missing_cell_fails():
    with pytest.raises(ExtractError, match="no .SUBCKT tn"):
        subckt_ports(".SUBCKT tn_x A\n.ENDS\n", "tn")


@pytest.mark.parametrize("order", [["D", "G", "S", "B"], ["B", "S", "G", "D"]])
def test_reorder_ports_follows_cdl(order):
    out = reorder_ports(KPEX_NETLIST, "tn", order)
    assert subckt_ports(out, "tn") == order
    assert "+ B" not in out.splitlines()             # old continuation line dropped
    assert "+ ps=2.55e-06 pd=2.55e-06" in out         # device continuation kept
    assert out.count("Cext_") == 2


@pytest.mark.parametrize("ports", [["D", "G", "S"], ["D", "G", "S", "B", "X"], ["D", "G", "S", "b"]])
def test_reorder_ports_port_set_mismatch_fails(ports):
    with pytest.raises(ExtractError, match="ports"):
        reorder_ports(KPEX_NETLIST, "tn", ports)


@pytest.mark.parametrize("bad, match", [
    (KPEX_NETLIST.replace("Cext_1 B D 0.00712281f\nCext_6 D S 0.0358434f\n", ""), "no capacitor"),
    (KPEX_NETLIST.replace("Cext_6", "L6"), "unparsed line"),
    (KPEX_NETLIST + ".SUBCKT tn2 A\n.ENDS\n", "2 .SUBCKT"),
])
def test_reorder_ports_garbled_netlist_fails(bad, match):
    with pytest.raises(ExtractError, match=match):
        reorder_ports(bad, "tn", ["D", "G", "S", "B"])


def _fake_kpex(bindir: Path, body: str) -> None:
    bindir.mkdir()
    exe = bindir / "kpex"
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)


def _lvs_log(lvs_text: str) -> str:
    # the fake writes the LVS log where kpex does: OUT_DIR/<gds stem>__<cell>/<cell>_lvs.log
    return ('d="$PWD/kpex/tn__tn"; mkdir -p "$d"; '
            f'echo "INFO : {lvs_text}" > "$d/tn_lvs.log"\n')


@pytest.mark.parametrize("body, match", [
    ("exit 0\n", "no LVS log"),
    ("exit 3\n", "kpex exited 3"),
    (_lvs_log("Congratulations! Netlists match."), "wrote no netlist"),
    (_lvs_log("ERROR : Netlists don't match"), "LVS did not match"),
])
def test_extract_failures_without_kpex(tmp_path, monkeypatch, body, match):
    _fake_kpex(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("KPEX_KLAYOUT_EXE", "sh")
    (tmp_path / "tn.cdl").write_text(CDL)
    (tmp_path / "tn.gds").write_bytes(b"")
    out = tmp_path / "out" / "tn.spice"
    with pytest.raises(ExtractError, match=match) as e:
        extract(tmp_path / "tn.gds", "tn", tmp_path / "tn.cdl", out, tmp_path / "work")
    assert "kpex.log" in str(e.value) or "_lvs.log" in str(e.value)
    assert not out.exists()


def test_extract_without_lvsdb_fails(tmp_path, monkeypatch):
    """LVS log matching and a netlist written, but no CELL.lvsdb.gz: no names, no output."""
    _fake_kpex(tmp_path / "bin", _lvs_log("Congratulations! Netlists match.")
               + f"cat > \"$PWD/tn_kpex.spice\" <<'EOF'\n{KPEX_NETLIST}EOF\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("KPEX_KLAYOUT_EXE", "sh")
    (tmp_path / "tn.cdl").write_text(CDL)
    (tmp_path / "tn.gds").write_bytes(b"")
    out = tmp_path / "tn.spice"
    with pytest.raises(ExtractError, match=r"no LVS cross-reference .*tn\.lvsdb\.gz.*kpex\.log"):
        extract(tmp_path / "tn.gds", "tn", tmp_path / "tn.cdl", out, tmp_path / "work")
    assert (tmp_path / "work" / "tn_kpex.spice").is_file()   # the fake did write the netlist
    assert not out.exists()


def test_extract_stale_outputs_do_not_pass(tmp_path, monkeypatch):
    """A matching LVS log, a netlist and an OUT left by an earlier run are removed first."""
    _fake_kpex(tmp_path / "bin", "exit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("KPEX_KLAYOUT_EXE", "sh")
    (tmp_path / "tn.cdl").write_text(CDL)
    (tmp_path / "tn.gds").write_bytes(b"")
    work = tmp_path / "work"
    (work / "kpex" / "tn__tn").mkdir(parents=True)
    (work / "kpex" / "tn__tn" / "tn_lvs.log").write_text("INFO : Congratulations! Netlists match.\n")
    (work / "tn_kpex.spice").write_text(KPEX_NETLIST)
    (work / "kpex" / "tn__tn" / "tn.lvsdb.gz").write_bytes(b"")
    out = tmp_path / "tn.spice"
    out.write_text("old\n")
    with pytest.raises(ExtractError, match="no LVS log"):
        extract(tmp_path / "tn.gds", "tn", tmp_path / "tn.cdl", out, work)
    assert not out.exists()
    assert not (work / "kpex" / "tn__tn" / "tn.lvsdb.gz").exists()


# ---- renaming: kpex layout names -> schematic names ------------------------------------------

# kpex style: escaped unnamed net, ports and one device's nodes split over continuation lines
KPEX_INV = """\
.SUBCKT inv2 A Y VDD
+ VSS
X$1 \\$3 A VSS VSS sg13_lv_nmos w=4e-07 l=1.3e-07
+ ps=1e-06 pd=1e-06
X$2 Y \\$3 VDD
+ VDD sg13_lv_pmos w=1e-06 l=1.3e-07
Cext_1 \\$3 Y 0.1f
Cext_2 A \\$3 0.2f
.ENDS inv2
"""
INV_MAP = {"$3": "mid", "A": "A", "Y": "Y", "VDD": "VDD", "VSS": "VSS"}
INV_CDL = """\
.SUBCKT inv2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 mid A VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MP1 Y mid VDD
+ VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
.ENDS
"""
# what KLayout's xref gives for inv2: schematic names upper-cased by its CDL reader
INV_PAIRS = [("$3", "MID", "Match"), ("A", "A", "Match"), ("Y", "Y", "Match"),
             ("VDD", "VDD", "Match"), ("VSS", "VSS", "Match")]


def _nodes(text: str) -> list[str]:
    """Every node of a renamed netlist, its slots listed literally in the test (not found by _node_slots)."""
    lines = [ln for ln in text.splitlines() if ln]
    joined = []
    for ln in lines:
        if ln.startswith("+"):
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    nodes = []
    for ln in joined:
        t = ln.split()
        if t[0] == ".SUBCKT":
            nodes += t[2:]
        elif t[0].startswith("X"):
            nodes += t[1:5]
        elif t[0].startswith("C"):
            nodes += t[1:3]
    return nodes


def test_rename_nets_all_lines():
    out = rename_nets(KPEX_INV, INV_MAP, "inv2.spice")
    assert out == KPEX_INV.replace("\\$3", "mid")
    assert "+ VDD sg13_lv_pmos w=1e-06 l=1.3e-07" in out.splitlines()   # continuation node kept
    assert sorted(set(_nodes(out))) == ["A", "VDD", "VSS", "Y", "mid"]
    assert not [n for n in _nodes(out) if "\\" in n or "$" in n]
    assert "X$1 mid A VSS VSS" in out                                   # device names untouched


def test_rename_then_reorder_keeps_cdl_port_order():
    out = reorder_ports(rename_nets(KPEX_INV, INV_MAP, "x"), "inv2", ["Y", "A", "VSS", "VDD"])
    assert subckt_ports(out, "inv2") == ["Y", "A", "VSS", "VDD"]


def test_rename_nets_unmatched_node_fails():
    mapping = {k: v for k, v in INV_MAP.items() if k != "$3"}
    with pytest.raises(ExtractError, match=r"inv2\.spice: node \\\$3 \(layout net \$3\) has no schematic"):
        rename_nets(KPEX_INV, mapping, "inv2.spice")


@pytest.mark.parametrize("new", ["Y", "y", "A"])
def test_rename_nets_name_clash_fails(new):
    with pytest.raises(ExtractError, match="name clash"):
        rename_nets(KPEX_INV, dict(INV_MAP, **{"$3": new}), "x")


@pytest.mark.parametrize("new", ["$mid", "m\\id", "m id"])
def test_rename_nets_new_name_not_plain_fails(new):
    with pytest.raises(ExtractError, match="not plain"):
        rename_nets(KPEX_INV, dict(INV_MAP, **{"$3": new}), "x")


@pytest.mark.parametrize("bad", [KPEX_INV.replace("Cext_2", "L2"),
                                 KPEX_INV.replace("Cext_2 A \\$3 0.2f", "Cext_2 A")])
def test_rename_nets_unparsed_line_fails(bad):
    with pytest.raises(ExtractError, match="unparsed line"):
        rename_nets(bad, INV_MAP, "x")


def test_cdl_nets_spelling_and_continuation():
    assert cdl_nets(INV_CDL, "inv2") == ["A", "Y", "VDD", "VSS", "mid"]
    assert cdl_nets(CDL, "tn") == ["D", "G", "S", "B"]
    hier = ".SUBCKT top a b\nXI0 a n / inv2 m=1\nXI1 n b inv2\n.ENDS\n"
    assert cdl_nets(hier, "top") == ["a", "b", "n"]


@pytest.mark.parametrize("bad, match", [
    (INV_CDL.replace(".ENDS\n", ""), "no .SUBCKT inv2"),
    (INV_CDL.replace("inv2", "inv3"), "no .SUBCKT inv2"),
    (INV_CDL.replace("MN1 mid A VSS VSS", "MN1 mid A"), "unparsed line"),
    (INV_CDL.replace("MN1", "QN1"), "unparsed line"),
    (INV_CDL.replace("MP1 Y mid VDD\n+ VDD", "MP1 Y mid VDD\n+"), "unparsed line"),
])
def test_cdl_nets_garbled_fails(bad, match):
    with pytest.raises(ExtractError, match=match):
        cdl_nets(bad, "inv2", "inv2.cdl")


def test_net_map_restores_cdl_spelling():
    assert net_map(INV_PAIRS, cdl_nets(INV_CDL, "inv2"), "x.lvsdb.gz") == INV_MAP


def test_net_map_same_pair_twice_is_one_net():
    assert net_map(INV_PAIRS + [("$3", "MID", "Match")], cdl_nets(INV_CDL, "inv2"), "x") == INV_MAP


@pytest.mark.parametrize("extra", [("$3", "Y", "Match"), ("$3", "A", "Match")])
@pytest.mark.parametrize("first", [True, False])
def test_net_map_layout_net_on_two_schematic_nets_fails(extra, first):
    pairs = [extra] + INV_PAIRS if first else INV_PAIRS + [extra]
    with pytest.raises(ExtractError, match=r"x\.lvsdb\.gz: layout net \$3 matched to 2 schematic"):
        net_map(pairs, cdl_nets(INV_CDL, "inv2"), "x.lvsdb.gz")


@pytest.mark.parametrize("first", [True, False])
def test_net_map_two_layout_nets_on_one_schematic_net_fails(first):
    extra = ("$5", "MID", "Match")
    pairs = [extra] + INV_PAIRS if first else INV_PAIRS + [extra]
    with pytest.raises(ExtractError, match=r"name clash.*\['\$3', '\$5'\]"):
        net_map(pairs, cdl_nets(INV_CDL, "inv2"), "x")


@pytest.mark.parametrize("pair", [("$3", None, "NoMatch"), (None, "MID", "NoMatch"),
                                  ("$3", "MID", "MatchWithWarning"), ("$3", "MID", "Mismatch"),
                                  ("$3", "MID", "Skipped")])
def test_net_map_not_a_strict_match_fails(pair):
    pairs = [pair] + INV_PAIRS[1:]
    with pytest.raises(ExtractError, match="no strict match"):
        net_map(pairs, cdl_nets(INV_CDL, "inv2"), "x")


@pytest.mark.parametrize("cdl_names, match", [
    (["A", "Y", "VDD", "VSS"], r"MID spelt nowhere"),
    (["A", "Y", "VDD", "VSS", "mid", "MID"], r"MID spelt \['MID', 'mid'\]"),
])
def test_net_map_cdl_spelling_fails(cdl_names, match):
    with pytest.raises(ExtractError, match=match):
        net_map(INV_PAIRS, cdl_names, "x")


def test_net_map_schematic_name_not_plain_fails():
    with pytest.raises(ExtractError, match="not plain"):
        net_map([("$3", "$MID", "Match")], ["$mid"], "x")


@pytest.mark.parametrize("content", [None, b"", b"garbled\n"])
def test_lvsdb_pairs_missing_or_garbled_fails(tmp_path, content):
    path = tmp_path / "tn.lvsdb.gz"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(ExtractError, match="tn.lvsdb.gz"):
        lvsdb_pairs(path, "tn")


def _draw_tn(path: Path) -> None:
    """One sg13_lv_nmos (W 0.74 um, L 0.13 um) and a ptap; Metal1 pins D G S B."""
    import klayout.db as db

    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("tn")
    lay = {n: ly.layer(*ld) for n, ld in dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0),
           Metal1=(8, 0), Metal1_pin=(8, 2), Metal1_text=(8, 25), pSD=(14, 0)).items()}
    nm = lambda x: int(round(x * 1000))  # noqa: E731

    def box(layer, x1, y1, x2, y2):
        c.shapes(lay[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def pin(name, x1, y1, x2, y2):
        box("Metal1", x1, y1, x2, y2)
        box("Metal1_pin", x1, y1, x2, y2)
        c.shapes(lay["Metal1_text"]).insert(
            db.Text(name, db.Trans(db.Vector(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))))

    box("Activ", 0, 0, 1.2, 0.74)
    box("GatPoly", 0.535, -0.18, 0.665, 1.1)
    box("GatPoly", 0.45, 1.1, 0.75, 1.4)
    for x1, y1 in [(0.18, 0.29), (0.86, 0.29), (0.52, 1.17), (0.52, -1.0)]:
        box("Cont", x1, y1, x1 + 0.16, y1 + 0.16)
    pin("S", 0.13, 0.0, 0.39, 0.74)
    pin("D", 0.81, 0.0, 1.07, 0.74)
    pin("G", 0.47, 1.12, 0.73, 1.6)
    box("Activ", 0, -1.1, 1.2, -0.74)
    box("pSD", -0.1, -1.2, 1.3, -0.64)
    pin("B", 0.1, -1.07, 1.1, -0.77)
    ly.write(str(path))


@pytest.mark.kpex
def test_extract_kpex_one_transistor(tmp_path):
    _draw_tn(tmp_path / "tn.gds")
    (tmp_path / "tn.cdl").write_text(CDL)
    out = extract(tmp_path / "tn.gds", "tn", tmp_path / "tn.cdl", tmp_path / "tn_pex.spice",
                  tmp_path / "work")
    text = out.read_text()
    assert subckt_ports(text, "tn") == ["D", "G", "S", "B"]   # kpex wrote "S D G B"
    dev = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert len(dev) == 1 and dev[0][1:6] == ["D", "G", "S", "B", "sg13_lv_nmos"]
    caps = [ln for ln in text.splitlines() if ln.startswith("C")]
    assert caps and all(ln.endswith("f") for ln in caps)
    assert "--threads 1" in (tmp_path / "work" / "kpex.log").read_text().splitlines()[0]
    pairs = lvsdb_pairs(tmp_path / "work" / "kpex" / "tn__tn" / "tn.lvsdb.gz", "tn")
    assert sorted(pairs) == [(n, n, "Match") for n in ["B", "D", "G", "S"]]
    with pytest.raises(ExtractError, match="0 circuit pairs for layout circuit tn2"):
        lvsdb_pairs(tmp_path / "work" / "kpex" / "tn__tn" / "tn.lvsdb.gz", "tn2")


@pytest.mark.kpex
def test_extract_kpex_setfilt_schematic_names(tmp_path):
    """jx_setfilt_1 from its generator, sized and CDL-included from one sizing (copied to
    tmp_path, so an edit of cells/ in flight cannot split layout and schematic)."""
    import shutil

    from juxel import sizing
    from juxel.cells import jx_setfilt_1 as m
    from juxel.layout import row

    cell = "jx_setfilt_1"
    s = sizing.load(cell)
    row.write(m.build(s), tmp_path / f"{cell}.gds")
    shutil.copy(sizing.ROOT / "cells" / cell / f"{cell}.cdl", tmp_path / f"{cell}.cdl")
    sizing.write_param(s, tmp_path / sizing.param_file(cell), cell, sizing.source(cell))
    out = extract(tmp_path / f"{cell}.gds", cell, tmp_path / f"{cell}.cdl",
                  tmp_path / f"{cell}_pex.spice", tmp_path / "work")
    text = out.read_text()
    assert subckt_ports(text, cell) == ["A", "Y", "VDD", "VSS"]
    nodes = set(_nodes(text))
    assert nodes == {"A", "AN", "AB", "Y", "VDD", "VSS", "n1", "AD", "X", "XN", "nm", "pm"}
    assert nodes == set(cdl_nets((tmp_path / f"{cell}.cdl").read_text(), cell))
    assert "\\" not in text and not [n for n in nodes if "$" in n]
