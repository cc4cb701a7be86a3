"""Bench dfdiceff: SEU, SET, clock-to-Q and energy of jx_dfdiceff_1 or the kit flip-flop."""
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from functools import cached_property
from pathlib import Path

from juxel.benches import dicelat, inject, setfilt, spice

ROOT = Path(__file__).resolve().parent.parent.parent
CLOAD = 10e-15
EDGE = 100e-12
RAIL_BAND = inject.RAIL_BAND        # a judged node is right within 10 % of VDD of its rail
PROBE_BAND = 0.05                   # a hit net within 5 % of VDD of its probe level before a hit
TSTEP = 100e-12                     # tran step of the SEU, SET and mid-phase runs
TMAX = 500e-12                      # their largest time step (given: ngspice's default is stop / 50)
CLEAN_STEP = 10e-12                 # largest time step of the clean run
CHUNK = 200                         # runs per ngspice session
BISECT = 8
OFFSETS = tuple(x * 0.5e-9 for x in range(-4, 5))     # -2 .. +2 ns
T_PRE = 290e-12                     # SEU: the level "before the hit" is read here
T_HIT = 300e-12                     # SEU: the hit's start
T_JUDGE = T_HIT + 5e-9              # SEU: judged 5 ns after the hit
SET_CHECK = 0.3e-9                  # SET: stored value checked before the earliest pulse
SET_LEAD = 0.5e-9                   # SET: the earliest pulse's start (50 %)
SET_JUDGE_AFTER = 5e-9              # SET: Q judged this long after the latest pulse ends
KIT_LIB = dicelat.KIT_LIB
HIGH, LOW = "clk-high", "clk-low"
STATES = ("Q=1", "Q=0")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple          # driven pins
    idle_high: tuple       # inputs held at VDD (preset and clear, active low)
    master: tuple          # storage nodes of the master latch (transparent while CLK is low)
    slave: tuple           # storage nodes of the slave latch (transparent while CLK is high)
    cdl: Path
    netlist: Path

    @property
    def storage(self):
        return self.master + self.slave


CELLS = {
    "jx_dfdiceff_1": Cell("jx_dfdiceff_1", ("D", "CLK", "SET_B", "RESET_B", "Q", "VDD", "VSS"),
                          ("D", "CLK", "SET_B", "RESET_B"), ("SET_B", "RESET_B"),
                          ("XM1", "XM2", "XM3", "XM4"), ("XS1", "XS2", "XS3", "XS4"),
                          ROOT / "cells" / "jx_dfdiceff_1" / "jx_dfdiceff_1.cdl",
                          ROOT / "build" / "pex" / "jx_dfdiceff_1.spice"),
    "sg13g2_dfrbp_1": Cell("sg13g2_dfrbp_1", ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"),
                           ("CLK", "D", "RESET_B"), ("RESET_B",),
                           ("net6", "net4"), ("net5", "net2"),
                           KIT_LIB / "cdl" / "sg13g2_stdcell.cdl",
                           ROOT / "build" / "kit" / "pex" / "sg13g2_dfrbp_1.spice"),
}
PARTS = ("seu", "set", "mid", "timing", "energy", "qcrit", "filters")
# SET pulse kinds: (name, pin, polarity, d = the value D holds)
KINDS = (("clk_up", "CLK", 1, 1), ("clk_down", "CLK", -1, 0), ("d_up", "D", 1, 0),
         ("d_down", "D", -1, 1), ("setb_down", "SET_B", -1, 0), ("resetb_down", "RESET_B", -1, 1))


def _top(port):
    return port.lower()


def wrong(v, rail, vdd):
    """A judged node at v volts is wrong unless within RAIL_BAND of VDD of rail (0 or 1)."""
    return inject.wrong(v, rail, vdd)


def spec_value(key, environ=None):
    """set.width_ps or clock.rate_mhz: SIGNOFF_SET_WIDTH_PS / SIGNOFF_CLOCK_RATE_MHZ, else the
    default spec. Not a finite number > 0: ValueError."""
    env = os.environ if environ is None else environ
    raw = env.get("SIGNOFF_" + key.replace(".", "_").upper())
    if raw in (None, ""):
        from juxel.spec import DEFAULT_PATH, load_spec
        sec, k = key.split(".")
        raw = load_spec(DEFAULT_PATH)[sec][k]
    try:
        v = float(raw)
    except (TypeError, ValueError):
        raise ValueError(f"{key} = {raw!r}: not a number") from None
    if not (math.isfinite(v) and v > 0):
        raise ValueError(f"{key} = {raw!r}: want a finite number > 0")
    return v


# --- piecewise-linear waveforms ----------------------------------------------------------------

def ramps(level, edges, length, edge=EDGE):
    """[(t, v)] over [0, length]: start at level, each (t50, new) a straight ramp of `edge`
    centred on t50. Edges must lie inside [0, length] and not overlap."""
    pts, cur = [(0.0, float(level))], float(level)
    for t50, new in sorted(edges):
        a, b = t50 - edge / 2, t50 + edge / 2
        if a < pts[-1][0] - 1e-18 or b > length + 1e-18:
            raise ValueError(f"edge at {t50:.4g} s does not fit in [{pts[-1][0]:.4g}, {length:.4g}] s")
        if new == cur:
            continue
        if a > pts[-1][0]:
            pts.append((a, cur))
        pts.append((b, float(new)))
        cur = float(new)
    if length > pts[-1][0]:
        pts.append((length, cur))
    return pts


def pwl_at(pts, t):
    if t <= pts[0][0]:
        return pts[0][1]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def pwl_combine(a, b, op):
    """op (max or min) of two waveforms, exact: their breakpoints and their crossings."""
    times = sorted({t for t, _ in a} | {t for t, _ in b})
    out = []
    for t0, t1 in zip(times, times[1:] + [None]):
        out.append((t0, op(pwl_at(a, t0), pwl_at(b, t0))))
        if t1 is None:
            break
        d0 = pwl_at(a, t0) - pwl_at(b, t0)
        d1 = pwl_at(a, t1) - pwl_at(b, t1)
        if d0 * d1 < 0:
            tc = t0 + (t1 - t0) * d0 / (d0 - d1)
            out.append((tc, pwl_at(a, tc)))
    # drop points on a straight line through their neighbours (to 1e-9 of the span's scale)
    keep = [out[0]]
    for p, n in zip(out[1:], out[2:] + [None]):
        if n is not None:
            (t0, v0), (t1, v1), (t2, v2) = keep[-1], p, n
            scale = (t2 - t0) * max(abs(v0), abs(v1), abs(v2), 1e-3)
            if abs((v1 - v0) * (t2 - t0) - (v2 - v0) * (t1 - t0)) <= 1e-9 * scale:
                continue
        keep.append(p)
    return keep


def pulse_wave(centre, width, pol, vdd, length, edge=EDGE):
    """A pulse of `width` between its 50 % points, centred on `centre`: pol +1 idles at 0 and
    rises to vdd, -1 idles at vdd and falls to 0."""
    idle, on = (0.0, vdd) if pol > 0 else (vdd, 0.0)
    return ramps(idle, [(centre - width / 2, on), (centre + width / 2, idle)], length, edge)


