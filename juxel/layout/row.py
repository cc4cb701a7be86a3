"""One-row CMOS cell builder on the Juxel template."""
from dataclasses import dataclass, field

import klayout.db as db

from juxel.layout.layers import LAYERS, RULES as R

DBU = 0.001
H = 3.78
SITE = 0.48
Y_N0 = 0.48          # NMOS Activ bottom (pSD.j: gate 0.30 from the ptap pSD)
Y_P1 = 3.30          # PMOS Activ top (pSD.i: pSD encloses a gate by 0.30)
TRACK_Y = {1: 1.26, 2: 1.68, 3: 2.10}   # middle-band Metal1 tracks, on the 0.42 um routing grid
TRACK_H = 0.21       # track height: a Via1 (0.19) with 0.01 enclosure
EDGE = 0.12          # Activ keeps this far from the cell's sides
MID = 0.32           # diffusion between two series gates (their contact pads clear by Gat.b)


def nm(v):
    return int(round(v / DBU))


@dataclass
class C:
    n: str = None
    p: str = None
    x: float = 0.0   # centre, set by place()


@dataclass
class G:
    net: str
    l: float
    wn: float = 0.0
    wp: float = 0.0
    track: int = 1
    x: float = 0.0   # centre
    netp: str = None   # split gate: the PMOS half's net (net is then the NMOS half's)
    lp: float = None   # split gate: the PMOS half's length (default l)
    trackp: int = None  # split gate: the PMOS half's pad track

    @property
    def split(self):
        return self.netp is not None and self.netp != self.net

    @property
    def width(self):
        return max(self.l, self.lp or self.l)


@dataclass
class M:
    x: float = 0.0


@dataclass
class Cell:
    name: str
    islands: list
    routes: list = field(default_factory=list)    # (net, track, [x...])
    jumpers: list = field(default_factory=list)   # (net, track, x_left, x_right)
    pins: dict = field(default_factory=dict)      # net -> (track, x_min, x_max) where a landing may sit
    width: float = 0.0
    roomy: bool = False   # placement with room for Via1 landings next to every gate (routed cells)
    routed: object = None  # a juxel.layout.route.Routing, drawn in place of routes/jumpers


def _strap(col):
    return isinstance(col, C) and col.n and col.n == col.p and col.n not in ("VSS", "VDD")


PAD_ROOMY = 0.145    # gate contact landing half-width where a Via1 may sit on it (V1.c1)
STRAP_ROOMY = 0.105  # contact column Metal1 half-width where a Via1 may sit on it (V1.c)
MID_ROOMY = 0.35     # series diffusion where both gates may carry a contact pad (0.30 um) on one track (Gat.b)
ROOMY_STEP = 0.50    # least gate-to-contact centre step in a roomy cell


def _gap(g, col, roomy=False):
    """Diffusion between gate g and contact column col: Cnt.f, or more where col is a strap
    across the middle band, so that g's contact landing (0.13 um half-width) clears it by M1.b.
    In a roomy (routed) cell every contact column may carry middle-band Metal1 with a Via1, and
    every gate landing may carry a Via1: the gap clears a 0.145 um landing from a 0.105 um strap."""
    least = R["cnt_gate_s"]
    if _dogbone(g, col):
        # keep the contact's wider diffusion Gat.d off a gate narrower than a contact
        least = max(least, R["cnt_act_enc"] + R["gat_act_s"])
    if roomy:
        # 0.50 um between a gate's and a contact's centres: two 0.145 um Metal2 landings clear
        # by Mn.b (0.21), so neighbouring columns never constrain each other's Metal2
        return max(least, ROOMY_STEP - R["cnt"] / 2 - g.width / 2)
    if _strap(col):
        return max(least, R["cnt"] / 2 + R["m1_end"] + R["m1_s"] - g.l / 2)
    return least


CONTACT_W = R["cnt"] + 2 * R["cnt_act_enc"]   # least diffusion that holds a contact


def _dogbone(g, col):
    """True where contact column col holds a contact on a side on which gate g is narrower than a
    contact's diffusion."""
    if not isinstance(col, C) or not isinstance(g, G):
        return False
    return bool((col.n and 0 < g.wn < CONTACT_W - 1e-9) or (col.p and 0 < g.wp < CONTACT_W - 1e-9))


