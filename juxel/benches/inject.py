"""Single-node charge injection for the storage-cell benches."""
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from juxel.benches import spice

T_HIT = 1e-9
T_JUDGE = T_HIT + 5e-9
T_PRE = T_HIT - 10e-12    # the level "before the hit" is read here
TSTEP = 20e-12   # tran step, also ngspice's largest internal step: 1000 fC extremes within
                 # 1 mV of a 5 ps run (tt, 6 hits), 2.5 x faster
ABOVE = "> Qmax"
PULL_DOWN, PUSH_UP = -1, 1
RAIL_BAND = 0.10        # storage nodes within 10 % of VDD of their rail before a hit
MID_BAND = 0.05         # a net idling within 5 % of VDD of VDD/2 is hit both ways

# per device kind: Cox F/m2, Cov F/m, Cj F/m2, Cjsw F/m (see the contract)
_DEVICE_C = {"sg13_lv_nmos": (15.4e-3, 0.45e-9, 0.98e-3, 0.025e-9),
             "sg13_lv_pmos": (17.5e-3, 0.44e-9, 0.86e-3, 0.032e-9)}


def wrong(v, rail, vdd):
    """A judged node at v volts is wrong unless within RAIL_BAND of VDD of rail (0 or 1)."""
    if not math.isfinite(v):
        raise spice.SimError(f"judged level {v!r} is not a number")
    return abs(v - rail * vdd) > RAIL_BAND * vdd


class NotMoved(spice.SimError):
    """A hit at the largest charge left its net short of VDD/2."""


def spice_number(text):
    try:
        return spice.number(text)
    except ValueError:
        raise spice.SimError(f"not a SPICE number: {text!r}") from None


# --- spec --------------------------------------------------------------------------------------

def _charges(text):
    words = [w for w in re.split(r"[\s,]+", text.strip().strip("[]").strip()) if w]
    if not words:
        raise ValueError(f"injection.charges_fc {text!r}: no charge")
    return [float(w) for w in words]


def injection_spec(environ=None):
    """(tau_rise_s, tau_fall_s, charges_fc), see the contract."""
    env = os.environ if environ is None else environ
    got = {}
    for key in ("tau_rise_ps", "tau_fall_ps", "charges_fc"):
        v = env.get(f"SIGNOFF_INJECTION_{key.upper()}")
        if v not in (None, ""):
            got[key] = _charges(v) if key == "charges_fc" else float(v)
    if len(got) < 3:
        from juxel.spec import DEFAULT_PATH, load_spec
        default = load_spec(DEFAULT_PATH)["injection"]
        for key in ("tau_rise_ps", "tau_fall_ps", "charges_fc"):
            got.setdefault(key, default[key])
    tr, tf, q = float(got["tau_rise_ps"]), float(got["tau_fall_ps"]), [float(x) for x in got["charges_fc"]]
    if not (tr > 0 and tf > tr):
        raise ValueError(f"injection taus {tr} / {tf} ps: want 0 < tau_rise < tau_fall")
    if not q or any(x <= 0 for x in q) or any(b <= a for a, b in zip(q, q[1:])):
        raise ValueError(f"injection.charges_fc {q}: want > 0 and strictly increasing")
    return tr * 1e-12, tf * 1e-12, q


# --- the source --------------------------------------------------------------------------------

def amplitude(charge_fc, pol, tau_rise, tau_fall):
    """I0 (A) of the EXP source for charge_fc; pol PULL_DOWN gives I0 > 0 (current out of the net)."""
    if pol not in (PULL_DOWN, PUSH_UP):
        raise ValueError(f"polarity {pol}: want PULL_DOWN or PUSH_UP")
    return (1 if pol == PULL_DOWN else -1) * charge_fc * 1e-15 / (tau_fall - tau_rise)


def source_line(name, node, i0, tau_rise, tau_fall, t_hit=T_HIT):
    """The injection source; i0 a number (A) or a '{param}' text."""
    i0 = i0 if isinstance(i0, str) else f"{i0:.6g}"
    return (f"I{name} {node} 0 EXP(0 {i0} {t_hit:.6g} {tau_rise:.6g} {t_hit:.6g} "
            f"{tau_fall:.6g})")


