"""juxel.template: synthetic cells one step past each template limit, device checks, and the GDS
of every cell the Makefile builds (a missing one fails) against the locked spec/template.yaml."""
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from juxel.template import check_devices, check_gds

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "spec" / "template.yaml"
W = 2.88  # 6 CoreSites
LAYERS = {"boundary": (189, 4), "m1": (8, 0), "activ": (1, 0), "nwell": (31, 0), "psd": (14, 0),
          "pin": (8, 2), "label": (8, 25)}
UPPER = {"m2": ("Metal2", (10, 0)), "m3": ("Metal3", (30, 0)), "m4": ("Metal4", (50, 0)),
         "m5": ("Metal5", (67, 0))}
LAYERS.update({k: gds for k, (_, gds) in UPPER.items()})


def land(x, y):
    """0.19 um square centred on (x, y)."""
    return (x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def base(w=W):
    """A minimal passing template cell: layer -> boxes in um; 'label' -> (text, x, y)."""
    pin_a = (0.3, 1.1, 0.7, 1.6)  # holds the landing centred on (0.48, 1.26)
    return {
        "boundary": [(0, 0, w, 3.78)],
        "m1": [(0, -0.22, w, 0.22), (0, 3.56, w, 4.00), pin_a],
        "activ": [(0, -0.15, w, 0.15), (0, 3.63, w, 3.93)],
        "nwell": [(-0.24, 1.75, w + 0.24, 4.17)],
        "psd": [(-0.07, -0.18, w + 0.07, 0.18), (-0.07, 1.76, w + 0.07, 3.60)],
        "pin": [(0, -0.22, w, 0.22), (0, 3.56, w, 4.00), pin_a],
        "label": [("VSS", w / 2, 0.0), ("VDD", w / 2, 3.78), ("A", 0.5, 1.3)],
    }


def write_gds(path, shapes, name="jx_test_1", child=("nwell",)):
    """Write `shapes` as cell `name`; the layers in child (NWell) sit in a child cell to exercise
    hierarchy."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    sub = ly.create_cell(name + "_well")
    for key, items in shapes.items():
        li = ly.layer(*LAYERS[key])
        for it in items:
            if key == "label":
                top.shapes(li).insert(db.DText(it[0], db.DTrans(it[1], it[2])))
            else:
                (sub if key in child else top).shapes(li).insert(db.DBox(*it))
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    ly.write(str(path))
    return path


def check(tmp_path, shapes, **kw):
    return check_gds(write_gds(tmp_path / "c.gds", shapes, **kw), "jx_test_1", TEMPLATE)


def with_pin(box, label="A"):
    s = base()
    s["m1"][2] = s["pin"][2] = box
    s["label"][2] = (label, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return s


def test_base_cell_passes(tmp_path):
    assert check(tmp_path, base()) == []


@pytest.mark.parametrize("w", [0.48, 110.4])
def test_width_on_grid_passes(tmp_path, w):
    s = base(w)
    s["m1"] = s["m1"][:2]
    s["pin"] = s["pin"][:2]
    s["label"] = s["label"][:2]
    assert check(tmp_path, s) == []


def test_split_rail_merges(tmp_path):
    s = base()
    s["m1"][0] = (0, -0.22, 1.0, 0.22)
    s["m1"].append((1.0, -0.22, W, 0.22))
    assert check(tmp_path, s) == []


@pytest.mark.parametrize("y", [0.84, 2.94])
def test_landing_at_y_limits_passes(tmp_path, y):
    assert check(tmp_path, with_pin(land(0.48, y))) == []


def fail(tmp_path, shapes, word):
    v = check(tmp_path, shapes)
    assert v, "expected a violation"
    assert any(word in line for line in v), v
    return v


def test_width_off_grid(tmp_path):
    s = base(0.49)
    s["m1"], s["pin"], s["label"] = s["m1"][:2], s["pin"][:2], s["label"][:2]
    fail(tmp_path, s, "multiple of 0.48")


def test_height_3_79(tmp_path):
    s = base()
    s["boundary"] = [(0, 0, W, 3.79)]
    fail(tmp_path, s, "prBoundary")


def test_two_boundaries(tmp_path):
    s = base()
    s["boundary"].append((0, 0, W, 3.78))
    fail(tmp_path, s, "exactly one box")


def test_no_boundary(tmp_path):
    s = base()
    s["boundary"] = []
    fail(tmp_path, s, "exactly one box")


@pytest.mark.parametrize("i,box,name", [
    (0, (0, -0.22, W - 0.001, 0.22), "VSS"),
    (0, (0.001, -0.22, W, 0.22), "VSS"),
    (1, (0, 3.56, W - 0.001, 4.00), "VDD"),
])
def test_rail_1nm_short(tmp_path, i, box, name):
    s = base()
    s["m1"][i] = box
    fail(tmp_path, s, f"{name} rail")


@pytest.mark.parametrize("i,box,name", [
    (0, (0, -0.21, W, 0.22), "VSS"),
    (1, (0, 3.56, W, 3.99), "VDD"),
])
def test_rail_narrower(tmp_path, i, box, name):
    s = base()
    s["m1"][i] = box
    fail(tmp_path, s, f"{name} rail")


@pytest.mark.parametrize("i,box,name", [
    (0, (0.01, -0.15, W, 0.15), "ptap"),
    (1, (0, 3.63, W - 0.01, 3.93), "ntap"),
])
def test_tap_strip_missing_at_one_end(tmp_path, i, box, name):
    s = base()
    s["activ"][i] = box
    fail(tmp_path, s, f"{name}: Activ")


@pytest.mark.parametrize("box", [
    (-0.23, 1.75, W + 0.25, 4.17),
    (-0.24, 1.76, W + 0.24, 4.17),
    (-0.24, 1.75, W + 0.25, 4.17),
])
def test_nwell_shifted(tmp_path, box):
    s = base()
    s["nwell"] = [box]
    fail(tmp_path, s, "NWell must be exactly")


def test_nwell_extra(tmp_path):
    s = base()
    s["nwell"].append((0.5, 0.5, 1.0, 1.0))
    fail(tmp_path, s, "NWell must be exactly")


def test_nwell_missing(tmp_path):
    s = base()
    s["nwell"] = []
    v = fail(tmp_path, s, "NWell must be exactly")
    assert any("ntap: strip" in line for line in v), v


@pytest.mark.parametrize("i,box", [
    (1, (-0.07, 1.76, W + 0.07, 3.59)),
    (0, (-0.06, -0.18, W + 0.07, 0.18)),
])
def test_psd_band_short(tmp_path, i, box):
    s = base()
    s["psd"][i] = box
    fail(tmp_path, s, "pSD does not cover")


def test_psd_outside_bands(tmp_path):
    s = base()
    s["psd"].append((0.5, 0.5, 1.0, 1.0))
    fail(tmp_path, s, "pSD outside its bands")


def test_pin_without_label(tmp_path):
    s = base()
    s["label"] = s["label"][:2]
    fail(tmp_path, s, "has no label")


def test_label_off_pin(tmp_path):
    s = base()
    s["label"].append(("B", 2.0, 2.0))
    fail(tmp_path, s, "not on a Metal1.pin")


def test_duplicate_label(tmp_path):
    s = base()
    s["m1"].append((1.9, 1.1, 2.3, 1.6))
    s["pin"].append((1.9, 1.1, 2.3, 1.6))
    s["label"].append(("A", 2.0, 1.3))
    fail(tmp_path, s, "label A used 2 times")


def test_landing_off_grid(tmp_path):
    fail(tmp_path, with_pin(land(0.49, 1.26)), "no Via1 landing")


def test_landing_off_grid_y(tmp_path):
    fail(tmp_path, with_pin(land(0.48, 1.27)), "no Via1 landing")


@pytest.mark.parametrize("y", [0.42, 3.36])
def test_landing_outside_y_range(tmp_path, y):
    fail(tmp_path, with_pin(land(0.48, y)), "no Via1 landing")


def test_landing_not_in_metal1(tmp_path):
    s = base()
    s["m1"] = s["m1"][:2]  # pin shape drawn on 8/2 only
    fail(tmp_path, s, "no Via1 landing")


# upper metal band: y 0.355 .. 3.425 um on Metal2 to Metal5
BAND_CASES = [((0.355, 0.755), None), ((0.354, 0.755), "y 0.354..0.355"),
              ((3.025, 3.425), None), ((3.025, 3.426), "y 3.425..3.426")]


@pytest.mark.parametrize("key", UPPER)
@pytest.mark.parametrize("ys, past", BAND_CASES,
                         ids=["bottom inside", "bottom past", "top inside", "top past"])
def test_upper_metal_band_edges(tmp_path, key, ys, past):
    s = base()
    s[key] = [(1.0, ys[0], 1.4, ys[1])]
    v = check(tmp_path, s)
    if past is None:
        assert v == []
    else:
        name, (layer, datatype) = UPPER[key]
        assert v == [f"{name} {layer}/{datatype} outside the upper_metal band y 0.355..3.425 um "
                     f"at x 1..1.4 {past}"]


@pytest.mark.parametrize("boxes", [[(1.0, 0.30, 1.4, 0.8), (2.0, 3.0, 2.4, 3.50)],
                                   [(2.0, 3.0, 2.4, 3.50), (1.0, 0.30, 1.4, 0.8)]],
                         ids=["bottom first", "top first"])
def test_upper_metal_both_edges_past_both_reported(tmp_path, boxes):
    s = base()
    s["m3"] = boxes
    v = check(tmp_path, s)
    assert sorted(v) == ["Metal3 30/0 outside the upper_metal band y 0.355..3.425 um at x 1..1.4 y 0.3..0.355",
                         "Metal3 30/0 outside the upper_metal band y 0.355..3.425 um at x 2..2.4 y 3.425..3.5"]


def test_upper_metal_in_a_subcell_counts(tmp_path):
    s = base()
    s["m2"] = [(1.0, 0.35, 1.4, 0.8)]
    v = check(tmp_path, s, child=("nwell", "m2"))
    assert len(v) == 1 and v[0].startswith("Metal2 10/0 outside"), v


def test_upper_metal_rails_width_passes(tmp_path):
    """Metal2 across the whole band and the cell: one shape, inside."""
    s = base()
    s["m2"] = [(0, 0.355, W, 3.425)]
    assert check(tmp_path, s) == []


def _template_without(tmp_path, edit):
    import yaml
    t = yaml.safe_load(TEMPLATE.read_text())
    edit(t)
    p = tmp_path / "template.yaml"
    p.write_text(yaml.safe_dump(t))
    return p


@pytest.mark.parametrize("edit, word", [
    (lambda t: t.pop("upper_metal"), "no upper_metal band"),
    (lambda t: t["upper_metal"].pop("y_um"), "y_um must be"),
    (lambda t: t["upper_metal"].update(y_um=[0.355]), "y_um must be"),
    (lambda t: t["upper_metal"].update(y_um=[3.425, 0.355]), "y_um must be"),
    (lambda t: t["upper_metal"].update(y_um=["low", 3.425]), "y_um must be"),
    (lambda t: t["upper_metal"].pop("gds"), "gds must be"),
    (lambda t: t["upper_metal"].update(gds=[]), "gds must be"),
    (lambda t: t["upper_metal"].update(gds=[[10, 0], [30]]), "gds must be"),
], ids=["no upper_metal", "no y_um", "one y", "y reversed", "y not a number", "no gds", "empty gds",
        "garbled gds"])
def test_upper_metal_missing_or_garbled_in_template_fails(tmp_path, edit, word):
    gds = write_gds(tmp_path / "c.gds", base())
    v = check_gds(gds, "jx_test_1", _template_without(tmp_path, edit))
    assert any(word in line for line in v), v


def test_missing_cell(tmp_path):
    gds = write_gds(tmp_path / "c.gds", base())
    v = check_gds(gds, "jx_other_1", TEMPLATE)
    assert v and "no cell jx_other_1" in v[0]


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_gds(tmp_path / "absent.gds", "jx_test_1", TEMPLATE)


def test_garbled_file(tmp_path):
    p = tmp_path / "g.gds"
    p.write_bytes(random.Random(1).randbytes(4096))
    v = check_gds(p, "jx_test_1", TEMPLATE)
    assert v and "cannot read as GDS" in v[0]


def test_cli_exit_codes(tmp_path):
    good = write_gds(tmp_path / "good.gds", base())
    s = base()
    s["nwell"] = []
    bad = write_gds(tmp_path / "bad.gds", s)

    def run(*args):
        return subprocess.run([sys.executable, "-m", "juxel.template", *map(str, args)], cwd=ROOT,
                              capture_output=True, text=True, timeout=120).returncode

    assert run(good, "jx_test_1") == 0
    assert run(bad, "jx_test_1") == 1
    assert run(tmp_path / "absent.gds", "jx_test_1") == 2


# --- devices ---------------------------------------------------------------------------------

GOOD = """* jx_test_1
.subckt jx_inv_1 A Y VDD VSS
M1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
XM2 Y A VDD VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07
+ ng=1
M3 Y A VSS VSS sg13_lv_nmos W=0.74u L = 130n
C1 Y VSS 1.2e-16
R1 A A_1 12.5
.ends
.subckt jx_test_1 A Y VDD VSS
X1 A Y VDD VSS jx_inv_1
.ends
"""


def spice(tmp_path, text):
    p = tmp_path / "n.spice"
    p.write_text(text)
    return p


def test_devices_good(tmp_path):
    assert check_devices(spice(tmp_path, GOOD), TEMPLATE) == []


@pytest.mark.parametrize("old,new,word", [
    ("sg13_lv_nmos W=0.74u L=0.13u", "sg13_hv_nmos W=0.74u L=0.45u", "sg13_hv_nmos not allowed"),
    ("sg13_lv_pmos", "nokit_pmos", "nokit_pmos not allowed"),
    ("L=0.13u", "L=0.12u", "below 0.13"),
    ("l=1.3e-07", "l=1.29e-07", "below 0.13"),
    ("L = 130n", "L = 129n", "below 0.13"),
    ("M1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u", "M1 Y A VSS sg13_lv_nmos W=0.74u L=0.13u",
     "cannot parse"),
    ("L=0.13u", "", "has no L"),
    ("L=0.13u", "L=0.13mm", "cannot be read"),
    ("C1 Y VSS 1.2e-16", "C1 Y", "cannot parse"),
    ("R1 A A_1 12.5", "D1 A VSS dantenna", "not a MOS device"),
])
def test_devices_fail(tmp_path, old, new, word):
    assert old in GOOD
    v = check_devices(spice(tmp_path, GOOD.replace(old, new, 1)), TEMPLATE)
    assert any(word in line for line in v), v


def test_devices_param_length(tmp_path):
    text = ".param ln=0.13u lbad=0.12u\n" + GOOD.replace("L=0.13u", "L={ln}", 1)
    assert check_devices(spice(tmp_path, text), TEMPLATE) == []
    v = check_devices(spice(tmp_path, text.replace("L={ln}", "L={lbad}")), TEMPLATE)
    assert any("below 0.13" in line for line in v), v
    v = check_devices(spice(tmp_path, text.replace("L={ln}", "L={lnone}")), TEMPLATE)
    assert any("cannot be read" in line for line in v), v


def test_devices_empty_netlist(tmp_path):
    v = check_devices(spice(tmp_path, "* nothing\n.end\n"), TEMPLATE)
    assert v and "no MOS device" in v[0]


def test_devices_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_devices(tmp_path / "absent.spice", TEMPLATE)


# --- every generated GDS ---------------------------------------------------------------------

def made_cells(makefile):
    """CELLS of a Makefile, as make expands it."""
    # drop a calling make's flags: `make test CELLS=x` would otherwise shorten the list
    env = {k: v for k, v in os.environ.items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL")}
    r = subprocess.run(["make", "-s", "--no-print-directory", "-f", str(makefile),
                        "--eval=juxel-print-cells: ; @echo $(CELLS)", "juxel-print-cells"],
                       cwd=Path(makefile).parent, env=env, capture_output=True, text=True,
                       timeout=60)
    if r.returncode != 0:
        raise RuntimeError(f"make could not read CELLS from {makefile}: {r.stderr.strip()}")
    cells = r.stdout.split()
    if not cells:
        raise RuntimeError(f"{makefile} builds no cell (CELLS is empty)")
    return cells


def test_made_cells_reads_makefile(tmp_path):
    (tmp_path / "Makefile").write_text("CELLS := jx_a_1 \\\n\tjx_b_1\nCELLS += jx_c_1\n"
                                       "all:\n\t@false\n")
    assert made_cells(tmp_path / "Makefile") == ["jx_a_1", "jx_b_1", "jx_c_1"]


@pytest.mark.parametrize("text", ["all:\n\t@false\n", "CELLS :=\n", "CELLS := $(error broken)\n"],
                         ids=["no CELLS", "empty CELLS", "make error"])
def test_made_cells_none_fails(tmp_path, text):
    (tmp_path / "Makefile").write_text(text)
    with pytest.raises(RuntimeError):
        made_cells(tmp_path / "Makefile")


def test_made_cells_no_makefile_fails(tmp_path):
    with pytest.raises(RuntimeError, match="make could not read CELLS"):
        made_cells(tmp_path / "Makefile")


# every cell the Makefile builds, then any other GDS found in build/gds
try:
    MADE, MADE_ERROR = made_cells(ROOT / "Makefile"), None
except (RuntimeError, OSError, subprocess.SubprocessError) as e:
    MADE, MADE_ERROR = [], str(e)
BUILT = sorted(p.stem for p in (ROOT / "build" / "gds").glob("*.gds"))
GENERATED = MADE + [c for c in BUILT if c not in MADE]


@pytest.mark.parametrize("cell", GENERATED or [None], ids=GENERATED or ["none"])
def test_generated_gds(cell):
    assert MADE_ERROR is None, MADE_ERROR
    assert cell is not None, "no cell in the Makefile's CELLS and no GDS in build/gds"
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{cell}: no build/gds/{cell}.gds: run make cells first"
    assert check_gds(gds, cell, TEMPLATE) == []
