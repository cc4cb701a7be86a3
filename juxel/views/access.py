import re
import sys
from pathlib import Path

import klayout.db as db

# BLOCK ROUTER MODEL
# OpenROAD's pin access as the block meets it on ihp-sg13g2 (note "Block pin access"): a Via1_XX
# on a Metal2 track inside the Metal1 pin, whose pads and one Metal2 probe keep the spacing rules
# from every shape of the cell that is not the pin's own, and its cut V1.b from every Via1
TRACK_PITCH = 0.42          # Metal2 tracks of the platform's make_tracks.tcl, not the LEF pitch
VIA1_CUT = 0.095            # half sizes of Via1_XX in the platform's technology LEF
VIA1_M1 = (0.145, 0.105)
VIA1_M2 = (0.145, 0.100)
PROBE = 0.70                # three Metal2 widths and the 0.10 um end extension
M2_HALF = 0.10
M1_SPACE, M2_SPACE, V1_SPACE = 0.18, 0.21, 0.22
OFFSET_STEP = 0.005         # the manufacturing grid
LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
NM = 1000


class AccessError(Exception):
    pass


# LEF
def read_macro(path, cell):
    """{"size": (w, h), "pins": {name: (use, {layer: Region})}, "obs": {layer: Region}} of MACRO
    cell, in nm; AccessError on a missing file or macro, or on a line it does not read."""
    p = Path(path)
    if not p.is_file():
        raise AccessError(f"{p}: no such file")
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", p.read_text(),
                  re.M | re.S)
    if not m:
        raise AccessError(f"{p.name}: no MACRO {cell}")
    out = {"size": None, "pins": {}, "obs": None}
    shapes, layer, pin, use = None, None, None, "SIGNAL"
    for n, raw in enumerate(m.group(1).splitlines(), start=m.string[:m.start(1)].count("\n") + 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        word = line.split()[0]
        if shapes is not None:
            if word == "LAYER":
                layer = line.split()[1]
                if layer not in LAYERS:
                    raise AccessError(f"{p.name}:{n}: layer {layer} is not one of {', '.join(LAYERS)}")
                continue
            if word in ("RECT", "POLYGON"):
                if layer is None:
                    raise AccessError(f"{p.name}:{n}: a shape before any LAYER")
                shapes[layer].insert(_shape(line, p.name, n))
                continue
            if line == "END":
                shapes, layer = None, None
                continue
            raise AccessError(f"{p.name}:{n}: unread line '{line}'")
        if word == "PIN":
            pin, use = line.split()[1], "SIGNAL"
        elif word == "USE" and pin:
            use = line.split()[1]
        elif word == "PORT" and pin:
            regions = out["pins"].setdefault(pin, (use, {k: db.Region() for k in LAYERS}))[1]
            out["pins"][pin] = (use, regions)
            shapes = regions
        elif word == "OBS":
            out["obs"] = out["obs"] or {k: db.Region() for k in LAYERS}
            shapes = out["obs"]
        elif word == "END" and pin and line.split()[1:] == [pin]:
            pin = None
        elif word == "SIZE":
            s = re.fullmatch(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", line)
            if not s:
                raise AccessError(f"{p.name}:{n}: unread line '{line}'")
            out["size"] = (round(float(s.group(1)) * NM), round(float(s.group(2)) * NM))
        elif word not in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE", "DIRECTION", "SHAPE"):
            raise AccessError(f"{p.name}:{n}: unread line '{line}'")
    if out["size"] is None:
        raise AccessError(f"{p.name}: MACRO {cell} has no SIZE")
    if out["obs"] is None:
        out["obs"] = {k: db.Region() for k in LAYERS}
    return out


def _shape(line, name, n):
    v = line.rstrip(";").split()
    try:
        xy = [round(float(t) * NM) for t in v[1:]]
    except ValueError:
        raise AccessError(f"{name}:{n}: unread line '{line}'") from None
    if v[0] == "RECT" and len(xy) == 4:
        return db.Box(*xy)
    if v[0] == "POLYGON" and len(xy) >= 6 and len(xy) % 2 == 0:
        return db.Polygon([db.Point(xy[i], xy[i + 1]) for i in range(0, len(xy), 2)])
    raise AccessError(f"{name}:{n}: unread line '{line}'")


# ACCESS POINTS
def _box(x, y, hx, hy):
    return db.Region(db.Box(round(x - hx), round(y - hy), round(x + hx), round(y + hy)))


def _clear(r, other, space):
    return (r & other).is_empty() and r.separation_check(other, round(space * NM)).is_empty()


def access_points(macro, pin, offset):
    """Via1 centres (x, y) in nm on pin with their Metal2 pads, where the pads and at least one
    probe keep the spacing rules from every other shape of the cell; tracks at offset + 0.42 j um."""
    use, own = macro["pins"][pin]
    if own["Metal1"].is_empty():
        raise AccessError(f"pin {pin}: no Metal1")
    other = {k: macro["obs"][k].dup() for k in LAYERS}
    for name, (_, r) in macro["pins"].items():
        if name != pin:
            for k in LAYERS:
                other[k] += r[k]
    m1 = own["Metal1"].merged()
    pitch, off = round(TRACK_PITCH * NM), round(offset * NM)
    out = []
    for piece in m1.decompose_trapezoids_to_region().each():
        b = piece.bbox()
        y = (b.bottom + b.top) / 2
        x = off + pitch * -(-(b.left - off) // pitch)
        while x <= b.right:
            if _via_ok(x, y, m1, own, other):
                out.append((x, y))
            x += pitch
    return sorted(set(out))


def _via_ok(x, y, m1, own, other):
    cut = _box(x, y, VIA1_CUT * NM, VIA1_CUT * NM)
    if not (cut - m1).is_empty():
        return False
    # the cell's own cuts too: V1.b holds between the cuts of one net
    if not _clear(cut, other["Via1"] + own["Via1"], V1_SPACE):
        return False
    pad1 = _box(x, y, VIA1_M1[0] * NM, VIA1_M1[1] * NM)
    pad2 = _box(x, y, VIA1_M2[0] * NM, VIA1_M2[1] * NM)
    if not _clear(pad1 - m1, other["Metal1"], M1_SPACE) or not _clear(pad2, other["Metal2"], M2_SPACE):
        return False
    w, L = M2_HALF * NM, PROBE * NM
    probes = [db.Box(round(x - w), round(y), round(x + w), round(y + L)),
              db.Box(round(x - w), round(y - L), round(x + w), round(y)),
              db.Box(round(x), round(y - w), round(x + L), round(y + w)),
              db.Box(round(x - L), round(y - w), round(x), round(y + w))]
    return any(_clear(db.Region(p), other["Metal2"], M2_SPACE) for p in probes)


def _apart(a, b):
    """Two pins' Via1 pads keep Mn.b on Metal2 and M1.b on Metal1."""
    return _clear(_box(*a, VIA1_M2[0] * NM, VIA1_M2[1] * NM), _box(*b, VIA1_M2[0] * NM, VIA1_M2[1] * NM),
                  M2_SPACE) and \
        _clear(_box(*a, VIA1_M1[0] * NM, VIA1_M1[1] * NM), _box(*b, VIA1_M1[0] * NM, VIA1_M1[1] * NM), M1_SPACE)


def _pattern(points, names, chosen=()):
    if len(chosen) == len(names):
        return list(chosen)
    for pt in points[names[len(chosen)]]:
        if all(_apart(pt, q) for q in chosen):
            found = _pattern(points, names, chosen + (pt,))
            if found:
                return found
    return None


def no_access(macro, offsets=None):
    """[(offset um, what)] where a signal pin has no access point, or no access points of all the
    signal pins keep apart from one another; offsets default to every 5 nm of one track pitch."""
    if offsets is None:
        offsets = [i * OFFSET_STEP for i in range(round(TRACK_PITCH / OFFSET_STEP))]
    names = sorted(n for n, (use, _) in macro["pins"].items() if use == "SIGNAL")
    if not names:
        raise AccessError("no signal pin")
    out = []
    for off in offsets:
        points = {n: access_points(macro, n, off) for n in names}
        bare = [n for n in names if not points[n]]
        if bare:
            out += [(off, n) for n in bare]
        elif _pattern(points, names) is None:
            out.append((off, "no pattern"))
    return out


def main(argv=None):
    a = sys.argv[1:] if argv is None else argv
    if len(a) != 2:
        print("usage: python -m juxel.views.access LEF CELL", file=sys.stderr)
        return 2
    try:
        bad = no_access(read_macro(*a))
    except AccessError as e:
        print(f"access: FAIL: {e}", file=sys.stderr)
        return 1
    for off, what in bad:
        print(f"access: {a[1]}: offset {off:.3f} um: {what}")
    print(f"access: {a[1]}: {'FAIL' if bad else 'PASS'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