def _pwl_text(pts):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")"


# --- sessions: many runs in one ngspice process -------------------------------------------------

@dataclass
class Run:
    """One transient from the operating point; times from 0."""
    stop: float
    waves: dict = field(default_factory=dict)   # pin -> PWL points, this run only
    hit: tuple = None                           # (net, amplitude A): inject's source at T_HIT
    finds: list = field(default_factory=list)   # [(key, net, t)]
    extremes: list = field(default_factory=list)  # [(key, net, "min" | "max", t0, t1)]


@dataclass
class Job:
    """Runs of one condition: every driven pin's level outside its runs' waves, .ic rails of the
    storage nodes, .nodeset levels, a title for the decks."""
    runs: list
    levels: dict
    ic: dict
    nodeset: dict
    title: str


@dataclass
class Bench:
    """One cell at one corner: what every deck of the run shares."""
    cell: Cell
    head: str
    netlist: Path
    vdd: float
    folder: Path
    tau_rise: float = 20e-12
    tau_fall: float = 200e-12
    jobs: int = 1
    n: int = 0

    @cached_property
    def diffusion(self):
        """inject.diffusions of the netlist: the SEU polarity rule reads it."""
        return inject.diffusions(Path(self.netlist).read_text(), self.cell.name)

    def node(self, net):
        ports = {p.upper() for p in self.cell.ports}
        return _top(net) if net.upper() in ports else f"x1.{net}".lower()

    def instance(self):
        return dicelat.instance_line(self.cell, Path(self.netlist).read_text())

    def deck(self, job):
        """(deck text, wanted measure names, {name: (run index, key)})."""
        v, pins = self.vdd, self.cell.inputs
        if set(job.levels) != set(pins):
            raise spice.SimError(f"{job.title}: levels for {sorted(job.levels)}, want {sorted(pins)}")
        lines = [f"* {job.title}: {self.cell.name}", self.head,
                 f".include {Path(self.netlist).resolve()}", f"VDD vdd 0 {v}", "VSS vss 0 0"]
        default = {p: f"[ 0 {job.levels[p]:.6g} 1 {job.levels[p]:.6g} ]" for p in pins}
        lines += [f"V{p} {_top(p)} 0 PWL(0 {job.levels[p]:.6g} 1 {job.levels[p]:.6g})"
                  for p in pins]
        lines += [f"CL q 0 {CLOAD:.6g}", self.instance()]
        hnets = sorted({r.hit[0] for r in job.runs if r.hit}, key=str.lower)
        src = {n: f"hit{j}" for j, n in enumerate(hnets)}

        def exp(i0):
            return (f"[ 0 {i0:.6g} {T_HIT:.6g} {self.tau_rise:.6g} {T_HIT:.6g} "
                    f"{self.tau_fall:.6g} ]")
        for n in hnets:
            lines.append(inject.source_line(src[n], self.node(n), 0.0, self.tau_rise,
                                            self.tau_fall, T_HIT))
        if hnets:   # time points at T_PRE and T_HIT (ngspice sets no breakpoint at an EXP delay)
            lines += [f"Vbrk brk 0 PWL(0 0 {T_PRE:.6g} 0 {T_HIT:.6g} 1)", "Rbrk brk 0 1meg"]
        if job.ic:
            lines.append(".ic " + " ".join(f"v({self.node(n)})={r * v:.6g}"
                                           for n, r in job.ic.items()))
        if job.nodeset:
            lines.append(".nodeset " + " ".join(f"v({self.node(n)})={x:.6g}"
                                                for n, x in job.nodeset.items()))
        saved = sorted({self.node(net) for r in job.runs for _, net, *_ in r.finds + r.extremes})
        body, want, keys = [f"save {' '.join(f'v({x})' for x in saved)}"], [], {}
        for k, r in enumerate(job.runs):
            for p, pts in r.waves.items():
                if p not in pins:
                    raise spice.SimError(f"{job.title}: run {k} drives {p}, not an input of "
                                         f"{self.cell.name}")
                body.append(f"alter @v{p.lower()}[pwl] = [ "
                            + " ".join(f"{t:.9g} {x:.6g}" for t, x in pts) + " ]")
            if r.hit:
                body.append(f"alter @i{src[r.hit[0]]}[exp] = {exp(r.hit[1])}")
            body.append(f"tran {TSTEP:.6g} {r.stop:.9g} 0 {TMAX:.6g}")
            for key, net, tt in r.finds:
                name = f"r{k}_{key}"
                body.append(f"meas tran {name} find v({self.node(net)}) at={tt:.9g}")
                want.append(name)
                keys[name] = (k, key)
            for key, net, kind, a, b in r.extremes:
                name = f"r{k}_{key}"
                body.append(f"meas tran {name} {kind} v({self.node(net)}) from={a:.9g} to={b:.9g}")
                want.append(name)
                keys[name] = (k, key)
            body += [f"alter @v{p.lower()}[pwl] = {default[p]}" for p in r.waves]
            if r.hit:
                body.append(f"alter @i{src[r.hit[0]]}[exp] = {exp(0.0)}")
            body.append("destroy all")
        nl = "\n"
        deck = "\n".join(lines) + f"\n.control\n{nl.join(body)}\n.endc\n.end\n"
        return deck, want, keys

    def _session(self, job, name):
        deck, want, keys = self.deck(job)
        figs = spice.run(deck, self.folder, name, want)
        out = [{} for _ in job.runs]
        for w in want:
            k, key = keys[w]
            val = figs[w.lower()]
            if not math.isfinite(val):
                raise spice.SimError(f"{name}: {w} = {val!r} ({Path(self.folder) / name}.log)")
            out[k][key] = val
        return out

    def batch(self, jobs):
        """[[{key: value} per run] per job]: each job in sessions of at most CHUNK runs, up to
        self.jobs sessions side by side."""
        parts = []
        for i, j in enumerate(jobs):
            for a in range(0, len(j.runs), CHUNK):
                self.n += 1
                parts.append((i, Job(j.runs[a:a + CHUNK], j.levels, j.ic, j.nodeset, j.title),
                              f"{j.title}{self.n:03d}"))
        if self.jobs > 1 and len(parts) > 1:
            with ThreadPoolExecutor(max_workers=self.jobs) as pool:
                res = list(pool.map(lambda p: self._session(p[1], p[2]), parts))
        else:
            res = [self._session(p[1], p[2]) for p in parts]
        out = [[] for _ in jobs]
        for (i, _, _), r in zip(parts, res):
            out[i] += r
        return out


# --- netlist and the clean run -------------------------------------------------------------------

def hit_nets(cell, netlist_text):
    """Every net of the netlist's subcircuit but the supplies and the input pins; every CDL net
    (but those) and every storage node must be there (dicelat.hit_nets)."""
    return dicelat.hit_nets(cell, netlist_text)


