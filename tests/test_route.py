"""juxel.layout.route and the grown juxel.layout.row (roomy placement, split and one-sided gates,
three middle-band tracks), on small routed cells drawn in tmp_path with klayout.db only:
  * per net, the drawing joins every terminal (LayoutToNetlist over GatPoly, Activ less GatPoly,
    Cont, Metal1, Via1, Metal2 and the Metal1 labels) and no two nets share a shape cluster;
  * a few of the kit's rules measured with klayout.db (M1.b, Mn.b, Gat.b, M1.d, Mn.d);
  * jx_dicelat_1 from cells/jx_dicelat_1/start.yaml through the kit's KLayout DRC deck (about
    20 s; no marker deselects it, so `make test` runs it);
  * the jx_setfilt_1 layout digest against tests/cases/jx_setfilt_1.layout.sha256
    (scripts/layout_digest.py).
Each check written here (connectivity, rule measures, pin clearance, DRC report reading, layout
digest) has a case just past its limit or a broken drawing, and a missing or garbled input."""
import importlib.util
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from juxel import sizing
from juxel.layout import route, row
from juxel.layout.layers import LAYERS
from juxel.layout.route import RouteError
from juxel.layout.row import C, G, M, Cell, TRACK_Y, Y_N0, Y_P1

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "cases" / "jx_setfilt_1.layout.sha256"
_spec = importlib.util.spec_from_file_location("layout_digest", ROOT / "scripts" / "layout_digest.py")
LD = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(LD)

L = 0.13
TAP = 0.075   # probe height into a contacted diffusion from its outer Activ edge (Act.a 0.15 / 2)


def nm(v):
    return int(round(v * 1000))


# -- building --------------------------------------------------------------------------------
def routed(name, islands, pins=(), band=None):
    """A roomy cell placed and routed; pins as jx_dicelat_1 sets them (a landing at the grid point
    the router chose). RouteError comes out of route() before anything is assigned."""
    cell = Cell(name, islands, roomy=True)
    row.place(cell)
    r = route.Routing(cell, route.track_levels(cell), pins=list(pins), band=band).route()
    cell.routed = r
    cell.pins = {n: (lv, xg - route.PAD, xg + route.PAD) for n, (lv, xg, _, _) in r.pins.items()}
    return cell


def write_read(cell, folder):
    """row.write to folder/NAME.gds, read back: (layout, top, path)."""
    path = Path(folder) / f"{cell.name}.gds"
    row.write(cell, path)
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.cell(cell.name), path


def g(net, wn=0.3, wp=0.3, **kw):
    return G(net, L, wn, wp, **kw)


def chain(wp=0.74, track=2):
    """Two inverters A -> n1 -> Y, a pin on each end; the second fingers give the pins' Metal1
    its 0.355 um either side of the landing."""
    return routed("jx_chain", [[C("VSS", "VDD"), g("A", 0.4, wp), C("VSS", "VDD"), g("A", 0.4, wp),
                                C("n1", "n1")],
                               [C("VSS", "VDD"), g("n1", 0.4, wp), C("Y", "Y"), g("n1", 0.4, wp),
                                C("VSS", "VDD")]],
                  [("A", track), ("Y", track)])


def crossing(n, band=None):
    """n nets a0.. from gates left of a strap column (net s) to gates right of it: every one must
    cross the strap on Metal2 or Metal3, six levels each there in the template's band."""
    left, right = [C("VSS", "VDD")], [C("VSS", "VDD")]
    for i in range(n):
        left += [g(f"a{i}"), C("VSS", "VDD")]
        right += [g(f"a{i}"), C("VSS", "VDD")]
    return routed(f"jx_cross{n}", [left, [C("s", "s"), g("s"), C("VSS", "VDD")], right], band=band)


