"""Juxel spec: a user's YAML over spec/default.yaml, validated."""
import hashlib
import json
import math
import re
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_PATH = ROOT / "spec" / "default.yaml"
TEMPLATE_PATH = ROOT / "spec" / "template.yaml"

NUM, INT, STR = "number", "integer", "string"
CORNER = {"name": STR, "process": STR, "vdd": NUM, "temp_c": NUM}
SCHEMA = {
    "slice": {"pitch_um": NUM, "height_um": NUM},
    "counter": {"depth": INT},
    "set": {"width_ps": NUM, "pass_factor": NUM},
    "clock": {"rate_mhz": NUM},
    "corners": [CORNER],
    "area": {"slice_budget_um2": NUM},
    "injection": {"tau_rise_ps": NUM, "tau_fall_ps": NUM, "charges_fc": [NUM]},
    "loop": {"seed": INT, "evaluations": INT},
}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SITE_UM = 0.48
TOL_UM = 1e-6
IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class SpecError(Exception):
    """One line: spec: KEY = VALUE: RULE."""

    def __init__(self, key, value, rule):
        super().__init__(f"spec: {key} = {fmt(value)}: {rule}")


class _Missing:
    def __repr__(self):
        return "(missing)"


MISSING = _Missing()


def fmt(value):
    if value is MISSING:
        return "(missing)"
    if isinstance(value, str):
        return value if value and value.isprintable() and value.strip() == value else json.dumps(value)
    return json.dumps(value, default=str)


class _Loader(yaml.SafeLoader):
    """SafeLoader that refuses a key given twice in one mapping."""

    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=True)
            if key in seen:
                raise yaml.constructor.ConstructorError(
                    None, None, f"duplicate key {key}", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep)


def _read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError("file", str(path), "no such file") from None
    except OSError as e:
        raise SpecError("file", str(path), f"cannot read ({e.strerror})") from None
    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        problem = getattr(e, "problem", None) or "parse error"
        raise SpecError("file", str(path), f"not valid YAML: {problem}{where}") from None
    if data is None:  # empty file: every default
        data = {}
    if not isinstance(data, dict):
        raise SpecError("top level", data, "must be a mapping of keys")
    return data


def _check_type(kind, key, value):
    """Check one user value against its schema entry; returns it with numbers as float."""
    if isinstance(kind, dict):
        if not isinstance(value, dict):
            raise SpecError(key, value, "must be a mapping")
        for k in value:
            if k not in kind:
                raise SpecError(f"{key}.{k}" if key else str(k), value[k], "unknown key")
        return {k: _check_type(kind[k], f"{key}.{k}" if key else k, v) for k, v in value.items()}
    if isinstance(kind, list):
        if not isinstance(value, list):
            raise SpecError(key, value, "must be a list")
        return [_check_type(kind[0], f"{key}[{i}]", v) for i, v in enumerate(value)]
    if kind == INT:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(key, value, "must be an integer")
        return value
    if kind == NUM:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(key, value, "must be a number")
        if not math.isfinite(value):
            raise SpecError(key, value, "must be a finite number")
        return float(value)
    if not isinstance(value, str):
        raise SpecError(key, value, "must be a string")
    return value


def _merge(default, user):
    out = dict(default)
    for k, v in user.items():
        out[k] = _merge(default[k], v) if isinstance(v, dict) else v
    return out


def _template_height():
    return float(yaml.safe_load(TEMPLATE_PATH.read_text())["height_um"])


