"""juxel.layout.floorplan: the crossing count, the drain gap of a sensitive pair, the figures and
the seeded search, on small column lists and on jx_dfdiceff_1's pieces (a few hundred steps)."""
import subprocess
import sys
from pathlib import Path

import pytest

from juxel import sizing
from juxel.cells import jx_dfdiceff_1 as ff
from juxel.layout import floorplan as fp
from juxel.layout.row import C, G, M

ROOT = Path(__file__).resolve().parent.parent


def g(net, **kw):
    return G(net, 0.13, 0.3, 0.3, **kw)


def test_crossings_count_only_columns_strictly_inside_a_span():
    cols = [C("a", "a"), g("b"), C("a", "a"), g("b"), C("c", "c"), g("c")]
    for k, c in enumerate(cols):
        c.x = 0.5 * k
    cross, spans = fp.crossings(cols)
    # a: 0..2 crosses 1; b: 1..3 crosses 2; c: 4..5 (neighbours) crosses none
    assert cross == [0, 1, 1, 0, 0, 0]
    assert spans == pytest.approx(1.0 + 1.0 + 0.5)


def test_crossings_leave_out_the_supplies_and_take_both_gate_halves():
    cols = [C("VSS", "VDD"), g("a", netp="b"), C("VSS", "VDD"), g("a"), C("VSS", "VDD"), g("b")]
    for k, c in enumerate(cols):
        c.x = 0.5 * k
    cross, _ = fp.crossings(cols)
    assert cross == [0, 0, 2, 1, 1, 0]   # a: 1..3, b: 1..5


@pytest.fixture(scope="module")
def pieces():
    return ff.pieces(sizing.load(ff.NAME, path=ROOT / "cells" / ff.NAME / "start.yaml"))


def _placed(pieces, order):
    cols, _ = fp._columns(pieces, order, set())
    return cols


def test_drain_gap_either_order_and_a_missing_net(pieces):
    cols = _placed(pieces, ["BM", "CM", "EM"])
    assert fp.drain_gap(cols, "XM1", "XM3") == pytest.approx(fp.drain_gap(cols, "XM3", "XM1"))
    assert fp.drain_gap(cols, "XM1", "XM3") > 0
    with pytest.raises(ValueError, match="no drain diffusion of NOPE"):
        fp.drain_gap(cols, "XM1", "NOPE")


def test_drain_gap_of_touching_pieces_is_below_one_between(pieces):
    """EM right after BM puts XM1 and XM3 closer than with CM between them."""
    near = fp.drain_gap(_placed(pieces, ["BM", "EM", "CM"]), "XM1", "XM3")
    far = fp.drain_gap(_placed(pieces, ["BM", "CM", "EM"]), "XM1", "XM3")
    assert near < far


@pytest.mark.parametrize("order", [["CM", "BM", "EM"], ["EM", "CM", "BM"]])
def test_figures_take_the_least_gap_and_the_most_crossings(pieces, order):
    """Two pairs at unequal gaps, both orders: the least is the figure."""
    fig = fp.figures(pieces, [("XM1", "XM3"), ("XM2", "XM3")], order, set())
    cols = _placed(pieces, order)
    gaps = [fp.drain_gap(cols, "XM1", "XM3"), fp.drain_gap(cols, "XM2", "XM3")]
    assert gaps[0] != pytest.approx(gaps[1])
    assert fig.pair_gap_um == pytest.approx(min(gaps))
    cross, _ = fp.crossings(cols)
    strap = [isinstance(c, C) and c.n and c.n == c.p and c.n not in fp.SUPPLIES for c in cols]
    assert fig.strap_max == max(n for n, s in zip(cross, strap) if s)


def test_search_is_seeded_and_keeps_the_gap(pieces):
    a = fp.search(pieces, ff.SENSITIVE_PAIRS, 7, 300, 2.3)
    b = fp.search(pieces, ff.SENSITIVE_PAIRS, 7, 300, 2.3)
    assert a[1] == b[1] and a[2] == b[2]
    assert sorted(a[1]) == sorted(pieces) and a[3].pair_gap_um >= 2.3
    start = fp.figures(pieces, ff.SENSITIVE_PAIRS, sorted(pieces), set())
    assert a[0] <= start.energy + fp.WIRE_WEIGHT * start.span_um


def test_search_from_a_start_that_breaks_the_gap_fails(pieces):
    with pytest.raises(ValueError, match="closer than 99"):
        fp.search(pieces, ff.SENSITIVE_PAIRS, 1, 10, 99.0)


def test_generator_floorplan_keeps_the_gap(pieces):
    fig = fp.figures(pieces, ff.SENSITIVE_PAIRS, ff.ORDER, ff.FLIP)
    assert fig.pair_gap_um >= 2.3 and fig.strap_max <= 10


def test_cli_on_a_cell_without_pieces_fails():
    r = subprocess.run([sys.executable, "-m", "juxel.layout.floorplan", "jx_dicelat_1",
                        "--iterations", "5"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and "pieces" in r.stderr
