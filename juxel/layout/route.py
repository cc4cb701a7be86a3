"""Maze router for roomy row cells on Metal1, Metal2 and Metal3."""
import heapq
import itertools

from juxel.layout.layers import RULES as R

PASSES = 150
PRES0, PRES_MUL, HIST_INC = 0.5, 1.3, 1.0   # negotiation: present-use factor and its growth, history step
# Metal2 cost a um: trunks are cheaper off the tracks, where no gate contact is
M2_COST_TRACK, M2_COST_OFF = 1.6, 1.1
M2_GAP = 0.50          # least x step between two nets' Metal2 or Metal3 on one level
M3_COST, V2_COST = 1.0, 1.5   # Metal3 a um, a Via2
PAD = 0.145            # Via1 landing half-width (V1.c1: 0.095 + 0.05)
# a lone middle-track gate contact with no free neighbour: a landing 0.35 x 0.26 um (M1.d), M1.b
# from a 0.145 um landing 0.50 um away and from the neighbouring tracks' Metal1 (0.185 um)
WIDE_X, WIDE_Y = M2_GAP - PAD - R["m1_s"], 0.13
SUPPLIES = ("VSS", "VDD")
# PIN ACCESS
# The block's Metal2 tracks are 0.42 um apart, so its Via1 on a pin lands anywhere on xg +- 0.21 um
PIN_SHIFT = 0.21
PIN_REACH = PIN_SHIFT + PAD                                   # the pin's Metal1 either side of xg
PIN_LEVEL_GAP = PIN_SHIFT + PAD + R["m2_s"] + PAD             # 0.71: other Metal2 nodes on the pin's level
PIN_WINDOW_GAP = PIN_SHIFT + R["m2_w"] / 2 + R["m2_s"] + PAD  # 0.665: on the levels out to the band edge


class RouteError(Exception):
    pass


# LEVELS
def band_levels(band):
    """Levels m -> y (um) on the 0.42 um grid whose 0.20 um Metal2 or Metal3, pads included,
    keep inside band (y_lo, y_hi)."""
    lo, hi = band
    half = R["m2_w"] / 2
    ys = {m: round(0.84 + 0.42 * m, 2) for m in range(-2, 9)}
    return {m: y for m, y in ys.items() if lo - 1e-9 <= y - half and y + half <= hi + 1e-9}


def template_band(template=None):
    """The upper_metal band (y_lo, y_hi) of spec/template.yaml; ValueError when it is missing or
    garbled."""
    from juxel.template import load_template
    t = load_template() if template is None else template
    y = (t.get("upper_metal") or {}).get("y_um") if isinstance(t, dict) else None
    if not (isinstance(y, list) and len(y) == 2 and all(isinstance(v, (int, float)) for v in y)
            and y[0] < y[1]):
        raise ValueError(f"template: upper_metal y_um must be [low, high] in um, not {y!r}")
    return float(y[0]), float(y[1])


BAND = template_band()
M2_Y = band_levels(BAND)


def track_levels(cell):
    """Middle-band tracks a gate contact and Metal1 may sit on for the cell's widest devices:
    Cnt.e (0.14) from the gate contact to Activ, i.e. 0.22 um from the track centre to either
    diffusion; and M1.b (0.18) from the track's Metal1 to a contact column's Metal1, which ends
    0.02 um inside its Activ (Cnt.c 0.07 less M1.c1 0.05), i.e. 0.265 um, the one that binds."""
    from juxel.layout.row import G, TRACK_H, TRACK_Y, Y_N0, Y_P1
    gates = [c for isl in cell.islands for c in isl if isinstance(c, G)]
    wn = max(g.wn for g in gates)
    wp = max(g.wp for g in gates)
    room = max(R["cntpoly_act_s"] + R["cnt"] / 2,
               TRACK_H / 2 + R["m1_s"] - (R["cnt_act_enc"] - R["m1_end"]))
    out = {lv: y for lv, y in TRACK_Y.items() if Y_N0 + wn + room - 1e-9 <= y <= Y_P1 - wp - room + 1e-9}
    if not out:
        raise RouteError(f"no middle-band track clears NMOS {wn} um and PMOS {wp} um")
    return out