def place(cell):
    """Give every column its x centre; return the cell width (a multiple of the site)."""
    x = EDGE
    mid = MID_ROOMY if cell.roomy else MID
    for isl in cell.islands:
        prev = None
        for col in isl:
            if isinstance(col, C):
                left = x + (R["cnt_act_enc"] if prev is None else _gap(prev, col, cell.roomy))
                col.x = left + R["cnt"] / 2
                x = left + R["cnt"]
            elif isinstance(col, G):
                left = x if isinstance(prev, M) else x + _gap(col, prev, cell.roomy)
                col.x = left + col.width / 2
                x = left + col.width
            else:
                col.x = x + mid / 2
                col.w = mid
                x += mid
            prev = col
        x += R["cnt_act_enc"] + R["act_s"]
    right = x - R["act_s"] + EDGE
    w = SITE * int(-(-round(right / SITE, 6) // 1))
    cell.width = w
    return w


def _box(shapes, layer, x0, y0, x1, y1):
    shapes(layer).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def _cont_ys(lo, hi):
    """Contact centres in a diffusion span lo..hi, evenly spread, as many as fit."""
    room = hi - lo - 2 * R["cnt_act_enc"]
    n = max(1, int((room + R["cnt_s"]) // (R["cnt"] + R["cnt_s"]) + 1e-9))
    if room < R["cnt"] - 1e-9:
        raise ValueError(f"diffusion {hi - lo:.3f} um too narrow for a contact")
    if n == 1:
        return [(lo + hi) / 2]
    first = lo + R["cnt_act_enc"] + R["cnt"] / 2
    step = (room - R["cnt"]) / (n - 1)
    return [first + i * step for i in range(n)]


def draw(cell, layout):
    """Draw cell into layout; returns the klayout cell."""
    w = place(cell) if not cell.width else cell.width
    top = layout.create_cell(cell.name)
    L = {k: layout.layer(*v) for k, v in LAYERS.items()}
    sh = lambda k: top.shapes(L[k])  # noqa: E731

    # template: boundary, rails, taps, wells, implants
    _box(sh, "prBoundary", 0, 0, w, H)
    for y0, y1 in ((-0.22, 0.22), (3.56, 4.00)):
        _box(sh, "Metal1", 0, y0, w, y1)
    _box(sh, "Activ", 0, -0.15, w, 0.15)
    _box(sh, "Activ", 0, 3.63, w, 3.93)
    _box(sh, "NWell", -0.24, 1.75, w + 0.24, 4.17)
    _box(sh, "pSD", -0.07, -0.18, w + 0.07, 0.18)
    _box(sh, "pSD", -0.07, 1.76, w + 0.07, 3.60)
    k = 0
    while SITE * k + SITE / 2 < w:
        xc = SITE * k + SITE / 2
        for yc in (0.0, H):
            _box(sh, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        k += 1

    pads = cell.routed.pads if cell.routed else None
    for isl in cell.islands:
        _draw_island(isl, sh, pads, cell.roomy)
    if cell.routed:
        cell.routed.draw(sh, _box)

    for net, track, xs in cell.routes:
        y = TRACK_Y[track]
        _box(sh, "Metal1", min(xs), y - TRACK_H / 2, max(xs), y + TRACK_H / 2)
    for net, track, xl, xr in cell.jumpers:
        y = TRACK_Y[track]
        v = R["v1"] / 2
        for xc in (xl, xr):
            _box(sh, "Via1", xc - v, y - v, xc + v, y + v)
            _box(sh, "Metal1", xc - v - R["v1_m1_end"], y - TRACK_H / 2,
                 xc + v + R["v1_m1_end"], y + TRACK_H / 2)
        _box(sh, "Metal2", xl - v - 0.05, y - R["m2_w"] / 2, xr + v + 0.05, y + R["m2_w"] / 2)

    for net, (track, x0, x1) in cell.pins.items():
        y = TRACK_Y[track]
        xg = _grid_x(x0 + 0.145, x1 - 0.145)
        if xg is None:
            raise ValueError(f"{cell.name}: no 0.48 um grid point for pin {net} in {x0:.3f}..{x1:.3f}")
        _box(sh, "Metal1.pin", x0, y - TRACK_H / 2, x1, y + TRACK_H / 2)
        sh("Metal1.text").insert(db.Text(net, db.Trans(nm(xg), nm(y))))
    for net, y0, y1 in (("VSS", -0.22, 0.22), ("VDD", 3.56, 4.00)):
        _box(sh, "Metal1.pin", 0, y0, w, y1)
        sh("Metal1.text").insert(db.Text(net, db.Trans(nm(w / 2), nm((y0 + y1) / 2))))
    for k in ("Metal1", "Activ", "GatPoly", "Metal2", "Metal3"):
        merged = db.Region(top.shapes(L[k])).merged()
        top.shapes(L[k]).clear()
        top.shapes(L[k]).insert(merged)
    return top


def _grid_x(lo, hi):
    k = int(-(-round(lo / SITE, 6) // 1))
    return SITE * k if SITE * k <= hi + 1e-9 else None


def default_pads(col):
    """Gate contacts of a column when no router chose them: [(half, track)], half 'f' (the whole
    gate), 'n' or 'p' (a split gate's NMOS or PMOS half)."""
    if col.split:
        return [("n", col.track), ("p", col.trackp)]
    return [("f", col.track)]


def _draw_gate(col, sh, pads, roomy):
    c = R["cnt"] / 2
    pad = c + R["cnt_gat_enc"]
    m1 = PAD_ROOMY if roomy else c + R["m1_end"]
    halves = {}
    for half, track in pads:
        halves.setdefault(half, []).append(TRACK_Y[track])
    if col.split:
        if "f" in halves:
            raise ValueError(f"gate {col.net}/{col.netp}: a split gate has no whole-gate contact")
        yn, yp = halves.get("n", []), halves.get("p", [])
        if not yn or not yp:
            raise ValueError(f"gate {col.net}/{col.netp}: each half of a split gate needs a contact")
        n_hi = max(Y_N0 + col.wn + R["gat_ext"], max(yn) + pad)
        p_lo = min(Y_P1 - col.wp - R["gat_ext"], min(yp) - pad)
        if p_lo - n_hi < R["gat_s"] - 1e-9:
            raise ValueError(f"gate {col.net}/{col.netp}: halves {p_lo - n_hi:.3f} um apart (Gat.b)")
        lp = col.lp or col.l
        _box(sh, "GatPoly", col.x - col.l / 2, Y_N0 - R["gat_ext"], col.x + col.l / 2, n_hi)
        _box(sh, "GatPoly", col.x - lp / 2, p_lo, col.x + lp / 2, Y_P1 + R["gat_ext"])
        ls = [(y, col.l) for y in yn] + [(y, lp) for y in yp]
    else:
        ys = halves.get("f", [])
        if not ys:
            raise ValueError(f"gate {col.net}: no contact")
        lo = (Y_N0 if col.wn > 0 else Y_P1 - col.wp) - R["gat_ext"]
        hi = (Y_P1 if col.wp > 0 else Y_N0 + col.wn) + R["gat_ext"]
        lo, hi = min(lo, min(ys) - pad), max(hi, max(ys) + pad)
        _box(sh, "GatPoly", col.x - col.l / 2, lo, col.x + col.l / 2, hi)
        ls = [(y, col.l) for y in ys]
    pys = sorted(y for y, l in ls if l < 2 * pad)
    for y0, y1 in zip(pys, pys[1:]):   # two contacts on one gate half a track apart: one pad (Gat.b)
        if y1 - y0 < 2 * pad + R["gat_s"] - 1e-9:
            _box(sh, "GatPoly", col.x - pad, y0, col.x + pad, y1)
    for y, l in ls:
        if l < 2 * pad:
            _box(sh, "GatPoly", col.x - pad, y - pad, col.x + pad, y + pad)
        _box(sh, "Cont", col.x - c, y - c, col.x + c, y + c)
        _box(sh, "Metal1", col.x - m1, y - TRACK_H / 2, col.x + m1, y + TRACK_H / 2)


def _draw_island(isl, sh, pads=None, roomy=False):
    """pads: id(col) -> [(half, track)] for gates (default_pads when absent)."""
    c = R["cnt"] / 2
    # diffusion extents per column: (x0, x1) of the Activ a column contributes to
    ext = []
    for i, col in enumerate(isl):
        if isinstance(col, C):
            x0, x1 = col.x - c - R["cnt_act_enc"], col.x + c + R["cnt_act_enc"]
        elif isinstance(col, G):
            # a gate's diffusion, at its own width, runs Act.c (0.23) past a contact-side edge, and
            # at least to the contact's centre, and to the centre of a shared series diffusion
            act_c = 0.23
            w = col.width
            edge = c + R["cnt_act_enc"]
            x0, x1 = col.x - w / 2 - act_c, col.x + w / 2 + act_c
            if i > 0 and isinstance(isl[i - 1], M):
                x0 = isl[i - 1].x
            elif i > 0 and x0 > isl[i - 1].x + edge:   # would leave a gap: reach the contact's centre
                x0 = isl[i - 1].x
            if i + 1 < len(isl) and isinstance(isl[i + 1], M):
                x1 = isl[i + 1].x
            elif i + 1 < len(isl) and x1 < isl[i + 1].x - edge:
                x1 = isl[i + 1].x
        else:
            x0, x1 = col.x - col.w / 2, col.x + col.w / 2
        ext.append((x0, x1))
    # widths at each column: a gate's own; a contact column takes its neighbours' narrowest, so
    # that a step between two widths sits at the contact's centre, clear of both gates (Gat.d);
    # a neighbour without that side's diffusion does not count
    wn = [col.wn if isinstance(col, G) else 0.0 for col in isl]
    wp = [col.wp if isinstance(col, G) else 0.0 for col in isl]
    for i, col in enumerate(isl):
        if not isinstance(col, G):
            nb = [isl[j] for j in (i - 1, i + 1) if 0 <= j < len(isl) and isinstance(isl[j], G)]
            pick = max if isinstance(col, M) else min
            ns = [g.wn for g in nb if g.wn > 0]
            ps = [g.wp for g in nb if g.wp > 0]
            wn[i] = pick(ns) if ns else 0.0
            wp[i] = pick(ps) if ps else 0.0
            # contacted diffusion beside a narrow gate widens to hold its contact
            if isinstance(col, C) and col.n and 0 < wn[i] < CONTACT_W:
                wn[i] = CONTACT_W
            if isinstance(col, C) and col.p and 0 < wp[i] < CONTACT_W:
                wp[i] = CONTACT_W
    for i, col in enumerate(isl):
        x0, x1 = ext[i]
        if isinstance(col, G):
            # each half's diffusion only where that half has a device
            if col.wn > 0:
                _box(sh, "Activ", x0, Y_N0, x1, Y_N0 + wn[i])
            if col.wp > 0:
                _box(sh, "Activ", x0, Y_P1 - wp[i], x1, Y_P1)
            # a routed cell's gate has the contacts its routing chose, or none (and raises)
            _draw_gate(col, sh, default_pads(col) if pads is None else pads.get(id(col), []), roomy)
            continue
        if wn[i] > 0:
            _box(sh, "Activ", x0, Y_N0, x1, Y_N0 + wn[i])
        if wp[i] > 0:
            _box(sh, "Activ", x0, Y_P1 - wp[i], x1, Y_P1)
        if isinstance(col, C):
            m1 = []
            if col.n:
                if wn[i] <= 0:
                    raise ValueError(f"contact {col.n} on no NMOS diffusion")
                ys = _cont_ys(Y_N0, Y_N0 + wn[i])
                for yc in ys:
                    _box(sh, "Cont", col.x - c, yc - c, col.x + c, yc + c)
                lo, hi = ys[0] - c - R["m1_end"], ys[-1] + c + R["m1_end"]
                if col.n == "VSS":
                    lo = 0.0
                m1.append((lo, hi))
            if col.p:
                if wp[i] <= 0:
                    raise ValueError(f"contact {col.p} on no PMOS diffusion")
                ys = _cont_ys(Y_P1 - wp[i], Y_P1)
                for yc in ys:
                    _box(sh, "Cont", col.x - c, yc - c, col.x + c, yc + c)
                lo, hi = ys[0] - c - R["m1_end"], ys[-1] + c + R["m1_end"]
                if col.p == "VDD":
                    hi = H
                m1.append((lo, hi))
            if col.n and col.p and col.n == col.p:
                m1 = [(min(a for a, _ in m1), max(b for _, b in m1))]
            col.m1 = m1
            for lo, hi in m1:
                _box(sh, "Metal1", col.x - c, lo, col.x + c, hi)


def write(cell, path):
    layout = db.Layout()
    layout.dbu = DBU
    draw(cell, layout)
    # no timestamps, so a build of the same source is byte-equal
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return cell.width