# --- Qcrit -------------------------------------------------------------------------------------

def _qcrit_steps(charges_fc, steps):
    """Generator: yields charges, is sent flips (bool), returns fC or ABOVE."""
    q = [float(x) for x in charges_fc]
    if not q or any(x <= 0 for x in q) or any(b <= a for a, b in zip(q, q[1:])):
        raise ValueError(f"charges {q}: want > 0 and strictly increasing")
    lo = 0.0
    for c in q:
        if (yield c):
            hi = c
            break
        lo = c
    else:
        return ABOVE
    for _ in range(steps):
        mid = (lo + hi) / 2
        if (yield mid):
            hi = mid
        else:
            lo = mid
    return hi


def qcrit(flips, charges_fc, steps=8):
    """Critical charge (fC) or ABOVE; flips(charge_fc) -> bool. Exceptions of flips propagate."""
    return qcrit_batch({None: charges_fc}, lambda asks: {k: flips(c) for k, c in asks.items()},
                       steps)[None]


def qcrit_batch(jobs, flips_many, steps=8, known=None):
    """{key: charges} -> {key: fC or ABOVE}; flips_many({key: charge}) -> {key: bool}, called
    once per step for all searches still open. known(key, charge) -> bool or None answers from
    runs already made (the list sweep) without a step, so the list part costs no call."""
    gens, asks, out = {}, {}, {}

    def advance(key, charge):
        """Feed known answers; the next charge to simulate, or None when the search is done."""
        while known is not None:
            v = known(key, charge)
            if v is None:
                return charge
            try:
                charge = gens[key].send(bool(v))
            except StopIteration as stop:
                out[key] = stop.value
                return None
        return charge

    for key, charges in jobs.items():
        g = _qcrit_steps(charges, steps)
        gens[key] = g
        c = advance(key, next(g))
        if c is not None:
            asks[key] = c
    while asks:
        got = flips_many(dict(asks))
        nxt = {}
        for key, charge in asks.items():
            if key not in got or not isinstance(got[key], bool):
                raise spice.SimError(f"no flip verdict for {key} at {charge:.4g} fC")
            try:
                c = advance(key, gens[key].send(got[key]))
            except StopIteration as stop:
                out[key] = stop.value
                continue
            if c is not None:
                nxt[key] = c
        asks = nxt
    return out


# --- netlist -----------------------------------------------------------------------------------

def _logical(text):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_nets(text, cell):
    """Nets of .SUBCKT cell, ports first, spelt as written (juxel.extract.cdl_nets)."""
    from juxel.extract import ExtractError, cdl_nets
    try:
        return cdl_nets(text, cell, f"netlist of {cell}")
    except ExtractError as e:
        raise spice.SimError(str(e)) from e


def node_capacitance(text, cell, net):
    """(C of the netlist's capacitors on net, device estimate) in F; see the contract."""
    caps, devs = 0.0, 0.0
    key = net.lower()
    _, body = _subckt(text, cell)
    for s, tok in body:
        head = tok[0][0].lower()
        if head == "c":
            if len(tok) < 4 or "=" in tok[3]:
                raise spice.SimError(f"capacitor line not read: {s!r}")
            if key in (tok[1].lower(), tok[2].lower()) and tok[1].lower() != tok[2].lower():
                caps += spice_number(tok[3])
        elif head in ("x", "m"):
            words = [t for t in tok[1:] if "=" not in t]
            if len(words) != 5 or words[4].lower() not in _DEVICE_C:
                if any(w.lower() == key for w in words[:-1]):
                    raise spice.SimError(f"device on {net} not read: {s!r}")
                continue
            d, g, src, _b = (w.lower() for w in words[:4])
            if key not in (d, g, src):
                continue
            kv = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            kv = {k.lower(): v for k, v in kv.items()}
            need = [k for k in ("w", "l", "as", "ad", "ps", "pd") if k not in kv]
            if need:
                raise spice.SimError(f"device on {net} lacks {', '.join(need)}: {s!r}")
            cox, cov, cj, cjsw = _DEVICE_C[words[4].lower()]
            n = spice_number(kv.get("m", "1"))
            w, ln = spice_number(kv["w"]), spice_number(kv["l"])
            if g == key:
                devs += n * (cox * w * ln + 2 * cov * w)
            if d == key:
                devs += n * (cj * spice_number(kv["ad"]) + cjsw * spice_number(kv["pd"]) + cov * w)
            if src == key:
                devs += n * (cj * spice_number(kv["as"]) + cjsw * spice_number(kv["ps"]) + cov * w)
        elif head == "r" or head == "d":
            if len(tok) >= 3 and key in (tok[1].lower(), tok[2].lower()):
                raise spice.SimError(f"{tok[0]} on {net}: only capacitors and MOS devices are "
                                     "counted")
        else:
            raise spice.SimError(f"netlist line not read: {s!r}")
    return caps, devs


