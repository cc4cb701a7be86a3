"""DR-2: a loop-changed size must reach the CDL; nothing is read back from layout.

juxel.sizing (sizing.yaml -> CELL_sizing.param) and juxel.netlist.resolve_cdl (CDL + .include -> numbers);
the generator draws from the same sizing. Everything built here is in tmp_path.
"""
import shutil
from pathlib import Path

import klayout.db as db
import pytest

import juxel.cells.jx_setfilt_1 as gen
from juxel import netlist, sizing
from juxel.layout import row
from juxel.layout.layers import LAYERS

ROOT = Path(__file__).resolve().parent.parent
CELL = "jx_setfilt_1"
START = ROOT / "cells" / CELL / "start.yaml"


def loop_yaml(tmp_path, wn_c="0.40"):
    """start.yaml with wn_c changed from 0.50 (the loop's choice); returns its path."""
    text = START.read_text()
    assert "wn_c: 0.50" in text
    p = tmp_path / "sizing.yaml"
    p.write_text(text.replace("wn_c: 0.50", f"wn_c: {wn_c}"))
    return p


def cnmos_gate_widths(gds):
    """Activ heights (um) of the 0.13 um-long NMOS gates (GatPoly AND Activ below y 1.0 um),
    left to right."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    reg = lambda k: db.Region(top.begin_shapes_rec(ly.find_layer(*LAYERS[k])))  # noqa: E731
    below = db.Region(db.Box(-10**6, -10**6, 10**6, round(1.0 / ly.dbu)))
    gates = (reg("GatPoly") & reg("Activ") & below).merged()
    boxes = sorted((p.bbox() for p in gates.each()), key=lambda b: b.left)
    return [round(b.height() * ly.dbu, 3) for b in boxes if round(b.width() * ly.dbu, 3) == 0.13]


def test_loop_size_reaches_cdl_without_layout(tmp_path):
    s = sizing.load(CELL, path=loop_yaml(tmp_path))
    assert s["wn_c"] == 0.4
    cdir = tmp_path / "cells" / CELL
    sizing.write_param(s, cdir / sizing.param_file(CELL), CELL, "sizing.yaml")
    shutil.copyfile(ROOT / "cells" / CELL / f"{CELL}.cdl", cdir / f"{CELL}.cdl")
    text = netlist.resolve_cdl(cdir / f"{CELL}.cdl")
    dev = {ln.split()[0]: ln for ln in text.splitlines() if ln[:1] == "M"}
    assert " w=0.4u " in dev["MNC1"] and " w=0.4u " in dev["MNC2"]
    assert " w=1.2u " in dev["MPC1"] and " w=0.5u " in dev["MNR"]
    assert ".include" not in text.lower() and "wn_c" not in text
    # the only inputs were the YAML, the CDL and its generated sizing file: no layout exists
    assert not list(tmp_path.rglob("*.gds"))


def test_layout_follows_sizing(tmp_path):
    for path, want in ((START, 0.50), (loop_yaml(tmp_path), 0.40)):
        gds = tmp_path / f"{want}.gds"
        row.write(gen.build(sizing.load(CELL, path=path)), gds)
        w = cnmos_gate_widths(gds)
        # 0.13 um NMOS gates left to right: input inverter (wn_in), buffer (wn_buf), C-element AB,
        # AD, restoring inverter (wn_r), the keeper's own inverter (wn_sense)
        assert len(w) == 6, w
        assert w[2:4] == [want, want] and w[:2] == [0.30, 0.50] and w[4:] == [0.50, 0.30]


def test_committed_param_is_current():
    src = sizing.source(CELL)
    assert src.relative_to(ROOT).as_posix() == f"cells/{CELL}/start.yaml"
    want = sizing.param_text(sizing.load(CELL), CELL, src.relative_to(ROOT).as_posix())
    assert (ROOT / "cells" / CELL / sizing.param_file(CELL)).read_text() == want


@pytest.mark.parametrize("text", [
    "- 0.4\n",                # not a mapping
    "",                       # empty: not a mapping
    "wn_c: [0.4\n",           # not YAML
    "wn_c: wide\n",           # not a number
    "wn_c: true\n",           # a bool is no size
    "wn_c: 0\n",              # on the > 0 limit
    "wn_c: -0.1\n",           # past it
])
def test_bad_sizing_raises(tmp_path, text):
    p = tmp_path / "s.yaml"
    p.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.load(CELL, path=p)


def test_missing_sizing_raises(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.load(CELL, path=tmp_path / "none.yaml")


def test_small_size_passes(tmp_path):
    p = tmp_path / "s.yaml"
    p.write_text("wn_c: 0.001\n")
    assert sizing.load(CELL, path=p) == {"wn_c": 0.001}


CDL = ".include p.param\n.SUBCKT t A VSS\nMN1 A A VSS VSS sg13_lv_nmos m=1 w=wn_x l=0.13u ng=1\n.ENDS\n"


@pytest.mark.parametrize("cdl, param", [
    (CDL, None),                                   # missing include
    (CDL, ".param wn_y=0.3u\n"),                   # w=wn_x with no .param wn_x
    (CDL, ".param wn_x=0.3u\nR1 a b 1k\n"),        # include with a non-.param line
])
def test_resolve_cdl_faults(tmp_path, cdl, param):
    (tmp_path / "t.cdl").write_text(cdl)
    if param is not None:
        (tmp_path / "p.param").write_text(param)
    with pytest.raises(netlist.NetlistError):
        netlist.resolve_cdl(tmp_path / "t.cdl")


def test_resolve_cdl_good_and_missing(tmp_path):
    (tmp_path / "t.cdl").write_text(CDL)
    (tmp_path / "p.param").write_text("* sizes\n.param wn_x=0.3u\n")
    assert " w=0.3u l=0.13u " in netlist.resolve_cdl(tmp_path / "t.cdl")
    with pytest.raises(netlist.NetlistError):
        netlist.resolve_cdl(tmp_path / "none.cdl")
