"""Reader of the kit's Liberty tables (sg13g2_stdcell .lib) for the benches' cross-checks.

Contract
  load(path) -> Group: the whole file parsed into its group tree (library, cell, pin, timing,
    tables). /* */ comments and backslash-newline continuations are dropped; every statement must
    be "name : value ;", "name (args) ;" or "name (args) { ... }", with exactly one top-level
    library group. A missing file, an unclosed group or any other unparsed token raises LibError.
  Group.attr(name): the one simple attribute of that name in the group (string quotes removed);
    none or more than one raises LibError.
  thresholds(lib): {name: float} of the library's slew and delay thresholds
    (slew_lower/upper_threshold_pct_rise/fall, input/output_threshold_pct_rise/fall,
    slew_derate_from_library); a missing one raises.
  delay_table(lib, cell, pin, related_pin, timing_type, kind) -> Table: the table kind
    (cell_rise, cell_fall, rise_transition, fall_transition) of the one timing() group of
    cell/pin whose related_pin and timing_type are those given. index_1 and index_2 are the
    table's own or else its lu_table_template's; variable_1 must be input_net_transition and
    variable_2 total_output_net_capacitance. Units: index_1 and values in s, index_2 in F,
    from the library's time_unit and capacitive_load_unit (1ns/1ps/10ps/100ps; pf/ff).
    Raises LibError on: no such cell, pin or table; no or several matching timing() groups;
    another table orientation; indices missing, not numbers or not increasing; a values row
    count or length other than len(index_1) x len(index_2); a non-number value.
  Table.at(slew_s, load_f): the value at that grid point; a point that is not on the grid
    (relative 1e-6) raises LibError (no interpolation).
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10}
CAP_UNITS = {"pf": 1e-12, "ff": 1e-15}
THRESHOLDS = ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_derate_from_library")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibError(Exception):
    pass


def _unquote(s):
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


@dataclass
class Group:
    kind: str
    args: tuple
    attrs: list = field(default_factory=list)      # (name, value)
    complex: list = field(default_factory=list)    # (name, args)
    groups: list = field(default_factory=list)

    def attr(self, name):
        got = [v for n, v in self.attrs if n == name]
        if len(got) != 1:
            raise LibError(f"{self.kind} ({', '.join(self.args)}): {len(got)} '{name}' attributes, want 1")
        return got[0]

    def complex_attr(self, name):
        got = [a for n, a in self.complex if n == name]
        if len(got) > 1:
            raise LibError(f"{self.kind} ({', '.join(self.args)}): {len(got)} '{name}' attributes")
        return got[0] if got else None

    def children(self, kind, *args):
        return [g for g in self.groups if g.kind == kind and (not args or g.args == args)]

    def child(self, kind, *args):
        got = self.children(kind, *args)
        if len(got) != 1:
            raise LibError(f"{self.kind} ({', '.join(self.args)}): {len(got)} groups "
                           f"{kind} ({', '.join(args)}), want 1")
        return got[0]


def parse(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    toks = TOKEN.findall(text)
    stray = re.sub(TOKEN, "", text).strip()
    if stray:
        raise LibError(f"unparsed text {stray[:40]!r}")
    pos = 0

    def need(tok):
        nonlocal pos
        if pos >= len(toks) or toks[pos] != tok:
            got = toks[pos] if pos < len(toks) else "end of file"
            raise LibError(f"want {tok!r} at token {pos}, got {got!r}")
        pos += 1

    def name():
        nonlocal pos
        if pos >= len(toks) or toks[pos] in "(){}:;,":
            got = toks[pos] if pos < len(toks) else "end of file"
            raise LibError(f"want a name at token {pos}, got {got!r}")
        pos += 1
        return toks[pos - 1]

    def body(g):
        """statements up to the closing brace"""
        nonlocal pos
        while True:
            if pos >= len(toks):
                raise LibError(f"group {g.kind} ({', '.join(g.args)}) not closed")
            if toks[pos] == "}":
                pos += 1
                return g
            statement(g)

    def statement(g):
        nonlocal pos
        n = name()
        if pos < len(toks) and toks[pos] == ":":
            pos += 1
            g.attrs.append((n, _unquote(name())))
            need(";")
            return
        need("(")
        args = []
        while pos < len(toks) and toks[pos] != ")":
            if toks[pos] == ",":
                pos += 1
                continue
            args.append(_unquote(name()))
        need(")")
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g.groups.append(body(Group(n, tuple(args))))
        else:
            need(";")
            g.complex.append((n, tuple(args)))

    top = Group("file", ())
    while pos < len(toks):
        statement(top)
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attrs or top.complex:
        raise LibError("want exactly one library group at the top of the file")
    return top.groups[0]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LibError(f"no Liberty file {path}")
    return parse(path.read_text())


def thresholds(lib):
    return {n: _number(lib.attr(n), n) for n in THRESHOLDS}


def _number(s, what):
    try:
        x = float(s)
    except ValueError:
        raise LibError(f"{what}: {s!r} is not a number") from None
    if not math.isfinite(x):
        raise LibError(f"{what}: {s!r} is not a finite number")
    return x


def _numbers(args, what):
    """("0.1, 0.2", ...) -> [0.1, 0.2, ...] (each arg a comma-separated string)"""
    out = []
    for a in args:
        parts = [p.strip() for p in a.split(",")]
        if any(p == "" for p in parts):
            raise LibError(f"{what}: empty entry in {a!r}")
        out += [_number(p, what) for p in parts]
    return out


def _units(lib):
    t = lib.attr("time_unit")
    if t not in TIME_UNITS:
        raise LibError(f"time_unit {t!r}, want one of {sorted(TIME_UNITS)}")
    c = lib.complex_attr("capacitive_load_unit")
    if c is None or len(c) != 2 or c[1].lower() not in CAP_UNITS:
        raise LibError(f"capacitive_load_unit {c!r}, want (N, pf|ff)")
    return TIME_UNITS[t], _number(c[0], "capacitive_load_unit") * CAP_UNITS[c[1].lower()]


@dataclass(frozen=True)
class Table:
    where: str
    index_1: tuple          # input_net_transition, s
    index_2: tuple          # total_output_net_capacitance, F
    values: tuple           # rows by index_1, s

    def at(self, slew, load):
        def find(ix, x, what):
            hit = [i for i, v in enumerate(ix) if math.isclose(v, x, rel_tol=1e-6, abs_tol=0)]
            if len(hit) != 1:
                raise LibError(f"{self.where}: {what} {x!r} is not a grid point of {ix}")
            return hit[0]
        return self.values[find(self.index_1, slew, "slew")][find(self.index_2, load, "load")]


def delay_table(lib, cell, pin, related_pin, timing_type, kind):
    if kind not in TABLES:
        raise LibError(f"table {kind!r}, want one of {TABLES}")
    where = f"{cell}/{pin} {related_pin} {timing_type} {kind}"
    c = lib.child("cell", cell)
    p = c.child("pin", pin)

    def matches(t):
        rp = [v for n, v in t.attrs if n == "related_pin"]
        tt = [v for n, v in t.attrs if n == "timing_type"]
        return rp == [related_pin] and tt == [timing_type]
    ts = [t for t in p.children("timing") if matches(t)]
    if len(ts) != 1:
        raise LibError(f"{where}: {len(ts)} timing() groups match, want 1")
    tab = ts[0].children(kind)
    if len(tab) != 1:
        raise LibError(f"{where}: {len(tab)} {kind} tables, want 1")
    tab = tab[0]
    if len(tab.args) != 1 or tab.args[0] == "scalar":
        raise LibError(f"{where}: table ({', '.join(tab.args)}) names no lu_table_template")
    tpls = lib.children("lu_table_template", tab.args[0])
    if len(tpls) != 1:
        raise LibError(f"{where}: {len(tpls)} lu_table_template ({tab.args[0]}), want 1")
    tpl = tpls[0]
    var = (tpl.attr("variable_1"), tpl.attr("variable_2"))
    if var != ("input_net_transition", "total_output_net_capacitance"):
        raise LibError(f"{where}: variables {var}, want (input_net_transition, "
                       f"total_output_net_capacitance)")

    def index(n):
        a = tab.complex_attr(n) or tpl.complex_attr(n)
        if not a:
            raise LibError(f"{where}: no {n}")
        ix = _numbers(a, f"{where} {n}")
        if any(b <= a for a, b in zip(ix, ix[1:])):
            raise LibError(f"{where}: {n} {ix} not increasing")
        return ix
    i1, i2 = index("index_1"), index("index_2")
    rows = tab.complex_attr("values")
    if not rows:
        raise LibError(f"{where}: no values")
    vals = [_numbers([r], f"{where} values") for r in rows]
    if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
        raise LibError(f"{where}: values {len(vals)} rows of {[len(r) for r in vals]}, want "
                       f"{len(i1)} rows of {len(i2)}")
    ts, cs = _units(lib)
    return Table(where, tuple(x * ts for x in i1), tuple(x * cs for x in i2),
                 tuple(tuple(x * ts for x in r) for r in vals))
