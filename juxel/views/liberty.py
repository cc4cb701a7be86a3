"""A small Liberty reader."""
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass(eq=False)
class Group:
    kind: str
    names: list
    path: str
    line: int
    attrs: dict = field(default_factory=dict)
    alines: dict = field(default_factory=dict)
    cplx: dict = field(default_factory=dict)
    clines: dict = field(default_factory=dict)
    children: list = field(default_factory=list)
    parent: "Group | None" = field(default=None, repr=False)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def groups(self, kind):
        return [c for c in self.children if c.kind == kind]

    def where(self, attr=None):
        line = self.alines.get(attr) or (self.clines.get(attr) or [None])[-1] or self.line
        return f"{self.path}:{line}"

    def error(self, msg, attr=None):
        return LibertyError(f"{self.where(attr)}: {msg}")

    def label(self):
        return f"{self.kind} ({', '.join(self.names)})"


# READING

_TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\f\v]|\\[ \t]*\r?\n)+)
  | (?P<nl>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<opencomment>/\*)
  | (?P<linecomment>//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<openstring>")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"/\\]|/(?![/*])|\\(?![ \t]*\r?\n))+)
""", re.S | re.X)


def _tokens(text, path):
    """[(kind, text, line)] of strings, punctuation and words."""
    out, pos, line, n = [], 0, 1, len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if m is None:  # a lone backslash before the end of the file
            raise LibertyError(f"{path}:{line}: unreadable character {text[pos]!r}")
        kind = m.lastgroup
        if kind == "opencomment":
            raise LibertyError(f"{path}:{line}: comment '/*' is not closed")
        if kind == "openstring":
            raise LibertyError(f"{path}:{line}: string '\"' is not closed")
        s = m.group()
        if kind == "string":
            out.append(("string", re.sub(r"\\\r?\n", "", s[1:-1]), line))
        elif kind in ("punct", "word"):
            out.append((kind, s, line))
        line += s.count("\n")
        pos = m.end()
    return out


_NO_NESTING = ("library", "cell", "pin", "bus", "bundle", "timing", "internal_power",
               "leakage_power", "latch", "ff")


def _parse(toks, path):
    stack, root, i, n = [], None, 0, len(toks)

    def err(line, msg):
        return LibertyError(f"{path}:{line}: {msg}")

    while i < n:
        kind, text, line = toks[i]
        if kind == "punct" and text == "}":
            if not stack:
                raise err(line, "unbalanced '}': no group is open")
            g = stack.pop()
            if not stack:
                root = g
            i += 1
            if i < n and toks[i][:2] == ("punct", ";"):
                i += 1
            continue
        if kind == "punct" and text == ";":  # an empty statement
            i += 1
            continue
        if kind != "word":
            raise err(line, f"expected an attribute or group name, found {text!r}")
        if not stack and root is not None:
            raise err(line, f"{text!r} after the end of {root.label()} (line {root.line})")
        name, i = text, i + 1
        if i >= n:
            raise err(line, f"{name}: the file ends here")
        k2, t2, l2 = toks[i]
        if (k2, t2) == ("punct", ":"):
            i += 1
            vals = []
            while i < n and toks[i][:2] != ("punct", ";"):
                k3, t3, l3 = toks[i]
                if k3 == "punct":
                    raise err(l3, f"{name}: {t3!r} in a simple attribute (no ';' before it?)")
                vals.append(t3)
                i += 1
            if i >= n:
                raise err(line, f"{name}: no ';' after the value")
            if not vals:
                raise err(line, f"{name}: no value")
            i += 1
            if not stack:
                raise err(line, f"attribute {name} outside any group")
            stack[-1].attrs[name] = " ".join(vals)
            stack[-1].alines[name] = line
        elif (k2, t2) == ("punct", "("):
            i += 1
            args = []
            while True:
                if i >= n:
                    raise err(l2, f"{name}: '(' is not closed")
                k3, t3, l3 = toks[i]
                i += 1
                if (k3, t3) == ("punct", ")"):
                    break
                if (k3, t3) == ("punct", ","):
                    continue
                if k3 == "punct":
                    raise err(l3, f"{name}: {t3!r} inside '( )' opened at line {l2}")
                args.append(t3)
            if i < n and toks[i][:2] == ("punct", "{"):
                i += 1
                for o in stack:
                    if o.kind == name and name in _NO_NESTING:
                        raise err(o.line, f"{o.label()} opened here is not closed before "
                                          f"{name} ({', '.join(args)}) at line {line}")
                g = Group(name, args, path, line)
                if stack:
                    stack[-1].children.append(g)
                    g.parent = stack[-1]
                stack.append(g)
            else:
                if not stack:
                    raise err(line, f"attribute {name} outside any group")
                stack[-1].cplx.setdefault(name, []).append(args)
                stack[-1].clines.setdefault(name, []).append(line)
                if i < n and toks[i][:2] == ("punct", ";"):
                    i += 1
        else:
            raise err(l2, f"expected ':' or '(' after {name}, found {t2!r}")
    if stack:
        g = stack[-1]
        raise err(g.line, f"unbalanced braces: {g.label()} opened here is not closed at the end "
                          f"of the file")
    if root is None:
        raise LibertyError(f"{path}: no group in the file")
    return root


_CACHE = {}


def read(path):
    """The library group of the Liberty file at path (read once per file version)."""
    p = Path(path)
    try:
        st = p.stat()
        key = (str(p.resolve()), st.st_mtime_ns, st.st_size)
        if key in _CACHE:
            return _CACHE[key]
        text = p.read_text(encoding="utf-8", errors="strict")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path}: cannot read: {e}")
    root = _parse(_tokens(text, str(path)), str(path))
    if root.kind != "library":
        raise LibertyError(f"{path}:{root.line}: the top group is {root.kind}, not library")
    if len(_CACHE) >= 8:  # about 20 MB a kit library read
        _CACHE.pop(next(iter(_CACHE)))
    _CACHE[key] = root
    return root


# LOOK-UPS

def cell(lib, name):
    for c in lib.groups("cell"):
        if name in c.names:
            return c
    raise LibertyError(f"{lib.path}: no cell {name} in library {lib.name}")


def pins(cell_group):
    """name -> pin group, in file order (pins of bus and bundle groups included)."""
    out = {}

    def walk(g):
        for c in g.children:
            if c.kind == "pin":
                for n in c.names:
                    out[n] = c
            elif c.kind in ("bus", "bundle"):
                walk(c)
    walk(cell_group)
    return out


def related(timing):
    return timing.attrs.get("related_pin", "").split()


def timing_type(timing):
    return timing.attrs.get("timing_type", "combinational")


def timings(pin, related_pin=None, type=None):
    out = []
    for t in pin.groups("timing"):
        if related_pin is not None and related_pin not in related(t):
            continue
        if type is not None and timing_type(t) != type:
            continue
        out.append(t)
    return out


def number(text, group, attr, what=None):
    try:
        v = float(text)
    except ValueError:
        v = math.nan
    if not math.isfinite(v):
        raise group.error(f"{attr}: unreadable number {text!r}" + (f" in {what}" if what else ""),
                          attr)
    return v


def attr_float(group, attr):
    """A simple attribute as a float, or None when absent."""
    if attr not in group.attrs:
        return None
    return number(group.attrs[attr], group, attr)


def _numbers(group, attr):
    if attr not in group.cplx:
        return None
    out = []
    for arg in group.cplx[attr][-1]:
        for t in re.split(r"[,\s]+", arg.strip()):
            if t:
                out.append(number(t, group, attr))
    return out


@dataclass
class Table:
    kind: str
    template: str
    variables: tuple
    index: list
    values: list
    path: str
    line: int

    @property
    def flat(self):
        return [v for row in self.values for v in row]

    @property
    def lo(self):
        return min(self.flat)

    @property
    def hi(self):
        return max(self.flat)

    def _where(self):
        return f"{self.path}:{self.line}: {self.kind} ({self.template})"

    def _pos(self, axis, x):
        for k, v in enumerate(self.index[axis]):
            if math.isclose(v, x, rel_tol=1e-6, abs_tol=1e-12):
                return k
        raise LibertyError(f"{self._where()}: {x:g} is no grid point of index_{axis + 1} "
                           f"({', '.join(f'{v:g}' for v in self.index[axis])})")

    def _args(self, xs):
        if len(xs) != len(self.index):
            raise LibertyError(f"{self._where()}: {len(self.index)}-D table, asked at {len(xs)} "
                               f"coordinates")

    def at(self, *xs):
        self._args(xs)
        if not xs:
            return self.values[0][0]
        if len(xs) == 1:
            return self.values[0][self._pos(0, xs[0])]
        return self.values[self._pos(0, xs[0])][self._pos(1, xs[1])]

    def mid(self):
        """(grid point, value) at index (n - 1) // 2 of each axis."""
        ks = [(len(ix) - 1) // 2 for ix in self.index]
        xs = tuple(ix[k] for ix, k in zip(self.index, ks))
        return xs, self.at(*xs)

    def lookup(self, *xs):
        """Bilinear (or linear) interpolation inside the grid; outside it raises."""
        self._args(xs)
        if not xs:
            return self.values[0][0]
        spans = []
        for axis, x in enumerate(xs):
            ix = self.index[axis]
            if not ix[0] - 1e-12 <= x <= ix[-1] + 1e-12:
                raise LibertyError(f"{self._where()}: {x:g} lies outside index_{axis + 1} "
                                   f"({ix[0]:g} .. {ix[-1]:g})")
            if len(ix) == 1:
                spans.append((0, 0, 0.0))
                continue
            k = max(0, min(len(ix) - 2, next((j for j in range(len(ix) - 1)
                                              if x <= ix[j + 1]), len(ix) - 2)))
            spans.append((k, k + 1, (x - ix[k]) / (ix[k + 1] - ix[k])))
        if len(xs) == 1:
            a, b, f = spans[0]
            row = self.values[0]
            return row[a] + f * (row[b] - row[a])
        (a1, b1, f1), (a2, b2, f2) = spans
        v = self.values
        low = v[a1][a2] + f2 * (v[a1][b2] - v[a1][a2])
        high = v[b1][a2] + f2 * (v[b1][b2] - v[b1][a2])
        return low + f1 * (high - low)


def library(group):
    while group.parent is not None:
        group = group.parent
    return group


def _template(lib, name):
    for g in lib.children:
        if g.kind.endswith("_template") and name in g.names:
            return g
    return None


def table(group, kind):
    """The table group `kind` (cell_rise, rise_constraint, ...) of group as a Table, or None."""
    found = group.groups(kind)
    if not found:
        return None
    if len(found) > 1:
        raise found[1].error(f"{kind} given twice in {group.label()} (line {group.line})")
    g = found[0]
    tname = g.name or "scalar"
    lib = library(group)
    tpl = _template(lib, tname) if tname != "scalar" else None
    if tname != "scalar" and tpl is None:
        raise g.error(f"{kind}: template {tname} is not defined in the library")
    index, variables = [], []
    for k in (1, 2, 3):
        src = g if f"index_{k}" in g.cplx else tpl
        ix = _numbers(src, f"index_{k}") if src is not None else None
        if ix is None:
            break
        where = "" if src is g else f" (template {tname})"
        if k == 3:
            raise src.error(f"{kind}: 3-D tables are not read here", "index_3")
        if not ix:
            raise src.error(f"{kind}: index_{k}{where} is empty", f"index_{k}")
        if any(b <= a for a, b in zip(ix, ix[1:])):
            raise src.error(f"{kind}: index_{k}{where} does not increase", f"index_{k}")
        index.append(ix)
        var = tpl.attrs.get(f"variable_{k}") if tpl is not None else None
        variables.append(var)
    if "values" not in g.cplx:
        raise g.error(f"{kind}: no values")
    flat = _numbers(g, "values")
    want = 1
    for ix in index:
        want *= len(ix)
    if len(flat) != want:
        dims = " x ".join(str(len(ix)) for ix in index) or "scalar"
        raise g.error(f"{kind}: {len(flat)} values for a {dims} table ({want} wanted)", "values")
    if len(index) == 2:
        w = len(index[1])
        values = [flat[r * w:(r + 1) * w] for r in range(len(index[0]))]
    else:
        values = [flat]
    line = g.clines["values"][-1]
    return Table(kind, tname, tuple(variables), index, values, g.path, line)


def grid_table(group, kind, variables):
    """table(group, kind), which must be there, with template variables `variables` (a tuple or
    list) and every index_k and the values written entry by entry (see the contract)."""
    tb = table(group, kind)
    if tb is None:
        raise group.error(f"no {kind} table in {group.label()}")
    g = group.groups(kind)[0]
    if tb.variables != tuple(variables):
        have = ", ".join(map(str, tb.variables)) or "none"
        raise g.error(f"{kind} ({tb.template}): variables {have}, want {', '.join(variables)}")
    tpl = _template(library(group), tb.template) if tb.template != "scalar" else None

    def rows(src, attr):
        out = []
        for arg in src.cplx[attr][-1]:
            parts = [p.strip() for p in arg.split(",")]
            if any(not p or re.search(r"\s", p) for p in parts):
                raise src.error(f"{kind}: {attr}: an empty entry or entries not parted by commas "
                                f"in {arg!r}", attr)
            out.append(len(parts))
        return out
    for k in range(1, len(tb.index) + 1):
        rows(g if f"index_{k}" in g.cplx else tpl, f"index_{k}")
    got = rows(g, "values")
    if len(tb.index) == 2:
        want = [len(tb.index[1])] * len(tb.index[0])
    else:
        want = [len(tb.index[0]) if tb.index else 1]
    if got != want:
        raise g.error(f"{kind}: values written as {len(got)} rows of {', '.join(map(str, got))} "
                      f"entries, want {len(want)} rows of {want[0]} (one per index_1 entry)",
                      "values")
    return tb


# UNITS

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


@dataclass
class Units:
    ns: float          # one time unit of the library in ns
    pf: float | None   # one capacitance unit in pF
    pw: float | None   # one leakage power unit in pW
    path: str

    def need(self, what):
        v = getattr(self, what)
        if v is None:
            unit = {"pf": "capacitive_load_unit", "pw": "leakage_power_unit"}[what]
            raise LibertyError(f"{self.path}: no {unit} in the library group")
        return v


def _unit(lib, attr, text, base, si):
    m = re.fullmatch(r"\s*([0-9.]+)\s*([fpnum]?)" + base + r"\s*", text, re.I)
    if not m:
        raise lib.error(f"{attr}: unreadable unit {text!r}", attr)
    return float(m.group(1)) * _SCALE[m.group(2).lower()] / si


def units(lib):
    t = lib.attrs.get("time_unit", "1ns")  # the Liberty default
    ns = _unit(lib, "time_unit", t, "s", 1e-9)
    pf = pw = None
    if "capacitive_load_unit" in lib.cplx:
        args = lib.cplx["capacitive_load_unit"][-1]
        if len(args) != 2:
            raise lib.error("capacitive_load_unit: two arguments wanted", "capacitive_load_unit")
        pf = number(args[0], lib, "capacitive_load_unit") * _unit(
            lib, "capacitive_load_unit", "1" + args[1], "f", 1e-12)
    if "leakage_power_unit" in lib.attrs:
        pw = _unit(lib, "leakage_power_unit", lib.attrs["leakage_power_unit"], "w", 1e-12)
    return Units(ns, pf, pw, lib.path)


# BOOLEAN EXPRESSIONS (function, when, enable, preset, clear, ...)
# Trees: ("pin", name) ("const", 0|1) ("not", e) ("and", [e...]) ("or", [e...]) ("xor", [e...])

_EXPR_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])(?![A-Za-z0-9_])|(.))")