def netlist_cell(cell, nets):
    """cell with its storage nodes spelt as the netlist spells them (dicelat.spelt): the rails,
    the probes and the sweep's table are then keyed alike, xm1 on Magic's netlist, XM1 on the
    CDL's and klayout-pex's."""
    return replace(cell, master=dicelat.spelt(cell.master, nets),
                   slave=dicelat.spelt(cell.slave, nets))


CLEAN_D = (0, 1, 1, 0, 0)          # D in cycles 0..4 of the clean run
# energy cycles of the clean run: write 0 -> 1, D = Q = 1, write 1 -> 0, D = Q = 0
ENERGY_CYCLES = {"write1": 1, "clock1": 2, "write0": 3, "clock0": 4}


def clean_plan(period):
    """(CLK edges, D edges, D per cycle, stop) of the clean run; times in s."""
    t, h, n = period, period / 2, len(CLEAN_D)
    clk = []
    for k in range(n):
        clk += [(k * t + h, 1), ((k + 1) * t, 0)]
    d = [(k * t + 1e-9, CLEAN_D[k]) for k in range(1, n) if CLEAN_D[k] != CLEAN_D[k - 1]]
    return clk, d, CLEAN_D, n * t


def timing_deck(b, period):
    """(deck, Q checks {name: (t, rail)}, held-level names {(phase, state): {node: name}})."""
    v, t, h = b.vdd, period, period / 2
    if h < 4e-9:
        raise spice.SimError(f"clean run: clock period {period * 1e9:.3g} ns leaves less than "
                             "4 ns a phase (D changes 1 ns after the CLK fall)")
    clk, d, dvals, stop = clean_plan(period)
    cw = ramps(0, [(a, x * v) for a, x in clk[:-1]], stop)
    dw = ramps(0, [(a, x * v) for a, x in d], stop)
    src = {"CLK": cw, "D": dw}
    lines = [f"* dfdiceff clean run: {b.cell.name}", b.head, f".include {Path(b.netlist).resolve()}",
             f"VDD vdd 0 {v}", "VSS vss 0 0"]
    for p in b.cell.inputs:
        lines.append(f"V{p} {_top(p)} 0 " + (_pwl_text(src[p]) if p in src else f"{v}"))
    lines += [f"CL q 0 {CLOAD:.6g}", b.instance()]
    hv = v / 2
    r = [k * t + h for k in range(len(dvals))]
    meas = [
        f"meas tran cqr trig v(clk) val={hv:.6g} td={r[1] - 1e-9:.9g} rise=1 "
        f"targ v(q) val={hv:.6g} td={r[1] - 1e-9:.9g} rise=1",
        f"meas tran cqf trig v(clk) val={hv:.6g} td={r[3] - 1e-9:.9g} rise=1 "
        f"targ v(q) val={hv:.6g} td={r[3] - 1e-9:.9g} fall=1",
        "let iclk = -i(vclk)", "let iclkp = (iclk + abs(iclk)) / 2",
        "let idat = -i(vd)", "let idatp = (idat + abs(idat)) / 2",
    ]
    for k in sorted(ENERGY_CYCLES.values()):
        a, z = k * t, (k + 1) * t
        meas += [f"meas tran qv{k} integ i(vdd) from={a:.9g} to={z:.9g}",
                 f"meas tran qc{k} integ iclkp from={a:.9g} to={z:.9g}",
                 f"meas tran qd{k} integ idatp from={a:.9g} to={z:.9g}"]
    checks = {}
    for k in range(len(dvals)):
        if k:
            checks[f"qb{k}"] = (r[k] - 0.1e-9, dvals[k - 1])
        checks[f"qa{k}"] = ((k + 1) * t - 0.1e-9, dvals[k])
    meas += [f"meas tran {n} find v(q) at={a:.9g}" for n, (a, _) in checks.items()]
    held = {}
    # held: CLK high after capturing 1 (r_1) and 0 (r_3); CLK low with D opposite: Q = 0 and D
    # = 1 before r_1, Q = 1 and D = 0 before r_3
    when = {(HIGH, "Q=1"): 2 * t - 0.2e-9, (HIGH, "Q=0"): 4 * t - 0.2e-9,
            (LOW, "Q=1"): r[3] - 0.2e-9, (LOW, "Q=0"): r[1] - 0.2e-9}
    for (ph, st), at in when.items():
        nodes = b.cell.storage if ph == HIGH else b.cell.slave
        held[ph, st] = {}
        for j, n in enumerate(nodes):
            name = f"h{'h' if ph == HIGH else 'l'}{st[-1]}_{j}"
            meas.append(f"meas tran {name} find v({b.node(n)}) at={at:.9g}")
            held[ph, st][n] = name
    nl = "\n"
    deck = "\n".join(lines) + f"""
.tran {CLEAN_STEP:.6g} {stop:.9g}
.control
run
{nl.join(meas)}
.endc
.end
"""
    return deck, checks, held


class NotCaptured(spice.SimError):
    """The clean run's Q off the rail it should hold at a check."""


def clean(b, period):
    """(figures, text lines, rails {phase: {state: {node: 0/1}}}) of the clean run."""
    deck, checks, held = timing_deck(b, period)
    want = ["cqr", "cqf", *checks, *(x for hv in held.values() for x in hv.values())]
    want += [f"q{c}{k}" for k in sorted(ENERGY_CYCLES.values()) for c in "vcd"]
    f = spice.run(deck, b.folder, "clean", want)
    log = Path(b.folder) / "clean.log"
    for k, (at, rail) in checks.items():
        if wrong(f[k], rail, b.vdd):
            raise NotCaptured(f"clean run: Q = {f[k]:.3f} V at {at * 1e9:.2f} ns, want "
                              f"{rail * b.vdd:.3g} V (the flip-flop does not capture; {log})")
    rails = {}
    for ph in (HIGH, LOW):
        levels = {st: {n: f[name] for n, name in held[ph, st].items()} for st in ("Q=1", "Q=0")}
        rails[ph] = dicelat.stored_rails(levels, b.vdd)
    for st in ("Q=1", "Q=0"):
        for n in b.cell.slave:
            if rails[HIGH][st][n] != rails[LOW][st][n]:
                raise spice.SimError(f"clean run: slave node {n} holds rail {rails[HIGH][st][n]} "
                                     f"with CLK high and {rails[LOW][st][n]} with CLK low in {st}")
    figs = clean_figures(f, b.vdd, log)
    lines = ["clean: energy per cycle (fJ, VDD part + CLK part; D's VDD x positive charge not "
             "counted): " + ", ".join(
                 f"cycle {k} {-f[f'qv{k}'] * b.vdd * 1e15:.2f} + {f[f'qc{k}'] * b.vdd * 1e15:.2f}"
                 f" (D {f[f'qd{k}'] * b.vdd * 1e15:.2f})" for k in sorted(ENERGY_CYCLES.values()))]
    lines.append("stored Q=1: " + " ".join(f"{n}={r}" for n, r in rails[HIGH]["Q=1"].items())
                 + " (rails held in the clean run, CLK high)")
    return figs, lines, rails


