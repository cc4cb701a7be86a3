"""juxel.views.lef: the LEF abstract of jx_setfilt_1 from its GDS, and one broken GDS per LefError.

GDS files are drawn in tmp_path (klayout.db, layers of juxel.layout.layers); nothing under build/.
"""
import re
from pathlib import Path

import klayout.db as db
import pytest

import juxel.cells.jx_setfilt_1 as gen
from juxel import sizing
from juxel.layout import row
from juxel.layout.layers import LAYERS
from juxel.views import lef

ROOT = Path(__file__).resolve().parent.parent
CELL = "jx_setfilt_1"


def test_setfilt_lef(tmp_path):
    s = sizing.load(CELL, path=ROOT / "cells" / CELL / "start.yaml")
    gds = tmp_path / f"{CELL}.gds"
    row.write(gen.build(s), gds)
    out = tmp_path / f"{CELL}.lef"
    lef.write(gds, CELL, ROOT / "cells" / CELL / f"{CELL}.cdl", out)
    text = out.read_text()
    assert "  SIZE 12.480 BY 3.780 ;" in text
    assert "  SITE CoreSite ;" in text
    pins = re.findall(r"^  PIN (\w+)\n    DIRECTION (\w+) ;", text, re.M)
    assert pins == [("A", "INPUT"), ("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT")]
    # A's Metal2 joins its two Metal1 pieces: in its PORT, not in OBS, where the block's router
    # would take it for another net's
    pin_a = text.split("\n  PIN A\n", 1)[1].split("\n  END A\n", 1)[0]
    assert "LAYER Via1 ;" in pin_a and "LAYER Metal2 ;" in pin_a
    a_metal2 = pin_a.split("LAYER Metal2 ;", 1)[1].split("LAYER", 1)[0].split("\n    END", 1)[0]
    shapes = [ln.strip() for ln in a_metal2.splitlines() if ln.strip()]
    assert shapes
    obs = text.split("\n  OBS\n", 1)[1].split("\n  END\n", 1)[0]
    assert not [ln for ln in shapes if ln in obs]


# A small cell "t": ports A VDD VSS. pins: name -> (box in um, labels on it)
GOOD = {"A": ((1.0, 1.0, 1.5, 1.2), ["A"]),
        "VDD": ((0.0, 3.56, 2.0, 4.0), ["VDD"]),
        "VSS": ((0.0, -0.22, 2.0, 0.22), ["VSS"])}
CDL = ".SUBCKT t A VDD VSS\n*.PININFO A:I VDD:B VSS:B\n.ENDS\n"


