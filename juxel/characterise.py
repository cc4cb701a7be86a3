"""Liberty of the built cells from our own ngspice runs on the netlists of `signoff extract`
("Liberty, Verilog models and datasheets")."""
import argparse
import concurrent.futures
import json
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from juxel.benches import spice
from juxel.extract import ExtractError, subckt_ports
from juxel.spec import default_corner
from juxel.views.lef import LefError, read_macro

ROOT = Path(__file__).resolve().parents[1]
GRID_SLEW = (0.0186e-9, 0.3294e-9, 1.263e-9)  # s, 20 %-80 % (values of the kit's own index)
GRID_LOAD = (0.001e-12, 0.0234e-12, 0.108e-12)  # F (values of the kit's own index)
QUICK = 50e-12        # slew of the lead-in edges and of the constraint trials
SLEW_SPAN = 0.6       # 80 % - 20 %
LEAK_WINDOW = 0.5e-9  # s: standing current at the end of an edge's window
LEAK_HOLD = 1e-6      # s: a stable state is held this long for leakage
LEAK_AVERAGE = 100e-9  # s: leakage is the mean of the hold's last part
END_BAND = 0.10       # of the swing: the output's level at the end of a window or a trial
STAND_BAND = 0.10     # of the swing: how far an output that should stand may move (the benches' rule)
BISECT = 11
BISECT_SEEDED = 5
SEED_SPAN = 50e-12    # s: half the bracket of a seeded search
QUIET = 2e-6          # A: VDD current that counts as activity at the end of a window
EDGE_GUARD = 50e-12   # s: the end of a window left out of the activity check
LOAD_SETTLE = {"tt": 17e-9 / 1e-12, "ss": 27e-9 / 1e-12, "ff": 13e-9 / 1e-12}  # s/F more per load
TMAX = 500e-12        # s: longest time step of an edge run
TMAX_LEAK = 5e-9
TMAX_BISECT = 200e-12
# Keep edge runs at reltol 3e-4: delays within 0.2 % and slews within 2.8 % or 1.2 ps of 1e-4
# with 20 ps steps (jx_dfdiceff_1 at tt, runs CLK 1 and SET_B 0 of "Liberty, Verilog models and
# datasheets"), where 1e-3 put light-load slews 11 % off. Constraint and leakage runs only decide
# levels and take 1e-3. Gear, not trapezoidal: the latter rings in the supply current.
OPTIONS = ".option reltol=3e-4 method=gear chgtol=1e-16"
OPTIONS_LEVELS = ".option reltol=1e-3 method=gear chgtol=1e-16"


class CharError(Exception):
    pass


# LOGIC MODELS

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    starts: tuple        # vectors whose DC operating point is unique
    kind: str            # "buffer", "latch" or "ff"
    settle: dict         # process -> s after a measured edge's ramp
    lead: dict           # process -> s after a lead-in edge

    def next_q(self, v, q, prev=None):
        """v: dict pin -> 0/1; q: stored level (None for a buffer); prev: the vector before v (an
        ff's clock edge; None at a start vector). The settled output."""
        if self.kind == "buffer":
            return v[self.inputs[0]]
        if not v["RESET_B"]:
            return 0
        if not v["SET_B"]:
            return 1
        if self.kind == "ff":
            return v["D"] if prev is not None and not prev["CLK"] and v["CLK"] else q
        return v["D"] if v["GATE"] else q

    def window(self, table, process, load=0.0):
        """The cell's time at a process and output load; a process it has no figure for takes
        the longest."""
        per_load = LOAD_SETTLE.get(process, max(LOAD_SETTLE.values()))
        return table.get(process, max(table.values())) + load * per_load


CELLS = {
    "jx_setfilt_1": Cell("jx_setfilt_1", ("A",), "Y", ((0,), (1,)), "buffer",
                         {"tt": 3.0e-9, "ss": 4.8e-9, "ff": 2.4e-9}, {"tt": 3.0e-9, "ss": 4.8e-9, "ff": 2.4e-9}),
    "jx_dicelat_1": Cell("jx_dicelat_1", ("D", "GATE", "SET_B", "RESET_B"), "Q",
                         ((0, 1, 1, 1), (1, 1, 1, 1)), "latch",
                         {"tt": 2.0e-9, "ss": 3.2e-9, "ff": 2.0e-9}, {"tt": 2.0e-9, "ss": 3.2e-9, "ff": 2.0e-9}),
    # starts: clear, and preset, asserted (both write master and slave whatever CLK is)
    "jx_dfdiceff_1": Cell("jx_dfdiceff_1", ("D", "CLK", "SET_B", "RESET_B"), "Q",
                          ((0, 0, 1, 0), (0, 0, 0, 1)), "ff",
                          {"tt": 4.6e-9, "ss": 7.4e-9, "ff": 3.5e-9}, {"tt": 4.6e-9, "ss": 7.4e-9, "ff": 3.5e-9}),
}
# Liberty timing group of an arc, by (related pin, output edge): (timing_type, when or None).
LATCH_ARCS = {
    ("D", 1): ("combinational", None), ("D", 0): ("combinational", None),
    ("GATE", 1): ("rising_edge", None), ("GATE", 0): ("rising_edge", None),
    ("SET_B", 1): ("preset", None),
    ("SET_B", 0): ("clear", None),    # SET_B released while the latch is transparent with D low
    ("RESET_B", 0): ("clear", None),
    ("RESET_B", 1): ("preset", None),  # RESET_B released under SET_B low, or transparent with D high
}
# Scalar constraints of the latch: (pin, kind, timing_type, related).
LATCH_CONSTRAINTS = (("D", "setup", "setup_falling", "GATE"), ("D", "hold", "hold_falling", "GATE"))
# The flip-flop: Q changes only on CLK rising, SET_B falling (preset), RESET_B falling (clear) and
# RESET_B rising under SET_B low (the preset takes over; signoff's model leaves both-low unjudged).
FF_ARCS = {
    ("CLK", 1): ("rising_edge", None), ("CLK", 0): ("rising_edge", None),
    ("SET_B", 1): ("preset", None),
    ("RESET_B", 0): ("clear", None),
    ("RESET_B", 1): ("preset", None),
}
FF_CONSTRAINTS = (("D", "setup", "setup_rising", "CLK"), ("D", "hold", "hold_rising", "CLK"))
FF_GROUP = ['    ff (IQ,IQN) {', '      next_state : "D";', '      clocked_on : "CLK";',
            '      preset : "!SET_B";', '      clear : "!RESET_B";',
            '      clear_preset_var1 : L;', '      clear_preset_var2 : H;', '    }']
CONSTRAINTS = {"latch": LATCH_CONSTRAINTS, "ff": FF_CONSTRAINTS}
CLOCK = {"latch": "GATE", "ff": "CLK"}


def toggle(cell, state, pin):
    """The stable state after pin toggles in state (vector, q)."""
    v, q = state
    i = cell.inputs.index(pin)
    w = tuple(b ^ (k == i) for k, b in enumerate(v))
    return w, cell.next_q(dict(zip(cell.inputs, w)), q, dict(zip(cell.inputs, v)))


def output(cell, state):
    v, q = state
    return v[0] if cell.kind == "buffer" else q


