"""jx_dfdiceff_1: DF-DICE flip-flop with preset and clear."""
from juxel.layout.row import C, G, M, Cell, place
from juxel.layout import route

NAME = "jx_dfdiceff_1"
PINS = ["D", "CLK", "SET_B", "RESET_B", "Q"]
SENSITIVE_PAIRS = [("XM1", "XM3"), ("XM2", "XM4"), ("XS1", "XS3"), ("XS2", "XS4")]
L = 0.13

# floorplan of `python -m juxel.layout.floorplan jx_dfdiceff_1 --seed 4 --iterations 40000`,
# fixed here once it routed with the pins' Metal2 windows
ORDER = ["FD", "FR", "ZM2", "SN2", "ZM1", "IM2", "SN1", "EM", "CM", "BM", "FM4", "IM1", "PM1", "PM2",
         "PS2", "ZS2", "FS", "ZS1", "PS1", "FC", "IS2", "ES", "FS4", "BS", "CS", "IS1"]
FLIP = {"BM", "EM", "FC", "FS", "FS4", "IM2", "IS2", "ZS1"}
PIN_TRACKS = [("CLK", 1), ("D", 1), ("SET_B", 1), ("RESET_B", 1), ("Q", 2)]


def _filter(s, inp, p):
    """Dual-output filter on input inp; nets pN1, pAD, pX1, pX2 and outputs p1, p2."""
    n1, ad, x1, x2, o1, o2 = f"{p}N1", f"{p}AD", f"{p}X1", f"{p}X2", f"{p}1", f"{p}2"
    ld, wn, wp = s["l_dly"], s["wn_dly"], s["wp_dly"]
    chain = [C(n1, n1), G(inp, ld, wn, wp), C("VSS", "VDD"), G(n1, ld, wn, wp), C(ad, ad)]
    c = (s["wn_c"], s["wp_c"])
    k = (s["l_k"], s["wn_k"], s["wp_k"])
    r = (L, s["wn_r"], s["wp_r"])
    cel = [C(o1, o1), G(x1, *r), C("VSS", "VDD"), G(o1, *k), C(x1, x1),
           G(ad, L, *c), M(), G(inp, L, *c), C("VSS", "VDD"), G(inp, L, *c), M(), G(ad, L, *c),
           C(x2, x2), G(o2, *k), C("VSS", "VDD"), G(x2, *r), C(o2, o2)]
    return [chain, cel]


def _inv(s, out, inp):
    return [[C(out, out), G(inp, L, s["wn_ph"], s["wp_ph"]), C("VSS", "VDD")]]


def _nand3(s, g, a, sb, rb):
    """G = NAND3(a, sb, rb): NMOS G - a - sb - rb - VSS."""
    ph = (s["wn_ph"], s["wp_ph"])
    return [C("VSS", "VDD"), G(rb, L, *ph), C(None, g), G(sb, L, *ph), C(None, "VDD"),
            G(a, L, *ph), C(g, g)]


def _data(s, z, d, sbn, rb):
    """Z = not((d or sbn) and rb)."""
    w = (s["wn_z"], s["wp_z"])
    return [[C(z, z), G(rb, L, *w), C(z + "n", "VDD"), G(d, L, *w), C("VSS", None),
             G(sbn, L, *w), C(z + "n", z)]]


def _writer_node(s, x, z, g, gb, x_pgate, x_ngate):
    """Node x with its writer (clocked inverter from z on phase g/gb) and its weak DICE devices."""
    return [[C("VSS", None),
             G(z, L, s["wn_w"], 0.0),
             C(None, "VDD"),
             G(g, L, s["wn_w"], s["wp_xw"], netp=x_pgate, lp=s["l_xw"]),
             C(x, x),
             G(x_ngate, s["l_xw"], s["wn_xw"], s["wp_w"], netp=gb, lp=L),
             C("VSS", None),
             G(z, L, 0.0, s["wp_w"]),
             C(None, "VDD")]]


def _node(s, x, x_pgate, x_ngate, q=None):
    isl = [C(x, x), G(x_ngate, L, s["wn_x"], s["wp_x"], netp=x_pgate, lp=L), C("VSS", "VDD")]
    if q:
        isl += [G(x, L, s["wn_q"], s["wp_q"]), C(q, q)]
    return [isl]


def pieces(s):
    p = {"FC": _filter(s, "CLK", "C"), "FD": _filter(s, "D", "D"),
         "FS": _filter(s, "SET_B", "S"), "FR": _filter(s, "RESET_B", "R")}
    for i in (1, 2):
        p[f"SN{i}"] = _inv(s, f"SBN{i}", f"S{i}")
        p[f"PM{i}"] = [_nand3(s, f"GM{i}", f"C{i}", f"S{i}", f"R{i}")]
        p[f"IM{i}"] = _inv(s, f"GBM{i}", f"GM{i}")
        p[f"ZM{i}"] = _data(s, f"ZM{i}", f"D{i}", f"SBN{i}", f"R{i}")
        p[f"PS{i}"] = _inv(s, f"CB{i}", f"C{i}") + [_nand3(s, f"GS{i}", f"CB{i}", f"S{i}", f"R{i}")]
        p[f"IS{i}"] = _inv(s, f"GBS{i}", f"GS{i}")
    p["ZS1"] = _data(s, "ZS1", "XM1", "SX1", "R1")
    p["ZS2"] = _data(s, "ZS2", "XM3", "SX2", "R2")
    for t, q in (("M", None), ("S", "Q")):
        x = [f"X{t}{i}" for i in range(1, 5)]
        p[f"B{t}"] = _writer_node(s, x[0], f"Z{t}1", f"G{t}1", f"GB{t}1", x[3], x[1])
        p[f"C{t}"] = _node(s, x[1], x[0], x[2], q)
        p[f"E{t}"] = _writer_node(s, x[2], f"Z{t}2", f"G{t}2", f"GB{t}2", x[1], x[3])
        p[f"F{t}4"] = _node(s, x[3], x[2], x[0])
    return p


def islands(s, order=None, flip=None):
    p = pieces(s)
    order = ORDER if order is None else order
    flip = FLIP if flip is None else flip
    if sorted(order) != sorted(p):
        raise ValueError(f"{NAME}: floorplan pieces {sorted(order)} != {sorted(p)}")
    out = []
    for k in order:
        isl = p[k]
        if k in flip:
            isl = [i[::-1] for i in isl[::-1]]
        out += isl
    return out


def build(s, order=None, flip=None):
    cell = Cell(NAME, islands(s, order, flip), roomy=True)
    place(cell)
    r = route.Routing(cell, route.track_levels(cell), pins=PIN_TRACKS)
    cell.routed = r.route()
    cell.pins = {net: (lv, xg - route.PAD, xg + route.PAD) for net, (lv, xg, _, _) in r.pins.items()}
    return cell
