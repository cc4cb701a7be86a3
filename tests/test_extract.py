"""juxel.extract: port parsing and reordering, failure paths, and one real kpex 2.5D run.

The kpex run (marker `kpex`) draws a one-transistor cell `tn` (sg13_lv_nmos W=0.74 um
L=0.13 um plus a ptap, Metal1 pins D G S B) in tmp_path; it took 5.1 s on one thread.
"""
import os
import stat
from pathlib import Path

import pytest

from juxel.extract import ExtractError, extract, reorder_ports, subckt_ports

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
    out = tmp_path / "tn.spice"
    out.write_text("old\n")
    with pytest.raises(ExtractError, match="no LVS log"):
        extract(tmp_path / "tn.gds", "tn", tmp_path / "tn.cdl", out, work)
    assert not out.exists()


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