def parse_expr(text):
    toks = []
    for m in _EXPR_TOKEN.finditer(text):
        if m.group(1):
            toks.append(("pin", m.group(1)))
        elif m.group(2):
            toks.append(("const", int(m.group(2))))
        elif m.group(3):
            c = m.group(3)
            if c not in "!'*&+|^()":
                raise ValueError(f"unreadable {c!r} in expression {text!r}")
            toks.append(("op", c))
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def unary():
        t = peek()
        if t is None:
            raise ValueError(f"expression {text!r} ends too early")
        if t == ("op", "!"):
            take()
            e = ("not", unary())
        elif t == ("op", "("):
            take()
            e = orx()
            if take_if(")") is None:
                raise ValueError(f"unbalanced '(' in expression {text!r}")
        elif t[0] in ("pin", "const"):
            e = take()
        else:
            raise ValueError(f"unexpected {t[1]!r} in expression {text!r}")
        while peek() == ("op", "'"):
            take()
            e = ("not", e)
        return e

    def take_if(op):
        if peek() == ("op", op):
            return take()
        return None

    def andx():
        items = [unary()]
        while True:
            t = peek()
            if t in (("op", "*"), ("op", "&")):
                take()
                items.append(unary())
            elif t is not None and (t[0] in ("pin", "const") or t in (("op", "!"), ("op", "("))):
                items.append(unary())  # juxtaposition is AND
            else:
                break
        return items[0] if len(items) == 1 else ("and", items)

    def xorx():
        items = [andx()]
        while take_if("^"):
            items.append(andx())
        return items[0] if len(items) == 1 else ("xor", items)

    def orx():
        items = [xorx()]
        while peek() in (("op", "+"), ("op", "|")):
            take()
            items.append(xorx())
        return items[0] if len(items) == 1 else ("or", items)

    if not toks:
        raise ValueError("empty expression")
    e = orx()
    if peek() is not None:
        raise ValueError(f"unexpected {peek()[1]!r} in expression {text!r}")
    return e