def _subckt(text, cell):
    """(ports, [(line, tokens)]) of .SUBCKT cell, comments left out; SimError when the
    subcircuit is missing or has no .ENDS."""
    ports, body = None, []
    for s in _logical(text):
        tok = s.split()
        if not tok or tok[0].startswith("*"):
            continue
        if ports is None:
            if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
                ports = [n for n in tok[2:] if "=" not in n]
            continue
        if tok[0].lower().startswith(".ends"):
            return ports, body
        body.append((s, tok))
    raise spice.SimError(f"no .SUBCKT {cell} ... .ENDS")


def spelt(names, nets):
    """names (the cell table's, e.g. XM1) as the netlist spells them among nets. Magic writes
    internal nets in lower case, klayout-pex keeps the CDL's case, and ngspice reads either, so
    the match ignores case; a name missing from nets or spelt there two ways fails."""
    by_upper = {}
    for n in nets:
        by_upper.setdefault(n.upper(), []).append(n)
    out = []
    for n in names:
        got = by_upper.get(n.upper(), [])
        if not got:
            raise spice.SimError(f"net {n} is not in the netlist")
        if len(got) > 1:
            raise spice.SimError(f"net {n} is spelt {' and '.join(got)} in the netlist")
        out.append(got[0])
    return tuple(out)


def diffusions(text, cell):
    """{net as spelt in the netlist: frozenset of "n" and "p"}, the diffusions on each net of
    .SUBCKT cell: "n" for a source or drain of an sg13_lv_nmos, "p" of an sg13_lv_pmos. Every
    net of the subcircuit is a key; one with gates (or bulks) only maps to an empty set. Device
    lines are X or M lines of four nets and one of the two models; capacitor and resistor lines
    carry no diffusion; any other line in the subcircuit raises SimError."""
    ports, body = _subckt(text, cell)
    out = {n: set() for n in ports}
    for s, tok in body:
        head = tok[0][0].lower()
        if head in ("x", "m"):
            words = [t for t in tok[1:] if "=" not in t]
            if len(words) != 5 or words[4].lower() not in _DEVICE_C:
                raise spice.SimError(f"device line not read (want 4 nets and sg13_lv_nmos or "
                                     f"sg13_lv_pmos): {s!r}")
            d, g, src, b = words[:4]
            kind = "n" if words[4].lower() == "sg13_lv_nmos" else "p"
            for n in (g, b):
                out.setdefault(n, set())
            for n in (d, src):
                out.setdefault(n, set()).add(kind)
        elif head in ("c", "r") and len(tok) >= 4 and "=" not in tok[1] + tok[2]:
            for n in tok[1:3]:
                out.setdefault(n, set())
        else:
            raise spice.SimError(f"netlist line not read: {s!r}")
    return {n: frozenset(k) for n, k in out.items()}


# --- polarity and movement ---------------------------------------------------------------------