def clean_figures(f, vdd, log="the clean run"):
    """Figures of the clean run's measurements (s, C); a clock-to-Q that is not positive fails."""
    out = {"clk_q_rise_ps": f["cqr"] * 1e12, "clk_q_fall_ps": f["cqf"] * 1e12}
    for k, x in out.items():
        if not x > 0:
            raise spice.SimError(f"clean run: {k} = {x!r}, not positive ({log})")
    out["clk_q_ps"] = max(out["clk_q_rise_ps"], out["clk_q_fall_ps"])

    for name, k in ENERGY_CYCLES.items():
        out[f"{name}_energy_fj"] = (-f[f"qv{k}"] + f[f"qc{k}"]) * vdd * 1e15
    out["write_energy_fj"] = max(out["write1_energy_fj"], out["write0_energy_fj"])
    out["clock_energy_fj"] = max(out["clock0_energy_fj"], out["clock1_energy_fj"])
    return out


# --- conditions and probes -----------------------------------------------------------------------

def phase_levels(cell, phase, state, vdd):
    """Driven pins' levels in a condition: CLK by phase, D opposite the stored value."""
    lv = {p: vdd for p in cell.idle_high}
    lv["CLK"] = vdd if phase == HIGH else 0.0
    lv["D"] = 0.0 if state == "Q=1" else vdd
    return lv


def judged(cell, phase):
    """Nodes judged in a phase: CLK high master, slave and Q; CLK low slave and Q."""
    return (cell.storage if phase == HIGH else cell.slave) + ("Q",)


def storage_rails(rails, phase, state):
    """{node: rail} judged in phase and state: storage from the clean run, Q the stored value."""
    out = dict(rails[phase][state])
    out["Q"] = 1 if state == "Q=1" else 0
    return out


def ic_rails(cell, rails, phase, state):
    """.ic of a condition: the storage nodes that hold in the phase (CLK low: the slave only)."""
    return {n: rails[phase][state][n] for n in (cell.storage if phase == HIGH else cell.slave)}


def probe(b, nets, rails, phase):
    """{state: {net: volts}}: inject.Injector.probe in this phase (a run from .ic to 1 ns)."""
    lines = [f"VDD vdd 0 {b.vdd}", "VSS vss 0 0", "VD d 0 {dv}",
             f"VCLK clk 0 {b.vdd if phase == HIGH else 0}"]
    lines += [f"V{p} {_top(p)} 0 {b.vdd}" for p in b.cell.idle_high]
    lines += [f"CL q 0 {CLOAD:.6g}", b.instance()]
    states = [inject.State(st, {"dv": phase_levels(b.cell, phase, st, b.vdd)["D"]},
                           storage_rails(rails, phase, st)) for st in STATES]
    fx = inject.Fixture(b.head, Path(b.netlist), b.cell.name, "X1", "\n".join(lines), b.vdd,
                        states, {p: _top(p) for p in b.cell.ports})
    inj = inject.Injector(fx, nets, b.tau_rise, b.tau_fall, Path(b.folder) / f"probe_{phase}")
    return inj.probe()


def _tag(phase, state):
    return f"{'h' if phase == HIGH else 'l'}{state[-1]}"


# --- SEU ---------------------------------------------------------------------------------------

@dataclass
class Hit:
    phase: str
    state: str
    net: str
    charge_fc: float
    pol: int


def seu_run(b, hit, nodes):
    i0 = inject.amplitude(hit.charge_fc, hit.pol, b.tau_rise, b.tau_fall)
    finds = [("v0", hit.net, T_PRE)]
    for j, n in enumerate(nodes):
        finds += [(f"b{j}", n, T_PRE), (f"e{j}", n, T_JUDGE)]
    ext = "min" if hit.pol == inject.PULL_DOWN else "max"
    return Run(T_JUDGE, hit=(hit.net, i0), finds=finds,
               extremes=[("ext", hit.net, ext, T_HIT, T_JUDGE)])


def outcome(hit, got, probe_level, rails, nodes, vdd, table, where="seu"):
    """inject.Outcome of one run's values {v0, ext, b<j>, e<j>}; the checks before the hit
    raise SimError, among them a polarity that inject.polarities (on table, the netlist's
    diffusions) does not give for the level before the hit."""
    v0, ext = got["v0"], got["ext"]
    for j, n in enumerate(nodes):
        if wrong(got[f"b{j}"], rails[n], vdd):
            raise spice.SimError(f"{where}: {n} at {got[f'b{j}']:.3f} V before the hit on "
                                 f"{hit.net} ({hit.phase}, {hit.state}), not at its rail "
                                 f"{rails[n] * vdd:.3g} V")
    if abs(v0 - probe_level) > PROBE_BAND * vdd:
        raise spice.SimError(f"{where}: net {hit.net} at {v0:.3f} V before the hit "
                             f"({hit.phase}, {hit.state}), {probe_level:.3f} V in the probe")
    if hit.pol not in inject.polarities(table, hit.net, v0, vdd):
        raise spice.SimError(f"{where}: net {hit.net} at {v0:.3f} V before the hit, not on the "
                             "side its polarity was chosen for")
    end = {n: got[f"e{j}"] for j, n in enumerate(nodes)}
    flipped = any(wrong(end[n], rails[n], vdd) for n in nodes)
    return inject.Outcome(hit, v0, ext, inject.moved(v0, ext, hit.pol, vdd), flipped, end)


def run_hits(b, hits, probes, rails):
    """[inject.Outcome] of hits: one job per phase and state."""
    groups = {}
    for i, h in enumerate(hits):
        groups.setdefault((h.phase, h.state), []).append(i)
    jobs = []
    for (ph, st), idx in groups.items():
        nodes = judged(b.cell, ph)
        jobs.append(Job([seu_run(b, hits[i], nodes) for i in idx],
                        phase_levels(b.cell, ph, st, b.vdd), ic_rails(b.cell, rails, ph, st),
                        probes[ph][st], f"seu_{_tag(ph, st)}_"))
    out = [None] * len(hits)
    for ((ph, st), idx), got in zip(groups.items(), b.batch(jobs)):
        rl = storage_rails(rails, ph, st)
        nodes = judged(b.cell, ph)
        for i, g in zip(idx, got):
            out[i] = outcome(hits[i], g, probes[ph][st][hits[i].net], rl, nodes, b.vdd,
                             b.diffusion)
    return out