# -- checks of the drawing -------------------------------------------------------------------
def region(ly, top, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()


def labels(ly, top, name="Metal1.text"):
    return [(t.text.string, t.text.x, t.text.y) for t in top.each_shape(ly.layer(*LAYERS[name]))
            if t.is_text()]


def terminals(cell, ly, top):
    """(net, layer, x, y) in um the drawing must join: each gate half's channel on GatPoly, each
    contacted diffusion, each label on Metal1; series diffusions and uncontacted diffusions as nets
    of their own ('~k.n')."""
    out = []
    for k, col in enumerate(c for isl in cell.islands for c in isl):
        yn, yp = Y_N0 + TAP, Y_P1 - TAP
        if isinstance(col, G):
            if col.wn > 0:
                out.append((col.net, "GatPoly", col.x, Y_N0 + col.wn / 2))
            if col.wp > 0:
                out.append((col.netp if col.split else col.net, "GatPoly", col.x, Y_P1 - col.wp / 2))
        elif isinstance(col, M):
            out += [(f"~{k}.n", "sd?", col.x, yn), (f"~{k}.p", "sd?", col.x, yp)]
        else:
            out.append((col.n, "sd", col.x, yn) if col.n else (f"~{k}.n", "sd?", col.x, yn))
            out.append((col.p, "sd", col.x, yp) if col.p else (f"~{k}.p", "sd?", col.x, yp))
    out += [(s, "Metal1", x / 1000, y / 1000) for s, x, y in labels(ly, top)]
    return out


def net_problems(cell, ly, top):
    """Opens, shorts and missing terminals of the drawing, as text (empty when every net's
    terminals are one cluster and no cluster holds two nets)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_polygon_layer(ly.layer(*LAYERS[n]), n)
           for n in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    lay["sd"] = lay["Activ"] - lay["GatPoly"]
    l2n.register(lay["sd"], "sd")
    for n in ("GatPoly", "sd", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        l2n.connect(lay[n])
    for a, b in (("GatPoly", "Cont"), ("sd", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
                 ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3")):
        l2n.connect(lay[a], lay[b])
    l2n.extract_netlist()
    problems, clusters, owner = [], {}, {}
    for net, layer, x, y in terminals(cell, ly, top):
        hit = l2n.probe_net(lay[layer.rstrip("?")], db.DPoint(x, y))
        if hit is None:
            if not layer.endswith("?"):
                problems.append(f"{net}: nothing drawn on {layer} at ({x:.3f}, {y:.3f})")
            continue
        clusters.setdefault(net, set()).add(hit.cluster_id)
        owner.setdefault(hit.cluster_id, set()).add(net)
    problems += [f"{n}: open ({len(c)} pieces)" for n, c in sorted(clusters.items()) if len(c) > 1]
    problems += [f"short: {', '.join(sorted(ns))}" for ns in owner.values() if len(ns) > 1]
    return sorted(problems)


RULES = [("Metal1", "M1.b", 0.18), ("Metal2", "Mn.b", 0.21), ("Metal3", "Mn.b", 0.21),
         ("Via2", "Vn.b", 0.22), ("GatPoly", "Gat.b", 0.18)]
AREAS = [("Metal1", "M1.d", 0.09), ("Metal2", "Mn.d", 0.144), ("Metal3", "Mn.d", 0.144)]


def rule_problems(ly, top):
    """Spaces (Euclidean, notches included) and areas below the kit's rules, and Metal2 or Metal3
    outside the template's upper_metal band, as text."""
    out = []
    lo, hi = nm(route.BAND[0]), nm(route.BAND[1])
    for name in ("Metal2", "Metal3"):
        metal = region(ly, top, name)
        if not metal.is_empty():
            bb = metal.bbox()
            for p in (metal - db.Region(db.Box(bb.left - 1, lo, bb.right + 1, hi))).each():
                out.append(f"band: {name} at {p.bbox()}")
    for name, rule, d in RULES:
        for ep in region(ly, top, name).space_check(nm(d)).each():
            out.append(f"{rule}: {ep.distance() / 1000:.3f} um at {ep.first.p1}")
    for name, rule, a in AREAS:
        for p in region(ly, top, name).each():
            if p.area() < a * 1e6 - 0.5:
                out.append(f"{rule}: {p.area() / 1e6:.4f} um2 at {p.bbox().center()}")
    return out


# -- the kit's DRC deck ------------------------------------------------------------------------
class DrcError(Exception):
    pass


def drc_items(lyrdb, cell):
    """[category] of every item in a KLayout DRC report of cell; DrcError when the report is
    missing, not XML, of another cell, or holds no rule categories or no <items>."""
    p = Path(lyrdb)
    if not p.is_file():
        raise DrcError(f"{p}: no DRC report")
    try:
        root = ET.parse(p).getroot()
    except ET.ParseError as e:
        raise DrcError(f"{p}: not XML: {e}")
    if root.tag != "report-database" or root.findtext("top-cell") != cell:
        raise DrcError(f"{p}: not a report of cell {cell}")
    if root.find("categories") is None or not root.find("categories").findall("category"):
        raise DrcError(f"{p}: no rule categories: the deck did not run")
    items = root.find("items")
    if items is None:
        raise DrcError(f"{p}: no <items>")
    return [(it.findtext("category") or "?").strip("'") for it in items.findall("item")]


def kit_drc(gds, cell, run_dir):
    """The kit's DRC deck on one cell, one process, density off; returns the report's
    categories, one an item. DrcError when the deck is missing, exits non-zero, leaves no single
    *_full.lyrdb, or its log and report disagree on being clean."""
    py, pdk = os.environ.get("PYTHON_EXE"), os.environ.get("PDK_ROOT")
    if not py:
        raise DrcError("PYTHON_EXE is not set: the kit's DRC deck runs under the kit's Python")
    if not pdk:
        raise DrcError("PDK_ROOT is not set: no kit DRC deck to run")
    deck = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not deck.is_file():
        raise DrcError(f"no kit DRC deck at {deck}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True)   # fresh: no report of an earlier run can be read
    r = subprocess.run([py, str(deck), f"--path={gds}", f"--topcell={cell}", f"--run_dir={run_dir}",
                        "--mp=1", "--no_density", "--density_thr=1"], capture_output=True, text=True)
    log = r.stdout + r.stderr
    if r.returncode != 0:
        raise DrcError(f"DRC deck exited {r.returncode}:\n{log[-2000:]}")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise DrcError(f"{len(reports)} *_full.lyrdb in {run_dir}: the deck did not run\n{log[-2000:]}")
    items = drc_items(reports[0], cell)
    if ("No DRC violations" in log) != (not items):
        raise DrcError(f"log and report disagree ({len(items)} items)\n{log[-2000:]}")
    return items


# -- fixtures ----------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def dicelat(tmp_path_factory):
    """jx_dicelat_1 from its generator and start.yaml, written and read back (about 6 s)."""
    from juxel.cells import jx_dicelat_1 as m
    cell = m.build(sizing.load(m.NAME, path=ROOT / "cells" / m.NAME / "start.yaml"))
    ly, top, path = write_read(cell, tmp_path_factory.mktemp("dicelat"))
    return SimpleNamespace(cell=cell, ly=ly, top=top, gds=path)


@pytest.fixture(scope="module")
def cross12(tmp_path_factory):
    cell = crossing(12)
    ly, top, path = write_read(cell, tmp_path_factory.mktemp("cross12"))
    return SimpleNamespace(cell=cell, ly=ly, top=top, gds=path)


# -- routed cells: connectivity and rules ----------------------------------------------------
def test_chain_routes_and_joins_every_net(tmp_path):
    cell = chain()
    ly, top, _ = write_read(cell, tmp_path)
    assert net_problems(cell, ly, top) == []
    assert rule_problems(ly, top) == []
    assert sorted(s for s, _, _ in labels(ly, top)) == ["A", "VDD", "VSS", "Y"]


def test_connectivity_check_sees_an_open_and_a_short(tmp_path):
    cell = chain()
    ly, top, _ = write_read(cell, tmp_path)
    cols = [c for isl in cell.islands for c in isl]
    m1 = ly.layer(*LAYERS["Metal1"])
    # n1 runs from its strap (column 4) to its gates (columns 6 and 8): cut the band between 5 and 6
    xc = (cols[5].x + cols[6].x) / 2
    cut = region(ly, top, "Metal1") - db.Region(db.Box(nm(xc - 0.01), nm(1.0), nm(xc + 0.01), nm(2.3)))
    top.shapes(m1).clear()
    top.shapes(m1).insert(cut)
    assert net_problems(cell, ly, top) == ["n1: open (2 pieces)"]
    # Y's strap to the VDD rail
    top.shapes(m1).insert(db.Box(nm(cols[7].x - 0.08), nm(3.0), nm(cols[7].x + 0.08), nm(3.6)))
    assert net_problems(cell, ly, top) == ["n1: open (2 pieces)", "short: VDD, Y"]
    # nothing drawn at all: every terminal is missing, none passes
    empty = db.Layout()
    gone = net_problems(cell, empty, empty.create_cell(cell.name))
    assert len(gone) == 20 and all("nothing drawn" in p for p in gone)


def test_crossing_at_the_level_count_routes(cross12):
    """12 nets across one strap column: as many as its Metal2 and Metal3 levels (six each,
    0.84 .. 2.94 um)."""
    assert sorted(route.M2_Y) == [0, 1, 2, 3, 4, 5]
    assert cross12.cell.routed.passes > 1   # the negotiation had work to do
    assert net_problems(cross12.cell, cross12.ly, cross12.top) == []
    assert rule_problems(cross12.ly, cross12.top) == []


def test_crossing_past_the_level_count_raises_naming_a_net(tmp_path):
    """13 nets across one strap column: RouteError naming a crossing net, nothing assigned or
    written (route() raises before routed() could set cell.routed or row.write could run)."""
    with pytest.raises(RouteError, match=r"\ba(?:[0-9]|1[0-2])\b") as e:
        cell = crossing(13)
        row.write(cell, tmp_path / "jx_cross13.gds")
    assert "still contested" in str(e.value)
    assert list(tmp_path.iterdir()) == []


def test_crossing_past_the_metal2_levels_routes_on_metal3(tmp_path):
    """7 nets across one strap column, one more than its Metal2 levels: some rise by Via2 on both
    sides, never straight off a Via1 (a Metal2 run between them), and the drawing joins every
    net with the rules kept."""
    cell = crossing(7)
    ly, top, _ = write_read(cell, tmp_path)
    assert net_problems(cell, ly, top) == []
    assert rule_problems(ly, top) == []
    r = cell.routed
    assert len(r.vias2) >= 2
    _, _, _, _, vias, _, _, cvias = r._edges()
    assert not r.vias2 & (vias | {(k, m) for k, m, _ in cvias}) and r.extra_m2 == []
    assert not region(ly, top, "Metal3").is_empty()
    on_m3 = {n for n, ps in r.paths.items() for p in ps for nd in p if nd[0] == 3}
    assert on_m3 and on_m3 <= {f"a{i}" for i in range(7)}


def test_metal3_level_shared_by_nets_apart():
    """Two groups of 7 nets, each across its own strap column, far apart: Metal3 carries nets of
    both groups, and some level holds nets of both, along x-extents that keep M2_GAP."""
    def group(p):
        left, right = [C("VSS", "VDD")], [C("VSS", "VDD")]
        for i in range(7):
            left += [g(f"{p}{i}"), C("VSS", "VDD")]
            right += [g(f"{p}{i}"), C("VSS", "VDD")]
        return [left, [C(p + "s", p + "s"), g(p + "s"), C("VSS", "VDD")], right]
    r = routed("jx_share", group("a") + group("b")).routed
    spans = {}
    for (layer, k, lv), net in r.own.items():
        if layer == 3:
            x0, x1 = spans.get((lv, net), (1e9, -1e9))
            spans[(lv, net)] = (min(x0, r.xs[k]), max(x1, r.xs[k]))
    shared = [lv for lv in r.m2_y if len({n[0] for (l, n) in spans if l == lv}) == 2]
    assert shared, spans
    for (lv, n), (x0, x1) in spans.items():
        for (lv2, n2), (y0, y1) in spans.items():
            if lv == lv2 and n < n2:
                assert y0 - x1 >= route.M2_GAP - 1e-9 or x0 - y1 >= route.M2_GAP - 1e-9, (lv, n, n2)


def test_stacked_via2_without_its_metal2_run_misses_mnd(tmp_path):
    """The check sees the Metal2 pad alone (0.29 x 0.20 um) under a Via2 stacked on a Via1."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("x")
    top.shapes(ly.layer(*LAYERS["Metal2"])).insert(db.Box(0, 1000, 290, 1200))
    assert [p.split(":")[0] for p in rule_problems(ly, top)] == ["Mn.d"]
    top.shapes(ly.layer(*LAYERS["Metal2"])).insert(db.Box(0, 1000, 790, 1200))   # run on 0.50 um
    assert rule_problems(ly, top) == []


@pytest.mark.parametrize("nb, came, tree, stacked", [
    ((3, 5, 1), (1, 5, 1), set(), True),           # up a Via1, then straight up a Via2
    ((3, 5, 1), ("n", 5), set(), True),            # up from a contact, then a Via2
    ((3, 5, 1), (2, 4, 1), set(), False),          # along Metal2 first
    ((3, 5, 1), (2, 5, 2), set(), False),          # a Metal2 jog first
    ((1, 5, 1), (3, 5, 1), set(), True),           # down a Via2, then straight down a Via1
    ((1, 5, 1), (2, 6, 1), set(), False),
    ((3, 5, 1), None, {(1, 5, 1)}, True),          # a tree node its net reached by Via1
    ((3, 5, 1), None, {(1, 4, 1)}, False),
    ((1, 5, 1), None, {(3, 5, 1)}, True),
    ((2, 6, 1), (1, 5, 1), set(), False),          # along Metal2 is never stacking
])
def test_stacked_via_rule(nb, came, tree, stacked):
    assert route.Routing._stacked((2, 5, 1), nb, came, tree) is stacked


# -- levels inside the template's band ----------------------------------------------------------
@pytest.mark.parametrize("band, want", [
    ((0.355, 3.425), [0, 1, 2, 3, 4, 5]),            # the template's
    ((0.74, 3.04), [0, 1, 2, 3, 4, 5]),              # level 0 and 5 wires touch the edges
    ((0.741, 3.04), [1, 2, 3, 4, 5]), ((0.74, 3.039), [0, 1, 2, 3, 4]),
    ((0.32, 3.46), [-1, 0, 1, 2, 3, 4, 5, 6]),       # the levels before the band
    ((1.5, 1.6), []),
])
def test_band_levels(band, want):
    assert sorted(route.band_levels(band)) == want


@pytest.mark.parametrize("template", [{}, {"upper_metal": {}}, {"upper_metal": {"y_um": [0.355]}},
                                      {"upper_metal": {"y_um": [3.425, 0.355]}},
                                      {"upper_metal": {"y_um": ["a", 3.425]}}, "garbled"],
                         ids=["no upper_metal", "no y_um", "one y", "reversed", "not a number", "not a map"])
def test_template_band_missing_or_garbled_fails(template):
    with pytest.raises(ValueError, match="upper_metal y_um"):
        route.template_band(template)
    assert route.template_band() == (0.355, 3.425)


def test_band_without_the_tracks_raises():
    """A band whose levels miss track 3 (2.10 um) leaves no Via1 onto it: RouteError."""
    cell = Cell("jx_band", [[C("VSS", "VDD"), g("a"), C("y", "y")], [C("VSS", "VDD"), g("y"), C("a", "a")]],
                roomy=True)
    row.place(cell)
    with pytest.raises(RouteError, match=r"miss the tracks \[3\]"):
        route.Routing(cell, route.track_levels(cell), band=(0.355, 2.10))


def test_near_columns_reach_across_a_series_diffusion():
    """Metal2 and Metal3 conflict between columns closer than M2_GAP: the two gates of a series
    pair (0.48 um apart across the shared diffusion) do, a gate and its contact (0.50 um) do not,
    and the series column itself has none (a net on it runs on to both sides)."""
    cell = Cell("jx_near", [[C("y", "y"), g("a"), M(), g("b"), C("VSS", "VDD")]], roomy=True)
    row.place(cell)
    r = route.Routing(cell, route.track_levels(cell))
    assert r.xs[3] - r.xs[1] == pytest.approx(0.48) and r.xs[1] - r.xs[0] == pytest.approx(0.50)
    assert r.near == [[], [3], [], [1], []]
    occ = {(3, 3, 2): {"b"}}
    assert r._conflicts((3, 1, 2), "a", occ) == 1 and r._conflicts((3, 0, 2), "a", occ) == 0
    assert r._conflicts((2, 1, 2), "a", occ) == 0 and r._conflicts((3, 1, 1), "a", occ) == 0


def test_gate_its_routing_left_without_contact_is_not_drawn(tmp_path):
    """Gate t's net has no second terminal, so the router gives it no contact; row must not draw
    a default contact under another net's Metal1 (it did: a7 shorted to t on track 1)."""
    cell = routed("jx_floating", [[C("VSS", "VDD"), g("a"), C("VSS", "VDD")],
                                  [C("s", "s"), g("t"), C("VSS", "VDD")],
                                  [C("VSS", "VDD"), g("a"), C("VSS", "VDD")]])
    with pytest.raises(ValueError, match="gate t: no contact"):
        row.write(cell, tmp_path / "x.gds")
    assert not (tmp_path / "x.gds").exists()


def test_net_with_one_contact_raises():
    """n1 is one drain and nothing else: its lone 0.16 x 0.26 um Metal1 (0.042 um2) would miss
    M1.d, so routing refuses it (it drew it before the fix)."""
    with pytest.raises(RouteError, match="net n1: one contact"):
        routed("jx_dangling", [[C("VSS", "VDD"), g("a"), C("n1", "VDD")],
                               [C("VSS", "VDD"), g("a"), C("VSS", "VDD")]])


def test_dicelat_joins_every_net_and_keeps_the_rules(dicelat):
    assert net_problems(dicelat.cell, dicelat.ly, dicelat.top) == []
    assert rule_problems(dicelat.ly, dicelat.top) == []


def test_dicelat_without_its_leftmost_via1_is_open(dicelat):
    ly = db.Layout()
    ly.read(str(dicelat.gds))
    top = ly.cell("jx_dicelat_1")
    vias = top.shapes(ly.layer(*LAYERS["Via1"]))
    vias.erase(min(vias.each(), key=lambda s: (s.bbox().left, s.bbox().bottom)))
    problems = net_problems(dicelat.cell, ly, top)
    assert len(problems) == 1 and problems[0].endswith("open (2 pieces)"), problems


# -- determinism -----------------------------------------------------------------------------
def test_same_cell_twice_same_routing(cross12, tmp_path):
    again = crossing(12)
    ly, top, path = write_read(again, tmp_path)
    assert again.routed.passes == cross12.cell.routed.passes
    assert LD.gds_lines(path, again.name) == LD.gds_lines(cross12.gds, again.name)


def test_dicelat_same_routing_in_another_process(dicelat, tmp_path):
    """jx_dicelat_1 (about 90 negotiation passes) built again in a fresh interpreter with another
    string hash seed: same pass count, same layout digest."""
    seed = "1" if os.environ.get("PYTHONHASHSEED") == "2" else "2"
    gds = tmp_path / "jx_dicelat_1.gds"
    code = ("import sys\nfrom juxel import sizing\nfrom juxel.cells import jx_dicelat_1 as m\n"
            "from juxel.layout import row\n"
            f"c = m.build(sizing.load(m.NAME, path={str(ROOT / 'cells/jx_dicelat_1/start.yaml')!r}))\n"
            f"row.write(c, {str(gds)!r})\nprint(c.routed.passes)\n")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT,
                       env={**os.environ, "PYTHONHASHSEED": seed})
    assert r.returncode == 0, r.stderr
    assert int(r.stdout.split()[-1]) == dicelat.cell.routed.passes
    assert LD.gds_lines(gds, "jx_dicelat_1") == LD.gds_lines(dicelat.gds, "jx_dicelat_1")


# -- pins ------------------------------------------------------------------------------------
def _pin_problems(ly, top):
    """Each signal pin: label on the 0.48 um x grid and on a track y (0.42 um grid), inside
    Metal1.pin, Metal1.pin on Metal1, a Via1 landing (0.29 x 0.21 um) of Metal1 there; and a
    0.29 x 0.20 um Metal2 pad on the landing keeps Mn.b (0.21 um, Euclidean) from all of the
    cell's Metal2. (The router keeps other Metal2 columns 0.50 um from the landing, centre to
    centre, on its level: drawn Metal2 can come to 0.355 um of the landing's centre.)"""
    out = []
    pin, m1, m2 = region(ly, top, "Metal1.pin"), region(ly, top, "Metal1"), region(ly, top, "Metal2")
    if not (pin - m1).is_empty():
        out.append("Metal1.pin off Metal1")
    tracks = {nm(y) for y in TRACK_Y.values()}
    for s, x, y in labels(ly, top):
        if s in ("VSS", "VDD"):
            continue
        if x % 480 or y % 420 or y not in tracks:
            out.append(f"{s}: label ({x}, {y}) nm off the 0.48 um x grid or the tracks")
        if pin.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
            out.append(f"{s}: label outside Metal1.pin")
        if not (db.Region(db.Box(x - 145, y - 105, x + 145, y + 105)) - m1).is_empty():
            out.append(f"{s}: no Via1 landing of Metal1")
        pad = db.Region(db.Box(x - 145, y - 100, x + 145, y + 100))
        near = m2.interacting(pad).count() + pad.separation_check(m2, 210).count()
        if near:
            out.append(f"{s}: Metal2 closer than Mn.b (0.21 um) to a Metal2 pad on the landing")
    return out


def test_pins_on_the_grid_clear_of_metal2(dicelat, tmp_path):
    ly, top, _ = write_read(chain(), tmp_path)
    assert _pin_problems(ly, top) == []
    assert sorted(s for s, _, _ in labels(dicelat.ly, dicelat.top)) == \
        ["D", "GATE", "Q", "RESET_B", "SET_B", "VDD", "VSS"]
    assert _pin_problems(dicelat.ly, dicelat.top) == []
    # no other net's Metal2 node within 0.71 um of a landing on its level, nor within 0.665 um
    # on the levels out to the nearer band edge
    r = dicelat.cell.routed
    for net, (lv, xg, _, _) in r.pins.items():
        for m, gap in r._pin_keepout(lv, r._window_levels(lv)):
            near = [k for k, x in enumerate(r.xs) if abs(x - xg) < gap]
            assert near and all(r.own.get((2, k, m)) in (None, net) for k in near), (net, m)


def test_pin_gaps_from_the_block_via():
    """A block Via1 anywhere on xg +- 0.21 um: its 0.29 um pad and 0.20 um probe with Mn.b to
    another net's 0.29 um pad."""
    assert route.PIN_LEVEL_GAP == pytest.approx(0.21 + 0.145 + 0.21 + 0.145)
    assert route.PIN_WINDOW_GAP == pytest.approx(0.21 + 0.10 + 0.21 + 0.145)
    assert route.PIN_REACH == pytest.approx(0.355)


def test_window_runs_to_the_nearer_band_edge():
    r = chain().routed
    assert sorted(r.m2_y) == [0, 1, 2, 3, 4, 5]
    assert r._window_levels(1) == [0]
    assert r._window_levels(2) == [0, 1]      # two levels either way: the lower
    assert r._window_levels(3) == [4, 5]
    r.m2_y = {m: y for m, y in r.m2_y.items() if m > 0}
    assert r._window_levels(2) == [1]
    assert r._window_levels(3) == [1, 2]      # two levels either way: the lower
    r.m2_y = {m: y for m, y in r.m2_y.items() if m > 1}
    assert r._window_levels(3) == [2]


def test_metal2_run_over_a_window_is_blocked():
    r = chain().routed
    k = len(r.xs) // 2
    xg = r.xs[k]
    r.m2_windows = [(0, xg, "A")]
    assert r._crosses_window((2, k - 1, 0), (2, k + 1, 0), "n1")
    assert r._crosses_window((2, k + 1, 0), (2, k - 1, 0), "n1")
    assert not r._crosses_window((2, k - 1, 0), (2, k + 1, 0), "A")
    assert not r._crosses_window((2, k - 1, 1), (2, k + 1, 1), "n1")
    assert not r._crosses_window((2, k - 2, 0), (2, k - 1, 0), "n1")


@pytest.mark.parametrize("same, window, apart", [(True, [0], 0.92), (False, [0], 0.875)])
def test_pins_keep_their_vias_out_of_each_others_keepout(same, window, apart):
    """A second pin on the first one's level needs 0.71 + 0.21 um, one on its window level
    0.665 + 0.21 um; 5 nm nearer fails."""
    r = chain().routed
    lv2 = 1 if same else 0
    placed = [("A", 1, 10.0, window)]
    for d, ok in ((apart, True), (apart - 0.005, False)):
        for sign in (1, -1):
            assert r._pin_fits("Y", lv2, 10.0 + sign * d, [], [], placed) == ok, (d, sign)


def test_pin_check_sees_metal2_just_too_near(tmp_path):
    ly, top, _ = write_read(chain(), tmp_path)
    (s, x, y), = [t for t in labels(ly, top) if t[0] == "A"]
    m2 = top.shapes(ly.layer(*LAYERS["Metal2"]))
    m2.insert(db.Box(x + 355, y - 100, x + 655, y + 100))    # 0.210 um along the track: clear
    m2.insert(db.Box(x - 650, y + 305, x - 350, y + 505))    # corner 0.205 / 0.205 (0.29 um): clear
    assert _pin_problems(ly, top) == []
    m2.insert(db.Box(x - 100, y + 305, x + 100, y + 505))    # 0.205 um across
    assert len(_pin_problems(ly, top)) == 1


@pytest.mark.parametrize("pins, match", [([("NOPE", 2)], "pin NOPE: no terminal"),
                                         ([("A", 3)], "pin A: track 3 is not one of")])
def test_pin_without_terminal_or_off_the_tracks_raises(pins, match):
    """The second: PMOS 0.94 um leaves tracks 1 and 2 only; a pin asked on track 3 would put
    Metal1 0.175 um from the VDD contacts' Metal1 (M1.b), so it raises."""
    with pytest.raises(RouteError, match=match):
        routed("jx_pins", [[C("VSS", "VDD"), g("A", 0.4, 0.94), C("Y", "Y")]], pins)


# -- lone gate contacts (M1.d) --------------------------------------------------------------
@pytest.mark.parametrize("wn, wp, levels", [(0.3, 0.3, [1, 2, 3]), (0.6, 0.3, [2, 3]),
                                            (0.3, 1.0, [1, 2])])
def test_lone_gate_contact_reached_by_metal2_reaches_m1d(tmp_path, wn, wp, levels):
    """Gate a of the second island sits between two straps of other nets, so it is reached only
    by a Via1 on its own column; its Metal1 must still reach 0.09 um2 (M1.d)."""
    cell = routed("jx_lone", [[C("VSS", "VDD"), g("a", wn, wp), C("s1", "s1")],
                              [C("s1", "s1"), g("a", wn, wp), C("s2", "s2")]])
    assert sorted(cell.routed.levels) == levels
    ly, top, _ = write_read(cell, tmp_path)
    gate = cell.islands[1][1]
    m1, cont, via = region(ly, top, "Metal1"), region(ly, top, "Cont"), region(ly, top, "Via1")
    column = db.Region(db.Box(nm(gate.x - 0.01), nm(Y_N0), nm(gate.x + 0.01), nm(Y_P1)))
    gate_cont = cont.interacting(column)
    assert gate_cont.count() == 1
    piece = m1.interacting(gate_cont)
    assert piece.count() == 1
    assert cont.interacting(piece).count() == 1          # no other contact: a lone gate contact
    assert via.interacting(piece).count() == 1           # reached by Metal2 only
    assert piece.area() >= 0.09e6
    assert net_problems(cell, ly, top) == []
    assert rule_problems(ly, top) == []


def _lone_on_track2(near_net):
    """A Routing whose gate a (column 1) has a lone contact on track 2 with tracks 1 and 3 of its
    column and track 2 of both neighbours held by other nets; gate b, 0.48 um away across a
    series diffusion, has near_net on track 2. _min_area runs on that state alone."""
    cell = Cell("jx_wide", [[C("y", "y"), g("a"), M(), g("b"), C("z", "z")]], roomy=True)
    row.place(cell)
    r = route.Routing(cell, route.track_levels(cell))
    r.own = {(1, 1, 2): "a", (1, 1, 1): "p", (1, 1, 3): "q", (1, 0, 2): "y", (1, 2, 2): near_net,
             (1, 3, 2): near_net}
    r.m2_keepout, r.vias2 = {}, set()
    r._edges = lambda: (set(), set(), set(), set(), set(), {1: {("f", 2)}}, {}, set())
    return r


@pytest.mark.parametrize("near_net", [None, "a"])
def test_lone_middle_contact_with_no_free_neighbour_is_widened(near_net):
    r = _lone_on_track2(near_net)
    r._min_area()
    assert r.wide == [(1, 2)] and r.tall == [] and r.extra_m1 == []


def test_lone_middle_contact_with_another_net_closer_than_m2_gap_raises():
    with pytest.raises(RouteError, match="lone gate contact in column 1 on track 2"):
        _lone_on_track2("b")._min_area()


@pytest.mark.parametrize("dx, bad", [(0.50, 0), (0.495, 1)])
def test_widened_landing_keeps_m1b_and_m1d(dx, bad):
    """The widened landing (0.35 x 0.26 um) beside a Via1 landing dx away on its track and the
    neighbouring tracks' Metal1 (0.21 um high) in its column: M1.d kept, M1.b kept at 0.50 um."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    m1 = top.shapes(ly.layer(*LAYERS["Metal1"]))
    y = TRACK_Y[2]
    m1.insert(db.Box(nm(-route.WIDE_X), nm(y - route.WIDE_Y), nm(route.WIDE_X), nm(y + route.WIDE_Y)))
    m1.insert(db.Box(nm(dx - route.PAD), nm(y - 0.105), nm(dx + 0.6), nm(y + 0.105)))
    for t in (1, 3):
        m1.insert(db.Box(nm(-0.6), nm(TRACK_Y[t] - 0.105), nm(-0.1), nm(TRACK_Y[t] + 0.105)))
    assert len(rule_problems(ly, top)) == bad


# -- split gates -----------------------------------------------------------------------------
def test_routed_split_gate_halves_keep_gat_b(tmp_path):
    cell = routed("jx_split", [[C("x", "x"), G("a", L, 0.3, 0.5, netp="b", lp=0.6), C("VSS", "VDD")],
                               [C("VSS", "VDD"), g("a"), C("y", "y")],
                               [C("VSS", "VDD"), g("b"), C("z", "z")]])
    ly, top, _ = write_read(cell, tmp_path)
    x = cell.islands[0][1].x
    halves = region(ly, top, "GatPoly").interacting(
        db.Region(db.Box(nm(x - 0.01), nm(0.0), nm(x + 0.01), nm(3.78))))
    assert halves.count() == 2
    lo, hi = sorted(halves.each(), key=lambda p: p.bbox().bottom)
    assert hi.bbox().bottom - lo.bbox().top >= 180
    assert hi.bbox().width() == 600 and lo.bbox().width() >= 130   # lp on the PMOS half
    assert net_problems(cell, ly, top) == []
    assert rule_problems(ly, top) == []


def _split_cell(wn, wp, track=1, trackp=3):
    return Cell("jx_splitrow", [[C("VSS", "VDD"),
                                 G("a", L, wn, wp, track=track, netp="b", trackp=trackp),
                                 C("x", "x")]])


@pytest.mark.parametrize("wn, wp", [(1.11, 0.3), (0.3, 1.53)])
def test_split_gate_at_gat_b_draws(tmp_path, wn, wp):
    """Halves exactly 0.18 um apart (NMOS or PMOS side binding): drawn, and measured so."""
    ly, top, _ = write_read(_split_cell(wn, wp), tmp_path)
    gp = region(ly, top, "GatPoly")
    assert gp.count() == 2
    assert gp.space_check(181).count() == 1 and gp.space_check(180).is_empty()


@pytest.mark.parametrize("wn, wp, track, trackp", [
    (1.115, 0.3, 1, 3), (0.3, 1.535, 1, 3),                       # 0.175 um apart
    (0.3, 0.3, 2, 2), (0.3, 0.3, 1, 1), (0.3, 0.3, 3, 3),       # both halves on one track
    (0.3, 0.3, 1, 2), (0.3, 0.3, 3, 1)])                        # a track apart, or crossed
def test_split_gate_past_gat_b_raises(tmp_path, wn, wp, track, trackp):
    with pytest.raises(ValueError, match=r"Gat\.b"):
        row.write(_split_cell(wn, wp, track, trackp), tmp_path / "x.gds")
    assert not (tmp_path / "x.gds").exists()


def test_split_gate_with_two_tracks_is_not_drawn(tmp_path):
    """PMOS 1.0 um leaves tracks 1 and 2: a split gate's halves would be 0.12 um apart."""
    with pytest.raises((RouteError, ValueError), match=r"Gat\.b|split"):
        cell = routed("jx_split2", [[C("x", "x"), G("a", L, 0.3, 1.0, netp="b"), C("VSS", "VDD")],
                                    [C("VSS", "VDD"), g("a", 0.3, 1.0), C("y", "y")],
                                    [C("VSS", "VDD"), g("b", 0.3, 1.0), C("z", "z")]])
        row.write(cell, tmp_path / "x.gds")
    assert not (tmp_path / "x.gds").exists()


# -- track_levels ----------------------------------------------------------------------------
# A track keeps 0.265 um from its centre to the widest NMOS and PMOS diffusion: M1.b (0.18) from
# its Metal1 (0.105 half-height) to a contact column's Metal1 (0.02 inside Activ); Cnt.e's 0.22 um
# is then met. Track 1 (1.26): NMOS <= 0.515 um; track 3 (2.10): PMOS <= 0.935 um; track 2 (1.68):
# NMOS <= 0.935 um and PMOS <= 1.355 um.
TRACK_CASES = [
    ([0.515], [0.935], [1, 2, 3]),
    ([0.52], [0.935], [2, 3]),
    ([0.515], [0.94], [1, 2]),
    ([0.30, 0.52], [0.5, 0.5], [2, 3]), ([0.52, 0.30], [0.5, 0.5], [2, 3]),
    ([0.3, 0.3], [0.5, 0.94], [1, 2]), ([0.3, 0.3], [0.94, 0.5], [1, 2]),
    ([0.3, 0.0], [0.0, 0.94], [1, 2]),                 # one-sided gates: each side's own widest
    ([0.935], [0.94], [2]),
    ([0.94], [0.935], [3]),
    ([0.3], [1.355], [1, 2]), ([0.3], [1.36], [1]),
    ([0.94], [0.94], None), ([0.52], [1.36], None),
]


@pytest.mark.parametrize("wns, wps, want", TRACK_CASES,
                         ids=[f"wn{'/'.join(map(str, n))}-wp{'/'.join(map(str, p))}" for n, p, _ in TRACK_CASES])
def test_track_levels(wns, wps, want):
    cell = Cell("jx_tracks", [[C("VSS", "VDD")] + [x for wn, wp in zip(wns, wps)
                                                   for x in (g("a", wn, wp), C("VSS", "VDD"))]])
    if want is None:
        with pytest.raises(RouteError, match="no middle-band track"):
            route.track_levels(cell)
    else:
        assert sorted(route.track_levels(cell)) == want


def test_track_levels_of_a_cell_without_gates_fails():
    with pytest.raises((RouteError, ValueError)):
        route.track_levels(Cell("jx_empty", [[C("VSS", "VDD")]]))


@pytest.mark.parametrize("wp, tracks", [(0.935, 3), (0.74, 3), (0.935, 2)])
def test_wide_pmos_tracks_keep_m1b(tmp_path, wp, tracks):
    """PMOS 0.935 um, the widest track 3 admits, pins on track 3 over the VDD contact columns:
    0.180 um (M1.b) to their Metal1 (the kit's deck gave 0.135 um at 0.98 um before the fix)."""
    cell = chain(wp=wp, track=tracks)
    ly, top, _ = write_read(cell, tmp_path)
    assert rule_problems(ly, top) == []
    assert net_problems(cell, ly, top) == []


# -- the checks used here: each one just past its limit ---------------------------------------
@pytest.mark.parametrize("layer, gap, bad", [("Metal1", 0.18, 0), ("Metal1", 0.175, 1),
                                             ("Metal2", 0.21, 0), ("Metal2", 0.205, 1),
                                             ("GatPoly", 0.18, 0), ("GatPoly", 0.175, 1)])
def test_rule_problems_spaces(layer, gap, bad):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    sh = top.shapes(ly.layer(*LAYERS[layer]))
    sh.insert(db.Box(0, 1000, 600, 1600))   # inside the band
    sh.insert(db.Box(600 + nm(gap), 1000, 1200 + nm(gap), 1600))
    assert len(rule_problems(ly, top)) == bad


@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
@pytest.mark.parametrize("y0, y1, bad", [(0.355, 0.755, 0), (0.354, 0.755, 1), (3.025, 3.425, 0),
                                         (3.025, 3.426, 1)])
def test_rule_problems_band(layer, y0, y1, bad):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    top.shapes(ly.layer(*LAYERS[layer])).insert(db.Box(0, nm(y0), 400, nm(y1)))
    assert [p.split(":")[0] for p in rule_problems(ly, top)] == ["band"] * bad


@pytest.mark.parametrize("layer, w, h, bad", [("Metal1", 0.30, 0.30, 0), ("Metal1", 0.29, 0.31, 1),
                                              ("Metal2", 0.36, 0.40, 0), ("Metal2", 0.36, 0.395, 1)])
def test_rule_problems_areas(layer, w, h, bad):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    top.shapes(ly.layer(*LAYERS[layer])).insert(db.Box(0, 1000, nm(w), 1000 + nm(h)))
    assert len(rule_problems(ly, top)) == bad


LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database><top-cell>{cell}</top-cell>
 <categories>{cats}</categories><cells><cell><name>{cell}</name></cell></cells>{items}
</report-database>"""
CAT = "<category><name>M1.b</name></category>"
ITEM = "<item><category>'M1.b'</category><cell>jx_c</cell><values><value>x</value></values></item>"


@pytest.mark.parametrize("text, want", [
    (LYRDB.format(cell="jx_c", cats=CAT, items="<items></items>"), []),
    (LYRDB.format(cell="jx_c", cats=CAT, items=f"<items>{ITEM}</items>"), ["M1.b"]),
    (LYRDB.format(cell="jx_c", cats=CAT, items=f"<items>{ITEM}{ITEM}</items>"), ["M1.b", "M1.b"]),
    (None, DrcError),
    ("", DrcError),
    ("<report-database><top-cell>jx_c", DrcError),
    (LYRDB.format(cell="jx_c", cats="", items="<items></items>"), DrcError),
    (LYRDB.format(cell="jx_c", cats=CAT, items=""), DrcError),
    (LYRDB.format(cell="nokit_c", cats=CAT, items="<items></items>"), DrcError),
])
def test_drc_report_parser(tmp_path, text, want):
    p = tmp_path / "r_full.lyrdb"
    if text is not None:
        p.write_text(text)
    if want is DrcError:
        with pytest.raises(DrcError):
            drc_items(p, "jx_c")
    else:
        assert drc_items(p, "jx_c") == want


def test_kit_drc_on_a_missing_gds_fails(tmp_path):
    with pytest.raises(DrcError):
        kit_drc(tmp_path / "none.gds", "jx_none", tmp_path / "drc")


@pytest.mark.parametrize("var", ["PYTHON_EXE", "PDK_ROOT"])
def test_kit_drc_without_its_environment_fails(tmp_path, monkeypatch, var):
    monkeypatch.delenv(var, raising=False)
    with pytest.raises(DrcError, match=f"{var} is not set"):
        kit_drc(tmp_path / "none.gds", "jx_none", tmp_path / "drc")


# -- end to end: jx_dicelat_1 through the kit's DRC deck (about 20 s) --------------------------
def test_dicelat_kit_drc_clean(dicelat, tmp_path):
    assert kit_drc(dicelat.gds, "jx_dicelat_1", tmp_path / "drc") == []


# -- the jx_setfilt_1 regression fixture ---------------------------------------------------------
def test_setfilt_layout_digest_unchanged():
    want = LD.read_fixture(FIXTURE)
    got = LD.cell_lines("jx_setfilt_1")
    assert got == want, f"jx_setfilt_1 moved in {LD.differences(want, got)}; if meant, " \
                        f"regenerate as the fixture's first line says"


@pytest.mark.parametrize("layer, dx, dy", [((6, 0), 5, 0), ((5, 0), 0, 5), ((8, 0), 5, 0),
                                           ((8, 25), 0, 5)])
def test_layout_digest_sees_a_5nm_move(tmp_path, layer, dx, dy):
    gds = LD.build_gds("jx_setfilt_1", tmp_path / "s.gds")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("jx_setfilt_1")
    before = LD.body_lines(ly, top)
    shapes = sorted(top.shapes(ly.layer(*layer)).each(), key=lambda s: (s.bbox().left, s.bbox().bottom))
    shapes[len(shapes) // 2].transform(db.Trans(dx, dy))
    after = LD.body_lines(ly, top)
    assert LD.differences(before, after) == [f"{layer[0]}/{layer[1]}"]


@pytest.mark.parametrize("edit", ["missing", "empty", "no generator line", "garbled layer line",
                                  "total changed", "no total"])
def test_layout_digest_fixture_missing_or_garbled_fails(tmp_path, edit):
    lines = FIXTURE.read_text().splitlines()
    if edit == "no generator line":
        lines = lines[1:]
    elif edit == "garbled layer line":
        lines[3] = lines[3].replace(" ", "  ", 1)
    elif edit == "total changed":
        lines[-1] = lines[-1][:-1] + ("0" if lines[-1][-1] != "0" else "1")
    elif edit == "no total":
        lines = lines[:-1]
    elif edit == "empty":
        lines = []
    p = tmp_path / "f.sha256"
    if edit != "missing":
        p.write_text("\n".join(lines) + "\n")
    with pytest.raises(LD.FixtureError):
        LD.read_fixture(p)


def test_dfdiceff_joins_every_net_and_keeps_the_rules(tmp_path):
    """jx_dfdiceff_1 from start.yaml (about 20 s): every net joined, Metal3 used, the rules
    measured here kept, Metal2 and Metal3 inside the band."""
    from juxel.cells import jx_dfdiceff_1 as m
    cell = m.build(sizing.load(m.NAME, path=ROOT / "cells" / m.NAME / "start.yaml"))
    ly, top, _ = write_read(cell, tmp_path)
    assert net_problems(cell, ly, top) == []
    assert rule_problems(ly, top) == []
    on_m3 = {n for n, ps in cell.routed.paths.items() for p in ps for nd in p if nd[0] == 3}
    assert on_m3


# REPRODUCIBLE GDS
BUILD_ONE = """
import importlib, sys
from juxel import sizing
from juxel.layout import row
gen = importlib.import_module("juxel.cells.jx_dicelat_1")
row.write(gen.build(sizing.load("jx_dicelat_1")), sys.argv[1])
"""


def test_gds_same_bytes_whatever_the_hash_seed(tmp_path):
    out = []
    for seed in ("1", "2"):
        gds = tmp_path / f"seed{seed}.gds"
        env = dict(os.environ, PYTHONHASHSEED=seed)
        r = subprocess.run([sys.executable, "-c", BUILD_ONE, str(gds)], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        out.append(gds.read_bytes())
    assert out[0] == out[1]