def start_state(cell, v):
    q = cell.next_q(dict(zip(cell.inputs, v)), None)
    if q is None:
        raise CharError(f"{cell.name}: start vector {v} sets no state")
    return v, q


def states(cell):
    """Every stable state (vector tuple, q) reachable from the cell's start vectors, with the
    shortest path of vectors to it: {state: [vector, ...]} (the path starts at a start vector)."""
    seen = {}
    queue = deque()
    for v in cell.starts:
        s = start_state(cell, v)
        seen[s] = [v]
        queue.append(s)
    while queue:
        s = queue.popleft()
        for pin in cell.inputs:
            t = toggle(cell, s, pin)
            if t not in seen:
                seen[t] = seen[s] + [t[0]]
                queue.append(t)
    return seen


def changes(cell):
    """[(start state, moved pin, new state)] for every single-pin toggle of every stable state."""
    return [(s, pin, toggle(cell, s, pin)) for s in states(cell) for pin in cell.inputs]


def route(cell, a, b):
    """The shortest list of pins whose toggles take state a to state b."""
    back = {a: None}
    queue = deque([a])
    while queue:
        s = queue.popleft()
        if s == b:
            pins = []
            while back[s] is not None:
                s, pin = back[s]
                pins.append(pin)
            return pins[::-1]
        for pin in cell.inputs:
            t = toggle(cell, s, pin)
            if t not in back:
                back[t] = (s, pin)
                queue.append(t)
    raise CharError(f"{cell.name}: no path from {a} to {b}")


def when_text(cell, v, q, skip):
    """Liberty 'when' of a side state: every input but skip, and the output."""
    words = [("" if b else "!") + p for p, b in zip(cell.inputs, v) if p != skip]
    if cell.kind != "buffer":
        words.append(("" if q else "!") + cell.output)
    return "*".join(words) or "1"


# RUNS

@dataclass
class Point:
    """What a measured edge stands for: ("arc", related, output after) or ("pin", pin, when)."""
    key: tuple
    pin: str
    start: tuple         # state before
    edge: int            # the pin's new level
    i: int               # slew index
    j: int               # load index


@dataclass
class Edge:
    pin: str
    slew: float
    before: tuple
    after: tuple
    point: Point = None  # None: a lead-in edge
    hold: float = 0.0    # a leakage hold after the edge (s)
    t0: float = 0.0      # start of the ramp
    t1: float = 0.0      # end of the window

    @property
    def ramp(self):
        return self.slew / SLEW_SPAN


@dataclass
class Run:
    cell: Cell
    start: tuple         # start state; the run begins at its DC operating point
    load: float
    edges: list = field(default_factory=list)
    holds: list = field(default_factory=list)   # [(state, t0, t1)] leakage holds
    tend: float = 0.0


def edge_targets(cell, pin, j, slews=GRID_SLEW, sides=None):
    """Targets of job 'edges pin j': [(state, Point)] for every toggle of pin that moves the
    output, at every slew, from each side state (or, given sides {(output after, slew index):
    state}, from that state alone); and at the lightest load (j == 0) every toggle that leaves
    the output, at the first slew (the others: pin_targets)."""
    out = []
    for i in range(len(slews)):
        for s0, p, s1 in changes(cell):
            if p != pin:
                continue
            y0, y1 = output(cell, s0), output(cell, s1)
            edge = s1[0][cell.inputs.index(pin)]
            if y0 != y1:
                if sides is None or sides.get((y1, i)) == s0:
                    out.append((s0, Point(("arc", pin, y1), pin, s0, edge, i, j)))
            elif j == 0 and i == 0:
                out.append((s0, Point(("pin", pin, when_text(cell, *s0, pin)), pin, s0, edge, 0, 0)))
    return out


def pin_targets(cell, pin, refs, slews=GRID_SLEW):
    """Targets of job 'pins pin': the toggles that leave the output from the reference state of
    each edge (refs {edge: state}) at every slew but the first."""
    out = []
    for edge, s0 in sorted(refs.items()):
        if toggle(cell, s0, pin)[0][cell.inputs.index(pin)] != edge or \
                output(cell, toggle(cell, s0, pin)) != output(cell, s0):
            raise CharError(f"{cell.name}: reference state {s0} of {pin} is no toggle to {edge} that leaves the output")
        for i in range(1, len(slews)):
            out.append((s0, Point(("pin", pin, when_text(cell, *s0, pin)), pin, s0, edge, i, 0)))
    return out


