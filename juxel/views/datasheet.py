"""Datasheet of a Juxel cell from its Liberty files and LEF: datasheets/CELL.md and a one-page PDF.

Contract
  in : LIBDIR/juxel_{tt,ss,ff}.lib (default lib/), each holding CELL; LEF (default lef/CELL.lef);
       the kit's Liberty for the reference cell of CELLS (sg13g2_dlygate4sd3_1, sg13g2_dlhq_1,
       sg13g2_dfrbp_1 beside jx_setfilt_1, jx_dicelat_1, jx_dfdiceff_1),
       $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/
       sg13g2_stdcell_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib for tt, ss, ff.
  out: MD (default datasheets/CELL.md, committed; its first line names its generator and sources),
       build/datasheets/CELL.ms (groff ms + tbl source) and PDF (default build/datasheets/CELL.pdf,
       one page, from `groff -t -ms -Tpdf`).
  Content: title and one-line description; pins (Liberty direction, capacitance at tt in fF; the
       LEF's power pins added); function from Liberty (function, latch or ff group) in words and as
       the expression; area from Liberty and from the LEF SIZE; the figures at tt, ss and ff beside
       the kit reference cell's at the same corner: each delay arc's rise and fall delay and output
       slew at input slew 0.3294 ns and load 0.0234 pF (ps), each setup, hold, recovery, removal
       and pulse width (ps; a table at 0.0186 ns on each slew axis), cell leakage (pW), pin
       capacitances (fF); a line naming the run that made each corner's figures (the library's
       comment attribute, or "no run named").
  Invariants: a figure off its table's grid is interpolated (bilinear, inside the grid only) and
       marked "*"; a kit figure is "-" where the reference cell has no such arc or pin; every
       corner file holds every arc of tt's.
  Faults (DatasheetError or LibertyError; the CLI prints one line, exit 1, and writes no MD and
       no PDF, and removes a stale PDF): a missing Liberty file, cell or LEF, no PDK_ROOT, a cell
       with no entry in CELLS, pins of the LEF and Liberty that differ, no groff or no pdf device
       (Debian package groff), a PDF that is empty, not a PDF or not one page.
  python -m juxel.views.datasheet CELL [--lib-dir DIR] [--lef LEF] [--md MD] [--pdf PDF]
"""
import argparse
import os
import re
import shutil
import subprocess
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


# --- figures ------------------------------------------------------------------------------------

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
        _, _, rel, tt, when, kind = key
        rel = m(rel)
        if rel is None:
            return None
        for t in L.timings(pin, rel, tt):
            if t.attrs.get("when") == when:
                tb = L.table(t, kind)
                if tb is None:
                    return None
                v, interp = _point(tb, u)
                return v * u.ns * 1000.0, interp
        return None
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


# --- function in words ------------------------------------------------------------------------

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


# --- LEF ----------------------------------------------------------------------------------------

def lef_view(path, cell_name):
    """(width um, height um, {pin: (direction, use)}) of MACRO cell_name (juxel.views.lef)."""
    p = Path(path)
    if not p.is_file():
        raise DatasheetError(f"{_label(p)}: no such file (make views copies the LEF)")
    try:
        return read_macro(p, cell_name)
    except LefError as e:
        raise DatasheetError(str(e)) from None


# --- the sheet ----------------------------------------------------------------------------------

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


def _g(text):
    """groff-safe text: backslashes, leading dots and quotes, the arrow."""
    t = str(text).replace("\\", "\\e").replace("->", "\\(->")
    t = t.encode("ascii", "replace").decode()
    return "\\&" + t if t[:1] in (".", "'") else t