def seu(b, nets, rails, charges, probes):
    """(figures, text lines, outcomes by (phase, state, net, charge, polarity)) of the sweep."""
    hits, pol = [], {}
    for ph in (HIGH, LOW):
        for st in STATES:
            for n in nets:
                pol[ph, st, n] = inject.polarities(b.diffusion, n, probes[ph][st][n], b.vdd)
                hits += [Hit(ph, st, n, q, p) for p in pol[ph, st, n] for q in charges]
    outs = run_hits(b, hits, probes, rails)
    table = {(o.hit.phase, o.hit.state, o.hit.net, o.hit.charge_fc, o.hit.pol): o for o in outs}
    lines = [inject.diffusion_line(b.diffusion, nets)]
    for n in nets:
        for ph in (HIGH, LOW):
            for st in STATES:
                for p in pol[ph, st, n]:
                    row = [table[ph, st, n, q, p] for q in charges]
                    lines.append(f"seu {n} {ph} {st} idle {probes[ph][st][n]:.3f} V "
                                 f"{'pull-down' if p == inject.PULL_DOWN else 'push-up'}: extreme "
                                 + " ".join(f"{o.extreme:.3f}" for o in row) + " V at "
                                 + " ".join(f"{q:g}" for q in charges) + " fC; flips "
                                 + " ".join(str(int(o.flipped)) for o in row))
    Path(b.folder).mkdir(parents=True, exist_ok=True)
    (Path(b.folder) / "seu_table.txt").write_text("\n".join(lines) + "\n")
    inject.check_moved(outs, charges[-1], b.vdd)
    return seu_figures(outs, charges[-1]), lines, table


def seu_figures(outs, qmax):
    return {"seu_flips": sum(o.flipped for o in outs),
            "seu_unmoved": sum(not o.moved for o in outs if o.hit.charge_fc < qmax),
            "seu_hits": len(outs)}


def qcrit_lines(b, rails, charges, probes, table=None):
    """Text lines "qcrit NODE STATE (PHASE): ..." (see the contract)."""
    jobs, pol = {}, {}
    for ph, nodes in ((HIGH, b.cell.master), (LOW, b.cell.slave)):
        for n in nodes:
            for st in STATES:
                # a storage node has both diffusions and sits at a rail: one polarity
                (p,) = inject.polarities(b.diffusion, n, probes[ph][st][n], b.vdd)
                jobs[ph, st, n] = charges
                pol[ph, st, n] = p

    def known(key, q):
        o = None if table is None else table.get((*key, q, pol[key]))
        return None if o is None else o.flipped

    def flips_many(asks):
        keys = list(asks)
        outs = run_hits(b, [Hit(*k, asks[k], pol[k]) for k in keys], probes, rails)
        return {k: o.flipped for k, o in zip(keys, outs)}

    qc = inject.qcrit_batch(jobs, flips_many, BISECT, known)
    text = Path(b.netlist).read_text()
    qmax, lines = charges[-1], []
    for (ph, st, n), q in qc.items():
        try:
            caps, devs = inject.node_capacitance(text, b.cell.name, n)
            cv = (f"1/2 C V = {0.5 * (caps + devs) * b.vdd * 1e15:.2f} fC (comparison only: C "
                  f"{(caps + devs) * 1e15:.2f} fF, {caps * 1e15:.2f} fF netlist capacitors "
                  f"+ {devs * 1e15:.2f} fF device estimate)")
        except spice.SimError as e:
            cv = f"1/2 C V not estimated ({e})"
        got = f"{q} ({qmax:g} fC)" if q == inject.ABOVE else f"{q:.1f} fC"
        lines.append(f"qcrit {n} {st} ({ph}): {got}; {cv}")
    return lines


# --- input filters -----------------------------------------------------------------------------

# (input pin, outputs) of each filter, by cell
FILTERS = {"jx_dfdiceff_1": (("CLK", ("C1", "C2")), ("D", ("D1", "D2")), ("SET_B", ("S1", "S2")),
                             ("RESET_B", ("R1", "R2")))}
FILTER_BISECT = setfilt.BISECT      # steps between 0 and 2 x the pass width: 2.3 ps at 4800 ps
FILTER_T0 = 1e-9                    # the pulse's first 50 % point
FILTER_SETTLE = 8e-9                # the run goes on this long after the pulse's second 50 % point
# Largest time step of the filter runs: with TMAX (500 ps) D1's least level in a 3050 ps low
# pulse on D came 69 mV off a run at 10 ps, at 20 ps within 4 mV (one-off runs on Magic's
# netlist at ss, 2026-12-23)
FILTER_TMAX = 20e-12
POLARITY = {1: "pos", -1: "neg"}


class FilterBench(Bench):
    """Bench whose runs step at most FILTER_TMAX; each run drives its pins' waves and reads
    finds and extremes, no hit."""

    def deck(self, job):
        v, pins = self.vdd, self.cell.inputs
        if set(job.levels) != set(pins):
            raise spice.SimError(f"{job.title}: levels for {sorted(job.levels)}, "
                                 f"want {sorted(pins)}")
        lines = [f"* {job.title}: {self.cell.name}", self.head,
                 f".include {Path(self.netlist).resolve()}", f"VDD vdd 0 {v}", "VSS vss 0 0"]
        lines += [f"V{p} {_top(p)} 0 PWL(0 {job.levels[p]:.6g} 1 {job.levels[p]:.6g})"
                  for p in pins]
        lines += [f"CL q 0 {CLOAD:.6g}", self.instance()]
        if job.ic:
            lines.append(".ic " + " ".join(f"v({self.node(n)})={r * v:.6g}"
                                           for n, r in job.ic.items()))
        saved = sorted({self.node(net) for r in job.runs for _, net, *_ in r.finds + r.extremes})
        body, want, keys = [f"save {' '.join(f'v({x})' for x in saved)}"], [], {}
        for k, r in enumerate(job.runs):
            for p, pts in r.waves.items():
                if p not in pins:
                    raise spice.SimError(f"{job.title}: run {k} drives {p}, not an input of "
                                         f"{self.cell.name}")
                body.append(f"alter @v{p.lower()}[pwl] = [ "
                            + " ".join(f"{t:.9g} {x:.6g}" for t, x in pts) + " ]")
            body.append(f"tran {TSTEP:.6g} {r.stop:.9g} 0 {FILTER_TMAX:.6g}")
            for key, net, tt in r.finds:
                body.append(f"meas tran r{k}_{key} find v({self.node(net)}) at={tt:.9g}")
            for key, net, kind, a, z in r.extremes:
                body.append(f"meas tran r{k}_{key} {kind} v({self.node(net)}) "
                            f"from={a:.9g} to={z:.9g}")
            for key, *_ in r.finds + r.extremes:
                want.append(f"r{k}_{key}")
                keys[f"r{k}_{key}"] = (k, key)
            body += [f"alter @v{p.lower()}[pwl] = [ 0 {job.levels[p]:.6g} 1 {job.levels[p]:.6g} ]"
                     for p in r.waves]
            body.append("destroy all")
        nl = "\n"
        deck = "\n".join(lines) + f"\n.control\n{nl.join(body)}\n.endc\n.end\n"
        return deck, want, keys


def filter_condition(cell, rails, pin, pol, vdd):
    """(levels, .ic) of the runs that pulse pin with polarity pol: CLK and D low, SET_B and
    RESET_B high, but the pulsed pin idles at the rail its pulse leaves; .ic on the storage nodes
    that hold there (ic_rails), at Q = 1 while SET_B idles low, else at Q = 0."""
    levels = {p: (vdd if p in cell.idle_high else 0.0) for p in cell.inputs}
    levels[pin] = 0.0 if pol > 0 else vdd
    phase = HIGH if levels["CLK"] > 0 else LOW
    state = "Q=1" if levels.get("SET_B", vdd) == 0 else "Q=0"
    return levels, ic_rails(cell, rails, phase, state)


