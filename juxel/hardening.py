"""Spacing check of the sensitive node pairs of a DICE cell, measured on its layout."""
from __future__ import annotations

import argparse
import gzip
import os
import math
import sys
from pathlib import Path

RULE_UM = 2.0
PAIRS: dict[str, list[tuple[str, str]]] = {
    "jx_dicelat_1": [("X1", "X3"), ("X2", "X4")],
    "jx_dfdiceff_1": [("XM1", "XM3"), ("XM2", "XM4"), ("XS1", "XS3"), ("XS2", "XS4")],
}
DBU = 0.001                          # um per database unit of the regions handled here
SD_LAYERS = ("nsd_fet", "psd_fet")   # the kit LVS deck's NMOS / PMOS source-drain layers
LVSDB_HEADER = "#%lvsdb-klayout"


class HardeningError(RuntimeError):
    pass


def lvsdb_path(cell: str) -> Path:
    return Path("build/extract") / cell / "kpex" / f"{cell}__{cell}" / f"{cell}.lvsdb.gz"


def gds_path(cell: str) -> Path:
    return Path("build/gds") / f"{cell}.gds"


def _header(path: Path) -> str:
    try:
        with path.open("rb") as f:
            gz = f.read(2) == b"\x1f\x8b"
        opener = gzip.open if gz else open
        with opener(path, "rb") as f:
            return f.read(len(LVSDB_HEADER)).decode("latin-1")
    except (OSError, EOFError) as e:
        raise HardeningError(f"{path}: unreadable LVS database ({e})") from e


def _read_lvsdb(path: Path, cell: str):
    import klayout.db as kdb

    path = Path(path)
    if not path.is_file():
        raise HardeningError(f"no LVS database {path} (build it: make cells CELLS={cell})")
    if _header(path) != LVSDB_HEADER:
        raise HardeningError(f"{path}: not a KLayout LVS database (no {LVSDB_HEADER} header)")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as e:
        raise HardeningError(f"{path}: unreadable LVS database ({str(e).splitlines()[0]})") from e
    if lvs.xref() is None or lvs.netlist() is None:
        raise HardeningError(f"{path}: no netlist cross-reference in the LVS database")
    return lvs


def drain_regions(lvsdb_path, cell: str, nets) -> dict:
    """{schematic net as given: klayout.db.Region, merged, in DBU (0.001 um)} of the source/drain
    diffusion (nsd_fet + psd_fet, see the module contract) of each net of layout circuit `cell`."""
    import klayout.db as kdb

    path = Path(lvsdb_path)
    lvs = _read_lvsdb(path, cell)
    xref = lvs.xref()
    cps = [cp for cp in xref.each_circuit_pair()
           if cp.first() is not None and cp.first().name == cell]
    if len(cps) != 1:
        raise HardeningError(f"{path}: {len(cps)} circuit pairs for layout circuit {cell}, want 1")
    circuit = lvs.netlist().circuit_by_name(cell)
    if circuit is None or cps[0].second() is None:
        raise HardeningError(f"{path}: circuit {cell} has no schematic counterpart")
    layers = []
    for name in SD_LAYERS:
        layer = lvs.layer_by_name(name)
        if layer is None:
            raise HardeningError(f"{path}: no layer {name} in the LVS database")
        layers.append(layer)
    by_name: dict[str, list] = {}
    for pair in xref.each_net_pair(cps[0]):
        if pair.second() is not None:
            by_name.setdefault(pair.second().name.upper(), []).append(pair)
    scale = lvs.internal_layout().dbu / DBU
    out = {}
    for net in nets:
        found = by_name.get(str(net).upper(), [])
        if len(found) != 1:
            raise HardeningError(f"{path}: schematic net {net} of {cell} is "
                                 f"{'not in' if not found else 'twice in'} the cross-reference")
        pair = found[0]
        if pair.first() is None or str(pair.status()) != "Match":
            raise HardeningError(f"{path}: schematic net {net} of {cell} is no strict match "
                                 f"(status {pair.status()})")
        # take the circuit's own net for shapes_of_net: the cross-reference hands out const nets
        lay = circuit.net_by_cluster_id(pair.first().cluster_id)
        if lay is None:
            raise HardeningError(f"{path}: layout net {pair.first().expanded_name()} of {cell} "
                                 "not found in the netlist")
        region = kdb.Region()
        for layer in layers:
            region += lvs.shapes_of_net(lay, layer, True)
        if abs(scale - 1.0) > 1e-12:
            region = region.transformed(kdb.ICplxTrans(scale))
        region = region.merged()
        if region.is_empty():
            raise HardeningError(f"{path}: net {net} of {cell} has no source/drain diffusion "
                                 f"({' or '.join(SD_LAYERS)})")
        out[net] = region
    return out