def expr(group, attr):
    """The Boolean expression of a simple attribute as a tree, or None when absent."""
    if attr not in group.attrs:
        return None
    try:
        return parse_expr(group.attrs[attr])
    except ValueError as e:
        raise group.error(f"{attr}: {e}", attr)


def expr_pins(e):
    if e[0] == "pin":
        return [e[1]]
    if e[0] == "const":
        return []
    kids = [e[1]] if e[0] == "not" else e[1]
    out = []
    for k in kids:
        for p in expr_pins(k):
            if p not in out:
                out.append(p)
    return out


def expr_text(e, top=True):
    """Liberty text of a tree: ! for not, & and | and ^, parentheses only where needed."""
    if e[0] == "pin":
        return e[1]
    if e[0] == "const":
        return str(e[1])
    if e[0] == "not":
        return "!" + expr_text(e[1], False)
    s = {"and": " & ", "or": " | ", "xor": " ^ "}[e[0]].join(expr_text(k, False) for k in e[1])
    return s if top else f"({s})"


# COMMAND LINE

def main(argv=None):
    a = sys.argv[1:] if argv is None else argv
    if len(a) not in (1, 2):
        print("usage: python -m juxel.views.liberty LIB [CELL]", file=sys.stderr)
        return 2
    try:
        lib = read(a[0])
        if len(a) == 1:
            for c in lib.groups("cell"):
                print(c.name)
            return 0
        c = cell(lib, a[1])
        for name, p in pins(c).items():
            print(f"pin {name} {p.attrs.get('direction', '?')}")
            for t in p.groups("timing"):
                kinds = [g.kind for g in t.children]
                print(f"  {timing_type(t)} {' '.join(related(t))} "
                      f"{t.attrs.get('timing_sense', '')} {' '.join(kinds)}".rstrip())
    except LibertyError as e:
        print(f"liberty: FAIL: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
