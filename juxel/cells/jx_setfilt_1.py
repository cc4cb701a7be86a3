"""jx_setfilt_1: SET filter."""
from juxel.layout.row import C, G, M, Cell, place
from juxel.layout import route

NAME = "jx_setfilt_1"
PINS = ["A", "Y"]
L = 0.13
ORDER = ["buffer", "chain", "celement", "sense"]
PIN_TRACKS = [("A", 1), ("Y", 2)]


def pieces(s):
    return {
        "buffer": [C("AN", "AN"), G("A", L, s["wn_in"], s["wp_in"]), C("VSS", "VDD"),
                   G("AN", L, s["wn_buf"], s["wp_buf"]), C("AB", "AB")],
        "chain": [C("n1", "n1"), G("AB", s["l_dly"], s["wn_dly"], s["wp_dly"]), C("VSS", "VDD"),
                  G("n1", s["l_dly"], s["wn_dly"], s["wp_dly"]), C("AD", "AD")],
        "celement": [C("VSS", "VDD"), G("AB", L, s["wn_c"], s["wp_c"]), M(),
                     G("AD", L, s["wn_c"], s["wp_c"]), C("X", "X"),
                     G("XN", s["l_k"], s["wn_k"], s["wp_k"]), C("VSS", "VDD"),
                     G("X", L, s["wn_r"], s["wp_r"]), C("Y", "Y")],
        "sense": [C("XN", "XN"), G("X", L, s["wn_sense"], s["wp_sense"]), C("VSS", "VDD")],
    }


def build(s, order=None):
    p = pieces(s)
    cell = Cell(NAME, [p[k] for k in (order or ORDER)], roomy=True)
    place(cell)
    r = route.Routing(cell, route.track_levels(cell), pins=PIN_TRACKS)
    cell.routed = r.route()
    cell.pins = {net: (lv, xg - route.PAD, xg + route.PAD) for net, (lv, xg, _, _) in r.pins.items()}
    return cell