def polarities(table, net, v0, vdd):
    """Directions of a hit on net idling at v0 volts; table from diffusions() of the netlist
    the bench simulates. A strike collects electrons on an n+ diffusion (an NMOS drain in the
    p-substrate) and pulls its node down, holes on a p+ one (a PMOS drain in the NWell) and
    pushes it up: n+ only [PULL_DOWN], p+ only [PUSH_UP], whatever the level. A net with both
    goes by its level: [PULL_DOWN] above VDD/2, [PUSH_UP] below, both within MID_BAND of VDD/2.
    A net absent from table raises SimError."""
    (name,) = spelt([net], table)
    kinds = table[name]
    # Run the hits away from VDD/2 too (n+ only at 0, p+ only at VDD): such a net cannot cross
    # VDD/2, but driven past its rail it turns on the off devices whose source it is. The
    # writers' shared p1 of tests/cases/jx_dicelat_1_shared_p1.cdl, pushed above VDD, flips
    # the latch that way; moved() judges these hits by their own rule.
    if kinds == {"n"}:
        return [PULL_DOWN]
    if kinds == {"p"}:
        return [PUSH_UP]
    # no diffusion at all (gates only): the level rule as on a mixed net
    if abs(v0 - vdd / 2) < MID_BAND * vdd:
        return [PULL_DOWN, PUSH_UP]
    return [PULL_DOWN] if v0 > vdd / 2 else [PUSH_UP]


def diffusion_line(table, nets):
    """Text line: how many of nets the diffusion rule directs and how many go by level."""
    kinds = [table[n] for n in spelt(nets, table)]
    n, p, both, none = (kinds.count(frozenset(k)) for k in ("n", "p", "np", ""))
    return (f"seu polarity: {n} nets n+ only (pulled down), {p} p+ only (pushed up), {both} "
            f"with both and {none} with none (by level)")


def toward_middle(v0, pol, vdd):
    """True when a hit of pol drives a net idling at v0 toward VDD/2 (and the other rail)."""
    return v0 > vdd / 2 if pol == PULL_DOWN else v0 < vdd / 2


def moved(v0, extreme, pol, vdd):
    """Whether a hit showed on its net. Toward VDD/2 the extreme must pass VDD/2. Away from it
    (an n+ only net at 0 pulled down, a p+ only net at VDD pushed up) the net cannot cross
    VDD/2, and passing it would be true before the hit, so the extreme must lie more than
    RAIL_BAND of VDD beyond v0. The forward-biased junction of the hit diffusion stops such a
    net about 1 V past its rail at 1000 fC; a source that missed its net leaves it in place."""
    if toward_middle(v0, pol, vdd):
        return extreme < vdd / 2 if pol == PULL_DOWN else extreme > vdd / 2
    past = v0 - extreme if pol == PULL_DOWN else extreme - v0
    return past > RAIL_BAND * vdd


# --- fixture and runs --------------------------------------------------------------------------

@dataclass
class State:
    """A stored state: its label, the values of the fixture's .params, the storage nodes' rails
    (0 or 1, by subcircuit net name)."""
    label: str
    params: dict
    storage: dict


@dataclass
class Fixture:
    head: str            # header text (".include $SIGNOFF_HEADER" or spice.header(corner))
    netlist: Path
    cell: str
    instance: str        # instance name of the cell in `lines`, e.g. "X1"
    lines: str           # supplies, inputs, load, the instance; may use the states' params
                         # (a hit on a port net goes on the top-level net the port is wired to)
    vdd: float
    states: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)   # subcircuit port (any case) -> top-level node

    def node(self, net):
        """The top-level node of a subcircuit net: a port's own net, else INSTANCE.net."""
        top = {k.upper(): v for k, v in self.ports.items()}
        return top.get(net.upper(), f"{self.instance}.{net}".lower())


@dataclass
class Hit:
    state: str
    net: str
    charge_fc: float
    pol: int


@dataclass
class Outcome:
    hit: Hit
    v0: float
    extreme: float
    moved: bool
    flipped: bool
    end: dict


def _pname(net):
    """.param of the injection amplitude on net."""
    return "ia_" + re.sub(r"\W", "_", net.lower())


def _icname(net):
    """.param of the .ic value of storage node net."""
    return "ic_" + re.sub(r"\W", "_", net.lower())