def groff(s):
    lib_src, lef_src = s["sources"]
    tab = "@"
    for label, unit, cells in s["table"]:
        if tab in label or any(tab in c for c in cells):
            raise DatasheetError(f"'{tab}' in a table cell: {label}")
    out = [f'.\\" Generated by juxel.views.datasheet from {lib_src} and {lef_src}; do not edit.',
           ".nr PS 8", ".nr VS 9.5", ".nr PO 0.6i", ".nr LL 7.1i", ".nr HM 0.4i", ".nr FM 0.4i",
           ".ds CH", ".nh", ".TL", _g(s["cell"]), ".LP", _g(s["desc"]), ".br",
           _g(f"Generated by juxel.views.datasheet from {lib_src} and {lef_src}."),
           ".SH", "Pins", ".LP", ".TS", f"tab({tab});", "l l r.",
           f"pin{tab}direction{tab}capacitance at tt (fF)", "_"]
    out += [tab.join(_g(x) for x in row) for row in s["pins"]]
    out += [".TE", ".SH", "Function", ".LP"]
    for name, words, expr in s["function"]:
        out += [_g(words), ".br", ".ft CR", _g(expr), ".ft R", ".br"]
    out += [".SH", "Area", ".LP", _g(_area_line(*s["area"])), ".SH", "Figures", ".LP"]
    for c, p, r in s["runs"]:
        out += [_g(f"Run {c} ({p}): {r}"), ".br"]
    out += [_g(f"Kit reference: {s['kit']} from the kit's {s['kit_files']} ({s['kit_run']})"),
            ".TS", f"tab({tab});", "l l" + " r" * (2 * len(CORNERS)) + "."]
    out.append(tab.join(["figure", "unit"] + [x for c, _ in CORNERS for x in (c, f"kit {c}")]))
    out.append("_")
    out += [tab.join([_g(label), unit] + [_g(c) for c in cells]) for label, unit, cells in
            s["table"]]
    out += [".TE", ".LP"]
    for n in _notes(s):
        out += [_g(n), ".br"]
    return "\n".join(out) + "\n"


PAGE_RE = re.compile(rb"/Type\s*/Page(?![A-Za-z])")


def pdf_pages(data):
    return len(PAGE_RE.findall(data))


def make_pdf(ms_path, pdf_path):
    """groff -t -ms -Tpdf ms_path into pdf_path (through a temporary file); checks one page."""
    if shutil.which("groff") is None:
        raise DatasheetError("groff not found (Debian package groff)")
    tmp = Path(str(pdf_path) + ".tmp")
    with open(tmp, "wb") as f:
        r = subprocess.run(["groff", "-t", "-ms", "-Tpdf", "-dpaper=a4", "-P-pa4", str(ms_path)],
                           stdout=f, stderr=subprocess.PIPE, text=False, timeout=120)
    err = r.stderr.decode(errors="replace").strip()
    data = tmp.read_bytes()
    try:
        if r.returncode != 0 or err:  # a warning (a table too wide, say) fails too
            first = err.splitlines()[0] if err else f"exit {r.returncode}"
            hint = (" (no pdf device or ms macros here: Debian package groff)"
                    if "DESC" in err or "macro file" in err else "")
            raise DatasheetError(f"groff -Tpdf failed: {first}{hint}")
        if not data.startswith(b"%PDF"):
            raise DatasheetError(f"groff -Tpdf wrote {len(data)} bytes that are no PDF")
        n = pdf_pages(data)
        if n != 1:
            raise DatasheetError(f"{_label(ms_path)}: the datasheet runs to {n} pages, one wanted")
    except DatasheetError:
        tmp.unlink(missing_ok=True)
        raise
    tmp.replace(pdf_path)


def write(cell_name, lib_dir=None, lef=None, md=None, pdf=None, pdk_root=None):
    lib_dir = Path(lib_dir) if lib_dir else ROOT / "lib"
    lef = Path(lef) if lef else ROOT / "lef" / f"{cell_name}.lef"
    md = Path(md) if md else ROOT / "datasheets" / f"{cell_name}.md"
    pdf = Path(pdf) if pdf else ROOT / "build" / "datasheets" / f"{cell_name}.pdf"
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    pdf.parent.mkdir(parents=True, exist_ok=True)
    try:
        s = sheet(cell_name, lib_dir, lef, pdk_root)
        ms = pdf.with_suffix(".ms")
        ms.write_text(groff(s))
        make_pdf(ms, pdf)
    except Exception:
        pdf.unlink(missing_ok=True)  # no stale sheet stands for a failed one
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
    except (DatasheetError, L.LibertyError, OSError, subprocess.SubprocessError) as e:
        print(f"datasheet: {a.cell}: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"datasheet: {a.cell}: {_label(md)} {_label(pdf)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
