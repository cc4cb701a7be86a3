from pathlib import Path

import pytest

from juxel.views import access

ROOT = Path(__file__).resolve().parent.parent


# ONE PIN, ONE TRACK
# Pin A is a Metal1 bar with one track over it at offset 0 (x 1.26 um); other Metal2 blocks the
# W, E and N probes, and a bar below decides the S probe: the via centre is at y 2.10 um, so the
# probe ends at 1.40 and a bar top at 1.19 keeps Mn.b exactly
def lef(south_top=1.19, south_in_pin=False, pad_gap=None, extra_pin=""):
    south = f"RECT 0.9 0.9 1.6 {south_top} ;"
    obs = ["RECT 0.2 2.0 0.5 2.2 ;", "RECT 1.9 2.05 2.2 2.25 ;", "RECT 0.9 2.42 1.6 2.62 ;"]
    own = ""
    if south_in_pin:
        own = f"      LAYER Metal2 ;\n        {south}\n"
    else:
        obs.append(south)
    if pad_gap is not None:
        obs = [f"RECT {1.405 + pad_gap:.3f} 2.0 2.2 2.2 ;", "RECT 0.9 2.42 1.6 2.62 ;",
               "RECT 0.2 2.0 0.5 2.2 ;"]
    return ("MACRO t\n  CLASS CORE ;\n  SIZE 2.4 BY 3.78 ;\n  PIN A\n    DIRECTION INPUT ;\n"
            "    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n        RECT 1.0 2.0 1.5 2.2 ;\n"
            f"{own}    END\n  END A\n{extra_pin}  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n"
            "    PORT\n      LAYER Metal1 ;\n        RECT 0 -0.3 2.4 0.3 ;\n    END\n  END VSS\n"
            "  OBS\n    LAYER Metal2 ;\n" + "".join(f"      {r}\n" for r in obs) + "  END\nEND t\n")


def macro(tmp_path, text):
    p = tmp_path / "t.lef"
    p.write_text(text)
    return access.read_macro(p, "t")


def test_probe_at_the_spacing_passes_just_inside_fails(tmp_path):
    assert access.access_points(macro(tmp_path, lef(1.19)), "A", 0.0) == [(1260, 2100)]
    assert access.no_access(macro(tmp_path, lef(1.19)), [0.0]) == []
    assert access.access_points(macro(tmp_path, lef(1.20)), "A", 0.0) == []
    assert access.no_access(macro(tmp_path, lef(1.20)), [0.0]) == [(0.0, "A")]


def test_own_metal2_in_the_pin_does_not_block(tmp_path):
    assert access.access_points(macro(tmp_path, lef(1.30, south_in_pin=True)), "A", 0.0) == [(1260, 2100)]
    assert access.access_points(macro(tmp_path, lef(1.30)), "A", 0.0) == []


def test_pad_spacing(tmp_path):
    # the pad ends at x 1.405; the E probe is blocked by the same shape
    assert access.access_points(macro(tmp_path, lef(pad_gap=0.21)), "A", 0.0) == [(1260, 2100)]
    assert access.access_points(macro(tmp_path, lef(pad_gap=0.205)), "A", 0.0) == []


def test_offset_moves_the_track_off_the_pin(tmp_path):
    # at offset 0.3 the tracks sit at x 0.72 and 1.14: the via at 1.14 keeps its cut on the pin
    m = macro(tmp_path, lef(1.19))
    assert access.access_points(m, "A", 0.3) == [(1140, 2100)]
    # at 0.2 the tracks are at 0.62 and 1.04: the cut (0.945..1.135) leaves the pin at 1.0
    assert access.access_points(m, "A", 0.2) == []


B_NEAR = ("  PIN B\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
          "        RECT 1.1 1.58 1.45 1.78 ;\n    END\n  END B\n")


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_two_pins_whose_only_vias_clash_fail_in_either_order(tmp_path, order):
    text = lef(1.0, extra_pin=B_NEAR)
    if order == "B first":
        head, rest = text.split("  PIN A\n", 1)
        a_block, rest = rest.split("  END A\n", 1)
        b_block, rest = rest.split("  END B\n", 1)
        text = head + "  PIN B\n" + b_block.split("  PIN B\n", 1)[1] + "  END B\n" + \
            "  PIN A\n" + a_block + "  END A\n" + rest
    m = macro(tmp_path, text)
    assert access.access_points(m, "A", 0.0) == [(1260, 2100)]
    assert access.access_points(m, "B", 0.0) == [(1260, 1680)]
    # B's pad 0.22 um below A's: clear; 0.02 um higher it is 0.20 um, under Mn.b
    assert access.no_access(m, [0.0]) == []
    up = m["pins"]["B"][1]["Metal1"].moved(0, 20)
    m["pins"]["B"][1]["Metal1"].clear()
    m["pins"]["B"][1]["Metal1"].insert(up)
    assert access.access_points(m, "B", 0.0) == [(1260, 1700)]
    assert access.no_access(m, [0.0]) == [(0.0, "no pattern")]


@pytest.mark.parametrize("text, why", [
    (lef().replace("RECT 1.0 2.0 1.5 2.2 ;", "RECT 1.0 2.0 1.5 ;"), "unread line 'RECT 1.0 2.0 1.5 ;'"),
    (lef().replace("    DIRECTION INPUT ;\n", "    MUSTJOINX ;\n", 1), "unread line 'MUSTJOINX ;'"),
    (lef().replace("LAYER Metal2 ;", "LAYER Metal9 ;"), "layer Metal9 is not one of"),
    (lef().replace("  SIZE 2.4 BY 3.78 ;\n", ""), "has no SIZE"),
    (lef().replace("MACRO t", "MACRO u").replace("END t", "END u"), "no MACRO t"),
])
def test_garbled_lef_fails(tmp_path, text, why):
    with pytest.raises(access.AccessError, match=why):
        macro(tmp_path, text)


def test_missing_file_and_pin_without_metal1_fail(tmp_path):
    with pytest.raises(access.AccessError, match="no such file"):
        access.read_macro(tmp_path / "none.lef", "t")
    m = macro(tmp_path, lef())
    m["pins"]["A"][1]["Metal1"].clear()
    with pytest.raises(access.AccessError, match="pin A: no Metal1"):
        access.no_access(m, [0.0])
    assert access.main([str(tmp_path / "none.lef"), "t"]) == 1


@pytest.mark.parametrize("cell", ["jx_setfilt_1", "jx_dicelat_1", "jx_dfdiceff_1"])
def test_committed_lef_has_access_at_every_offset(cell):
    assert access.no_access(access.read_macro(ROOT / "lef" / f"{cell}.lef", cell)) == []


def test_cut_spacing_to_the_cells_own_via1(tmp_path):
    # the via at (1.26, 2.10) has its cut at 1.165..1.355; a cell Via1 of the pin's own net
    for left, ok in ((1.575, True), (1.57, False)):
        text = lef(1.19).replace("        RECT 1.0 2.0 1.5 2.2 ;\n",
                                 f"        RECT 1.0 2.0 1.8 2.2 ;\n      LAYER Via1 ;\n"
                                 f"        RECT {left} 2.005 {left + 0.19:.3f} 2.195 ;\n")
        text = text.replace("RECT 1.9 2.05 2.2 2.25 ;", "RECT 2.1 2.05 2.4 2.25 ;")
        got = access.access_points(macro(tmp_path, text), "A", 0.0)
        assert ((1260, 2100) in got) == ok, left