def filter_run(pin, pol, width, outputs, vdd):
    """One pulse of `width` (50 % to 50 %, EDGE ramps) on pin; each output's level just before
    the pulse and at the end, and its extremes in between."""
    stop = FILTER_T0 + width + FILTER_SETTLE
    try:
        wave = pulse_wave(FILTER_T0 + width / 2, width, pol, vdd, stop)
    except ValueError:
        raise spice.SimError(f"filters: a {width * 1e12:.1f} ps pulse on {pin} is shorter than "
                             f"its {EDGE * 1e12:g} ps edges: the search came down to it, as the filter "
                             "passed every longer pulse") from None
    start, end = FILTER_T0 - EDGE, stop - 10e-12
    finds, extremes = [], []
    for o in outputs:
        finds += [(f"{o}_idle", o, start), (f"{o}_end", o, end)]
        extremes += [(f"{o}_max", o, "max", start, stop), (f"{o}_min", o, "min", start, stop)]
    return Run(stop, {pin: wave}, finds=finds, extremes=extremes)


def filter_outcome(g, out, vdd, where):
    """(rejected, followed, extreme) of one output in one run: its extreme towards the other
    rail (V); rejected while that stays within RAIL_BAND of VDD of its own rail, followed once it
    comes within RAIL_BAND of the other. The output must idle at a rail and be back there at the
    end."""
    idle, end = g[f"{out}_idle"], g[f"{out}_end"]
    rail = 0 if abs(idle) <= abs(idle - vdd) else 1
    if wrong(idle, rail, vdd):
        raise spice.SimError(f"{where}: {out} idles at {idle:.3f} V before the pulse, "
                             "not at a rail")
    if wrong(end, rail, vdd):
        raise spice.SimError(f"{where}: {out} at {end:.3f} V {FILTER_SETTLE * 1e9:g} ns after the "
                             "pulse, not back at its rail")
    toward = g[f"{out}_max"] if rail == 0 else g[f"{out}_min"]
    return not wrong(toward, rail, vdd), not wrong(toward, 1 - rail, vdd), toward


def filter_runs(b, nets, rails, width, factor):
    """(figures, text lines) of the input filters: every output's rejection width (the widest
    pulse that leaves it within RAIL_BAND of its rail) and pass width (the narrowest that takes
    it within RAIL_BAND of the other), both polarities, each a setfilt.Search of FILTER_BISECT
    steps between 0 and U = 2 x the pass pulse (factor x width), whose first mid is the pass
    pulse itself; the searches of one pin and polarity share their runs."""
    table = FILTERS.get(b.cell.name)
    if table is None:
        return {}, [f"filters: skipped: {b.cell.name} has no input filters"]
    fb = FilterBench(cell=b.cell, head=b.head, netlist=b.netlist, vdd=b.vdd, folder=b.folder,
                     jobs=b.jobs)
    passing, upper = width * factor, 2 * width * factor
    outs = {pin: dicelat.spelt(names, nets) for pin, names in table}
    conds = [(pin, pol) for pin, _ in table for pol in (1, -1)]
    searches = {(pin, pol, o, kind): setfilt.Search(upper, FILTER_BISECT)
                for pin, pol in conds for o in outs[pin] for kind in ("reject", "pass")}
    seen = {}                       # (pin, pol, width) -> {output: filter_outcome}
    ask = {c: {width} for c in conds}
    while ask:
        keys = sorted(ask)
        jobs = []
        for pin, pol in keys:
            levels, ic = filter_condition(fb.cell, rails, pin, pol, fb.vdd)
            runs = [filter_run(pin, pol, w, outs[pin], fb.vdd) for w in sorted(ask[pin, pol])]
            jobs.append(Job(runs, levels, ic, {}, f"filter_{pin.lower()}_{POLARITY[pol]}_"))
        for (pin, pol), got in zip(keys, fb.batch(jobs)):
            for w, g in zip(sorted(ask[pin, pol]), got):
                where = f"filters: {pin} {POLARITY[pol]} {w * 1e12:.1f} ps"
                seen[pin, pol, w] = {o: filter_outcome(g, o, fb.vdd, where) for o in outs[pin]}
        ask = {}
        for (pin, pol, o, kind), s in searches.items():
            while (w := s.next()) is not None and (pin, pol, w) in seen:
                rejected, followed, _ = seen[pin, pol, w][o]
                s.tell(w, rejected if kind == "reject" else not followed)
            if w is not None:
                ask.setdefault((pin, pol), set()).add(w)
    b.n += fb.n
    found = {k: (s.below() if k[3] == "reject" else s.above()) for k, s in searches.items()}
    figs, lines = filter_figures(table, outs, found, seen, width, passing, upper)
    lines.append(f"filters: {len(seen)} runs in {fb.n} ngspice sessions, searched up to "
                 f"{upper * 1e12:g} ps in {FILTER_BISECT} steps, TMAX {FILTER_TMAX * 1e12:g} ps")
    return figs, lines


def filter_figures(table, outs, found, seen, width, passing, upper):
    """Figures and text lines of filter_runs; found: {(pin, pol, output, kind): width or None}.
    filter_OUTPUT_reject_POL_ps, filter_OUTPUT_pass_POL_ps per output and polarity (OUTPUT as
    the CDL names it, in lower case); filter_reject_ps the least rejection width (on which the
    rejection is judged), filter_pass_ps the greatest pass width (on which the pass is judged);
    filter_reject_ok 1 when the pulse of width leaves every output within its band, both
    polarities; filter_pass_ok 1 when the pass pulse takes every output to the other rail, both
    polarities, and no pass width is "> U". A width of "> U" is a text line, never a figure."""
    widths, lines = {}, []
    for pin, names in table:
        for name, o in zip(names, outs[pin]):
            for kind in ("reject", "pass"):
                for pol in (1, -1):
                    widths[f"filter_{name.lower()}_{kind}_{POLARITY[pol]}_ps"] = \
                        found[pin, pol, o, kind]
        for pol in (1, -1):
            parts = []
            for w in (width, passing):
                got = seen[pin, pol, w]
                parts.append(f"{w * 1e12:g} ps pulse " + " ".join(
                    f"{name} {got[o][2]:.3f} V" for name, o in zip(names, outs[pin])))
            lines.append(f"filter {pin} {POLARITY[pol]}: extreme towards the other rail, "
                         + "; ".join(parts))
    widths["filter_reject_ps"] = setfilt.least_width(
        [v for k, v in found.items() if k[3] == "reject"], upper)
    widths["filter_pass_ps"] = setfilt.greatest_width(
        [v for k, v in found.items() if k[3] == "pass"])
    figs = {}
    for k, v in widths.items():
        if v is None:
            lines.append(f"{k.removesuffix('_ps')} > {upper * 1e12:g} ps (upper end of the "
                         "search; not a measured width)")
        else:
            figs[k] = v * 1e12
    every = [(pin, pol, o) for pin, _ in table for pol in (1, -1) for o in outs[pin]]
    figs["filter_reject_ok"] = int(all(seen[pin, pol, width][o][0] for pin, pol, o in every))
    figs["filter_pass_ok"] = int(all(seen[pin, pol, passing][o][1] for pin, pol, o in every)
                                 and widths["filter_pass_ps"] is not None)
    return figs, lines


