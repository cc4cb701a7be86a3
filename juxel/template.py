"""Template checks of a generated cell's GDS and netlist."""
import math
import re
import sys
from pathlib import Path

import klayout.db as db
import yaml

ROOT = Path(__file__).resolve().parent.parent
POWER = ("VDD", "VSS")
LANDING_NM = 190  # Via1 landing box edge
LAYER_NAMES = {(10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4", (67, 0): "Metal5"}


def load_template(template_path="spec/template.yaml"):
    p = Path(template_path)
    if not p.is_absolute() and not p.exists():
        p = ROOT / p
    return yaml.safe_load(p.read_text())


def _nm(um):
    return int(round(um * 1000))


def _x(value, w_nm):
    """Template x coordinate (number, 'W' or 'W+-number') in nm for a cell W nm wide."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return _nm(value)
    m = re.fullmatch(r"\s*W\s*(?:([+-])\s*([0-9.]+))?\s*", str(value))
    if not m:
        raise ValueError(f"template: cannot read x coordinate {value!r}")
    off = _nm(float(m.group(2))) if m.group(2) else 0
    return w_nm + (off if m.group(1) != "-" else -off)


def _box(x, y, w_nm):
    return db.Box(_x(x[0], w_nm), _nm(y[0]), _x(x[1], w_nm), _nm(y[1]))


def _um(box):
    return f"x {box.left / 1000:g}..{box.right / 1000:g} y {box.bottom / 1000:g}..{box.top / 1000:g}"


def upper_metal(t):
    """([(layer, datatype)], y_lo_nm, y_hi_nm) of the template's upper_metal band; ValueError when
    it is missing or garbled."""
    um = t.get("upper_metal")
    if not isinstance(um, dict):
        raise ValueError("template has no upper_metal band")
    gds, y = um.get("gds"), um.get("y_um")
    if not (isinstance(gds, list) and gds and all(
            isinstance(g, list) and len(g) == 2 and all(type(n) is int for n in g) for g in gds)):
        raise ValueError(f"template upper_metal gds must be a list of [layer, datatype], not {gds!r}")
    if not (isinstance(y, list) and len(y) == 2
            and all(isinstance(n, (int, float)) and not isinstance(n, bool) for n in y) and y[0] < y[1]):
        raise ValueError(f"template upper_metal y_um must be [low, high] in um, not {y!r}")
    return [tuple(g) for g in gds], _nm(y[0]), _nm(y[1])


def check_gds(gds_path, cell_name, template_path="spec/template.yaml"):
    t = load_template(template_path)
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise FileNotFoundError(f"no such GDS: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except Exception as e:  # klayout raises RuntimeError on a garbled stream
        return [f"{gds_path}: cannot read as GDS: {str(e).splitlines()[0]}"]
    if abs(layout.dbu - 0.001) > 1e-12:
        return [f"{gds_path}: database unit {layout.dbu} um, template needs 0.001 um"]
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"{gds_path}: no cell {cell_name}"]

    def shapes(gds):
        return cell.begin_shapes_rec(layout.layer(int(gds[0]), int(gds[1])))

    def region(gds):
        return db.Region(shapes(gds)).merged()

    def covers(reg, box):
        return (db.Region(box) - reg).is_empty()

    v = []
    height = _nm(t["height_um"])
    site = _nm(t["width_multiple_um"])

    # boundary: exactly one box 0..W x 0..height
    bnd = db.Region(shapes(t["boundary"]["gds"]))
    if bnd.count() != 1 or not bnd.is_box():
        return v + [f"prBoundary {t['boundary']['gds']}: {bnd.count()} shape(s), need exactly one box"]
    b = bnd.bbox()
    w = b.right
    if b.left != 0 or b.bottom != 0 or b.top != height:
        v.append(f"prBoundary is {_um(b)}, need x 0..W y 0..{t['height_um']}")
    if w <= 0 or w % site:
        v.append(f"prBoundary width {w / 1000:g} um is not a positive multiple of {site / 1000:g} um")
    if w <= 0:
        return v

    # rails
    m1 = region(t["rails"]["gds"])
    for name in POWER:
        r = t["rails"][name]
        box = _box(r["x_um"], r["y_um"], w)
        if not covers(m1, box):
            v.append(f"{name} rail: Metal1 does not cover {_um(box)}")

    # tap strips and their implant / well
    nwell = region(t["nwell"]["gds"])
    psd = region(t["psd"]["gds"])
    for name, inside, what in (("ptap", psd, "pSD"), ("ntap", nwell, "NWell")):
        s = t["taps"][name]
        box = _box(s["x_um"], s["y_um"], w)
        if not covers(region(s["gds"]), box):
            v.append(f"{name}: Activ does not cover {_um(box)}")
        if not covers(inside, box):
            v.append(f"{name}: strip {_um(box)} not inside {what}")

    # NWell: exactly one box
    nbox = _box(t["nwell"]["x_um"], t["nwell"]["y_um"], w)
    if not (nwell ^ db.Region(nbox)).is_empty():
        got = ", ".join(_um(p.bbox()) for p in nwell.each()) or "none"
        v.append(f"NWell must be exactly {_um(nbox)}; found {got}")

    # pSD: covers both bands, nothing outside them
    bands = db.Region()
    for y in t["psd"]["y_um"]:
        box = _box(t["psd"]["x_um"], y, w)
        bands.insert(box)
        if not covers(psd, box):
            v.append(f"pSD does not cover {_um(box)}")
    for p in (psd - bands).each():
        v.append(f"pSD outside its bands at {_um(p.bbox())}")

    # pins, labels, Via1 landings
    pin_cfg = t["pins"]
    gx, gy = _nm(pin_cfg["grid_x_um"]), _nm(pin_cfg["grid_y_um"])
    y_lo, y_hi = (_nm(y) for y in pin_cfg["y_range_um"])
    labels = [(tx.string, tx.x, tx.y) for tx in db.Texts(shapes(pin_cfg["label_gds"])).each()]
    pins = list(region(pin_cfg["pin_gds"]).each())
    half = LANDING_NM // 2
    used = [False] * len(labels)
    for pin in pins:
        where = _um(pin.bbox())
        names = []
        for i, (s, x, y) in enumerate(labels):
            if pin.inside(db.Point(x, y)):
                names.append(s)
                used[i] = True
        if not names:
            v.append(f"Metal1.pin at {where} has no label on {pin_cfg['label_gds']}")
            continue
        if len(set(names)) > 1:
            v.append(f"Metal1.pin at {where} has several labels: {' '.join(sorted(set(names)))}")
        if set(names) <= set(POWER):
            continue
        pr = db.Region(pin)
        bb = pin.bbox()
        found = False
        for i in range(math.floor(bb.left / gx), math.ceil(bb.right / gx) + 1):
            for j in range(math.ceil(y_lo / gy), math.floor(y_hi / gy) + 1):
                land = db.Box(i * gx - half, j * gy - half, i * gx + half, j * gy + half)
                if covers(pr, land) and covers(m1, land):
                    found = True
        if not found:
            v.append(f"pin {names[0]} at {where}: no Via1 landing {LANDING_NM / 1000:g} um square "
                     f"on grid {gx / 1000:g} x {gy / 1000:g} um at y {y_lo / 1000:g}..{y_hi / 1000:g} "
                     f"inside the pin and Metal1")
    for (s, x, y), u in zip(labels, used):
        if not u:
            v.append(f"label {s} at x {x / 1000:g} y {y / 1000:g} is not on a Metal1.pin shape")
    texts = [s for s, _, _ in labels if s not in POWER]
    for s in sorted({s for s in texts if texts.count(s) > 1}):
        v.append(f"label {s} used {texts.count(s)} times")

    # upper metal inside the band that a block's power via stacks leave free
    try:
        layers, lo, hi = upper_metal(t)
    except ValueError as e:
        return v + [str(e)]
    for gds in layers:
        metal = region(gds)
        if metal.is_empty():
            continue
        bb = metal.bbox()
        outside = metal - db.Region(db.Box(bb.left - 1, lo, bb.right + 1, hi))
        name = LAYER_NAMES.get(gds, "layer")
        for p in outside.each():
            v.append(f"{name} {gds[0]}/{gds[1]} outside the upper_metal band y {lo / 1000:g}.."
                     f"{hi / 1000:g} um at {_um(p.bbox())}")
    return v


_UNITS = {"": 1.0, "u": 1e-6, "n": 1e-9}


def _length_m(text, params):
    """L value to metres: number with unit u/n or plain metres, or a .param name; None if not."""
    text = text.strip("{}'\"").lower()
    if text in params:
        text = params[text]
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([un]?)", text)
    return float(m.group(1)) * _UNITS[m.group(2)] if m else None


def check_devices(spice_path, template_path="spec/template.yaml"):
    t = load_template(template_path)
    allowed = [d.lower() for d in t["devices"]]
    l_min = t["min_length_um"] * 1e-6
    path = Path(spice_path)
    text = path.read_text(errors="replace")  # FileNotFoundError on a missing file
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.split("$ ")[0].split(";")[0].strip() if not raw.lstrip().startswith("*") else ""
        if s.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
        elif s:
            lines.append((n, s))
    subckts, params = set(), {}
    for _, s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            subckts.add(low.split()[1])
        elif low.startswith(".param"):
            for k, val in re.findall(r"(\w+)\s*=\s*(\S+)", low[6:]):
                params[k] = val.strip("{}'\"")
    v, mos = [], 0
    for n, s in lines:
        where = f"{path.name}:{n}"
        tok = re.sub(r"\s*=\s*", "=", s).split()
        kind = tok[0][0].upper()
        if kind == ".":
            continue
        pos = [x for x in tok[1:] if "=" not in x]
        kw = dict(x.lower().split("=", 1) for x in tok[1:] if "=" in x)
        if kind in "CR":
            if len(pos) < 3:
                v.append(f"{where}: cannot parse element line: {s}")
            continue
        if kind not in "MX":
            v.append(f"{where}: element {tok[0]} is not a MOS device (only {', '.join(allowed)}): {s}")
            continue
        if (kind == "M" and len(pos) != 5) or (kind == "X" and len(pos) < 2):
            v.append(f"{where}: cannot parse device line: {s}")
            continue
        model = pos[-1].lower()
        if kind == "X" and model in subckts:
            continue
        mos += 1
        if model not in allowed:
            v.append(f"{where}: {tok[0]} model {pos[-1]} not allowed (only {', '.join(allowed)})")
            continue
        if "l" not in kw:
            v.append(f"{where}: {tok[0]} has no L: {s}")
            continue
        length = _length_m(kw["l"], params)
        if length is None:
            v.append(f"{where}: {tok[0]} L = {kw['l']} cannot be read as a length")
        elif length < l_min * (1 - 1e-9):
            v.append(f"{where}: {tok[0]} L = {length * 1e6:g} um below {t['min_length_um']} um")
    if mos == 0 and not v:
        v.append(f"{path.name}: no MOS device found")
    return v


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (2, 3):
        print("usage: python -m juxel.template GDS CELL [SPICE]", file=sys.stderr)
        return 2
    try:
        v = check_gds(args[0], args[1])
        if len(args) == 3:
            v += check_devices(args[2])
    except FileNotFoundError as e:
        print(f"template: {e}", file=sys.stderr)
        return 2
    for line in v:
        print(f"{args[1]}: {line}")
    if not v:
        print(f"{args[1]}: template checks passed (0 violations)")
    return 1 if v else 0


if __name__ == "__main__":
    sys.exit(main())
