"""juxel.layout.row: gates narrower than a contact's diffusion (the DICE cells' weak written-node
devices, 0.15 um). The contacted diffusion beside them widens to hold its contact, and the step
keeps Gat.d off the gate; the kit's DRC deck runs on one such cell (about 20 s)."""
import klayout.db as db
import pytest

from juxel.layout import row
from juxel.layout.layers import RULES as R
from juxel.layout.row import C, G, Y_N0, Y_P1
from test_route import kit_drc, net_problems, region, routed, write_read

W = 0.15     # narrowest Activ (Act.a)


def weak_cell():
    """A long narrow NMOS and PMOS from x to the rails, as jx_dicelat_1's written nodes have."""
    return routed("jx_weak", [[C("VSS", None), G("a", 0.6, W, 0.0), C("x", "x"), G("b", 0.6, 0.0, W),
                               C(None, "VDD")],
                              [C("VSS", "VDD"), G("x", 0.13, 0.3, 0.3), C("y", "y")],
                              [C("VSS", "VDD"), G("a", 0.13, 0.3, 0.3, netp="b", lp=0.13), C("z", "z")]])


@pytest.fixture(scope="module")
def weak(tmp_path_factory):
    folder = tmp_path_factory.mktemp("weak")
    cell = weak_cell()
    ly, top, path = write_read(cell, folder)
    return cell, ly, top, path


def test_contacts_beside_a_narrow_gate_hold_their_contact(weak):
    cell, ly, top, _ = weak
    act = region(ly, top, "Activ")
    for col in cell.islands[0]:
        if isinstance(col, C):
            x = row.nm(col.x)
            probe = db.Region(db.Box(x - 1, row.nm(Y_N0), x + 1, row.nm(Y_P1))) & act
            for part in probe.each():
                assert part.bbox().height() >= row.nm(row.CONTACT_W)


def test_narrow_gates_keep_their_width(weak):
    cell, ly, top, _ = weak
    act = region(ly, top, "Activ")
    for col in cell.islands[0]:
        if isinstance(col, G):
            x = row.nm(col.x)
            under = db.Region(db.Box(x - 1, row.nm(Y_N0), x + 1, row.nm(Y_P1))) & act
            assert [p.bbox().height() for p in under.each()] == [row.nm(W)]


def test_step_keeps_gat_d_off_the_gate(weak):
    cell, ly, top, _ = weak
    poly, act = region(ly, top, "GatPoly"), region(ly, top, "Activ")
    isl = cell.islands[0]
    x0, x1 = row.nm(isl[0].x - 0.3), row.nm(isl[-1].x + 0.3)
    # the contacts' diffusion where it stands past the narrow gates' width, NMOS and PMOS side
    bands = db.Region(db.Box(x0, row.nm(Y_N0 + W) + 1, x1, row.nm(Y_N0 + row.CONTACT_W)))
    bands.insert(db.Box(x0, row.nm(Y_P1 - row.CONTACT_W), x1, row.nm(Y_P1 - W) - 1))
    wide = act & bands
    assert not wide.is_empty()
    assert (wide & poly).is_empty()
    assert wide.separation_check(poly, row.nm(R["gat_act_s"])).count() == 0


def test_weak_cell_joins_its_nets(weak):
    cell, ly, top, _ = weak
    assert net_problems(cell, ly, top) == []


def test_weak_cell_kit_drc_clean(weak, tmp_path):
    _, _, _, path = weak
    assert kit_drc(path, "jx_weak", tmp_path / "drc") == []


@pytest.mark.parametrize("wn, wp, contact, want", [
    (0.299, 0.0, C("x", None), True), (0.30, 0.0, C("x", None), False),
    (0.0, 0.299, C(None, "x"), True), (0.0, 0.30, C(None, "x"), False),
    (0.15, 0.74, C(None, "x"), False), (0.74, 0.15, C("x", None), False),
    (0.15, 0.0, C(None, None), False)])
def test_dogbone_only_where_a_contact_meets_a_narrower_gate(wn, wp, contact, want):
    assert row._dogbone(G("a", 0.6, wn, wp), contact) is want


def test_gap_to_a_narrow_gate_clears_gat_d():
    narrow, wide = G("a", 0.6, 0.15, 0.0), G("a", 0.6, 0.3, 0.0)
    least = R["cnt_act_enc"] + R["gat_act_s"]
    assert row._gap(narrow, C("x", None)) == pytest.approx(least)
    assert row._gap(wide, C("x", None)) == pytest.approx(R["cnt_gate_s"])
    assert row._gap(narrow, C("x", None), roomy=True) >= least
