"""jx_setfilt_1: SET filter. Y follows A; a pulse on A shorter than the chain delay is rejected.

Circuit (cells/jx_setfilt_1/jx_setfilt_1.cdl): A -> two long-L inverters (n1, AD) -> inverting
C-element of A and AD (X) -> restoring inverter (Y); a weak long-L inverter Y -> X keeps X while A
and AD disagree.

Layout, left to right (Metal1 and GatPoly only, but one Metal2 jumper that takes A over the AD
strap; tracks 1 and 2 are the middle-band Metal1 tracks at y 1.26 and 1.68 um):
  island 1: n1 | A (L l_dly) | VSS/VDD | n1 (L l_dly) | AD
  island 2: VSS/VDD | A | (series) | AD | X | Y (keeper, L l_k) | VSS/VDD | X | Y
Pins: A on track 1 over the first delay stage, Y on track 2 over the output inverter.
"""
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
