"""jx_setfilt_1: SET filter."""
from juxel.layout.row import C, G, M, Cell, place

NAME = "jx_setfilt_1"
PINS = ["A", "Y"]


def build(s):
    i1 = [C("n1", "n1"),
          G("A", s["l_dly"], s["wn_dly"], s["wp_dly"], track=1),
          C("VSS", "VDD"),
          G("n1", s["l_dly"], s["wn_dly"], s["wp_dly"], track=2),
          C("AD", "AD")]
    i2 = [C("VSS", "VDD"),
          G("A", 0.13, s["wn_c"], s["wp_c"], track=1),
          M(),
          G("AD", 0.13, s["wn_c"], s["wp_c"], track=2),
          C("X", "X"),
          G("Y", s["l_k"], s["wn_k"], s["wp_k"], track=2),
          C("VSS", "VDD"),
          G("X", 0.13, s["wn_r"], s["wp_r"], track=1),
          C("Y", "Y")]
    cell = Cell(NAME, [i1, i2])
    place(cell)
    n1s, ga1, _, gn1, ads = i1
    _, ga, _, gad, xs, gy, _, gx, ys = i2
    pad = 0.13   # gate contact landing half-width on a track
    via = 0.145  # Via1 landing half-width on a track
    xl, xr = ads.x - 0.42, ads.x + 0.42
    cell.routes = [
        ("n1", 2, [n1s.x, gn1.x + pad]),
        ("A", 1, [ga1.x - pad, xl + via]),
        ("A", 1, [xr - via, ga.x + pad]),
        ("AD", 2, [ads.x, gad.x + pad]),
        ("X", 1, [xs.x, gx.x + pad]),
        ("Y", 2, [gy.x - pad, ys.x + 0.08]),
    ]
    cell.jumpers = [("A", 1, xl, xr)]
    cell.pins = {"A": (1, ga1.x - pad, xl + via), "Y": (2, gy.x - pad, ys.x + 0.08)}
    return cell