# --- SET pulses --------------------------------------------------------------------------------

def set_plan(cell):
    """[(kind, pin, pol, d, offset)] of the pulse runs, and a text line per kind skipped."""
    plan, skipped = [], []
    for kind, pin, pol, d in KINDS:
        if pin not in cell.inputs:
            skipped.append(f"set: {kind} pulses skipped: {cell.name} has no {pin} pin")
            continue
        plan += [(kind, pin, pol, d, o) for o in OFFSETS]
    return plan, skipped


def set_times(width):
    """(CLK edge t_e, judge time) of a SET run: the earliest pulse starts at SET_LEAD; Q is
    judged SET_JUDGE_AFTER after the latest pulse ends."""
    te = SET_LEAD + 2e-9 + width / 2
    return te, te + 2e-9 + width / 2 + SET_JUDGE_AFTER


LATE_D = ("CLK",)      # pins whose pulses see D = not d until SET_LEAD


def set_run(cell, vdd, width, d, pulse=None, late=False):
    """One SET run from the operating point (CLK low, the slave holding not d); pulse (pin, pol,
    offset) or None for a clean run. D is d throughout, or with late not d until SET_LEAD."""
    te, tj = set_times(width)
    stop = tj + 0.01e-9
    waves = {"CLK": ramps(0.0, [(te, vdd)], stop)}
    if late:
        waves["D"] = ramps((1 - d) * vdd, [(SET_LEAD, d * vdd)], stop)
    if pulse:
        pin, pol, off = pulse
        idle = {"CLK": 0.0, "D": d * vdd}.get(pin, vdd)
        base = waves.get(pin) or ramps(idle, [], stop)
        waves[pin] = pwl_combine(base, pulse_wave(te + off, width, pol, vdd, stop),
                                 max if pol > 0 else min)
    finds = [("pre_q", "Q", SET_CHECK)]
    finds += [(f"pre{j}", n, SET_CHECK) for j, n in enumerate(cell.slave)]
    finds.append(("q", "Q", tj))
    return Run(stop, waves, finds=finds)


def set_runs(b, width, rails, probes):
    """(figures, text lines): SET pulses at the nine offsets, one job per value of d with its
    two clean runs first (D held, D late)."""
    plan, skipped = set_plan(b.cell)
    todo, jobs = {}, []
    for d in (0, 1):
        todo[d] = [(None, False), (None, True)]
        todo[d] += [(x, x[1] in LATE_D) for x in plan if x[3] == d]
        st = "Q=1" if d == 0 else "Q=0"           # stored before the edge: not d
        runs = [set_run(b.cell, b.vdd, width, d, x and (x[1], x[2], x[4]), late)
                for x, late in todo[d]]
        jobs.append(Job(runs, phase_levels(b.cell, LOW, st, b.vdd),
                        ic_rails(b.cell, rails, LOW, st), probes[LOW][st], f"set_d{d}_"))
    got = {}
    for d, res in zip((0, 1), b.batch(jobs)):
        st = "Q=1" if d == 0 else "Q=0"
        for (x, late), g in zip(todo[d], res):
            what = ("the clean run" if x is None else f"{x[0]} at {x[4] * 1e9:+.1f} ns") \
                + (" with D late" if late else "")
            if wrong(g["pre_q"], 1 - d, b.vdd) or any(
                    wrong(g[f"pre{j}"], rails[LOW][st][n], b.vdd)
                    for j, n in enumerate(b.cell.slave)):
                raise spice.SimError(f"set: {what} (d = {d}) does not start from a stored "
                                     f"{1 - d}: Q = {g['pre_q']:.3f} V at "
                                     f"{SET_CHECK * 1e9:.1f} ns")
        expected = {late: set_expected(g["q"], d, b.vdd, late)
                    for (_, late), g in zip(todo[d][:2], res[:2])}
        for (x, late), g in zip(todo[d][2:], res[2:]):
            got[x] = (g["q"], wrong(g["q"], expected[late], b.vdd))
    lines = list(skipped)
    for kind, pin, _, d in KINDS:
        row = [(x[4], *got[x]) for x in plan if x[0] == kind]
        if row:
            note = f" (D = {1 - d} until {SET_LEAD * 1e9:.2f} ns)" if pin in LATE_D else ""
            lines.append(f"set {kind} d={d}{note}: Q " + " ".join(f"{q:.3f}" for _, q, _ in row)
                         + " V at offsets " + " ".join(f"{o * 1e9:+.1f}" for o, _, _ in row)
                         + " ns; wrong " + " ".join(str(int(w)) for _, _, w in row))
    return {"set_flips": sum(w for _, w in got.values()), "set_runs": len(plan)}, lines


def set_expected(q, d, vdd, late=False):
    """The expected Q (rail) from the clean run's Q; one that is not right for d fails."""
    if wrong(q, d, vdd):
        when = f" from {SET_LEAD * 1e9:.2f} ns" if late else ""
        raise spice.SimError(f"set: the clean run with D = {d}{when} leaves Q = {q:.3f} V, "
                             f"want {d * vdd:.3g} V (the flip-flop does not capture)")
    return d


# --- mid-phase pulses ----------------------------------------------------------------------------

def mid_run(cell, vdd, width, period, phase):
    """One mid-phase run (see the contract); the judged nodes are read before the pulse."""
    h = period / 2
    if width / 2 + EDGE + 0.5e-9 > h / 2:
        raise spice.SimError(f"mid: a {width * 1e12:.0f} ps pulse does not fit in the middle of a "
                             f"{h * 1e9:.3g} ns phase")
    if phase == HIGH:
        tj, stop = period - 0.1e-9, period + EDGE
        clk = pwl_combine(ramps(vdd, [(h, 0.0), (period, vdd)], stop),
                          pulse_wave(h / 2, width, -1, vdd, stop), min)
    else:
        tj, stop = h - 0.1e-9, h + EDGE
        clk = pwl_combine(ramps(0.0, [(h, vdd)], stop), pulse_wave(h / 2, width, 1, vdd, stop),
                          max)
    pre = h / 2 - width / 2 - 0.5e-9
    finds = [(f"pre{j}", n, pre) for j, n in enumerate(judged(cell, phase))] + [("q", "Q", tj)]
    return Run(stop, {"CLK": clk}, finds=finds)