def _point_segment(px, py, ax, ay, bx, by) -> float:
    dx, dy = bx - ax, by - ay
    n = dx * dx + dy * dy
    t = 0.0 if n == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / n))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def _cross(ox, oy, ax, ay, bx, by) -> int:
    return (ax - ox) * (by - oy) - (ay - oy) * (bx - ox)


def _segments(e, f) -> float:
    """Least distance between two edges (integer coordinates)."""
    a, b, c, d = e.p1, e.p2, f.p1, f.p2
    d1, d2 = _cross(c.x, c.y, d.x, d.y, a.x, a.y), _cross(c.x, c.y, d.x, d.y, b.x, b.y)
    d3, d4 = _cross(a.x, a.y, b.x, b.y, c.x, c.y), _cross(a.x, a.y, b.x, b.y, d.x, d.y)
    if ((d1 > 0) != (d2 > 0)) and d1 and d2 and ((d3 > 0) != (d4 > 0)) and d3 and d4:
        return 0.0   # proper crossing
    return min(_point_segment(a.x, a.y, c.x, c.y, d.x, d.y),
               _point_segment(b.x, b.y, c.x, c.y, d.x, d.y),
               _point_segment(c.x, c.y, a.x, a.y, b.x, b.y),
               _point_segment(d.x, d.y, a.x, a.y, b.x, b.y))


def distance_um(region_a, region_b, dbu: float = DBU) -> float:
    """Edge-to-edge distance in um between two klayout.db.Regions in database units of `dbu`:
    0.0 when they overlap or touch; fails on an empty region."""
    a, b = region_a.merged(), region_b.merged()
    if a.is_empty() or b.is_empty():
        raise HardeningError("distance_um: empty region, nothing to measure")
    if not (a & b).is_empty():
        return 0.0
    ea, eb = list(a.edges().each()), list(b.edges().each())
    best = min(_segments(e, f) for e in ea for f in eb)
    return best * dbu


def _judge(regions: dict, pairs, rule: float) -> list[tuple[str, str, float, bool]]:
    out = []
    for a, b in pairs:
        d = distance_um(regions[a], regions[b])
        out.append((a, b, d, d >= rule - 1e-9))
    return out


def _gds_sd(gds: Path, cell: str):
    """Activ not under GatPoly of `cell` in the GDS, merged, in DBU."""
    import klayout.db as kdb

    from juxel.layout.layers import LAYERS

    gds = Path(gds)
    if not gds.is_file():
        raise HardeningError(f"no GDS {gds} (build it: make cells CELLS={cell})")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise HardeningError(f"{gds}: unreadable GDS ({str(e).splitlines()[0]})") from e
    if not layout.has_cell(cell):
        raise HardeningError(f"{gds}: no cell {cell}")
    top = layout.cell(cell)
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    sd = activ - poly
    scale = layout.dbu / DBU
    if abs(scale - 1.0) > 1e-12:
        sd = sd.transformed(kdb.ICplxTrans(scale))
    return sd.merged()


