"""jx_dicelat_1: DICE latch with preset and clear, transparent while GATE is high.

Circuit (cells/jx_dicelat_1/jx_dicelat_1.cdl): per phase i an inverter GATE -> GATEBi,
NAND3(GATEBi, SET_B, RESET_B) -> Gi and inverter -> GBi; data gate Z = not((D or not SET_B) and
RESET_B); clocked inverters Z -> X1 (phase 1) and Z -> X3 (phase 2); DICE nodes X1..X4 with weak
written nodes (X1, X3); Q = not X2.

Layout, left to right (a routed, roomy row cell: juxel.layout.route joins the nets on the three
middle-band Metal1 tracks and on Metal2):
  phase 2 (two islands), data gate (two islands), phase 1 (two islands): the control cluster,
    with the GATE, SET_B, RESET_B and D pins, so no control net runs the cell's length;
  b  X1: writer 1 (Z; G1 | X4; X2 | GB1; Z), DICE MP1 (X4) and MN1 (X2)
  c  output inverter X2 -> Q; X2: DICE MP2 (X1) and MN2 (X3) on one split gate
  e  X3: as b with phase 2, MP3 (X2), MN3 (X4)
  f  X4: DICE MP4 (X3) and MN4 (X1)
The sensitive pairs sit in islands b/e (X1/X3) and c/f (X2/X4), an island apart, so their drain
diffusions keep the spacing rule (juxel.hardening: 2.0 um).
"""
from juxel.layout.row import C, G, Cell, place
from juxel.layout import route

NAME = "jx_dicelat_1"
PINS = ["D", "GATE", "SET_B", "RESET_B", "Q"]
SENSITIVE_PAIRS = [("X1", "X3"), ("X2", "X4")]
L = 0.13


def _phase(s, gateb, g, gb):
    """One clock phase: GATEB = not GATE, G = NAND3(GATEB, SET_B, RESET_B), GB = not G."""
    ph = (s["wn_ph"], s["wp_ph"])
    return [[C(gb, gb), G(g, L, *ph), C("VSS", "VDD")],
            [C(gateb, gateb), G("GATE", L, *ph), C("VSS", "VDD"), G("RESET_B", L, *ph),
             C(None, g), G("SET_B", L, *ph), C(None, "VDD"), G(gateb, L, *ph), C(g, g)]]


def _data(s):
    """SBN = not SET_B; Z = not((D or SBN) and RESET_B)."""
    z = (s["wn_z"], s["wp_z"])
    return [[C("SBN", "SBN"), G("SET_B", L, s["wn_ph"], s["wp_ph"]), C("VSS", "VDD")],
            [C("Z", "Z"), G("RESET_B", L, *z), C("zn", "VDD"), G("D", L, *z), C("VSS", None),
             G("SBN", L, *z), C("zn", "Z")]]


def _writer_node(s, x, g, gb, x_pgate, x_ngate):
    """Node x of the DICE with its writer (clocked inverter from Z on phase g/gb) and its own weak
    DICE devices (PMOS gated by x_pgate, NMOS by x_ngate)."""
    return [C("VSS", None),
            G("Z", L, s["wn_w"], 0.0),
            C(None, "VDD"),
            G(g, L, s["wn_w"], s["wp_xw"], netp=x_pgate, lp=s["l_xw"]),
            C(x, x),
            G(x_ngate, s["l_xw"], s["wn_xw"], s["wp_w"], netp=gb, lp=L),
            C("VSS", None),
            G("Z", L, 0.0, s["wp_w"]),
            C(None, "VDD")]


def _node(s, x, x_pgate, x_ngate):
    """Node x of the DICE (X2 or X4): PMOS gated by x_pgate, NMOS by x_ngate."""
    return [C(x, x), G(x_ngate, L, s["wn_x"], s["wp_x"], netp=x_pgate, lp=L), C("VSS", "VDD")]


def build(s):
    ph1, ph2, dat = _phase(s, "GATEB1", "G1", "GB1"), _phase(s, "GATEB2", "G2", "GB2"), _data(s)
    b = _writer_node(s, "X1", "G1", "GB1", "X4", "X2")
    c = [C("Q", "Q"), G("X2", L, s["wn_q"], s["wp_q"])] + _node(s, "X2", "X1", "X3")[::-1]
    e = _writer_node(s, "X3", "G2", "GB2", "X2", "X4")
    f = _node(s, "X4", "X3", "X1")
    # floorplan found by juxel.layout.route's router over island orders (seeded search, fixed
    # here): control islands interleaved with the DICE nodes so no strap column carries more
    # than the Metal2 levels can take
    order = [dat[1][::-1], dat[0][::-1], ph1[1], ph2[1][::-1], f[::-1], ph2[0], e[::-1], c[::-1],
             b[::-1], ph1[0]]
    cell = Cell(NAME, order, roomy=True)
    place(cell)
    r = route.Routing(cell, route.track_levels(cell),
                      pins=[("GATE", 1), ("SET_B", 3), ("RESET_B", 2), ("D", 2), ("Q", 2)])
    cell.routed = r.route()
    cell.pins = {net: (lv, xg - route.PAD, xg + route.PAD) for net, (lv, xg, _, _) in r.pins.items()}
    return cell