def reference_states(points, pin):
    """{edge: state}: per edge of pin, the toggle that leaves the output whose energy at the first
    slew is the median among its states (the lower of the middle two; ties by state)."""
    rows = {}
    for pt, m in points:
        if pt.key[0] == "pin" and pt.pin == pin and pt.i == 0:
            rows.setdefault(pt.edge, []).append((m["energy"], pt.start))
    return {edge: sorted(r)[(len(r) - 1) // 2][1] for edge, r in rows.items()}


def slowest_sides(points):
    """{(related, output after, slew index): state} of the slowest side state of each arc among
    measured points [(Point, figures)]."""
    best = {}
    for pt, m in points:
        if pt.key[0] != "arc":
            continue
        k = (pt.key[1], pt.key[2], pt.i)
        if k not in best or m["delay"] > best[k][0]:
            best[k] = (m["delay"], pt.start)
    return {k: v[1] for k, v in best.items()}


def walk(cell, targets, slews, process, load, hold=0.0):
    """Edges from the first start vector through every target (greedy: the nearest first, ties in
    list order). targets: [(state, Point or None)]; a None point is a leakage hold of that
    state (no edge). Returns a Run with times set."""
    cur = start_state(cell, cell.starts[0])
    run = Run(cell, cur, load)
    left = list(targets)
    lead = cell.window(cell.lead, process, load)
    settle = cell.window(cell.settle, process, load)
    t = lead
    while left:
        dist = {}
        for k, (s, _) in enumerate(left):
            if s not in dist:
                dist[s] = len(route(cell, cur, s))
        k = min(range(len(left)), key=lambda k: (dist[left[k][0]], k))
        s, pt = left.pop(k)
        for pin in route(cell, cur, s):
            nxt = toggle(cell, cur, pin)
            e = Edge(pin, QUICK, cur, nxt)
            e.t0, e.t1 = t, t + e.ramp + lead
            t = e.t1
            run.edges.append(e)
            cur = nxt
        if pt is None:
            run.holds.append((cur, t, t + hold))
            t += hold
            continue
        nxt = toggle(cell, cur, pt.pin)
        e = Edge(pt.pin, slews[pt.i], cur, nxt, pt)
        e.t0, e.t1 = t, t + e.ramp + settle
        t = e.t1
        run.edges.append(e)
        cur = nxt
    run.tend = t
    return run


def pwl(cell, run, vdd):
    """{pin: [(t, V), ...]} of a run."""
    out = {}
    for pin in cell.inputs:
        level = run.start[0][cell.inputs.index(pin)]
        pts = [(0.0, level * vdd)]
        for e in run.edges:
            if e.pin != pin:
                continue
            if e.t0 <= pts[-1][0]:
                raise CharError(f"{cell.name}: edges of {pin} overlap at {e.t0:.4g} s")
            pts.append((e.t0, level * vdd))
            level ^= 1
            pts.append((e.t0 + e.ramp, level * vdd))
        pts.append((run.tend + 1e-9, level * vdd))
        out[pin] = pts
    return out


def _node(pin):
    return pin.lower()


def _ports_in_order(netlist, cell, ports):
    """The .subckt's ports (juxel.extract.subckt_ports), which must be the cell's pins and supplies."""
    try:
        found = subckt_ports(Path(netlist).read_text(errors="replace"), cell.name, str(netlist))
    except ExtractError as e:
        raise CharError(str(e)) from None
    if sorted(p.upper() for p in found) != sorted(p.upper() for p in ports):
        raise CharError(f"{netlist}: ports {' '.join(found)}, expected {' '.join(ports)}")
    return found


def _probes(cell):
    return " ".join([*(f"v({_node(p)})" for p in cell.inputs), f"v({_node(cell.output)})", "i(vvdd)",
                     *(f"i(v{_node(p)})" for p in cell.inputs)])


def _head(cell, corner, netlist, load, sources, options=OPTIONS):
    vdd = float(corner["vdd"])
    ports = list(cell.inputs) + [cell.output, "VDD", "VSS"]
    lines = [f"* juxel.characterise: {cell.name} at {corner['name']} (generated)",
             spice.header(corner).rstrip(), options,
             f".include {netlist}",
             f"xdut {' '.join(_node(p) for p in _ports_in_order(netlist, cell, ports))} {cell.name}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"cload {_node(cell.output)} 0 {load:.6e}"]
    for pin in cell.inputs:
        lines.append(f"v{_node(pin)} {_node(pin)} 0 pwl(" +
                     " ".join(f"{t:.6e} {v:.6g}" for t, v in sources[pin]) + ")")
    return lines


def run_deck(cell, corner, netlist, run, tmax, options=OPTIONS):
    vdd = float(corner["vdd"])
    lines = _head(cell, corner, netlist, run.load, pwl(cell, run, vdd), options)
    probes = _probes(cell)
    lines += [".control", "set wr_singlescale", "set noaskquit", f"save {probes}",
              f"tran 1e-11 {run.tend:.6e} 0 {tmax:.4e}", f"wrdata run.txt {probes}", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING THE RUNS

def read_wave(path, ncols):
    p = Path(path)
    if not p.is_file():
        raise CharError(f"ngspice wrote no {p.name}")
    try:
        data = np.array(p.read_text().split(), float)
    except ValueError as e:
        raise CharError(f"{p.name}: not numbers ({e})") from None
    if data.size == 0 or data.size % ncols:
        raise CharError(f"{p.name}: {data.size} values, not rows of {ncols}")
    data = data.reshape(-1, ncols).T
    if not np.isfinite(data).all() or data.shape[1] < 10:
        raise CharError(f"{p.name}: {data.shape[1]} rows or values not finite")
    return data


def crossing(t, y, level, rising, after=-np.inf):
    """Time of the last crossing of level in the given direction later than 'after'; None if none."""
    over = (y - level) if rising else (level - y)
    idx = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    times = t[idx] + (t[idx + 1] - t[idx]) * (-over[idx]) / (over[idx + 1] - over[idx])
    times = times[times > after]
    return float(times[-1]) if len(times) else None


def window(data, t0, t1):
    """The columns of data from t0 to t1; raises CharError on a window with too few points."""
    t = data[0]
    sel = (t >= t0 - 1e-15) & (t <= t1 + 1e-15)
    if np.count_nonzero(sel) < 10:
        raise CharError(f"{np.count_nonzero(sel)} time points from {t0:.4g} to {t1:.4g} s")
    return data[:, sel]


def measure(cell, edge, data, vdd, load):
    """{delay, slew, energy, charge, excursion} of a measured edge from its window's columns (SI
    units), or {} for a lead-in edge. Every window must end with the output at the model's level
    and the VDD current below QUIET; excursion (pin edges) is how far the output moved, in VDD."""
    n = len(cell.inputs)
    t = data[0]
    vin = dict(zip(cell.inputs, data[1:1 + n]))
    y = data[1 + n]
    ivdd = -data[2 + n]
    iin = dict(zip(cell.inputs, data[3 + n:3 + 2 * n]))
    want = output(cell, edge.after)
    what = f"{edge.point.key}" if edge.point else f"lead-in {edge.pin}"
    end = y[-1] / vdd
    if abs(end - want) > END_BAND:
        raise CharError(f"{what}: output ends at {end:.2f} VDD at {t[-1]:.4g} s, {want} wanted")
    tail = t >= t[-1] - LEAK_WINDOW
    # sampled, not taken at the time points: a quiet stretch may hold none; the next edge's
    # first points stay out
    late = np.interp(np.linspace(t[-1] - LEAK_WINDOW, t[-1] - EDGE_GUARD, 10), t, ivdd)
    if np.max(np.abs(late)) > QUIET:
        raise CharError(f"{what}: VDD current {np.max(np.abs(late)) * 1e6:.3g} uA at the end of "
                        f"its window ({t[0]:.4g} to {t[-1]:.4g} s): the window is too short")
    if edge.point is None:
        return {}
    pt = edge.point
    tin = crossing(t, vin[edge.pin], 0.5 * vdd, bool(pt.edge))
    if tin is None:
        raise CharError(f"{pt.key}: input {edge.pin} never crosses 50 %")
    out = {}
    leak = float(np.mean(ivdd[tail]))
    q = float(np.trapezoid(ivdd, t)) - leak * (t[-1] - t[0])
    out["energy"] = q * vdd
    out["charge"] = abs(float(np.trapezoid(iin[edge.pin] - iin[edge.pin][-1], t)))
    if pt.key[0] == "arc":
        rising = bool(pt.key[2])
        tout = crossing(t, y, 0.5 * vdd, rising, after=tin - edge.slew)
        lo = crossing(t, y, 0.2 * vdd, rising, after=tin - edge.slew)
        hi = crossing(t, y, 0.8 * vdd, rising, after=tin - edge.slew)
        if None in (tout, lo, hi):
            raise CharError(f"{pt.key}: output {cell.output} never crosses its thresholds")
        out["delay"] = tout - tin
        out["slew"] = abs(hi - lo)
        if rising:
            out["energy"] -= load * vdd * vdd
    else:
        out["excursion"] = float(np.max(np.abs(y / vdd - want)))
    return out


def hazards(points):
    """Pin edges whose output moved past STAND_BAND: [(key, start state, edge, slew index,
    excursion)]. Any of them fails the cell at its corner; an excursion that is not a number
    counts as one."""
    return [(pt.key, pt.start, pt.edge, pt.i, m["excursion"]) for pt, m in points
            if pt.key[0] == "pin" and not m["excursion"] <= STAND_BAND]


def hazard_text(cell_name, corner_name, h):
    """One hazard of a result ("hazards" entry) in words."""
    return (f"{cell_name} {corner_name}: hazard: {h['key'][1]} {'rise' if h['edge'] else 'fall'} "
            f"from {h['start']} (slew {h['slew']}) moves the output {h['excursion']:.3f} VDD, "
            f"more than {STAND_BAND:.2f} VDD")


def worst_hazard(found):
    """found: [(cell, corner, hazard)]; the one of greatest excursion (not a number first)."""
    return max(found, key=lambda f: np.inf if np.isnan(f[2]["excursion"]) else f[2]["excursion"])


def measure_run(cell, run, data, vdd):
    """[(Point, figures)] of every measured edge; every window is checked."""
    out = []
    for e in run.edges:
        m = measure(cell, e, window(data, e.t0, e.t1), vdd, run.load)
        if e.point is not None:
            out.append((e.point, m))
    return out


def measure_holds(cell, run, data, vdd):
    """{when: leakage (W)} of every hold: VDD x the mean VDD current of its last LEAK_AVERAGE."""
    n = len(cell.inputs)
    out = {}
    for state, t0, t1 in run.holds:
        d = window(data, t1 - LEAK_AVERAGE, t1)
        level = output(cell, state)
        if np.max(np.abs(d[1 + n] / vdd - level)) > END_BAND:
            raise CharError(f"leakage hold of {state}: output not held at its level")
        out[when_text(cell, *state, None)] = float(np.trapezoid(-d[2 + n], d[0])) / (d[0][-1] - d[0][0]) * vdd
    return out


# CONSTRAINTS

@dataclass
class Bisection:
    key: tuple           # (pin, kind, edge[, q before]) e.g. ("D", "setup", 1)
    path: list           # vectors from a start vector to the start state
    first: str           # pin of the first event
    second: str          # pin of the second event (at offset x after the first)
    lo: float
    hi: float
    target: int          # the output level that must hold at the end
    stands: bool         # the output must not move past STAND_BAND at all
    seed: tuple = None   # (index of the neighbouring search, sign of its figure)


def latch_bisections(cell, paths):
    out = []
    for edge in (1, 0):
        # setup: GATE high, Q = not edge; D moves to edge, GATE falls x later: Q must end at edge
        start = ((1 - edge, 1, 1, 1), 1 - edge)
        out.append(Bisection(("D", "setup", edge), paths[start], "D", "GATE", -1.5e-9, 2.5e-9, edge, False))
        # hold: GATE high, Q = not edge; GATE falls, D moves to edge x later: Q must stand
        out.append(Bisection(("D", "hold", edge), paths[start], "GATE", "D", -1.5e-9, 2.5e-9, 1 - edge, True,
                             (len(out) - 1, -1)))
    return out


FF_WINDOW = (-2.5e-9, 2.5e-9)  # s: the ff's search (Magic's netlist at ss: setup up to 1.018 ns)


def ff_bisections(cell, paths):
    """Setup and hold of D against CLK rising, each edge from both stored levels (CLK low,
    D = not edge, SET_B = RESET_B = 1): the key's fourth entry is Q before; the figure is the
    greater of the two (worst_constraints). Searched over FF_WINDOW; the second stored level is
    seeded from the first, and hold from minus the setup of the same edge and level."""
    lo, hi = FF_WINDOW
    out = []
    for edge in (1, 0):
        for q0 in (1 - edge, edge):
            start = ((1 - edge, 0, 1, 1), q0)
            # setup: D moves to edge, CLK rises x later: Q must end at edge (and stand where it
            # was edge already)
            seed = None if q0 == 1 - edge else (len(out) - 2, 1)
            out.append(Bisection(("D", "setup", edge, q0), paths[start], "D", "CLK", lo, hi, edge,
                                 q0 == edge, seed))
            # hold: CLK rises (Q takes not edge), D moves to edge x later: Q must end at not edge
            # (and stand where it was not edge already)
            out.append(Bisection(("D", "hold", edge, q0), paths[start], "CLK", "D", lo, hi, 1 - edge,
                                 q0 != edge, (len(out) - 1, -1)))
    return out


def bisections(cell, edge=None):
    """The cell's searches, or those of one edge of the constrained pin; seeds point into the
    list returned."""
    paths = states(cell)
    every = (latch_bisections(cell, paths) if cell.kind == "latch" else
             ff_bisections(cell, paths) if cell.kind == "ff" else [])
    if edge is None:
        return every
    keep = [k for k, b in enumerate(every) if b.key[2] == edge]
    at = {k: n for n, k in enumerate(keep)}
    out = []
    for k in keep:
        b = every[k]
        if b.seed is not None and b.seed[0] not in at:
            raise CharError(f"{cell.name}: search {b.key} is seeded from another edge")
        out.append(Bisection(b.key, b.path, b.first, b.second, b.lo, b.hi, b.target, b.stands,
                             None if b.seed is None else (at[b.seed[0]], b.seed[1])))
    return out


def _lead_points(cell, path, pin, vdd, lead):
    i = cell.inputs.index(pin)
    level = path[0][i]
    pts = [(0.0, level * vdd)]
    ramp = QUICK / SLEW_SPAN
    for k in range(1, len(path)):
        if path[k][i] != path[k - 1][i]:
            t = k * (lead + ramp)
            pts += [(t - ramp, level * vdd)]
            level ^= 1
            pts += [(t, level * vdd)]
    return pts


def _bisection_times(b, lead, settle):
    """(50 % point of the first event, end of the trial); the same for every offset of the search."""
    ramp = QUICK / SLEW_SPAN
    t1 = len(b.path) * (lead + ramp) + ramp + max(0.0, -b.lo)
    return t1, t1 + max(b.hi, 0.0) + ramp + settle


def _bisection_step(cell, b, vdd, lead, settle, xexpr):
    """One trial with the second event x after the first (x: a control-language expression);
    leaves the variable 'ok' at 1 or 0. Vectors of the trial's plot go with 'destroy all'; the
    constant plot's stay."""
    ramp = QUICK / SLEW_SPAN
    t1, tend = _bisection_times(b, lead, settle)
    lines = [f"let xx = {xexpr}", f"let ea = {t1 - ramp / 2:.6e}", f"let eb = {t1 + ramp / 2:.6e}",
             f"let fa = {t1 - ramp / 2:.6e} + xx", f"let fb = {t1 + ramp / 2:.6e} + xx"]
    for pin in cell.inputs:
        lead_pts = _lead_points(cell, b.path, pin, vdd, lead)
        pts = [(f"{t:.6e}", f"{v:.6g}") for t, v in lead_pts]
        level = int(round(lead_pts[-1][1] / vdd))
        if pin in (b.first, b.second):
            a, z = ("ea", "eb") if pin == b.first else ("fa", "fb")
            pts += [(f"$&{a}", f"{level * vdd:.6g}"), (f"$&{z}", f"{(level ^ 1) * vdd:.6g}")]
            level ^= 1
        pts.append((f"{tend + 1e-9:.6e}", f"{level * vdd:.6g}"))
        lines.append(f"alter @v{_node(pin)}[pwl] = [ " + " ".join(f"{t} {v}" for t, v in pts) + " ]")
    lines.append(f"tran 1e-11 {tend:.6e} {len(b.path) * (lead + ramp):.6e} {TMAX_BISECT:.4e}")
    o = _node(cell.output)
    tv = b.target * vdd
    lines.append(f"let qend = v({o})[length(v({o})) - 1]")
    lines += ["let works = 0", f"if abs(qend - {tv:.6g}) < {END_BAND * vdd:.6g}"]
    if b.stands:  # nested ifs: the control language has no logical and that 'let' keeps
        lines += [f"  let qdev = {'vecmax' if b.target == 0 else 'vecmin'}(v({o}))",
                  f"  if abs(qdev - {tv:.6g}) < {STAND_BAND * vdd:.6g}", "    let works = 1", "  end"]
    else:
        lines.append("  let works = 1")
    lines += ["end", 'set ok = "$&works"', "destroy all"]
    return lines


def _indent(lines, n=1):
    return ["  " * n + ln for ln in lines]


def bisection_lines(cell, b, vdd, lead, settle, k):
    """Search k in ngspice's control language: 'hi' always works, 'lo' never. A seeded search
    first tries +-SEED_SPAN around its neighbour's figure; where that does not bracket, or with
    no seed, both ends of the whole window are run. The ends used are printed (BISECTEND k lo|hi
    0|1) so that a search that does not bracket fails, then "BISECTSEED k 0|1" and, after the
    steps, "BISECT k lo X hi Y"."""
    def step(x):
        return _bisection_step(cell, b, vdd, lead, settle, x)

    def steps(n):
        body = [f"let x{k} = ($lo{k} + $hi{k}) / 2"] + step(f"x{k}")
        body += ["if $ok > 0.5", f'  set hi{k} = "$&xx"', "else", f'  set lo{k} = "$&xx"', "end"]
        return [f"repeat {n}"] + _indent(body) + ["end"]

    whole = [f"set lo{k} = {b.lo:.6e}", f"set hi{k} = {b.hi:.6e}"]
    for end in ("lo", "hi"):
        whole += step(f"${end}{k}") + [f'echo "BISECTEND {k} {end} $ok"']
    whole += steps(BISECT)
    out = [f"* search {k}: {b.key}"]
    if b.seed is None:
        return out + whole + [f'echo "BISECTSEED {k} 0"', f'echo "BISECT {k} lo $lo{k} hi $hi{k}"']
    m, sign = b.seed
    out += [f"let c{k} = {sign} * ($hi{m})", f"let a{k} = c{k} - {SEED_SPAN:.6e}",
            f"let b{k} = c{k} + {SEED_SPAN:.6e}"]
    out += step(f"a{k}") + ['set wlo = "$ok"'] + step(f"b{k}") + ['set whi = "$ok"', "set hit = 0"]
    out += ["if $wlo < 0.5", "  if $whi > 0.5", "    set hit = 1", "  end", "end"]
    seeded = [f'set lo{k} = "$&a{k}"', f'set hi{k} = "$&b{k}"', f'echo "BISECTEND {k} lo 0"',
              f'echo "BISECTEND {k} hi 1"'] + steps(BISECT_SEEDED)
    out += ["if $hit > 0.5"] + _indent(seeded) + ["else"] + _indent(whole) + ["end"]
    return out + [f'echo "BISECTSEED {k} $hit"', f'echo "BISECT {k} lo $lo{k} hi $hi{k}"']


def bisection_deck(cell, corner, netlist, bis):
    vdd = float(corner["vdd"])
    lead = cell.window(cell.lead, corner["process"])
    settle = cell.window(cell.settle, corner["process"])
    flat = {p: [(0.0, 0.0), (1e-9, 0.0)] for p in cell.inputs}
    lines = _head(cell, corner, netlist, GRID_LOAD[0], flat, OPTIONS_LEVELS)
    lines += [".control", "set noaskquit", f"save v({_node(cell.output)})"]
    for k, b in enumerate(bis):
        lines += bisection_lines(cell, b, vdd, lead, settle, k)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_bisections(log_text, bis):
    """{key: figure} from the session's log; raises CharError on a search with no result, ends
    that do not bracket, or a final bracket wider than its steps give."""
    ends, seeds, found = {}, {}, {}
    for m in re.finditer(r"^BISECTEND (\d+) (lo|hi) (\S+)\s*$", log_text, re.M):
        ends[(int(m.group(1)), m.group(2))] = float(m.group(3))
    for m in re.finditer(r"^BISECTSEED (\d+) (\S+)\s*$", log_text, re.M):
        seeds[int(m.group(1))] = float(m.group(2))
    for m in re.finditer(r"^BISECT (\d+) lo (\S+) hi (\S+)\s*$", log_text, re.M):
        found[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    out = {}
    for k, b in enumerate(bis):
        if (k, "lo") not in ends or (k, "hi") not in ends or k not in found or k not in seeds:
            raise CharError(f"bisection {b.key}: ngspice printed no result")
        if ends[(k, "lo")] != 0 or ends[(k, "hi")] != 1:
            raise CharError(f"bisection {b.key}: the search ends do not bracket "
                            f"(works at lo {ends[(k, 'lo')]:g}, at hi {ends[(k, 'hi')]:g})")
        lo, hi = found[k]
        width = 2 * SEED_SPAN / 2 ** BISECT_SEEDED if seeds[k] else (b.hi - b.lo) / 2 ** BISECT
        if not lo < hi or hi - lo > width * 1.01:
            raise CharError(f"bisection {b.key}: final bracket {lo:g} to {hi:g} s, "
                            f"{width:g} s wanted")
        out[b.key] = hi
    return out


def worst_constraints(cons):
    """{(pin, kind, edge): offset}: the greatest over the side states of keys (pin, kind, edge,
    side); keys (pin, kind, edge) pass as they are."""
    out = {}
    for key, x in cons.items():
        if len(key) not in (3, 4):
            raise CharError(f"constraint key {key}: (pin, kind, edge[, side]) wanted")
        k = tuple(key[:3])
        out[k] = x if k not in out else max(out[k], x)
    return out


# JOBS

def jobs(cell):
    """The cell's jobs that need nothing before them: ("edges", pin, 0) for every pin, ("leak",)
    and ("constraints", edge) for each edge of the constrained pin. Each ("edges", pin, 0) is
    followed by later_jobs."""
    out = [("edges", pin, 0) for pin in cell.inputs if edge_targets(cell, pin, 0)]
    out.append(("leak",))
    out += [("constraints", edge) for edge in sorted({b.key[2] for b in bisections(cell)}, reverse=True)]
    return out


def later_jobs(cell, job, part):
    """The jobs that follow ("edges", pin, 0): ("edges", pin, j, sides) at the other loads, each
    with the slowest side state of every arc and slew that the lightest load found, and ("pins",
    pin, refs), the other slews of the reference states of the pin's toggles that leave the
    output."""
    if job[0] != "edges" or job[2] != 0:
        return []
    sides = {(y, i): s for (_, y, i), s in slowest_sides(part["points"]).items()}
    out = [("edges", job[1], j, sides) for j in range(1, len(GRID_LOAD))
           if edge_targets(cell, job[1], j, sides=sides)]
    refs = reference_states(part["points"], job[1])
    if refs:
        out.append(("pins", job[1], refs))
    return out


def job_name(job):
    return "_".join(str(x) for x in job[:2 if job[0] == "pins" else 3])


def _ngspice(folder, deck_text):
    exe = shutil.which("ngspice")
    if not exe:
        raise CharError("ngspice is not on PATH")
    (folder / "session.sp").write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run([exe, "-b", "session.sp"], cwd=folder, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    (folder / "session.log").write_text(log)
    if r.returncode != 0:
        raise CharError(f"ngspice exited {r.returncode} ({folder / 'session.log'})")
    bad = spice.faults(log, spice.RUN_FAULTS)
    if bad:
        raise CharError(f"ngspice: {bad[0]} ({folder / 'session.log'})")
    return log


def run_job(cell_name, corner, job, folder, netlist):
    """Run one job; returns {"points": [(Point, figures)], "leak": {when: W}, "constraints":
    {key: s}} (the parts the job makes)."""
    cell = CELLS[cell_name]
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CharError(f"no netlist {netlist}: run make cells and signoff extract")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spice.spiceinit(folder)
    vdd = float(corner["vdd"])
    ncols = 1 + 2 * len(cell.inputs) + 2
    res = {"points": [], "leak": {}, "constraints": {}}
    if job[0] == "edges":
        pin, j = job[1], job[2]
        sides = job[3] if len(job) > 3 else None
        run = walk(cell, edge_targets(cell, pin, j, sides=sides), GRID_SLEW, corner["process"],
                   GRID_LOAD[j])
        _ngspice(folder, run_deck(cell, corner, netlist, run, TMAX))
        res["points"] = measure_run(cell, run, read_wave(folder / "run.txt", ncols), vdd)
    elif job == ("leak",):
        run = walk(cell, [(s, None) for s in states(cell)], GRID_SLEW, corner["process"],
                   GRID_LOAD[0], LEAK_HOLD)
        _ngspice(folder, run_deck(cell, corner, netlist, run, TMAX_LEAK, OPTIONS_LEVELS))
        # the holds check their levels; with 5 ns steps the lead-ins' windows are not judged
        res["leak"] = measure_holds(cell, run, read_wave(folder / "run.txt", ncols), vdd)
    elif job[0] == "pins":
        run = walk(cell, pin_targets(cell, job[1], job[2]), GRID_SLEW, corner["process"], GRID_LOAD[0])
        _ngspice(folder, run_deck(cell, corner, netlist, run, TMAX))
        res["points"] = measure_run(cell, run, read_wave(folder / "run.txt", ncols), vdd)
    elif job[0] == "constraints":
        bis = bisections(cell, job[1])
        log = _ngspice(folder, bisection_deck(cell, corner, netlist, bis))
        res["constraints"] = parse_bisections(log, bis)
    else:
        raise CharError(f"{cell_name}: unknown job {job}")
    return res


def reduce(cell, corner, meas, cons, leak, slews=GRID_SLEW, loads=GRID_LOAD):
    """Tables from the measured points (see the contract). meas: [(Point, figures)]; cons:
    {key: s}; leak: {when: W}. Where a load point holds fewer side states than the lightest
    load at the same slew, it must hold that load's slowest one, and its energy is the mean of
    the states it holds plus the lightest load's mean less the mean of the same states there."""
    arcs, pins, caps = {}, {}, {}
    for pt, m in meas:
        if pt.key[0] == "arc":
            _, rel, y = pt.key
            arcs.setdefault((rel, y), {}).setdefault((pt.i, pt.j), {})[pt.start] = (
                m["delay"], m["slew"], m["energy"], pt.edge)
        else:
            _, pin, when = pt.key
            pins.setdefault((pin, when), {}).setdefault((pt.edge, pt.i), []).append(m["energy"])
        if pt.i == 0 and pt.j == 0:
            caps.setdefault((pt.pin, pt.edge), []).append(m["charge"] / float(corner["vdd"]))
    res = {"cell": cell.name, "corner": corner["name"], "vdd": corner["vdd"], "temp": corner["temp_c"],
           "slews": list(slews), "loads": list(loads), "arcs": [], "pins": [], "caps": {}, "leakage": [],
           "constraints": []}
    for (rel, y), pts in sorted(arcs.items()):
        if len(pts) != len(slews) * len(loads):
            raise CharError(f"{cell.name}: arc {rel} -> {cell.output} misses grid points")
        d = np.zeros((len(slews), len(loads)))
        s, e = np.zeros_like(d), np.zeros_like(d)
        side = set()
        for (i, j), rows in pts.items():
            worst = max(rows, key=lambda st: rows[st][0])  # the slowest side state
            d[i, j], s[i, j] = rows[worst][0], rows[worst][1]
            e[i, j] = float(np.mean([r[2] for r in rows.values()]))
            light = pts[(i, 0)]
            if set(rows) != set(light):
                if max(light, key=lambda st: light[st][0]) not in rows or not set(rows) <= set(light):
                    raise CharError(f"{cell.name}: arc {rel} -> {cell.output} at slew {i}, load {j} "
                                    f"lacks the slowest side state of the lightest load")
                e[i, j] += float(np.mean([r[2] for r in light.values()]) -
                                 np.mean([light[st][2] for st in rows]))
            side.update(str(st) for st in rows)
        moves = {r[3] for rows in pts.values() for r in rows.values()}
        res["arcs"].append({"related": rel, "edge": y, "delay": d.tolist(), "slew": s.tolist(),
                            "energy": e.tolist(), "states": sorted(side), "related_edges": sorted(moves)})
    # a when not measured at a later slew: its first-slew energy plus the slew's step of the
    # states that were
    step = {}
    for (pin, when), pts in pins.items():
        for (edge, i), es in pts.items():
            if i and (edge, 0) in pts:
                step.setdefault((pin, edge, i), []).append(float(np.mean(es)) - float(np.mean(pts[(edge, 0)])))
    for (pin, when), pts in sorted(pins.items()):
        tab = {}
        for edge in sorted({e for e, _ in pts}):
            if (edge, 0) not in pts:
                raise CharError(f"{cell.name}: pin {pin} when {when}: no energy at the first slew")
            row = []
            for i in range(len(slews)):
                if (edge, i) in pts:
                    row.append(float(np.mean(pts[(edge, i)])))
                elif (pin, edge, i) in step:
                    row.append(row[0] + float(np.mean(step[(pin, edge, i)])))
                else:
                    raise CharError(f"{cell.name}: pin {pin} {'rise' if edge else 'fall'} has no "
                                    f"energy at slew {i}")
            tab[edge] = row
        res["pins"].append({"pin": pin, "when": when, "rise": tab.get(1), "fall": tab.get(0)})
    for pin in cell.inputs:
        r, f = caps.get((pin, 1), []), caps.get((pin, 0), [])
        if not r or not f:
            raise CharError(f"{cell.name}: no edge of {pin} to measure its capacitance")
        res["caps"][pin] = {"rise": float(np.mean(r)), "fall": float(np.mean(f))}
    if not leak:
        raise CharError(f"{cell.name}: no leakage state measured")
    for st, w in sorted(leak.items()):
        res["leakage"].append({"when": st, "value": w})
    for (pin, kind, edge), x in sorted(cons.items()):
        res["constraints"].append({"pin": pin, "kind": kind, "edge": edge, "value": x})
    return res


def combine(cell_name, corner, parts):
    """The result of a cell and corner from its jobs' parts."""
    cell = CELLS[cell_name]
    meas, leak, cons = [], {}, {}
    for p in parts:
        meas += p["points"]
        leak.update(p["leak"])
        cons.update(p["constraints"])
    sides = None
    if cell.kind == "ff":  # two side states a constraint: the Liberty takes the greater
        sides, cons = cons, worst_constraints(cons)
    res = reduce(cell, corner, meas, cons, leak)
    if sides is not None:
        res["constraint_sides"] = [{"pin": k[0], "kind": k[1], "edge": k[2], "q_before": k[3],
                                    "value": x} for k, x in sorted(sides.items())]
    res["hazards"] = [{"key": list(k), "start": str(s), "edge": e, "slew": i, "excursion": x}
                      for k, s, e, i, x in hazards(meas)]
    return res


def _job(args):
    cell, corner, job, folder, netlist = args
    t0 = time.time()
    try:
        part = run_job(cell, corner, job, folder, netlist)
    except CharError as e:
        return args, None, str(e), time.time() - t0
    return args, part, None, time.time() - t0


def run_all(cells, corners, work, netlist_dir, workers, say=print):
    """Every job of every cell and corner, workers side by side; the later loads of a pin start
    when its lightest load is done. Returns ({(cell, corner): [part]}, [failure], {(cell,
    corner): core-seconds})."""
    work, netlist_dir = Path(work), Path(netlist_dir)

    def args(c, k, job):
        return (c, k, job, work / c / k["name"] / job_name(job), netlist_dir / f"{c}.spice")

    first = [args(c, k, j) for k in corners for c in cells for j in jobs(CELLS[c])]
    first.sort(key=lambda a: -len(CELLS[a[0]].inputs))  # the flip-flop's jobs first
    parts, failed, core = {}, [], {}

    def done(result):
        (c, k, job, _, _), part, err, wall = result
        core[(c, k["name"])] = core.get((c, k["name"]), 0.0) + wall
        if err:
            failed.append(f"{c}/{k['name']}/{job_name(job)}: {err}")
            say(f"characterise: {c} {k['name']} {job_name(job)}: FAIL: {err}")
            return []
        say(f"characterise: {c} {k['name']} {job_name(job)}: {wall:.1f} s")
        parts.setdefault((c, k["name"]), []).append(part)
        return [args(c, k, j) for j in later_jobs(CELLS[c], job, part)]

    if workers <= 1:
        todo = list(first)
        while todo:
            todo += done(_job(todo.pop(0)))
        return parts, failed, core
    # spawn, not fork: the caller may hold threads (klayout, pytest)
    ctx = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=ctx) as pool:
        running = {pool.submit(_job, a) for a in first}
        while running:
            finished, running = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for f in finished:
                running |= {pool.submit(_job, a) for a in done(f.result())}
    return parts, failed, core


def characterise(cell_name, corner, folder, netlist, workers=1):
    """Every job of one cell at one corner and the combined result (also folder/result.json);
    netlist is the cell's file. Raises CharError on the first failure."""
    folder = Path(folder)
    netlist = Path(netlist)
    cell_dir = folder / "netlist"
    cell_dir.mkdir(parents=True, exist_ok=True)
    if netlist.is_file():
        shutil.copy(netlist, cell_dir / f"{cell_name}.spice")
    parts, failed, _ = run_all([cell_name], [corner], folder / "jobs", cell_dir, workers,
                               say=lambda s: None)
    if failed:
        raise CharError(failed[0])
    res = combine(cell_name, corner, parts[(cell_name, corner["name"])])
    (folder / "result.json").write_text(json.dumps(res, indent=1))
    if res["hazards"]:
        raise CharError(hazard_text(*worst_hazard([(cell_name, corner["name"], h)
                                                   for h in res["hazards"]])))
    return res


# LIBERTY

def _fmt(x):
    return f"{x:.6g}"


def _row(vals):
    return '"' + ", ".join(_fmt(v) for v in vals) + '"'


def _table(name, template, idx, values, ind):
    s = " " * ind
    out = [f"{s}{name} ({template}) {{"]
    for k, ix in enumerate(idx, 1):
        out.append(f"{s}  index_{k} ({_row(ix)});")
    if np.ndim(values) == 2:
        rows = [_row(r) for r in values]
        out.append(f"{s}  values ( \\")
        out += [f"{s}    {r}" + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
        out.append(f"{s}  );")
    else:
        out.append(f"{s}  values ({_row(values)});")
    out.append(f"{s}}}")
    return out


def lef_area(cell, lef_dir=None):
    try:
        w, h, _ = read_macro(Path(lef_dir or ROOT / "lef") / f"{cell}.lef", cell)
    except LefError as e:
        raise CharError(str(e)) from None
    return w * h


def liberty(corner, results, comment, lef_dir=None):
    """Text of one library: the given cells' results at one corner (kit units); areas from
    lef_dir/CELL.lef (default lef/)."""
    ns, pf, pj = 1e9, 1e12, 1e12
    name = f"juxel_{corner['name']}"
    vdd, temp = float(corner["vdd"]), float(corner["temp_c"])
    sl = [x * ns for x in GRID_SLEW]
    ld = [x * pf for x in GRID_LOAD]
    o = [f"/* Generated by juxel.characterise (make lib); do not edit. */",
         f"library ({name}) {{",
         f'  comment : "{comment}";',
         "  delay_model : table_lookup;",
         "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
         '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.006;", "  default_input_pin_cap : 0.006;",
         "  default_output_pin_cap : 0;", f"  default_max_transition : {_fmt(sl[-1])};",
         "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
         "  slew_derate_from_library : 1;",
         "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
         "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
         "  nom_process : 1;", f"  nom_temperature : {_fmt(temp)};", f"  nom_voltage : {_fmt(vdd)};",
         f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {_fmt(temp)};",
         f"    voltage : {_fmt(vdd)};", "  }", f"  default_operating_conditions : {name};",
         "  lu_table_template (delay_3x3) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_row(sl)});",
         f"    index_2 ({_row(ld)});", "  }",
         "  power_lut_template (energy_3x3) {", "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_row(sl)});",
         f"    index_2 ({_row(ld)});", "  }",
         "  power_lut_template (passive_3) {", "    variable_1 : input_transition_time;",
         f"    index_1 ({_row(sl)});", "  }"]
    for res in results:
        o += _cell(res, sl, ld, ns, pf, pj, lef_dir)
    o.append("}")
    return "\n".join(o) + "\n"


LATCH_GROUP = ['    latch (IQ,IQN) {', '      enable : "GATE";', '      data_in : "D";',
               '      preset : "!SET_B";', '      clear : "!RESET_B";',
               '      clear_preset_var1 : L;', '      clear_preset_var2 : H;', '    }']


def _cell(res, sl, ld, ns, pf, pj, lef_dir=None):
    cell = CELLS[res["cell"]]
    o = [f"  cell ({cell.name}) {{", f"    area : {lef_area(cell.name, lef_dir):.4f};",
         f'    cell_footprint : "{cell.name.rsplit("_", 1)[0]}";']
    leaks = res["leakage"]
    o.append(f"    cell_leakage_power : {_fmt(np.mean([x['value'] for x in leaks]) * 1e12)};")
    for x in leaks:
        o += ["    leakage_power () {", f"      value : {_fmt(x['value'] * 1e12)};",
              f'      when : "{x["when"]}";', "    }"]
    if cell.kind == "latch":
        o += LATCH_GROUP
    elif cell.kind == "ff":
        o += FF_GROUP
    # output pin
    o += [f"    pin ({cell.output}) {{", "      direction : output;",
          f'      function : "{"IQ" if cell.kind in ("latch", "ff") else cell.inputs[0]}";',
          f"      min_capacitance : {_fmt(ld[0])};", f"      max_capacitance : {_fmt(ld[-1])};"]
    groups = {}
    for a in res["arcs"]:
        if cell.kind == "latch":
            ttype, when = LATCH_ARCS[(a["related"], a["edge"])]
        elif cell.kind == "ff":
            if (a["related"], a["edge"]) not in FF_ARCS:
                raise CharError(f"{cell.name}: an arc {a['related']} -> {cell.output} "
                                f"{'rise' if a['edge'] else 'fall'} has no timing type here")
            ttype, when = FF_ARCS[(a["related"], a["edge"])]
        else:
            ttype, when = "combinational", None
        groups.setdefault((a["related"], ttype, when), []).append(a)
    for (rel, ttype, when), arcs in groups.items():
        sense = _sense(arcs)
        o += ["      timing () {", f'        related_pin : "{rel}";', f"        timing_sense : {sense};",
              f"        timing_type : {ttype};"]
        if when:
            o += [f'        when : "{when}";', f'        sdf_cond : "{_sdf(when)}";']
        for a in sorted(arcs, key=lambda a: -a["edge"]):
            e = "rise" if a["edge"] else "fall"
            o += _table(f"cell_{e}", "delay_3x3", [sl, ld], np.array(a["delay"]) * ns, 8)
            o += _table(f"{e}_transition", "delay_3x3", [sl, ld], np.array(a["slew"]) * ns, 8)
        o.append("      }")
    for rel in dict.fromkeys(a["related"] for a in res["arcs"]):
        mine = {a["edge"]: a for a in res["arcs"] if a["related"] == rel}
        o += ["      internal_power () {", f'        related_pin : "{rel}";']
        for edge in (1, 0):
            if edge in mine:
                e = "rise" if edge else "fall"
                o += _table(f"{e}_power", "energy_3x3", [sl, ld], np.array(mine[edge]["energy"]) * pj, 8)
        o.append("      }")
    o.append("    }")
    for pin in cell.inputs:
        c = res["caps"][pin]
        o += [f"    pin ({pin}) {{", "      direction : input;",
              f"      capacitance : {_fmt((c['rise'] + c['fall']) / 2 * pf)};",
              f"      rise_capacitance : {_fmt(c['rise'] * pf)};",
              f"      fall_capacitance : {_fmt(c['fall'] * pf)};",
              f"      max_transition : {_fmt(sl[-1])};"]
        if pin == CLOCK.get(cell.kind):
            o.append("      clock : true;")
        for con in ("setup", "hold"):
            rows = [x for x in res["constraints"] if x["pin"] == pin and x["kind"] == con]
            if not rows:
                continue
            rel = [c for c in CONSTRAINTS[cell.kind] if c[0] == pin and c[1] == con][0]
            o += ["      timing () {", f'        related_pin : "{rel[3]}";', f"        timing_type : {rel[2]};"]
            for x in sorted(rows, key=lambda x: -x["edge"]):
                e = "rise" if x["edge"] else "fall"
                o += [f"        {e}_constraint (scalar) {{", f'          values ("{_fmt(x["value"] * ns)}");',
                      "        }"]
            o.append("      }")
        for p in res["pins"]:
            if p["pin"] != pin:
                continue
            o += ["      internal_power () {", f'        when : "{p["when"]}";']
            for e in ("rise", "fall"):
                if p[e] is not None:
                    o += _table(f"{e}_power", "passive_3", [sl], np.array(p[e]) * pj, 8)
            o.append("      }")
        o.append("    }")
    o.append("  }")
    return o


def _sense(arcs):
    """From the runs: the related pin's edges against the output's."""
    same = {m == a["edge"] for a in arcs for m in a["related_edges"]}
    return "non_unate" if len(same) > 1 else "positive_unate" if same == {True} else "negative_unate"


def _sdf(when):
    return " && ".join(f"{w[1:]} == 1'b0" if w.startswith("!") else f"{w} == 1'b1" for w in when.split("*"))


# COMMAND

def _corner(name):
    try:
        return default_corner(name)
    except ValueError as e:
        raise CharError(str(e)) from None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="juxel.characterise")
    ap.add_argument("--cells", nargs="+", default=list(CELLS), choices=list(CELLS))
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out", default=str(ROOT / "build" / "lib"))
    ap.add_argument("--netlist-dir", default=str(ROOT / "build" / "extracted"),
                    help="folder of CELL.spice (default build/extracted, from signoff extract)")
    ap.add_argument("--lef-dir", default=str(ROOT / "lef"), help="folder of CELL.lef (the area)")
    ap.add_argument("--work", default=str(ROOT / "build" / "char"),
                    help="job folders WORK/CELL/CORNER/JOB (default build/char)")
    a = ap.parse_args(argv)
    try:
        corners = [_corner(c) for c in a.corners]
    except CharError as e:
        print(f"characterise: FAIL: {e}", file=sys.stderr)
        return 1
    work = Path(a.work)
    t0 = time.time()
    say = lambda s: print(s, file=sys.stderr if ": FAIL: " in s else sys.stdout, flush=True)
    parts, failed, core = run_all(a.cells, corners, work, a.netlist_dir, a.jobs, say)
    for (cell, cname), s in sorted(core.items()):
        print(f"characterise: {cell} {cname}: {s:.0f} core-s")
    print(f"characterise: {sum(core.values()) / 60:.1f} core-min, "
          f"{(time.time() - t0) / 60:.1f} min wall, {max(1, a.jobs)} workers")
    if failed:
        return 1
    nd = Path(a.netlist_dir).resolve()
    nets = nd.relative_to(ROOT) if nd.is_relative_to(ROOT) else nd
    texts, found = {}, []
    try:  # every library composed before any is written
        for k in corners:
            results = []
            for c in a.cells:
                res = combine(c, k, parts[(c, k["name"])])
                (work / c / k["name"] / "result.json").write_text(json.dumps(res, indent=1))
                for h in res["hazards"]:
                    print(f"characterise: FAIL: {hazard_text(c, k['name'], h)}", file=sys.stderr)
                    found.append((c, k["name"], h))
                results.append(res)
            comment = (f"juxel.characterise (make lib), {k['name']} {k['vdd']} V {k['temp_c']} C, "
                       f"netlists {nets}/CELL.spice")
            texts[k["name"]] = liberty(k, results, comment, a.lef_dir)
    except CharError as e:
        print(f"characterise: FAIL: {e} (no Liberty written; job folders in {work})", file=sys.stderr)
        return 1
    if found:
        print(f"characterise: FAIL: {len(found)} hazards, the greatest: "
              f"{hazard_text(*worst_hazard(found))} (no Liberty written; job folders in {work})",
              file=sys.stderr)
        return 1
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"juxel_{name}.lib").write_text(text)
        print(f"characterise: wrote {out / ('juxel_' + name + '.lib')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
