"""Seeded search over the piece order of a routed row cell."""
import argparse
import importlib
import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

from juxel.layout.row import C, G, Cell, place

STRAP_AIM, OTHER_AIM = 9, 11   # crossings where a column's weight reaches 1
WIRE_WEIGHT = 0.002            # score a um of net span
SUPPLIES = ("VSS", "VDD")
ROOT = Path(__file__).resolve().parent.parent.parent


@dataclass
class Figures:
    energy: float          # the sum of the column weights
    strap_max: int         # most nets across one strap column
    span_um: float         # the nets' spans added up
    pair_gap_um: float     # least x gap of a sensitive pair's drain diffusions
    width_um: float


def _columns(pieces, order, flip):
    isl = []
    for name in order:
        piece = pieces[name]
        isl += [i[::-1] for i in piece[::-1]] if name in flip else piece
    cell = Cell("floorplan", isl, roomy=True)
    place(cell)
    return [c for i in cell.islands for c in i], cell.width


def crossings(cols):
    """Per column, the nets whose terminals lie left and right of it."""
    lo, hi = {}, {}
    for k, c in enumerate(cols):
        if isinstance(c, C):
            nets = {c.n, c.p} - {None, *SUPPLIES}
        elif isinstance(c, G):
            nets = {c.net, c.netp} - {None}
        else:
            nets = set()
        for net in nets:
            lo[net], hi[net] = min(lo.get(net, k), k), max(hi.get(net, k), k)
    steps = [0] * (len(cols) + 1)
    for net in lo:
        if hi[net] - lo[net] >= 2:
            steps[lo[net] + 1] += 1
            steps[hi[net]] -= 1
    out, run = [], 0
    for k in range(len(cols)):
        run += steps[k]
        out.append(run)
    spans = sum(cols[hi[n]].x - cols[lo[n]].x for n in lo)
    return out, spans


def drain_gap(cols, a, b):
    """Least x gap between the drain diffusions of nets a and b; a net's diffusion is each of
    its contact columns out to the neighbouring gates' edges."""
    ext = {}
    for k, c in enumerate(cols):
        if not isinstance(c, C):
            continue
        left = cols[k - 1].x + cols[k - 1].width / 2 if k > 0 and isinstance(cols[k - 1], G) else c.x
        right = cols[k + 1].x - cols[k + 1].width / 2 if k + 1 < len(cols) and isinstance(cols[k + 1], G) else c.x
        for net in {c.n, c.p} - {None}:
            x0, x1 = ext.get(net, (math.inf, -math.inf))
            ext[net] = (min(x0, left), max(x1, right))
    if a not in ext or b not in ext:
        raise ValueError(f"no drain diffusion of {a if a not in ext else b}")
    return max(ext[b][0] - ext[a][1], ext[a][0] - ext[b][1])


def figures(pieces, pairs, order, flip):
    cols, width = _columns(pieces, order, flip)
    cross, spans = crossings(cols)
    strap = [isinstance(c, C) and c.n and c.n == c.p and c.n not in SUPPLIES for c in cols]
    energy = sum(2.0 ** (n - (STRAP_AIM if s else OTHER_AIM)) for n, s in zip(cross, strap))
    strap_max = max((n for n, s in zip(cross, strap) if s), default=0)
    gap = min(drain_gap(cols, a, b) for a, b in pairs) if pairs else math.inf
    return Figures(energy, strap_max, spans, gap, width)


def search(pieces, pairs, seed, iterations, min_gap):
    rnd = random.Random(seed)
    order, flip = sorted(pieces), set()

    def score(o, f):
        fig = figures(pieces, pairs, o, f)
        return (fig.energy + WIRE_WEIGHT * fig.span_um, fig) if fig.pair_gap_um >= min_gap else None

    now = score(order, flip)
    if now is None:
        raise ValueError(f"the start order keeps a sensitive pair closer than {min_gap} um")
    best = (now[0], list(order), set(flip), now[1])
    for it in range(iterations):
        heat = 0.5 * (1 - it / iterations) + 1e-3
        o, f = list(order), set(flip)
        move = rnd.random()
        if move < 0.4:
            i, j = rnd.sample(range(len(o)), 2)
            o[i], o[j] = o[j], o[i]
        elif move < 0.8:
            i, j = rnd.sample(range(len(o)), 2)
            o.insert(j, o.pop(i))
        else:
            f ^= {rnd.choice(o)}
        new = score(o, f)
        if new is None:
            continue
        if new[0] < now[0] or rnd.random() < math.exp(-(new[0] - now[0]) / (heat * now[0])):
            order, flip, now = o, f, new
            if new[0] < best[0]:
                best = (new[0], list(o), set(f), new[1])
    return best


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m juxel.layout.floorplan")
    ap.add_argument("cell")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--iterations", type=int, default=30000)
    ap.add_argument("--min-gap", type=float, default=2.3, help="um, sensitive pairs' drain diffusions")
    a = ap.parse_args(argv)
    from juxel import sizing
    gen = importlib.import_module(f"juxel.cells.{a.cell}")
    if not hasattr(gen, "pieces"):
        print(f"floorplan: {a.cell} has no pieces(sizing) to order", file=sys.stderr)
        return 2
    s = sizing.load(gen.NAME, path=ROOT / "cells" / gen.NAME / "start.yaml")
    _, order, flip, fig = search(gen.pieces(s), gen.SENSITIVE_PAIRS, a.seed, a.iterations, a.min_gap)
    print(f"# {a.cell}: seed {a.seed}, {a.iterations} iterations: {fig.strap_max} nets at most across "
          f"a strap column, spans {fig.span_um:.1f} um, pair gap {fig.pair_gap_um:.3f} um, "
          f"width {fig.width_um:.2f} um")
    print(f"ORDER = {order}")
    print("FLIP = {" + ", ".join(repr(p) for p in sorted(flip)) + "}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