def columns(cell):
    """Columns of every island, left to right, as (column, island index)."""
    return [(col, i) for i, isl in enumerate(cell.islands) for col in isl]


class Routing:
    def __init__(self, cell, track_y, pins=(), band=None):
        from juxel.layout.row import C, G, M   # noqa: F401 (types)
        self.C, self.G, self.M = C, G, M
        self.cell = cell
        self.track_y = track_y
        self.band = BAND if band is None else tuple(band)
        self.m2_y = band_levels(self.band)
        self.cols = [c for c, _ in columns(cell)]
        self.xs = [c.x for c in self.cols]
        self.pin_req = list(pins)
        self.levels = sorted(track_y)
        missing = [lv for lv in self.levels if lv not in self.m2_y]
        if missing:
            raise RouteError(f"Metal2 levels {sorted(self.m2_y)} inside y {self.band[0]:g}.."
                             f"{self.band[1]:g} um miss the tracks {missing}")
        # other non-series columns closer than M2_GAP: their Metal2 and Metal3 conflict
        self.near = []
        for k, col in enumerate(self.cols):
            self.near.append([] if isinstance(col, M) else
                             [j for j, x in enumerate(self.xs) if j != k and abs(x - self.xs[k]) < M2_GAP - 1e-9
                              and not isinstance(self.cols[j], M)])
        self._terminals()

    # TERMINALS
    def _terminals(self):
        C, G = self.C, self.G
        self.terms = {}      # net -> list of terminal groups (each a list of nodes)
        self.fixed = {}      # node -> net (straps)
        for k, col in enumerate(self.cols):
            if isinstance(col, C):
                if col.n and col.n == col.p and col.n not in SUPPLIES:
                    grp = [(1, k, lv) for lv in self.levels]
                    for nd in grp:
                        self.fixed[nd] = col.n
                    self.terms.setdefault(col.n, []).append(grp)
                    continue
                if col.n and col.n not in SUPPLIES:
                    self.terms.setdefault(col.n, []).append([("n", k)])
                if col.p and col.p not in SUPPLIES:
                    self.terms.setdefault(col.p, []).append([("p", k)])
            elif isinstance(col, G):
                if col.split:
                    # a split gate's contacts have one track each: keep them for its nets
                    self.fixed[(1, k, self.levels[0])] = col.net
                    self.fixed[(1, k, self.levels[-1])] = col.netp
                    self.terms.setdefault(col.net, []).append([("g", k, "n")])
                    self.terms.setdefault(col.netp, []).append([("g", k, "p")])
                else:
                    self.terms.setdefault(col.net, []).append([("g", k, "f")])

    CONTACT_LEVELS = {"n": (0,), "p": (4, 5)}   # Metal2 levels a Via1 on an NMOS / PMOS contact takes

    def _gate_levels(self, k, half):
        if half == "n":
            return [self.levels[0]]
        if half == "p":
            return [self.levels[-1]]
        return list(self.levels)

    # GRAPH
    def _neighbours(self, nd, net):
        C, M = self.C, self.M
        kind = nd[0]
        if kind == "g":
            _, k, half = nd
            for lv in self._gate_levels(k, half):
                yield (1, k, lv), 0.1
            return
        if kind in ("n", "p"):
            k = nd[1]
            yield (1, k, self.levels[0] if kind == "n" else self.levels[-1]), 0.3
            for lv in self.CONTACT_LEVELS[kind]:
                if lv in self.m2_y:
                    yield (2, k, lv), 1.0
            return
        layer, k, lv = nd
        n = len(self.cols)
        for dk in (-1, 1):
            j = k + dk
            if 0 <= j < n:
                dx = abs(self.xs[j] - self.xs[k])
                if layer == 1:
                    cost = 1.0
                elif layer == 2:
                    cost = M2_COST_TRACK if lv in self.levels else M2_COST_OFF
                else:
                    cost = M3_COST
                yield (layer, j, lv), dx * cost
        col = self.cols[k]
        strap = isinstance(col, C) and col.n and col.n == col.p
        via_ok = not isinstance(col, M)
        if layer == 3:
            if via_ok:
                yield (2, k, lv), V2_COST
            return
        if layer == 1:
            # no vertical Metal1 but in straps (whose levels are one terminal already)
            if via_ok:
                yield (2, k, lv), 1.0
            if isinstance(col, C):
                if col.n == net and lv == self.levels[0] and not strap:
                    yield ("n", k), 0.3
                if col.p == net and lv == self.levels[-1] and not strap:
                    yield ("p", k), 0.3
            elif isinstance(col, self.G):
                for half, gnet in (("f", col.net), ("n", col.net), ("p", col.netp)):
                    if gnet == net and (half == "f") != col.split and lv in self._gate_levels(k, half):
                        yield ("g", k, half), 0.1
        else:
            for dm in (-1, 1):
                if lv + dm in self.m2_y and via_ok:
                    yield (2, k, lv + dm), 0.5
            if lv in self.levels and via_ok:
                yield (1, k, lv), 1.0
            if via_ok:
                yield (3, k, lv), V2_COST
            if isinstance(col, C):
                if lv in self.CONTACT_LEVELS["n"] and col.n == net and col.n != col.p:
                    yield ("n", k), 1.0
                if lv in self.CONTACT_LEVELS["p"] and col.p == net and col.n != col.p:
                    yield ("p", k), 1.0

    def _blocked(self, nd, net):
        """Hard blocks: another net's strap, split-gate track or pin, and Metal2 kept clear of a
        pin landing."""
        if nd[0] in ("g", "n", "p", 3):
            return False
        o = self.hard.get(nd)
        if o is not None and o != net:
            return True
        return nd[0] == 2 and bool(self.m2_keepout.get((nd[2], nd[1]), set()) - {net})

    def _crosses_window(self, nd, nb, net):
        """True when a Metal2 run from nd to nb on one level passes over another net's pin window
        with both ends outside it."""
        if nd[0] != 2 or nb[0] != 2 or nd[2] != nb[2] or nd[1] == nb[1]:
            return False
        lo, hi = sorted((self.xs[nd[1]], self.xs[nb[1]]))
        return any(lv == nd[2] and o != net and lo <= x <= hi for lv, x, o in self.m2_windows)

    def _conflicts(self, nd, net, occ):
        """Other nets on the node, and for Metal2 and Metal3 on another column of that level
        closer than M2_GAP. Series columns do not count: a net on one runs on to both sides."""
        if nd[0] in ("g", "n", "p"):
            return 0
        n = len(occ.get(nd, set()) - {net})
        if nd[0] in (2, 3):
            layer, k, lv = nd
            for j in self.near[k]:
                n += len(occ.get((layer, j, lv), set()) - {net})
        return n

    @staticmethod
    def _stacked(nd, nb, came, tree):
        """True when going from Metal2 node nd to nb would stack a Via2 on a Via1 (or a Via1 under
        a Via2) with no Metal2 run between them: such a pad alone misses Mn.d. came is the node
        the search reached nd from (None for a node of the net's tree, judged by the tree)."""
        _, k, lv = nd
        down = {(1, k, lv), ("n", k), ("p", k)}
        if nb[0] == 3:
            return came in down if came is not None else bool(down & tree)
        if nb in down:
            return came == (3, k, lv) if came is not None else (3, k, lv) in tree
        return False

    @staticmethod
    def _arrival(nd, came):
        """How the search reached Metal2 node nd from came: 'down' (by a Via1 from below), 'up'
        (by a Via2 from above) or 'run' (along Metal2); None for any other node."""
        if nd[0] != 2:
            return None
        if came[0] == 3:
            return "up"
        return "down" if came[0] in (1, "n", "p") else "run"

    def _connect(self, net, tree, targets, occ, hist, pres):
        """Least-cost path from the tree to any node of targets (negotiated costs). A search
        state is a node with how it was reached (_arrival), so that a Metal2 node the search
        first reaches by a via, where it may not turn to the other via, is still taken further
        when reached along Metal2; a Metal2 step straight back to the level it came from is not
        taken."""
        dist, prev, pq = {}, {}, []
        cnt = itertools.count()
        for nd in tree:
            dist[(nd, None)] = 0.0
            heapq.heappush(pq, (0.0, next(cnt), (nd, None)))
        while pq:
            d, _, st = heapq.heappop(pq)
            if d > dist.get(st, 1e18):
                continue
            nd = st[0]
            if nd in targets:
                path = [st]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return [p[0] for p in path[::-1]]
            came = prev[st][0] if st in prev else None
            for nb, w in self._neighbours(nd, net):
                if self._blocked(nb, net) or self._crosses_window(nd, nb, net):
                    continue
                if nd[0] == 2 and self._stacked(nd, nb, came, tree):
                    continue
                if nb == came and nb[0] == 2 and nb[1] == nd[1]:
                    continue   # down a level and back: no run for a stacked via's Mn.d (0.142 um2)
                c = (w + hist.get(nb, 0.0)) * (1.0 + pres * self._conflicts(nb, net, occ))
                st2 = (nb, self._arrival(nb, nd))
                if d + c < dist.get(st2, 1e18) - 1e-12:
                    dist[st2] = d + c
                    prev[st2] = st
                    heapq.heappush(pq, (d + c, next(cnt), st2))
        return None

    # PINS
    def _place_pins(self, own):
        """Choose each pin's 0.48 um grid point and track span nearest its net's terminals, and
        keep other nets' Metal2 clear of it (_pin_keepout). The block's router takes a Metal1 pin
        only through a Via1 whose Metal2 pad and one 0.70 um Metal2 probe from it keep Mn.b from
        the cell's other metal; we keep its level clear for the pad and the levels out to the
        nearer band edge for the probe and the way out."""
        from juxel.layout.row import SITE
        self.pins = {}
        self.m2_keepout = {}
        self.m2_windows = []
        placed = []
        for net, lv in self.pin_req:
            if lv not in self.levels:
                raise RouteError(f"pin {net}: track {lv} is not one of the cell's tracks {self.levels}")
            gates = [g[0][1] for g in self.terms.get(net, []) if g[0][0] in ("g", "n", "p")]
            gates += [g[0][1] for g in self.terms.get(net, []) if g[0][0] == 1]
            if not gates:
                raise RouteError(f"pin {net}: no terminal")
            window = self._window_levels(lv)
            best = None
            n_sites = int(round(self.xs[-1] / SITE)) + 2
            for i in range(1, n_sites):
                xg = SITE * i
                lo = max([k for k in range(len(self.cols)) if self.xs[k] <= xg - PIN_REACH + 1e-9], default=None)
                hi = min([k for k in range(len(self.cols)) if self.xs[k] >= xg + PIN_REACH - 1e-9], default=None)
                if lo is None or hi is None:
                    continue
                span = [(1, k, lv) for k in range(lo, hi + 1)]
                if any(own.get(nd, net) != net for nd in span):
                    continue
                if any(isinstance(self.cols[k], self.M) for k in (lo, hi)):
                    continue
                if not self._pin_fits(net, lv, xg, window, span, placed):
                    continue
                cost = min(abs(self.xs[g] - xg) for g in gates)
                if best is None or cost < best[0]:
                    best = (cost, xg, span)
            if best is None:
                raise RouteError(f"pin {net}: no free track {lv} span on the 0.48 um grid with its "
                                 f"Metal2 window clear")
            _, xg, span = best
            for nd in span:
                own[nd] = net
            self.terms[net].append(list(span))
            self.pins[net] = (lv, xg, self.xs[span[0][1]], self.xs[span[-1][1]])
            placed.append((net, lv, xg, window))
            for m, gap in self._pin_keepout(lv, window):
                self.m2_windows.append((m, xg, net))
                for k in range(len(self.cols)):
                    if abs(self.xs[k] - xg) < gap - 1e-9:
                        self.m2_keepout.setdefault((m, k), set()).add(net)

    def _window_levels(self, lv):
        """The Metal2 levels between a pin's level and the nearer band edge (the lower one on a
        tie)."""
        below = [m for m in self.m2_y if m < lv]
        above = [m for m in self.m2_y if m > lv]
        return below if len(below) <= len(above) else above

    @staticmethod
    def _pin_keepout(lv, window):
        return [(lv, PIN_LEVEL_GAP)] + [(m, PIN_WINDOW_GAP) for m in window]

    def _pin_fits(self, net, lv, xg, window, span, placed):
        """False where another pin's block Via1 could come into this pin's keepout or this one's
        into theirs, or where the keepout would leave another net's contact in the span with no
        way up (its stub track taken by the pin, its Via1 levels all kept out)."""
        for other, lv2, xg2, window2 in placed:
            for m, gap in self._pin_keepout(lv, window):
                if m == lv2 and abs(xg - xg2) < gap + PIN_SHIFT - 1e-9:
                    return False
            for m, gap in self._pin_keepout(lv2, window2):
                if m == lv and abs(xg - xg2) < gap + PIN_SHIFT - 1e-9:
                    return False
        kept = {m: gap for m, gap in self._pin_keepout(lv, window)}
        taken = {nd[1] for nd in span}
        for k, col in enumerate(self.cols):
            if k not in taken or not isinstance(col, self.C):
                continue
            for side, cnet, stub in (("n", col.n, self.levels[0]), ("p", col.p, self.levels[-1])):
                if not cnet or cnet == net or cnet in SUPPLIES or (col.n == col.p) or stub != lv:
                    continue
                ups = [m for m in self.CONTACT_LEVELS[side] if m in self.m2_y]
                if all(m in kept and abs(self.xs[k] - xg) < kept[m] - 1e-9 for m in ups):
                    return False
        return True

    # ROUTE
    def route(self):
        """Negotiated-congestion routing: every pass routes each net again against the others'
        present use and the history of contested nodes, until no node is shared (PASSES at
        most, a count)."""
        nets = sorted(self.terms, key=lambda n: (-(max(self._x(g) for g in self.terms[n])
                                                   - min(self._x(g) for g in self.terms[n])), n))
        self.hard = dict(self.fixed)
        self._place_pins(self.hard)
        occ, hist, pres = {}, {}, PRES0
        self.paths = {n: [] for n in nets}
        for it in range(PASSES):
            for net in nets:
                for path in self.paths[net]:
                    for nd in path:
                        if nd[0] in (1, 2, 3):
                            occ.get(nd, set()).discard(net)
                self.paths[net] = self._route_net(net, occ, hist, pres)
                for path in self.paths[net]:
                    for nd in path:
                        if nd[0] in (1, 2, 3):
                            occ.setdefault(nd, set()).add(net)
            bad = [nd for nd in occ if any(self._conflicts(nd, n, occ) for n in occ[nd])]
            if not bad:
                break
            for nd in bad:
                hist[nd] = hist.get(nd, 0.0) + HIST_INC
            pres = min(pres * PRES_MUL, 1e4)
        else:
            nets_bad = sorted({n for nd in bad for n in occ[nd]})
            raise RouteError(f"still contested after {PASSES} passes: {', '.join(nets_bad)}")
        self.passes = it + 1
        self.own = dict(self.hard)
        for nd, ns in occ.items():
            for n in ns:
                self.own[nd] = n
        self._min_area()
        return self

    def _x(self, grp):
        return self.xs[grp[0][1]]

    def _route_net(self, net, occ, hist, pres):
        groups = [list(g) for g in self.terms[net] if g]
        if len(groups) < 2:
            if groups and groups[0][0][0] in ("n", "p"):   # a lone contact's Metal1 misses M1.d
                raise RouteError(f"net {net}: one contact and nothing to join it to", net)
            return []
        tree = set(groups[0])
        rest = groups[1:]
        paths = []
        while rest:
            targets = {nd: i for i, g in enumerate(rest) for nd in g}
            path = self._connect(net, tree, targets, occ, hist, pres)
            if path is None:
                raise RouteError(f"net {net}: {len(rest)} terminal(s) cannot be reached", net)
            i = targets[path[-1]]
            tree |= set(path) | set(rest[i])
            paths.append(path)
            rest.pop(i)
        return paths

    # PIECES FOR DRAWING
    def _edges(self):
        """Sets of drawn pieces from the paths."""
        m1h, m1v, m2h, m2v, vias, pads, stubs, cvias = set(), set(), set(), set(), set(), {}, {}, set()
        self.m3h, self.vias2 = set(), set()
        for net, paths in self.paths.items():
            for path in paths:
                for a, b in zip(path, path[1:]):
                    ka, kb = a[0], b[0]
                    if ka in ("g", "n", "p") or kb in ("g", "n", "p"):
                        t, nd = (a, b) if ka in ("g", "n", "p") else (b, a)
                        if t[0] == "g":
                            pads.setdefault(t[1], set()).add((t[2], nd[2]))
                        elif nd[0] == 1:
                            stubs[(t[1], t[0])] = nd[2]
                        else:
                            cvias.add((t[1], nd[2], net))
                        continue
                    if ka == kb == 1:
                        if a[1] == b[1]:
                            m1v.add((a[1], min(a[2], b[2])))
                        else:
                            m1h.add((min(a[1], b[1]), a[2]))
                    elif ka == kb == 2:
                        if a[1] == b[1]:
                            m2v.add((a[1], min(a[2], b[2])))
                        else:
                            m2h.add((min(a[1], b[1]), a[2]))
                    elif ka == kb == 3:
                        self.m3h.add((min(a[1], b[1]), a[2]))
                    elif {ka, kb} == {2, 3}:
                        self.vias2.add((a[1], a[2]))
                    else:
                        vias.add((a[1], a[2]))
        for net, (lv, xg, x0, x1) in self.pins.items():
            ks = [k for k in range(len(self.cols)) if x0 - 1e-9 <= self.xs[k] <= x1 + 1e-9]
            for k in ks[:-1]:
                m1h.add((k, lv))
        return m1h, m1v, m2h, m2v, vias, pads, stubs, cvias

    @property
    def pads(self):
        """id(gate column) -> [(half, track)] for row._draw_island."""
        _, _, _, _, _, pads, _, _ = self._edges()
        out = {}
        for k, s in pads.items():
            out[id(self.cols[k])] = sorted(s)
        # a gate with no routed contact keeps none: row raises on it
        return out

    def _min_area(self):
        """Lengthen a lone gate contact (no Metal1 neighbour of its net) onto a free neighbour
        column, or a free track of its column, or widen it, so that its Metal1 reaches M1.d."""
        m1h, m1v, m2h, m2v, vias, pads, stubs, _ = self._edges()
        self.extra_m1, self.tall, self.extra_m2, self.wide = [], [], [], []
        # a Via2 stacked on a Via1 with no Metal2 segment: its pad alone misses Mn.d; run the
        # Metal2 on to a neighbouring column that no other net's Metal2 comes near
        for k, m in sorted(self.vias2):
            if (k - 1, m) in m2h or (k, m) in m2h or (k, m) in m2v or (k, m - 1) in m2v:
                continue
            net = self.own.get((2, k, m))
            for j in (k + 1, k - 1):
                if not 0 <= j < len(self.cols) or isinstance(self.cols[j], self.M):
                    continue
                near = [(2, i, m) for i in [j] + self.near[j]]
                if all(self.own.get(nd, net) == net for nd in near) and \
                        not self.m2_keepout.get((m, j), set()) - {net}:
                    self.own[(2, j, m)] = net
                    self.extra_m2.append((min(j, k), m))
                    break
            else:
                raise RouteError(f"net {net}: Via2 in column {k} on level {m} cannot reach Mn.d", net)
        for k, s in pads.items():
            for half, lv in s:
                joined = (k - 1, lv) in m1h or (k, lv) in m1h
                if joined:
                    continue
                net = self.own.get((1, k, lv))
                if lv in (self.levels[0], self.levels[-1]):
                    # the outer tracks: lengthen the landing away from the band, over its own gate
                    self.tall.append((k, lv, -1 if lv == self.levels[0] else 1))
                    continue
                for j in (k - 1, k + 1):
                    if 0 <= j < len(self.cols) and isinstance(self.cols[j], self.C) \
                            and self.own.get((1, j, lv)) is None:
                        self.own[(1, j, lv)] = net
                        self.extra_m1.append((min(j, k), lv, j))
                        break
                else:
                    for d in (1, -1):   # toward a free neighbouring track in its own column
                        if lv + d in self.levels and self.own.get((1, k, lv + d)) is None:
                            self.own[(1, k, lv + d)] = net
                            self.tall.append((k, lv, d))
                            break
                    else:
                        # widened, where no other net's Metal1 sits on the track closer than 0.50 um
                        near = [j for j, x in enumerate(self.xs) if j != k and abs(x - self.xs[k]) < M2_GAP - 1e-9
                                and not isinstance(self.cols[j], self.M)]
                        if any(self.own.get((1, j, lv)) not in (None, net) for j in near):
                            raise RouteError(f"net {net}: lone gate contact in column {k} on track "
                                             f"{lv} cannot reach M1.d", net)
                        self.wide.append((k, lv))

    def ascii(self):
        """The grid as text (debugging): one row a level, one character a column."""
        nets = sorted({n for n in self.own.values()})
        sym = {n: "abcdefghijklmnopqrstuvwxyz0123456789"[i % 36] for i, n in enumerate(nets)}
        kinds = "".join("|" if isinstance(c, self.C) else ("." if isinstance(c, self.M) else "g")
                        for c in self.cols)
        lines = ["   " + kinds]
        upper = sorted(self.m2_y, reverse=True)
        for layer, lvls in ((3, upper), (2, upper), (1, sorted(self.levels, reverse=True))):
            for lv in lvls:
                row = "".join(sym.get(self.own.get((layer, k, lv)), " ") for k in range(len(self.cols)))
                lines.append(f"M{layer}{lv} {row}")
        lines.append("  " + " ".join(f"{v}={k}" for k, v in sym.items()))
        return "\n".join(lines)

    # DRAWING
    def draw(self, sh, box):
        from juxel.layout.row import TRACK_H
        m1h, m1v, m2h, m2v, vias, pads, stubs, cvias = self._edges()
        hy = TRACK_H / 2
        xs, cols = self.xs, self.cols
        c = R["cnt"] / 2
        for k, lv in sorted(m1h):
            box(sh, "Metal1", xs[k], self.track_y[lv] - hy, xs[k + 1], self.track_y[lv] + hy)
        for k, lv, j in self.extra_m1:
            x_end = xs[j] + (c if j > k else -c)
            x_gate = xs[k + 1] if j == k else xs[k]
            box(sh, "Metal1", min(x_end, x_gate), self.track_y[lv] - hy, max(x_end, x_gate),
                self.track_y[lv] + hy)
        grow = R["m1_area"] / (2 * PAD) - TRACK_H + 0.005   # extra height for M1.d
        for k, lv, d in self.tall:
            y = self.track_y[lv]
            if d > 0:
                box(sh, "Metal1", xs[k] - PAD, y, xs[k] + PAD, y + hy + grow)
            else:
                box(sh, "Metal1", xs[k] - PAD, y - hy - grow, xs[k] + PAD, y)
        for k, lv in self.wide:
            y = self.track_y[lv]
            box(sh, "Metal1", xs[k] - WIDE_X, y - WIDE_Y, xs[k] + WIDE_X, y + WIDE_Y)
        for (k, side), lv in sorted(stubs.items()):
            col = cols[k]
            y = self.track_y[lv]
            lo, hi = col.m1[0] if side == "n" else col.m1[-1]
            if side == "n":
                box(sh, "Metal1", xs[k] - c, hi - 0.01, xs[k] + c, y + hy)
            else:
                box(sh, "Metal1", xs[k] - c, y - hy, xs[k] + c, lo + 0.01)
        v = R["v1"] / 2
        for k, lv in sorted(vias):
            y = self.track_y[lv]
            box(sh, "Via1", xs[k] - v, y - v, xs[k] + v, y + v)
            # V1.c1 along the track (0.05), V1.c across (0.01); neighbouring columns are 0.50 um
            # away, so a 0.145 um landing clears theirs by M1.b
            box(sh, "Metal1", xs[k] - PAD, y - hy, xs[k] + PAD, y + hy)
            box(sh, "Metal2", xs[k] - PAD, y - 0.10, xs[k] + PAD, y + 0.10)
        for k, m, net in sorted(cvias):
            col = cols[k]
            y = self.m2_y[m]
            box(sh, "Via1", xs[k] - v, y - v, xs[k] + v, y + v)
            # the landing grows away from the middle band until it alone reaches M1.d
            if m == 0:
                box(sh, "Metal1", xs[k] - PAD, y - hy - grow, xs[k] + PAD, y + hy)
            else:
                box(sh, "Metal1", xs[k] - PAD, y - hy, xs[k] + PAD, y + hy + grow)
            lo, hi = col.m1[0] if m == 0 else col.m1[-1]
            if y + hy < lo:
                box(sh, "Metal1", xs[k] - c, y, xs[k] + c, lo + 0.01)
            if y - hy > hi:
                box(sh, "Metal1", xs[k] - c, hi - 0.01, xs[k] + c, y)
            box(sh, "Metal2", xs[k] - PAD, y - 0.10, xs[k] + PAD, y + 0.10)
        # segments run half a width past their nodes, so that a corner has no notch (Mn.a)
        w2 = R["m2_w"] / 2
        for k, m in sorted(m2h) + self.extra_m2:
            box(sh, "Metal2", xs[k] - w2, self.m2_y[m] - w2, xs[k + 1] + w2, self.m2_y[m] + w2)
        for k, m in sorted(m2v):
            box(sh, "Metal2", xs[k] - w2, self.m2_y[m] - w2, xs[k] + w2, self.m2_y[m + 1] + w2)
        v2 = R["v2"] / 2
        for k, m in sorted(self.vias2):
            y = self.m2_y[m]
            box(sh, "Via2", xs[k] - v2, y - v2, xs[k] + v2, y + v2)
            for layer in ("Metal2", "Metal3"):
                box(sh, layer, xs[k] - PAD, y - 0.10, xs[k] + PAD, y + 0.10)
        for k, m in sorted(self.m3h):
            box(sh, "Metal3", xs[k] - w2, self.m2_y[m] - w2, xs[k + 1] + w2, self.m2_y[m] + w2)