def check(cell: str, lvsdb, pairs=None, rule: float = RULE_UM, gds=None):
    """[(net_a, net_b, distance_um, ok)] for each sensitive pair of `cell` (PAIRS[cell] unless
    `pairs` is given), ok when the distance is at least `rule` um. With `gds`, every measured
    diffusion must lie on that GDS's Activ not under GatPoly."""
    if pairs is None:
        if cell not in PAIRS:
            raise HardeningError(f"{cell} has no sensitive pairs in juxel.hardening.PAIRS")
        pairs = PAIRS[cell]
    pairs = [tuple(p) for p in pairs]
    if not pairs or any(len(p) != 2 for p in pairs):
        raise HardeningError(f"{cell}: pairs {pairs!r} are not a list of net pairs")
    if not (isinstance(rule, (int, float)) and math.isfinite(rule) and rule > 0):
        raise HardeningError(f"rule {rule!r} um is not a positive number")
    nets = list(dict.fromkeys(n for p in pairs for n in p))
    regions = drain_regions(lvsdb, cell, nets)
    if gds is not None:
        sd = _gds_sd(gds, cell)
        for net, region in regions.items():
            if not (region - sd).is_empty():
                raise HardeningError(f"{lvsdb}: diffusion of {net} does not lie on Activ not under "
                                     f"GatPoly of {gds}: the LVS database is not of this GDS")
    return _judge(regions, pairs, rule)


def netlist_devices(netlist: Path, cell: str) -> int:
    """Devices (X or M lines) in subcircuit CELL of a SPICE netlist."""
    if not Path(netlist).is_file():
        raise HardeningError(f"no netlist {netlist}")
    inside, n, seen = False, 0, False
    for line in Path(netlist).read_text(errors="replace").splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT" and len(t) > 1 and t[1].lower() == cell.lower():
            inside, seen = True, True
        elif t[0].upper() == ".ENDS":
            inside = False
        elif inside and t[0][0].upper() in "XM":
            n += 1
    if not seen:
        raise HardeningError(f"{netlist}: no subcircuit {cell}")
    return n


def lvsdb_devices(lvsdb, cell: str) -> int:
    lvs = _read_lvsdb(Path(lvsdb), cell)
    c = lvs.netlist().circuit_by_name(cell) or lvs.netlist().circuit_by_name(cell.upper())
    if c is None:
        raise HardeningError(f"{lvsdb}: no layout circuit {cell}")
    return sum(1 for _ in c.each_device())


def short_name(cell: str) -> str:
    s = cell[3:] if cell.startswith("jx_") else cell
    return s[:-2] if s.endswith("_1") else s


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m juxel.hardening",
                                description=__doc__.splitlines()[0])
    p.add_argument("cell")
    p.add_argument("--lvsdb", type=Path, help="default: build/extract/CELL/kpex/CELL__CELL/CELL.lvsdb.gz")
    p.add_argument("--gds", type=Path, help="default: build/gds/CELL.gds")
    p.add_argument("--rule", type=float, default=RULE_UM, help="least distance, um (default 2.0)")
    a = p.parse_args(argv)
    under_signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    try:
        if a.cell not in PAIRS:
            raise HardeningError(f"{a.cell} has no sensitive pairs in juxel.hardening.PAIRS")
        db_path = a.lvsdb or lvsdb_path(a.cell)
        rows = check(a.cell, db_path, rule=a.rule, gds=a.gds or gds_path(a.cell))
        if under_signoff:
            n_net = netlist_devices(Path(os.environ["SIGNOFF_NETLIST"]), a.cell)
            n_db = lvsdb_devices(db_path, a.cell)
            if n_net != n_db:
                raise HardeningError(f"$SIGNOFF_NETLIST holds {n_net} devices in {a.cell}, the "
                                     f"lvsdb {n_db}: not the layout measured here")
    except HardeningError as e:
        print(f"hardening: FAIL: {e}", file=sys.stderr)
        return 1
    for na, nb, d, ok in rows:
        print(f"hardening: {a.cell} {na}/{nb} = {d:.3f} um (rule {a.rule:.3f} um) "
              f"{'ok' if ok else 'BELOW RULE'}")
    print(f"{short_name(a.cell)}_min_pair_um = {min(r[2] for r in rows):.3f}")
    return 0 if under_signoff or all(r[3] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
