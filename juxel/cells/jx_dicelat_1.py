"""jx_dicelat_1: DICE latch with preset and clear."""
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
    # island order of a seeded search, fixed here: control islands between the DICE nodes keep
    # every strap column within the Metal2 levels
    order = [dat[1][::-1], dat[0][::-1], ph1[1], ph2[1][::-1], f[::-1], ph2[0], e[::-1], c[::-1],
             b[::-1], ph1[0]]
    cell = Cell(NAME, order, roomy=True)
    place(cell)
    r = route.Routing(cell, route.track_levels(cell),
                      pins=[("GATE", 1), ("SET_B", 3), ("RESET_B", 2), ("D", 2), ("Q", 2)])
    cell.routed = r.route()
    cell.pins = {net: (lv, xg - route.PAD, xg + route.PAD) for net, (lv, xg, _, _) in r.pins.items()}
    return cell