class Injector:
    """Hits on the nets of one fixture, at one corner, in `folder`."""

    def __init__(self, fixture, nets, tau_rise, tau_fall, folder):
        self.f, self.nets = fixture, list(nets)
        self.tr, self.tf, self.folder, self.n = tau_rise, tau_fall, Path(folder), 0
        self.states = {s.label: s for s in fixture.states}
        stor = {n for s in fixture.states for n in s.storage}
        if not self.states or not stor or any(set(s.storage) != stor for s in fixture.states):
            # no storage node would judge no hit a flip: a pass by default
            raise spice.SimError("states must name the same storage nodes, at least one")
        if len({_pname(n) for n in self.nets}) != len(self.nets):
            raise spice.SimError(f"nets {self.nets} clash in their parameter names")
        self.storage = sorted(stor)
        text = Path(fixture.netlist).read_text()
        have = {n.upper() for n in subckt_nets(text, fixture.cell)}
        self.diffusion = diffusions(text, fixture.cell)
        unknown = [n for n in self.nets + self.storage if n.upper() not in have]
        if unknown:     # a source on a node that does not exist crashes ngspice (signal 11)
            raise spice.SimError(f"nets {unknown} are not nets of {fixture.cell} in {fixture.netlist}")
        params = {k for s in fixture.states for k in s.params}
        self.params = sorted(params)

    def _deck(self, title, body):
        f = self.f
        pdef = " ".join(f"{p}=0" for p in self.params)
        ics = " ".join(f"{_icname(s)}=0" for s in self.storage)
        src = "\n".join(source_line(f"inj_{_pname(n)}", f.node(n), f"{{{_pname(n)}}}",
                                    self.tr, self.tf) for n in self.nets)
        ia = " ".join(f"{_pname(n)}=0" for n in self.nets)
        ic = " ".join(f"v({f.node(s)})={{{_icname(s)}}}" for s in self.storage)
        return f"""* {title}: {f.cell}
{f.head}
.include {Path(f.netlist).resolve()}
{f".param {pdef}" if pdef else ""}
.param {ics}
.param {ia}
{f.lines}
{src}
* time points at T_PRE and T_HIT (ngspice sets no breakpoint at an EXP source's delay)
Vbrk_inj brk_inj 0 PWL(0 0 {T_PRE:.6g} 0 {T_HIT:.6g} 1)
Rbrk_inj brk_inj 0 1meg
.ic {ic}
.control
{body}
.endc
.end
"""

    def _state_cmds(self, st):
        out = [f"alterparam {k}={v:.6g}" for k, v in sorted(st.params.items())]
        out += [f"alterparam {_icname(s)}={st.storage[s] * self.f.vdd:.6g}" for s in self.storage]
        return out

    def probe(self):
        """{state: {net: volts at T_HIT}} with no injection; storage nodes checked at their rails."""
        body, want = [], []
        for i, label in enumerate(self.states):
            body += self._state_cmds(self.states[label]) + ["reset", f"tran {TSTEP:.6g} {T_HIT:.6g}"]
            for j, net in enumerate(self.nets):
                body.append(f"meas tran p{i}_{j} find v({self.f.node(net)}) at={T_HIT:.6g}")
                want.append(f"p{i}_{j}")
            for j, s in enumerate(self.storage):
                body.append(f"meas tran s{i}_{j} find v({self.f.node(s)}) at={T_HIT:.6g}")
                want.append(f"s{i}_{j}")
        self.n += 1
        figs = spice.run(self._deck("probe", "\n".join(body)), self.folder, f"probe{self.n:02d}", want)
        out = {}
        for i, label in enumerate(self.states):
            st = self.states[label]
            for j, s in enumerate(self.storage):
                self._held(figs[f"s{i}_{j}"], st.storage[s], s, label, "probe")
            out[label] = {net: figs[f"p{i}_{j}"] for j, net in enumerate(self.nets)}
        return out

    def _held(self, v, rail, node, label, where):
        if wrong(v, rail, self.f.vdd):
            raise spice.SimError(f"{where}: storage node {node} at {v:.3f} V in state {label}, not "
                                 f"within {RAIL_BAND:.0%} of VDD of its rail {rail * self.f.vdd:.3g} V "
                                 f"({self.folder})")

    def polarities(self, net, v0):
        """polarities() of net idling at v0, by the diffusions of the simulated netlist."""
        return polarities(self.diffusion, net, v0, self.f.vdd)

    def run(self, hits):
        """[Outcome] for hits, in one ngspice process."""
        if not hits:
            return []
        body, want = [], []
        node = self.f.node
        last = None
        for k, h in enumerate(hits):
            if h.state not in self.states or h.net not in self.nets:
                raise spice.SimError(f"hit {h}: unknown state or net")
            cmds = self._state_cmds(self.states[h.state]) if h.state != last else []
            last = h.state
            cmds += [f"alterparam {_pname(n)}=0" for n in self.nets if n != h.net]
            cmds.append(f"alterparam {_pname(h.net)}="
                        f"{amplitude(h.charge_fc, h.pol, self.tr, self.tf):.6g}")
            cmds += ["reset", f"tran {TSTEP:.6g} {T_JUDGE:.6g}"]
            ext = "min" if h.pol == PULL_DOWN else "max"
            cmds.append(f"meas tran r{k}_v0 find v({node(h.net)}) at={T_PRE:.6g}")
            cmds.append(f"meas tran r{k}_ext {ext} v({node(h.net)}) from={T_HIT:.6g} to={T_JUDGE:.6g}")
            want += [f"r{k}_v0", f"r{k}_ext"]
            for j, s in enumerate(self.storage):
                cmds.append(f"meas tran r{k}_b{j} find v({node(s)}) at={T_PRE:.6g}")
                cmds.append(f"meas tran r{k}_e{j} find v({node(s)}) at={T_JUDGE:.6g}")
                want += [f"r{k}_b{j}", f"r{k}_e{j}"]
            body += cmds
        self.n += 1
        name = f"hits{self.n:02d}"
        figs = spice.run(self._deck(f"{len(hits)} hits", "\n".join(body)), self.folder, name, want)
        vdd, out = self.f.vdd, []
        for k, h in enumerate(hits):
            st = self.states[h.state]
            v0, ext = figs[f"r{k}_v0"], figs[f"r{k}_ext"]
            if not all(map(math.isfinite, (v0, ext))):
                raise spice.SimError(f"{name}: run {k} gave a non-finite value")
            if h.pol not in polarities(self.diffusion, h.net, v0, vdd):
                raise spice.SimError(f"{name}: net {h.net} at {v0:.3f} V before the hit in state "
                                     f"{h.state}, not on the side its polarity was chosen for")
            end = {}
            for j, s in enumerate(self.storage):
                self._held(figs[f"r{k}_b{j}"], st.storage[s], s, h.state, f"{name} run {k}")
                end[s] = figs[f"r{k}_e{j}"]
            flipped = any(wrong(end[s], st.storage[s], vdd) for s in self.storage)
            out.append(Outcome(h, v0, ext, moved(v0, ext, h.pol, vdd), flipped, end))
        return out


def check_moved(outcomes, qmax_fc, vdd):
    """Raise NotMoved naming every net a hit at qmax_fc did not move (moved())."""
    bad = [o for o in outcomes if o.hit.charge_fc >= qmax_fc and not o.moved]
    if bad:
        o = bad[0]
        short = ("past VDD/2" if toward_middle(o.v0, o.hit.pol, vdd)
                 else f"more than {RAIL_BAND:.0%} of VDD beyond its level")
        raise NotMoved(f"a {o.hit.charge_fc:g} fC hit ({'pull-down' if o.hit.pol == PULL_DOWN else 'push-up'}) "
                       f"on net {o.hit.net} in state {o.hit.state} moved it from {o.v0:.3f} V only to "
                       f"{o.extreme:.3f} V, not {short}"
                       + (f"; also {', '.join(sorted({b.hit.net for b in bad[1:]}))}" if len(bad) > 1 else ""))