def mid_runs(b, width, period, rails, probes):
    conds = [(ph, st) for ph in (HIGH, LOW) for st in STATES]
    jobs = [Job([mid_run(b.cell, b.vdd, width, period, ph)], phase_levels(b.cell, ph, st, b.vdd),
                ic_rails(b.cell, rails, ph, st), probes[ph][st], f"mid_{_tag(ph, st)}_")
            for ph, st in conds]
    flips, lines = 0, []
    for (ph, st), (g,) in zip(conds, b.batch(jobs)):
        rl = storage_rails(rails, ph, st)
        for j, node in enumerate(judged(b.cell, ph)):
            if wrong(g[f"pre{j}"], rl[node], b.vdd):
                raise spice.SimError(f"mid {ph} {st}: {node} at {g[f'pre{j}']:.3f} V before "
                                     "the pulse, not at its rail")
        bad = wrong(g["q"], rl["Q"], b.vdd)
        flips += bad
        lines.append(f"mid {ph} {st} D={1 - rl['Q']}: {'low' if ph == HIGH else 'high'}-going "
                     f"{width * 1e12:.0f} ps CLK pulse at mid-phase; Q = {g['q']:.3f} V just "
                     f"before the next capture edge: {'wrong' if bad else 'right'}")
    return {"set_mid_flips": flips, "set_mid_runs": len(conds)}, lines


# --- the corner ----------------------------------------------------------------------------------

def measure(cell, head, netlist, vdd, folder, only=PARTS, injection=None, width=None,
            period=None, jobs=1):
    """(figures, text lines) of one corner."""
    t0 = time.monotonic()
    folder = Path(folder)
    tr, tf, charges = injection or inject.injection_spec()
    width = width if width is not None else spec_value("set.width_ps") * 1e-12
    period = period if period is not None else 1e-6 / spec_value("clock.rate_mhz")
    nets = hit_nets(cell, Path(netlist).read_text())
    cell = netlist_cell(cell, nets)
    b = Bench(cell, head, Path(netlist), float(vdd), folder, tr, tf, jobs)
    figs, lines, walls = {}, [], []
    cf, cl, rails = clean(b, period)
    walls.append(f"clean {time.monotonic() - t0:.1f} s")
    lines += cl
    if "timing" in only:
        figs.update({k: v for k, v in cf.items() if k.startswith("clk_q")})
    if "energy" in only:
        figs.update({k: v for k, v in cf.items() if k.endswith("energy_fj")})
    probes = {}
    if {"seu", "qcrit", "set", "mid"} & set(only):
        t = time.monotonic()
        probes = {ph: probe(b, nets, rails, ph) for ph in (HIGH, LOW)}
        walls.append(f"probes {time.monotonic() - t:.1f} s")
    table = None
    if "seu" in only:
        t = time.monotonic()
        sf, sl, table = seu(b, nets, rails, charges, probes)
        figs.update(sf)
        lines += sl
        walls.append(f"seu {time.monotonic() - t:.1f} s ({sf['seu_hits']} hits)")
    if "set" in only:
        t = time.monotonic()
        sf, sl = set_runs(b, width, rails, probes)
        figs.update(sf)
        lines += sl
        walls.append(f"set {time.monotonic() - t:.1f} s")
    if "mid" in only:
        t = time.monotonic()
        mf, ml = mid_runs(b, width, period, rails, probes)
        figs.update(mf)
        lines += ml
        walls.append(f"mid {time.monotonic() - t:.1f} s")
    if "qcrit" in only:
        t = time.monotonic()
        lines += qcrit_lines(b, rails, charges, probes, table)
        walls.append(f"qcrit {time.monotonic() - t:.1f} s")
    if "filters" in only:
        t = time.monotonic()
        ff, fl = filter_runs(b, nets, rails, width, spec_value("set.pass_factor"))
        figs.update(ff)
        lines += fl
        walls.append(f"filters {time.monotonic() - t:.1f} s")
    lines.append(f"wall {time.monotonic() - t0:.1f} s ({', '.join(walls)}; {jobs} at a time), "
                 f"{1 + 2 * bool(probes) + b.n} ngspice processes, {len(nets)} nets, charges "
                 f"{' '.join(f'{q:g}' for q in charges)} fC, taus {tr * 1e12:g} / {tf * 1e12:g} ps, "
                 f"W {width * 1e12:g} ps, T {period * 1e9:g} ns, TMAX {TMAX * 1e12:g} ps ({folder})")
    return figs, lines


def kit_netlist(force=False):
    """build/kit/pex/sg13g2_dfrbp_1.spice, extracted when missing (or force)."""
    return dicelat.extract_kit(CELLS["sg13g2_dfrbp_1"], force)


def parse_only(text):
    parts = tuple(p.strip() for p in text.split(",") if p.strip())
    bad = [p for p in parts if p not in PARTS]
    if bad or not parts:
        raise ValueError(f"--only {text!r}: want a comma list of {', '.join(PARTS)}")
    return parts


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m juxel.benches.dfdiceff",
                                description=__doc__.splitlines()[0])
    p.add_argument("--corner", help="a corner of spec/default.yaml (outside signoff)")
    p.add_argument("--netlist", type=Path, help="the cell's netlist (outside signoff)")
    p.add_argument("--kit", action="store_true", help="bench the kit flip-flop sg13g2_dfrbp_1")
    p.add_argument("--extract", action="store_true", help="extract the kit cell again")
    p.add_argument("--dir", type=Path, help="run folder")
    p.add_argument("--only", default=",".join(PARTS), help="comma list of " + ", ".join(PARTS))
    p.add_argument("--jobs", type=int, default=1, help="ngspice sessions side by side (default 1)")
    a = p.parse_args(argv)
    from juxel.spec import SpecError
    cell = CELLS["sg13g2_dfrbp_1" if a.kit else "jx_dfdiceff_1"]
    env = spice.signoff_env()
    try:
        only = parse_only(a.only)
        if env:
            # signoff's header sets no reltol; the project's own header sets 1e-4, and without
            # it a 1000 fC hit on Q at tt stopped with "timestep too small" (CI, 2026-12-23)
            head, netlist = f".include {env[0]}\n.option reltol=1e-4", env[1]
            vdd = float(os.environ["SIGNOFF_VDD"])
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            if a.kit:
                netlist = kit_netlist(a.extract)
        else:
            if not a.corner:
                print("dfdiceff: outside signoff give --corner (and --netlist or --kit)",
                      file=sys.stderr)
                return 2
            c = dicelat._corner(a.corner)
            head, vdd = spice.header(c), float(c["vdd"])
            netlist = kit_netlist(a.extract) if a.kit else (a.netlist or cell.netlist)
            folder = a.dir or ROOT / "build" / "benches" / "dfdiceff" / cell.name / c["name"]
        if not Path(netlist).is_file():
            raise spice.SimError(f"no netlist {netlist}")
        if a.jobs < 1:
            raise ValueError(f"--jobs {a.jobs}: want >= 1")
        figs, lines = measure(cell, head, netlist, vdd, folder, only, jobs=a.jobs)
    except (spice.SimError, SpecError, KeyError, ValueError, OSError) as e:
        print(f"dfdiceff: FAIL: {e}", file=sys.stderr)
        return 1
    for ln in lines:
        print(ln)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
