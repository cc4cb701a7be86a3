"""Datasheet of a Juxel cell: datasheets/CELL.md and a one-page PDF."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

from juxel.views import liberty as L
from juxel.views.lef import LefError, read_macro

ROOT = Path(__file__).resolve().parent.parent.parent
SLEW_NS = 0.3294
# constraints: ours are scalar, found by juxel.characterise with 50 ps (20-80 %) edges; the kit's
# tables are read at their first grid point, the nearest to that
CONSTRAINT_SLEW_NS = 0.0186
LOAD_PF = 0.0234
CORNERS = (("tt", "typ_1p20V_25C"), ("ss", "slow_1p08V_125C"), ("ff", "fast_1p32V_m40C"))
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"

# description; kit reference cell; our pin -> its pin (pins it lacks are left out)
CELLS = {
    "jx_setfilt_1": ("SET filter: Y follows A; a pulse on A of either polarity shorter than the "
                     "filter's rejection width leaves Y at its rail.",
                     "sg13g2_dlygate4sd3_1", {"A": "A", "Y": "X"}),
    "jx_dicelat_1": ("DICE latch with preset and clear, hardened against single-node upsets: "
                     "transparent while GATE is high; SET_B low presets, RESET_B low clears "
                     "(RESET_B wins).",
                     "sg13g2_dlhq_1", {"D": "D", "GATE": "GATE", "Q": "Q"}),
    "jx_dfdiceff_1": ("DICE flip-flop with preset and clear, hardened against single-node upsets, "
                      "with a SET filter on every input: Q takes D at the rising edge of CLK; SET_B "
                      "low presets, RESET_B low clears (RESET_B wins).",
                      "sg13g2_dfrbp_1", {"D": "D", "CLK": "CLK", "RESET_B": "RESET_B", "Q": "Q"}),
}

SLEW_VARS = ("input_net_transition", "constrained_pin_transition", "related_pin_transition",
             "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)
ARCS = ("combinational", "combinational_rise", "combinational_fall", "rising_edge",
        "falling_edge", "preset", "clear")


class DatasheetError(Exception):
    pass


def _label(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# FIGURES

def _point(tb, units, slew_ns=SLEW_NS):
    """(value, interpolated) of a table at slew slew_ns (default SLEW_NS) and load LOAD_PF."""
    xs = []
    for v in tb.variables:
        if v in SLEW_VARS:
            xs.append(slew_ns / units.ns)
        elif v in LOAD_VARS:
            xs.append(LOAD_PF / units.need("pf"))
        else:
            raise L.LibertyError(f"{tb.path}:{tb.line}: {tb.kind}: variable {v or '(none: no '}"
                                 f"{'' if v else 'template)'} is neither a slew nor a load")
    try:
        return tb.at(*xs), False
    except L.LibertyError:
        return tb.lookup(*xs), True


def _edge_words(tt):
    return {"rising_edge": "rise", "falling_edge": "fall", "preset": "preset",
            "clear": "clear"}.get(tt, "")


class Row:
    def __init__(self, key, label, unit):
        self.key, self.label, self.unit = key, label, unit


def rows(lib, cell_name):
    """The figure rows of a cell, from one library (tt): [(Row)] in datasheet order."""
    c = L.cell(lib, cell_name)
    out = []
    pins = L.pins(c)
    for name, p in pins.items():
        for t in p.groups("timing"):
            tt = L.timing_type(t)
            if tt not in ARCS:
                continue
            for r in L.related(t):
                how = _edge_words(tt)
                arc = f"{r}{' (' + how + ')' if how else ''} -> {name}"
                if "when" in t.attrs:
                    arc += f" when {t.attrs['when']}"
                for kind, what in (("cell_rise", "delay rise"), ("cell_fall", "delay fall"),
                                   ("rise_transition", "slew rise"),
                                   ("fall_transition", "slew fall")):
                    if t.groups(kind):
                        out.append(Row(("arc", name, r, tt, t.attrs.get("when"), kind),
                                       f"{arc}, {what}", "ps"))
    words = {"setup": ("setup", "before"), "hold": ("hold", "after"),
             "recovery": ("recovery", "before"), "removal": ("removal", "after")}
    for name, p in pins.items():
        for t in p.groups("timing"):
            tt = L.timing_type(t)
            kind = tt.split("_")[0]
            if tt == "min_pulse_width":
                for k, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
                    if t.groups(k):
                        out.append(Row(("check", name, tuple(L.related(t)), tt, k),
                                       f"pulse width, {name} {level}", "ps"))
            elif kind in words and tt.count("_") == 1:
                ref_edge = tt.split("_")[1].replace("rising", "rises").replace("falling", "falls")
                rel = " ".join(L.related(t))
                for k, e in (("rise_constraint", "rising"), ("fall_constraint", "falling")):
                    if t.groups(k):
                        w, when = words[kind]
                        out.append(Row(("check", name, tuple(L.related(t)), tt, k),
                                       f"{w}, {name} {e} {when} {rel} {ref_edge}", "ps"))
    out.append(Row(("leakage",), "cell leakage", "pW"))
    for name, p in pins.items():
        if "capacitance" in p.attrs:
            out.append(Row(("cap", name), f"capacitance {name}", "fF"))
    return out


def _arc_table(pin, key, m):
    _, _, rel, tt, when, kind = key
    rel = m(rel)
    if rel is None:
        return None
    for t in L.timings(pin, rel, tt):
        if t.attrs.get("when") == when:
            return L.table(t, kind)
    return None


def figure(lib, cell_name, key, pinmap=None):
    """(value in the row's unit, interpolated) of one row in one library, or None where absent.
    pinmap renames our pins to the library cell's (a pin not in it: None)."""
    c = L.cell(lib, cell_name)
    u = L.units(lib)
    m = (lambda n: pinmap.get(n)) if pinmap is not None else (lambda n: n)
    pins = L.pins(c)
    if key[0] == "leakage":
        v = L.attr_float(c, "cell_leakage_power")
        return None if v is None else (v * u.need("pw"), False)
    if key[0] == "cap":
        p = pins.get(m(key[1]))
        v = L.attr_float(p, "capacitance") if p is not None else None
        return None if v is None else (v * u.need("pf") * 1000.0, False)
    pin = pins.get(m(key[1]))
    if pin is None:
        return None
    if key[0] == "arc":
        tb = _arc_table(pin, key, m)
        if tb is None:
            return None
        v, interp = _point(tb, u)
        return v * u.ns * 1000.0, interp
    _, _, rel, tt, k = key
    rel = tuple(m(r) for r in rel)
    for t in L.timings(pin, None, tt):
        if tuple(L.related(t)) == rel:
            tb = L.table(t, k)
            if tb is None:
                return None
            v, interp = _point(tb, u, CONSTRAINT_SLEW_NS)
            return v * u.ns * 1000.0, interp
    return None


def _fmt(fig, unit):
    if fig is None:
        return "-"
    v, interp = fig
    s = f"{v:.2f}" if unit == "fF" else f"{v:.1f}"
    return s + ("*" if interp else "")


# FUNCTION IN WORDS

def _words(e):
    k = e[0]
    if k == "pin":
        return e[1]
    if k == "const":
        return str(e[1])
    if k == "not":
        return f"not {_words(e[1])}" if e[1][0] in ("pin", "const") else f"not ({_words(e[1])})"
    j = {"and": " and ", "or": " or ", "xor": " xor "}[k]
    return j.join(_words(x) if x[0] in ("pin", "not", "const") else f"({_words(x)})"
                  for x in e[1])


def _cond(e):
    if e[0] == "pin":
        return f"{e[1]} is high"
    if e[0] == "not" and e[1][0] == "pin":
        return f"{e[1][1]} is low"
    return f"{_words(e)} holds"


_VAR = {"L": "0", "H": "1", "N": "unchanged", "T": "toggled", "X": "unknown"}


def function(lib, cell_name):
    """[(output pin, words, expression)] from Liberty's function and latch / ff groups."""
    c = L.cell(lib, cell_name)
    out = []
    states = {n: g for g in c.children if g.kind in ("latch", "ff") for n in g.names}
    for name, p in L.pins(c).items():
        f = L.expr(p, "function")
        if f is None:
            continue
        expr = f"{name} = {L.expr_text(f)}"
        state = f[1] if f[0] == "pin" else f[1][1] if f[0] == "not" and f[1][0] == "pin" else None
        g = states.get(state)
        if g is None:
            if f[0] == "pin":
                words = f"{name} follows {f[1]} (a buffer)"
            elif f[0] == "not" and f[1][0] == "pin":
                words = f"{name} is the inverse of {f[1][1]}"
            else:
                words = f"{name} = {_words(f)}"
            out.append((name, words, expr))
            continue
        inv = f[0] == "not"
        if state != g.names[0]:
            inv = not inv  # the function names the inverted state (IQN)
        say = (lambda v: {"0": "1", "1": "0"}.get(v, v)) if inv else (lambda v: v)
        parts = []
        if g.kind == "latch":
            en, data = L.expr(g, "enable"), L.expr(g, "data_in")
            if en is None or data is None:
                raise g.error("latch without enable or data_in")
            d = _words(("not", data) if inv else data)
            parts.append(f"{name} follows {d} while {_cond(en)} and holds while it is not")
        else:
            clk, nxt = L.expr(g, "clocked_on"), L.expr(g, "next_state")
            if clk is None or nxt is None:
                raise g.error("ff without clocked_on or next_state")
            d = _words(("not", nxt) if inv else nxt)
            parts.append(f"{name} takes {d} when {_words(clk)} rises")
        pre, clr = L.expr(g, "preset"), L.expr(g, "clear")
        if pre is not None:
            parts.append(f"{name} = {say('1')} while {_cond(pre)} (preset)")
        if clr is not None:
            parts.append(f"{name} = {say('0')} while {_cond(clr)} (clear)")
        if pre is not None and clr is not None:
            # clear_preset_var1 is the first state's value with both, var2 the second's
            k = 1 if state == g.names[0] else 2
            v1, vk = g.attrs.get("clear_preset_var1"), g.attrs.get(f"clear_preset_var{k}")
            if vk is None:
                parts.append(f"with both: not given (no clear_preset_var{k})")
            else:
                v = _VAR.get(vk, vk)
                v = {"0": "1", "1": "0"}.get(v, v) if f[0] == "not" else v
                wins = " (clear wins)" if v1 == "L" else " (preset wins)" if v1 == "H" else ""
                parts.append(f"with both, {name} = {v}{wins}")
        attrs = ", ".join(f"{k} {g.attrs[k]}" for k in
                          ("enable", "data_in", "clocked_on", "next_state", "preset", "clear",
                           "clear_preset_var1", "clear_preset_var2") if k in g.attrs)
        expr += f"; {g.kind} ({', '.join(g.names)}): {attrs}"
        out.append((name, "; ".join(parts) + ".", expr))
    if not out:
        raise c.error(f"cell {cell_name}: no pin has a function")
    return out


# DELAY AGAINST LOAD

def curve(lib, cell_name, key):
    """(input slew ns, [load fF], [delay ps]) of a delay row at its table's middle input slew."""
    tb = _arc_table(L.pins(L.cell(lib, cell_name))[key[1]], key, lambda n: n)
    u = L.units(lib)
    loads = [k for k, v in enumerate(tb.variables) if v in LOAD_VARS]
    slews = [k for k, v in enumerate(tb.variables) if v in SLEW_VARS]
    if len(loads) != 1 or len(slews) + len(loads) != len(tb.variables):
        have = ", ".join(map(str, tb.variables)) or "none (a scalar table)"
        raise DatasheetError(f"{tb.path}:{tb.line}: {tb.kind} ({tb.template}): variables {have}: "
                             f"the delay-versus-load plot wants a load axis and at most a slew "
                             f"axis")
    load_axis = loads[0]
    loads_ff = [x * u.need("pf") * 1000.0 for x in tb.index[load_axis]]
    if len(tb.index) == 1:
        return None, loads_ff, [v * u.ns * 1000.0 for v in tb.values[0]]
    k = (len(tb.index[1 - load_axis]) - 1) // 2
    slew = tb.index[1 - load_axis][k] * u.ns
    row = tb.values[k] if load_axis == 1 else [r[k] for r in tb.values]
    return slew, loads_ff, [v * u.ns * 1000.0 for v in row]


def curves(libs, cell_name):
    """[(arc label, [(corner, edge, slew ns, [load fF], [delay ps])])], one entry per delay arc
    of tt, in datasheet order."""
    out = {}
    for r in rows(libs["tt"], cell_name):
        if r.key[0] != "arc" or r.key[5] not in ("cell_rise", "cell_fall"):
            continue
        arc = r.label.rsplit(", ", 1)[0]
        edge = "rise" if r.key[5] == "cell_rise" else "fall"
        for corner, _ in CORNERS:
            out.setdefault(arc, []).append((corner, edge, *curve(libs[corner], cell_name, r.key)))
    return list(out.items())


# LEF

def lef_view(path, cell_name):
    """(width um, height um, {pin: (direction, use)}) of MACRO cell_name (juxel.views.lef)."""
    p = Path(path)
    if not p.is_file():
        raise DatasheetError(f"{_label(p)}: no such file (make views copies the LEF)")
    try:
        return read_macro(p, cell_name)
    except LefError as e:
        raise DatasheetError(str(e)) from None


# THE SHEET

def _run(lib):
    c = lib.attrs.get("comment")
    return c if c else "no run named"


def sheet(cell_name, lib_dir, lef_path, pdk_root):
    """Everything the datasheet says, as plain data (both writers read it)."""
    if cell_name not in CELLS:
        raise DatasheetError(f"{cell_name}: no datasheet entry (description and kit reference "
                             f"cell) in juxel.views.datasheet.CELLS")
    desc, kit_cell, pinmap = CELLS[cell_name]
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set: the kit reference figures need the kit")
    paths = {c: Path(lib_dir) / f"juxel_{c}.lib" for c, _ in CORNERS}
    for c, p in paths.items():
        if not p.is_file():
            raise DatasheetError(f"{_label(p)}: no such file (make lib writes it)")
    libs = {c: L.read(p) for c, p in paths.items()}
    kits = {}
    for c, k in CORNERS:
        kp = Path(pdk_root) / KIT_LIB.format(k)
        if not kp.is_file():
            raise DatasheetError(f"{kp}: no such file (the kit's {c} Liberty)")
        kits[c] = L.read(kp)
    tt = libs["tt"]
    c = L.cell(tt, cell_name)
    lpins = L.pins(c)
    w, h, lpin = lef_view(lef_path, cell_name)
    sig = [p for p, (_, use) in lpin.items() if use not in ("POWER", "GROUND")]
    if sorted(sig) != sorted(lpins):
        raise DatasheetError(f"{_label(lef_path)}: signal pins {' '.join(sig)} differ from "
                             f"{_label(paths['tt'])} pins {' '.join(lpins)}")
    u = L.units(tt)
    pin_rows = []
    for name, (d, use) in lpin.items():  # in the LEF's order
        if name not in lpins:
            pin_rows.append((name, f"{d} ({use.lower()}, LEF only)", "-"))
            continue
        p = lpins[name]
        cap = L.attr_float(p, "capacitance")
        pin_rows.append((name, p.attrs.get("direction", "?"),
                         "-" if cap is None else f"{cap * u.need('pf') * 1000.0:.2f}"))
    area = L.attr_float(c, "area")
    lef_area = w * h
    table = []
    for r in rows(tt, cell_name):
        cells = []
        for corner, _ in CORNERS:
            ours = figure(libs[corner], cell_name, r.key)
            if ours is None:
                raise DatasheetError(f"{_label(paths[corner])}: {cell_name} has no figure for "
                                     f"'{r.label}' (tt has it)")
            try:
                kit = figure(kits[corner], kit_cell, r.key, pinmap)
            except L.LibertyError as e:
                raise DatasheetError(f"kit {corner}: {e}")
            cells += [_fmt(ours, r.unit), _fmt(kit, r.unit)]
        table.append((r.label, r.unit, cells))
    kit0 = kits["tt"]
    kit_run = kit0.attrs.get("comment", "no comment")
    if "revision" in kit0.attrs:
        kit_run += f", {kit0.attrs['revision'].strip('$').strip()}"
    return {
        "cell": cell_name, "desc": desc, "kit": kit_cell,
        "sources": (f"{_label(Path(lib_dir))}/juxel_{{tt,ss,ff}}.lib", _label(lef_path)),
        "pins": pin_rows, "function": function(tt, cell_name),
        "area": (area, w, h, lef_area),
        "runs": [(corner, _label(paths[corner]), _run(libs[corner])) for corner, _ in CORNERS],
        "kit_files": "sg13g2_stdcell_{" + ",".join(k for _, k in CORNERS) + "}.lib",
        "kit_run": kit_run, "pinmap": pinmap, "table": table,
        "interp": any(x.endswith("*") for _, _, cs in table for x in cs),
        "curves": curves(libs, cell_name),
    }


def _area_line(area, w, h, lef_area):
    lib_s = "no area attribute" if area is None else f"{area:.4f} um2"
    line = f"Liberty area {lib_s}; LEF SIZE {w:.3f} x {h:.3f} um = {lef_area:.4f} um2"
    if area is None:
        return line + "."
    if abs(area - lef_area) <= 1e-4 * max(1.0, lef_area):
        return line + " (they agree)."
    return line + f" (they differ by {area - lef_area:+.4f} um2)."


def _notes(s):
    mapping = ", ".join(f"{a} as {b}" for a, b in s["pinmap"].items())
    n = [f"Delays and slews at input slew {SLEW_NS} ns and load {LOAD_PF} pF. Constraints: ours "
         f"scalar, found with 50 ps edges on both pins; the kit's at {CONSTRAINT_SLEW_NS} ns on "
         f"each slew axis. Kit: {s['kit']} ({mapping}); '-' where it has no such arc or pin."]
    if s["interp"]:
        n.append("Figures marked * lie off their table's grid: interpolated (bilinear) between "
                 "its grid points.")
    return n


def markdown(s):
    lib_src, lef_src = s["sources"]
    out = [f"Generated by juxel.views.datasheet from {lib_src} and {lef_src}; do not edit by hand "
           f"(make views).", "", f"# {s['cell']}", "", s["desc"], "", "## Pins", "",
           "| pin | direction | capacitance at tt (fF) |", "|---|---|---|"]
    out += [f"| {a} | {b} | {c} |" for a, b, c in s["pins"]]
    out += ["", "## Function", ""]
    for name, words, expr in s["function"]:
        out += [f"- {words}", f"- `{expr}`"]
    out += ["", "## Area", "", _area_line(*s["area"]), "", "## Figures", ""]
    out += [f"- Run {c} ({p}): {r}" for c, p, r in s["runs"]]
    out += [f"- Kit reference: {s['kit']} from the kit's {s['kit_files']} ({s['kit_run']})", ""]
    head = "| figure | unit | " + " | ".join(f"{c} | kit {c}" for c, _ in CORNERS) + " |"
    out += [head, "|---|---|" + "---:|" * (2 * len(CORNERS))]
    out += [f"| {label} | {unit} | " + " | ".join(cells) + " |" for label, unit, cells in s["table"]]
    for n in _notes(s):
        out += ["", n]
    return "\n".join(out) + "\n"


# THE PDF

A4_PT = (595.28, 841.89)
SIDE_PT, TOP_PT = 40.0, 32.0
BODY_PT, SMALL_PT, TABLE_PT = 8.0, 6.5, 7.0
LEAD = 1.18
PINS_SHARE = 0.5   # of the line: pins on the left, function and area on the right
SANS, MONO = "DejaVu Sans", "DejaVu Sans Mono"  # both ship inside matplotlib: no system fonts
PLOT_ROW_PT = 120.0   # one row of delay panels with its titles and tick labels
PANELS_PER_ROW = 4
CORNER_COLOURS = {"tt": "#1f4e9c", "ss": "#c0392b", "ff": "#2e8b3a"}
EDGE_STYLES = {"rise": ("-", "o"), "fall": ("--", "s")}


def _matplotlib():
    try:
        import matplotlib
        from matplotlib.figure import Figure
        from matplotlib.font_manager import FontProperties
        from matplotlib.lines import Line2D
        from matplotlib.textpath import TextToPath
    except ImportError as e:
        raise DatasheetError(f"matplotlib cannot be imported in {sys.executable} ({e}): "
                             f"make setup installs it") from None
    return matplotlib, Figure, FontProperties, Line2D, TextToPath


def _pdf_text(text):
    return str(text).replace("->", "\u2192")


class Page:
    """An A4 figure filled from the top in points; what would run past the foot or a line fails."""

    def __init__(self):
        _, Figure, self.Font, self.Line2D, TextToPath = _matplotlib()
        self.fig = Figure(figsize=(A4_PT[0] / 72.0, A4_PT[1] / 72.0))
        self.measure = TextToPath()
        self.left, self.right = SIDE_PT, A4_PT[0] - SIDE_PT
        self.y = A4_PT[1] - TOP_PT
        self.lowest = self.y

    def font(self, size, bold=False, mono=False):
        return self.Font(family=MONO if mono else SANS, size=size,
                         weight="bold" if bold else "normal")

    def width(self, text, font):
        return self.measure.get_text_width_height_descent(text, font, ismath=False)[0]

    def down(self, dy):
        self.y -= dy
        self.lowest = min(self.lowest, self.y)

    def put(self, x, text, font, ha="left", colour="black"):
        self.fig.text(x / A4_PT[0], self.y / A4_PT[1], text, fontproperties=font, ha=ha,
                      va="baseline", color=colour, parse_math=False)

    def rule(self, x0, x1, y, width=0.5):
        self.fig.add_artist(self.Line2D([x0 / A4_PT[0], x1 / A4_PT[0]],
                                        [y / A4_PT[1], y / A4_PT[1]],
                                        transform=self.fig.transFigure, linewidth=width,
                                        color="black"))

    def wrap(self, text, font, width):
        lines, line = [], ""
        for word in text.split(" "):
            if self.width(word, font) > width:
                raise DatasheetError(f"'{word}' is wider than the datasheet's line")
            trial = f"{line} {word}" if line else word
            if line and self.width(trial, font) > width:
                lines.append(line)
                trial = word
            line = trial
        return lines + [line]

    def para(self, text, size=BODY_PT, bold=False, mono=False, indent=0.0, colour="black",
             after=0.0):
        font = self.font(size, bold, mono)
        for line in self.wrap(_pdf_text(text), font, self.right - self.left - indent):
            self.down(size * LEAD)
            self.put(self.left + indent, line, font, colour=colour)
        self.down(after)

    def heading(self, text):
        self.down(4.0)
        self.para(text, size=10.0, bold=True, after=1.0)

    def table(self, head, rows, right, size=TABLE_PT):
        """head and rows of strings; right: the columns set flush right."""
        plain, bold = self.font(size), self.font(size, bold=True)
        rows = [[_pdf_text(x) for x in r] for r in rows]
        gap = 10.0
        widths = [max([self.width(head[k], bold)] + [self.width(r[k], plain) for r in rows])
                  for k in range(len(head))]
        if sum(widths) + gap * (len(head) - 1) > self.right - self.left:
            raise DatasheetError(f"the table '{head[0]}, ...' is wider than the datasheet's line")
        xs, x = [], self.left
        for w in widths:
            xs.append(x)
            x += w + gap
        end = x - gap
        step = size * LEAD
        self.down(2.0)
        self.rule(self.left, end, self.y)
        for k, (cells, font) in enumerate([(head, bold)] + [(r, plain) for r in rows]):
            self.down(step)
            for col, text in enumerate(cells):
                if col in right:
                    self.put(xs[col] + widths[col], text, font, ha="right")
                else:
                    self.put(xs[col], text, font)
            if k == 0:
                self.rule(self.left, end, self.y - 0.35 * step)
                self.down(0.35 * step)
        self.rule(self.left, end, self.y - 0.35 * step)
        self.down(0.35 * step + 2.0)

    def plot(self, arcs):
        """One panel of delay against load per arc: a colour per corner, a line per edge."""
        n = len(arcs)
        panel_rows = math.ceil(n / PANELS_PER_ROW)
        cols = math.ceil(n / panel_rows)
        legend_pt, title_pt, foot_pt, tick_pt, gap_pt = 14.0, 12.0, 24.0, 28.0, 12.0
        self.down(legend_pt)
        legend_y = self.y
        slots = max(cols, 3)  # one or two panels keep a third of the line each
        width = (self.right - self.left - tick_pt - (slots - 1) * (tick_pt + gap_pt)) / slots
        height = PLOT_ROW_PT - title_pt - foot_pt
        for k, (arc, lines) in enumerate(arcs):
            row, col = divmod(k, cols)
            x0 = self.left + tick_pt + col * (width + tick_pt + gap_pt)
            top = legend_y - row * PLOT_ROW_PT - title_pt
            ax = self.fig.add_axes([x0 / A4_PT[0], (top - height) / A4_PT[1],
                                    width / A4_PT[0], height / A4_PT[1]])
            for corner, edge, _, loads, delays in lines:
                style, marker = EDGE_STYLES[edge]
                ax.plot(loads, delays, linestyle=style, marker=marker, markersize=3,
                        linewidth=1.0, color=CORNER_COLOURS[corner])
            ax.axvline(LOAD_PF * 1000.0, color="grey", linewidth=0.6, linestyle=":")
            ax.set_title(_pdf_text(arc), fontsize=7.5, pad=3)
            ax.tick_params(labelsize=6.5, length=2.5, pad=1.5)
            ax.set_xlabel("load (fF)", fontsize=7, labelpad=1.5)
            if col == 0:
                ax.set_ylabel("delay (ps)", fontsize=7, labelpad=1.5)
            ax.grid(True, linewidth=0.3, color="#cccccc")
        handles = [self.Line2D([], [], color=CORNER_COLOURS[c], linewidth=1.0) for c, _ in CORNERS]
        handles += [self.Line2D([], [], color="black", linestyle=s, marker=m, markersize=3,
                                linewidth=1.0) for s, m in EDGE_STYLES.values()]
        handles.append(self.Line2D([], [], color="grey", linewidth=0.6, linestyle=":"))
        labels = [c for c, _ in CORNERS] + list(EDGE_STYLES) + [f"table load {LOAD_PF} pF"]
        self.fig.legend(handles, labels, loc="lower left", ncols=len(labels), frameon=False,
                        fontsize=7, handlelength=2.2, columnspacing=1.4, borderaxespad=0.0,
                        bbox_to_anchor=(self.left / A4_PT[0], legend_y / A4_PT[1]))
        self.down(panel_rows * PLOT_ROW_PT)


def page(s):
    """The datasheet laid out on one A4 figure; DatasheetError where it runs past the page."""
    lib_src, lef_src = s["sources"]
    paper = Page()
    paper.para(s["cell"], size=16.0, bold=True, after=2.0)
    paper.para(s["desc"], size=9.0)
    paper.para(f"Generated by juxel.views.datasheet from {lib_src} and {lef_src}.",
               size=SMALL_PT, colour="#555555")
    # two columns
    top, left, right = paper.y, paper.left, paper.right
    paper.right = left + PINS_SHARE * (right - left)
    paper.heading("Pins")
    paper.table(["pin", "direction", "capacitance at tt (fF)"], s["pins"], right={2})
    foot = paper.y
    paper.y, paper.left, paper.right = top, paper.right + 14.0, right
    paper.heading("Function")
    for name, words, expr in s["function"]:
        paper.para(words)
        paper.para(expr, size=7.5, mono=True, indent=8.0)
    paper.heading("Area")
    paper.para(_area_line(*s["area"]))
    paper.y, paper.left = min(foot, paper.y), left
    paper.heading("Figures")
    for c, p, r in s["runs"]:
        paper.para(f"Run {c} ({p}): {r}", size=SMALL_PT)
    paper.para(f"Kit reference: {s['kit']} from the kit's {s['kit_files']} ({s['kit_run']})",
               size=SMALL_PT)
    head = ["figure", "unit"] + [x for c, _ in CORNERS for x in (c, f"kit {c}")]
    paper.table(head, [[label, unit] + cells for label, unit, cells in s["table"]],
                right=set(range(2, len(head))))
    for n in _notes(s):
        paper.para(n, size=SMALL_PT, after=1.0)
    slews = sorted({f"{slew:g} ns" for _, lines in s["curves"] for _, _, slew, _, _ in lines
                    if slew is not None})
    at = f" at the middle input slew ({', '.join(slews)})" if slews else ""
    paper.heading(f"Delay against load{at}")
    paper.plot(s["curves"])
    if paper.lowest < TOP_PT:
        raise DatasheetError(f"the datasheet of {s['cell']} runs {TOP_PT - paper.lowest:.0f} pt "
                             f"past the foot of one A4 page")
    return paper.fig


PAGE_RE = re.compile(rb"/Type\s*/Page(?![A-Za-z])")


def pdf_pages(data):
    return len(PAGE_RE.findall(data))


def make_pdf(s, pdf_path):
    """page(s) saved to pdf_path (through a temporary file); the file read back: one page."""
    matplotlib = _matplotlib()[0]
    partial = Path(str(pdf_path) + ".partial")
    # rc_context: a user's matplotlibrc changes neither the fonts nor their embedding
    with matplotlib.rc_context({"pdf.fonttype": 42, "pdf.compression": 6, "axes.linewidth": 0.6}):
        fig = page(s)
        try:
            try:
                # no CreationDate: the same sheet gives the same bytes
                fig.savefig(partial, format="pdf",
                            metadata={"Creator": "juxel.views.datasheet", "CreationDate": None})
            except Exception as e:
                raise DatasheetError(f"{_label(pdf_path)}: the PDF cannot be written: "
                                     f"{type(e).__name__}: {e}") from None
            data = partial.read_bytes() if partial.is_file() else b""
            if not data.startswith(b"%PDF"):
                raise DatasheetError(f"matplotlib wrote {len(data)} bytes that are no PDF")
            n = pdf_pages(data)
            if n != 1:
                raise DatasheetError(f"{_label(pdf_path)}: the datasheet runs to {n} pages, "
                                     f"one wanted")
            try:
                partial.replace(pdf_path)
            except OSError as e:
                raise DatasheetError(f"{_label(pdf_path)}: the PDF cannot be written: "
                                     f"{type(e).__name__}: {e}") from None
        except DatasheetError:
            if partial.is_file():
                partial.unlink()
            raise


def write(cell_name, lib_dir=None, lef=None, md=None, pdf=None, pdk_root=None):
    lib_dir = Path(lib_dir) if lib_dir else ROOT / "lib"
    lef = Path(lef) if lef else ROOT / "lef" / f"{cell_name}.lef"
    md = Path(md) if md else ROOT / "datasheets" / f"{cell_name}.md"
    pdf = Path(pdf) if pdf else ROOT / "build" / "datasheets" / f"{cell_name}.pdf"
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    try:
        try:
            pdf.parent.mkdir(parents=True, exist_ok=True)
        except OSError as e:
            raise DatasheetError(f"{_label(pdf.parent)}: no folder for the PDF: {e.strerror}")
        s = sheet(cell_name, lib_dir, lef, pdk_root)
        make_pdf(s, pdf)
    except Exception:
        if pdf.is_file():
            pdf.unlink()  # no stale sheet stands for a failed one
        raise
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text(markdown(s))
    return md, pdf


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m juxel.views.datasheet",
                                 description="datasheet of a cell from Liberty and LEF")
    ap.add_argument("cell")
    ap.add_argument("--lib-dir", default=None, help="folder of juxel_{tt,ss,ff}.lib (lib/)")
    ap.add_argument("--lef", default=None)
    ap.add_argument("--md", default=None)
    ap.add_argument("--pdf", default=None)
    a = ap.parse_args(argv)
    try:
        md, pdf = write(a.cell, a.lib_dir, a.lef, a.md, a.pdf)
    except (DatasheetError, L.LibertyError, OSError) as e:
        print(f"datasheet: {a.cell}: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"datasheet: {a.cell}: {_label(md)} {_label(pdf)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