def small(tmp_path, pins=GOOD, labels=(), cdl=CDL):
    """Write t.gds (prBoundary, Metal1 under every pin shape, Metal1.pin, Metal1.text) and t.cdl;
    labels: extra (text, x, y) off the pin shapes. Returns (gds, cdl)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    L = {k: ly.layer(*v) for k, v in LAYERS.items()}
    um = lambda *b: db.Box(*(round(v * 1000) for v in b))  # noqa: E731
    top.shapes(L["prBoundary"]).insert(um(0, 0, 2.0, 3.78))
    for box, names in pins.values():
        top.shapes(L["Metal1"]).insert(um(*box))
        top.shapes(L["Metal1.pin"]).insert(um(*box))
        cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        for i, n in enumerate(names):
            top.shapes(L["Metal1.text"]).insert(
                db.Text(n, db.Trans(round((cx + 0.05 * i) * 1000), round(cy * 1000))))
    for n, x, y in labels:
        top.shapes(L["Metal1.text"]).insert(db.Text(n, db.Trans(round(x * 1000), round(y * 1000))))
    gds, cdl_path = tmp_path / "t.gds", tmp_path / "t.cdl"
    ly.write(str(gds))
    cdl_path.write_text(cdl)
    return gds, cdl_path


def test_small_good(tmp_path):
    gds, cdl_path = small(tmp_path)
    text = lef.lef_text(gds, "t", cdl_path)
    assert re.findall(r"^  PIN (\w+)", text, re.M) == ["A", "VDD", "VSS"]


@pytest.mark.parametrize("case, why", [
    ("label_on_no_pin", "label B is on no Metal1.pin"),
    ("pin_no_label", r"has labels \[\]"),
    ("pin_two_labels", r"has labels \['A', 'B'\]"),
    ("port_no_pin", "port A of the CDL has no pin"),
    ("no_pininfo", "no \\*.PININFO direction"),
    ("pin_not_port", "pin B is no port"),
])
def test_small_faults(tmp_path, case, why):
    pins, labels, cdl = dict(GOOD), (), CDL
    if case == "label_on_no_pin":
        labels = [("B", 1.8, 2.0)]
    elif case == "pin_no_label":
        pins["-"] = ((1.0, 1.6, 1.5, 1.8), [])
    elif case == "pin_two_labels":
        pins["A"] = ((1.0, 1.0, 1.5, 1.2), ["A", "B"])
    elif case == "port_no_pin":
        del pins["A"]
    elif case == "pin_not_port":
        pins["B"] = ((1.0, 1.6, 1.5, 1.8), ["B"])
    elif case == "no_pininfo":
        cdl = ".SUBCKT t A VDD VSS\n.ENDS\n"
    gds, cdl_path = small(tmp_path, pins, labels, cdl)
    with pytest.raises(lef.LefError, match=why):
        lef.lef_text(gds, "t", cdl_path)


def test_missing_cell(tmp_path):
    gds, cdl_path = small(tmp_path)
    with pytest.raises(lef.LefError, match="no cell nokit_t"):
        lef.lef_text(gds, "nokit_t", cdl_path)


def _add(gds, shapes):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("t")
    for layer, box in shapes:
        top.shapes(ly.layer(*LAYERS[layer])).insert(db.Box(*(round(v * 1000) for v in box)))
    ly.write(str(gds))


def _section(text, head, end):
    return text.split(f"\n{head}\n", 1)[1].split(f"\n{end}\n", 1)[0]


def test_pin_port_takes_its_nets_upper_metal(tmp_path):
    gds, cdl_path = small(tmp_path)
    _add(gds, [("Via1", (1.155, 1.005, 1.345, 1.195)), ("Metal2", (1.1, 1.0, 1.4, 2.0)),
               ("Via2", (1.155, 1.805, 1.345, 1.995)), ("Metal3", (1.1, 1.8, 1.6, 2.0)),
               ("Metal2", (1.7, 1.0, 1.9, 2.0))])      # on no net of a pin
    text = lef.lef_text(gds, "t", cdl_path)
    pin = _section(text, "  PIN A", "  END A")
    for layer in ("Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        assert f"LAYER {layer} ;" in pin, layer
    obs = _section(text, "  OBS", "  END")
    assert obs.split() == ["LAYER", "Metal2", ";", "RECT", "1.7", "1", "1.9", "2", ";"]


def test_metal_that_joins_two_pins_fails(tmp_path):
    pins = dict(GOOD, B=((1.0, 1.6, 1.5, 1.8), ["B"]))
    gds, cdl_path = small(tmp_path, pins, cdl=".SUBCKT t A B VDD VSS\n*.PININFO A:I B:I VDD:B VSS:B\n.ENDS\n")
    _add(gds, [("Via1", (1.155, 1.005, 1.345, 1.195)), ("Via1", (1.155, 1.605, 1.345, 1.795)),
               ("Metal2", (1.1, 1.0, 1.4, 1.8))])
    with pytest.raises(lef.LefError, match="pin B shares Metal1 with another pin"):
        lef.lef_text(gds, "t", cdl_path)


def test_lef_does_not_follow_the_drawing_order(tmp_path):
    vias = [("Via1", (1.155, 1.005, 1.345, 1.195)), ("Via1", (1.705, 2.505, 1.895, 2.695)),
            ("Via1", (0.205, 1.805, 0.395, 1.995))]
    texts = []
    for order in (vias, vias[::-1]):
        folder = tmp_path / str(len(texts))
        folder.mkdir()
        gds, cdl_path = small(folder)
        _add(gds, order)
        texts.append(lef.lef_text(gds, "t", cdl_path))
    obs = _section(texts[0], "  OBS", "  END")
    assert obs.count("RECT") == 3
    assert texts[0] == texts[1]