def _check_ranges(s):
    def need(ok, key, value, rule):
        if not ok:
            raise SpecError(key, value, rule)

    p = s["slice"]["pitch_um"]
    need(p > 0, "slice.pitch_um", p, "must be > 0")
    need(abs(p - round(p / SITE_UM) * SITE_UM) <= TOL_UM, "slice.pitch_um", p,
         f"must be a multiple of {SITE_UM} um (the CoreSite width)")
    h, th = s["slice"]["height_um"], _template_height()
    need(abs(h - th) <= TOL_UM, "slice.height_um", h, f"must equal the template height {th} um")
    d = s["counter"]["depth"]
    need(2 <= d <= 16, "counter.depth", d, "must be an integer from 2 to 16")
    need(s["set"]["width_ps"] > 0, "set.width_ps", s["set"]["width_ps"], "must be > 0")
    need(s["set"]["pass_factor"] > 1, "set.pass_factor", s["set"]["pass_factor"], "must be > 1")
    need(s["clock"]["rate_mhz"] > 0, "clock.rate_mhz", s["clock"]["rate_mhz"], "must be > 0")
    need(len(s["corners"]) > 0, "corners", s["corners"], "must be a non-empty list")
    names = set()
    for i, c in enumerate(s["corners"]):
        k = f"corners[{i}]"
        for field in CORNER:
            need(field in c, f"{k}.{field}", MISSING, "required key of a corner")
        need(bool(IDENT.match(c["name"])), f"{k}.name", c["name"],
             "must be an identifier (letters, digits, _)")
        need(c["name"] not in names, f"{k}.name", c["name"], "duplicate corner name")
        names.add(c["name"])
        need(c["process"] in PROCESSES, f"{k}.process", c["process"],
             "must be one of " + " ".join(PROCESSES))
        need(c["vdd"] > 0, f"{k}.vdd", c["vdd"], "must be > 0")
    a = s["area"]["slice_budget_um2"]
    need(a > 0, "area.slice_budget_um2", a, "must be > 0")
    inj = s["injection"]
    need(inj["tau_rise_ps"] > 0, "injection.tau_rise_ps", inj["tau_rise_ps"], "must be > 0")
    need(inj["tau_fall_ps"] > inj["tau_rise_ps"], "injection.tau_fall_ps", inj["tau_fall_ps"],
         f"must be > injection.tau_rise_ps ({fmt(inj['tau_rise_ps'])})")
    q = inj["charges_fc"]
    need(len(q) > 0, "injection.charges_fc", q, "must be a non-empty list")
    for i, v in enumerate(q):
        need(v > 0, f"injection.charges_fc[{i}]", v, "must be > 0")
        need(i == 0 or v > q[i - 1], f"injection.charges_fc[{i}]", v,
             f"must be > the charge before it ({fmt(q[i - 1])}): strictly increasing")
    need(s["loop"]["seed"] >= 0, "loop.seed", s["loop"]["seed"], "must be an integer >= 0")
    need(s["loop"]["evaluations"] >= 1, "loop.evaluations", s["loop"]["evaluations"],
         "must be an integer >= 1")


def _load_default():
    default = _check_type(SCHEMA, "", _read(DEFAULT_PATH))
    for k in SCHEMA:
        if k not in default:
            raise SpecError(k, MISSING, f"required in {DEFAULT_PATH.name}")
    return default


def load_spec(path):
    """Resolve the YAML spec at `path` over spec/default.yaml; raise SpecError on any fault."""
    user = _check_type(SCHEMA, "", _read(path))
    spec = _merge(_load_default(), user)
    _check_ranges(spec)
    return spec


def spec_is_default(spec):
    """True when `spec` equals the resolved default spec."""
    return spec == load_spec(DEFAULT_PATH)


def spec_hash(spec, keys):
    """sha256 (hex) over the values of the listed dotted keys; a key not in `spec` raises KeyError."""
    picked = {}
    for key in sorted(set(keys)):
        node = spec
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise KeyError(f"spec_hash: no key {key} in the spec")
            node = node[part]
        picked[key] = node
    blob = json.dumps(picked, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(blob.encode()).hexdigest()


def default_corner(name):
    """The corner `name` of the default spec (dict: name, process, vdd, temp_c); ValueError if
    it has none."""
    for c in load_spec(DEFAULT_PATH)["corners"]:
        if c["name"] == name:
            return c
    raise ValueError(f"no corner {name!r} in {DEFAULT_PATH}")
