"""juxel.characterise: Liberty from the project's own ngspice runs on the klayout-pex netlist.

Contract
  Input: a cell of CELLS (its logic model below: a buffer, a latch, or an ff, edge-triggered on
    CLK rising, with preset SET_B and clear RESET_B active low, clear winning), a corner of the
    spec (name, process, vdd, temp_c), the extracted netlist build/pex/CELL.spice (the one
    signoff's arcs simulates: [library] extracted) and lef/CELL.lef (the area).
  One ngspice session per cell and corner (one thread): a deck with the cell, an ideal source on
    every pin and supply, a capacitor on the output, and a .control part that runs every trial
    in turn (alter the PWL sources and the load, tran, wrdata) and the constraint bisections.
  Conventions (those of the kit's Liberty): inputs are straight ramps whose 20 %-80 % time is the
    slew (the whole ramp is slew / 0.6), delays 50 % to 50 %, output slews 20 %-80 %
    (slew_derate_from_library 1), time in ns, capacitance in pF, energy in pJ, leakage in pW.
  Each trial starts from the DC operating point of a vector that sets the state (a latch
    transparent; an ff with clear or preset low), walks to its start state with 50 ps edges STEP
    apart, then makes its event.
  Tables: 3 x 3 (GRID_SLEW x GRID_LOAD). A delay is that of the slowest side state (every start
    state from which the related pin's edge makes the output edge); its transition is that
    state's; internal energy is the mean over those states. Internal energy of an arc is what
    VDD delivers over the window, less the standing current, less C_load VDD^2 on a rising
    output. Pin energy (no output change) is per side state (`when`), by input slew.
  Capacitance: charge of the pin's source over the swing, every edge at the first slew and the
    lightest load; rise_ and fall_capacitance are the means of each edge, capacitance theirs.
  Leakage: VDD x the standing VDD current at the end of a trial, per stable state (mean of the
    last LEAK_WINDOW of the run); cell_leakage_power the mean of the states.
  Constraints (scalar): by bisection, BISECT steps over [lo, hi], at 50 ps slews and the
    lightest load; a trial "works" when the output ends within 30 % of the swing of the right
    rail and an output that should stand never passes 50 % of the swing. The figure is the
    least offset that works (the last step that worked). An ff's setup and hold (D against CLK
    rising) are searched from both stored levels with CLK low and D at the other level (one where
    Q switches, one where Q stands); the greater of the two is written.
  Failures raise CharError: ngspice missing or failing, a trial file missing, short or not
    numbers, an edge that never crosses its thresholds, a bisection whose ends do not bracket.
    Nothing is written for a failed cell and corner.

  python -m juxel.characterise [--cells C ...] [--corners tt ss ff] [--jobs N] [--out DIR]
      [--netlist-dir DIR] [--lef-dir DIR] [--work DIR]
    writes DIR/juxel_CORNER.lib (default lib/) from WORK/CELL/CORNER/result.json (default
    build/lib), netlists NETLIST-DIR/CELL.spice (default build/pex), areas LEF-DIR/CELL.lef
    (default lef/), and prints each session's wall time and the core-minutes of the whole (one
    core a session). A failed session or a missing LEF writes no library.
"""
import argparse
import concurrent.futures
import datetime
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import deque
from dataclasses import dataclass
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
LEAK_WINDOW = 0.5e-9  # s
BISECT = 11
TMAX = 100e-12        # s, the longest time step of a timing trial (20 ps and 5 ps: delays within 0.4 %)


class CharError(Exception):
    pass


# --- logic models -------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    step: float          # s between lead-in edges, and the settle time after an event
    starts: tuple        # vectors whose DC operating point is unique
    kind: str            # "buffer", "latch" or "ff"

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


CELLS = {
    "jx_setfilt_1": Cell("jx_setfilt_1", ("A",), "Y", 10e-9, ((0,), (1,)), "buffer"),
    "jx_dicelat_1": Cell("jx_dicelat_1", ("D", "GATE", "SET_B", "RESET_B"), "Q", 5e-9,
                         ((0, 1, 1, 1), (1, 1, 1, 1)), "latch"),
    # starts: clear, and preset, asserted (both write master and slave whatever CLK is)
    "jx_dfdiceff_1": Cell("jx_dfdiceff_1", ("D", "CLK", "SET_B", "RESET_B"), "Q", 8e-9,
                          ((0, 0, 1, 0), (0, 0, 0, 1)), "ff"),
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
LEAK_HOLD = 2e-6   # s: a stable state is held this long (the last 100 ns are averaged) for leakage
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


def states(cell):
    """Every stable state (vector tuple, q) reachable from the cell's start vectors, with the
    shortest path of vectors to it: {state: [vector, ...]} (the path starts at a start vector)."""
    seen = {}
    queue = deque()
    for v in cell.starts:
        q = cell.next_q(dict(zip(cell.inputs, v)), None)
        if q is None:
            raise CharError(f"{cell.name}: start vector {v} sets no state")
        seen[(v, q)] = [v]
        queue.append((v, q))
    while queue:
        v, q = queue.popleft()
        for i in range(len(v)):
            w = tuple(b ^ (k == i) for k, b in enumerate(v))
            s = (w, cell.next_q(dict(zip(cell.inputs, w)), q, dict(zip(cell.inputs, v))))
            if s not in seen:
                seen[s] = seen[(v, q)] + [w]
                queue.append(s)
    return seen


def changes(cell):
    """[(start state, moved pin, new state)] for every single-pin toggle of every stable state."""
    out = []
    for (v, q) in states(cell):
        for i, pin in enumerate(cell.inputs):
            w = tuple(b ^ (k == i) for k, b in enumerate(v))
            out.append(((v, q), pin, (w, cell.next_q(dict(zip(cell.inputs, w)), q,
                                                     dict(zip(cell.inputs, v))))))
    return out


def when_text(cell, v, q, skip):
    """Liberty 'when' of a side state: every input but skip, and the output."""
    words = [("" if b else "!") + p for p, b in zip(cell.inputs, v) if p != skip]
    if cell.kind != "buffer":
        words.append(("" if q else "!") + cell.output)
    return "*".join(words) or "1"


# --- trials and the deck ------------------------------------------------------------------

@dataclass
class Trial:
    key: tuple           # ("arc", related, output after) or ("pin", pin, when); bisections: their key
    path: list           # vectors from a start vector to the start state
    events: list         # [(pin, offset from the first event, slew)]
    load: float
    settle: float
    start: tuple = None  # start state (vector, q)
    edge: int = None     # the last event's new level
    i: int = 0           # slew index
    j: int = 0           # load index

    def times(self, step):
        """(time of the first event's 50 % point, end of the run); a trial with no event holds its
        start state for settle after the lead-in."""
        ramp = max((s for _, _, s in self.events), default=QUICK) / SLEW_SPAN
        t0 = (len(self.path)) * step + ramp
        last = max((o for _, o, _ in self.events), default=0.0)
        return t0, t0 + max(last, 0) + ramp + self.settle


def pwl(cell, trial, vdd, step):
    """{pin: [(t, V), ...]}: the lead-in edges at k*step (k >= 1), then the events."""
    t0, tend = trial.times(step)
    out = {}
    for i, pin in enumerate(cell.inputs):
        level = trial.path[0][i]
        pts = [(0.0, level * vdd)]
        edges = [(k * step, QUICK) for k in range(1, len(trial.path))
                 if trial.path[k][i] != trial.path[k - 1][i]]
        edges += [(t0 + off, s) for p, off, s in trial.events if p == pin]
        for t, s in sorted(edges):
            ramp = s / SLEW_SPAN
            if t - ramp / 2 <= pts[-1][0]:
                raise CharError(f"{cell.name}: edges of {pin} overlap at {t:.4g} s")
            pts.append((t - ramp / 2, level * vdd))
            level ^= 1
            pts.append((t + ramp / 2, level * vdd))
        pts.append((tend + step, level * vdd))
        out[pin] = pts
    return out


def _node(pin):
    return pin.lower()


def deck(cell, corner, netlist, trials, bisections, step):
    """The whole session: trials (wrdata t{k}.txt) then bisections (echo lines)."""
    vdd = float(corner["vdd"])
    ports = list(cell.inputs) + [cell.output, "VDD", "VSS"]
    lines = [f"* juxel.characterise: {cell.name} at {corner['name']} (generated)",
             spice.header(corner).rstrip(),
             f".include {netlist}",
             f"xdut {' '.join(_node(p) for p in _ports_in_order(netlist, cell, ports))} {cell.name}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"cload {_node(cell.output)} 0 1f",
             ".option method=gear chgtol=1e-16 trtol=1"]
    first = pwl(cell, trials[0], vdd, step) if trials else {p: [(0, 0), (1, 0)] for p in cell.inputs}
    for pin in cell.inputs:
        lines.append(f"v{_node(pin)} {_node(pin)} 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in first[pin]) + ")")
    probes = " ".join([*(f"v({_node(p)})" for p in cell.inputs), f"v({_node(cell.output)})", "i(vvdd)",
                       *(f"i(v{_node(p)})" for p in cell.inputs)])
    lines += [".control", "set wr_singlescale", "set noaskquit", f"save {probes}"]
    for k, tr in enumerate(trials):
        lines += _trial_lines(cell, tr, vdd, step, f"t{k}.txt", probes)
    for k, b in enumerate(bisections):
        lines += _bisection_lines(cell, b, vdd, step, k)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ports_in_order(netlist, cell, ports):
    """The .subckt's ports (juxel.extract.subckt_ports), which must be the cell's pins and supplies."""
    try:
        found = subckt_ports(Path(netlist).read_text(errors="replace"), cell.name, str(netlist))
    except ExtractError as e:
        raise CharError(str(e)) from None
    if sorted(p.upper() for p in found) != sorted(p.upper() for p in ports):
        raise CharError(f"{netlist}: ports {' '.join(found)}, expected {' '.join(ports)}")
    return found


def _alter_lines(cell, tr, vdd, step):
    src = pwl(cell, tr, vdd, step)
    out = [f"alter @v{_node(p)}[pwl] = [ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in src[p]) + " ]"
           for p in cell.inputs]
    out.append(f"alter cload = {tr.load:.6e}")
    return out


def _tran(tr, step):
    t0, tend = tr.times(step)
    if not tr.events:  # leakage: only the last 100 ns are kept
        return f"tran 1e-11 {tend:.6e} {tend - 100e-9:.6e} 5e-9"
    ramp = max(s for _, _, s in tr.events) / SLEW_SPAN
    tstart = max(0.0, t0 - ramp - 0.2e-9)
    tmax = TMAX
    return f"tran {tmax / 4:.4e} {tend:.6e} {tstart:.6e} {tmax:.4e}"


def _trial_lines(cell, tr, vdd, step, file, probes):
    return _alter_lines(cell, tr, vdd, step) + [_tran(tr, step), f"wrdata {file} {probes}", "destroy all"]


@dataclass
class Bisection:
    key: tuple           # (pin, kind, edge) e.g. ("D", "setup", 1)
    path: list           # to the start state
    first: str           # pin of the first event
    second: str          # pin of the second event (at offset x after the first)
    lo: float
    hi: float
    target: int          # the output level that must hold at the end
    stands: bool         # the output must not move past 50 % at all


def _bisection_lines(cell, b, vdd, step, k):
    """Bisection in ngspice's control language: 'hi' always works, 'lo' never. Both ends are
    run first and printed (BISECTEND k lo|hi 0|1), so that a search that does not bracket fails;
    then BISECT steps, and "BISECT k lo X hi Y"."""
    out = [f"* bisection {k}: {b.key}", f"set lo{k} = {b.lo:.6e}", f"set hi{k} = {b.hi:.6e}"]
    for end in ("lo", "hi"):
        out += _bisection_step(cell, b, vdd, step, k, f"${end}{k}", f"end{end}")
    out += [f"repeat {BISECT}", f"  let x{k} = ($lo{k} + $hi{k}) / 2"]
    out += ["  " + ln for ln in _bisection_step(cell, b, vdd, step, k, f"x{k}", "mid")]
    out += ["end", f'echo "BISECT {k} lo $lo{k} hi $hi{k}"']
    return out


def _bisection_step(cell, b, vdd, step, k, xexpr, tag):
    """One trial with the second event x after the first (x: a control-language expression)."""
    ramp = QUICK / SLEW_SPAN
    t1 = len(b.path) * step + ramp + max(0.0, -b.lo)   # the first event's 50 % point
    tend = t1 + max(b.hi, 0.0) + ramp + cell.step
    lines = [f"let xx = {xexpr}", f"let ea = {t1 - ramp / 2:.6e}", f"let eb = {t1 + ramp / 2:.6e}",
             f"let fa = {t1 - ramp / 2:.6e} + xx", f"let fb = {t1 + ramp / 2:.6e} + xx"]
    for pin in cell.inputs:
        lead = _lead_points(cell, b.path, pin, vdd, step)
        pts = [(f"{t:.6e}", f"{v:.6g}") for t, v in lead]
        level = int(round(lead[-1][1] / vdd))
        if pin in (b.first, b.second):
            a, z = ("ea", "eb") if pin == b.first else ("fa", "fb")
            pts += [(f"$&{a}", f"{level * vdd:.6g}"), (f"$&{z}", f"{(level ^ 1) * vdd:.6g}")]
            level ^= 1
        pts.append((f"{tend + step:.6e}", f"{level * vdd:.6g}"))
        lines.append(f"alter @v{_node(pin)}[pwl] = [ " + " ".join(f"{t} {v}" for t, v in pts) + " ]")
    lines.append(f"alter cload = {GRID_LOAD[0]:.6e}")
    lines.append(f"tran 2.5e-12 {tend:.6e} {len(b.path) * step:.6e} 5e-11")
    o = _node(cell.output)
    tv = b.target * vdd
    lines.append(f"let qend = v({o})[length(v({o})) - 1]")
    lines += ["let works = 0", f"if abs(qend - {tv:.6g}) < {0.3 * vdd:.6g}"]
    if b.stands:  # nested ifs: the control language has no logical and that 'let' keeps
        lines += [f"  let qdev = {'vecmax' if b.target == 0 else 'vecmin'}(v({o}))",
                  f"  if abs(qdev - {tv:.6g}) < {0.5 * vdd:.6g}", "    let works = 1", "  end"]
    else:
        lines.append("  let works = 1")
    lines.append("end")
    if tag == "mid":
        lines += ["if works", f'  set hi{k} = "$&xx"', "else", f'  set lo{k} = "$&xx"', "end"]
    else:
        lines.append(f'echo "BISECTEND {k} {tag[3:]} $&works"')
    lines.append("destroy all")
    return lines


def _lead_points(cell, path, pin, vdd, step):
    i = cell.inputs.index(pin)
    level = path[0][i]
    pts = [(0.0, level * vdd)]
    for k in range(1, len(path)):
        if path[k][i] != path[k - 1][i]:
            t, ramp = k * step, QUICK / SLEW_SPAN
            pts += [(t - ramp / 2, level * vdd)]
            level ^= 1
            pts += [(t + ramp / 2, level * vdd)]
    return pts


# --- plan of a cell's trials --------------------------------------------------------------

def plan(cell, slews=GRID_SLEW, loads=GRID_LOAD):
    """(trials, bisections): a trial for every toggle of every stable state at every grid point
    (arcs: slews x loads; toggles that leave the output: slews at the lightest load)."""
    paths = states(cell)
    trials, bis = [], []
    for (s0, pin, s1) in changes(cell):
        (v, q), (w, q1) = s0, s1
        y0 = q if cell.kind != "buffer" else v[0]
        y1 = q1 if cell.kind != "buffer" else w[0]
        edge = w[cell.inputs.index(pin)]
        if y0 != y1:
            for i, s in enumerate(slews):
                for j, c in enumerate(loads):
                    trials.append(Trial(("arc", pin, y1), paths[s0], [(pin, 0.0, s)], c, cell.step,
                                        s0, edge, i, j))
        else:
            for i, s in enumerate(slews):
                trials.append(Trial(("pin", pin, when_text(cell, v, q, pin)), paths[s0],
                                    [(pin, 0.0, s)], loads[0], cell.step, s0, edge, i, 0))
    for (v, q), path in paths.items():
        trials.append(Trial(("leak", when_text(cell, v, q, None)), path, [], loads[0], LEAK_HOLD,
                            (v, q), None, 0, 0))
    if cell.kind == "latch":
        bis = latch_bisections(cell, paths)
    elif cell.kind == "ff":
        bis = ff_bisections(cell, paths)
    return trials, bis


def latch_bisections(cell, paths):
    out = []
    for edge in (1, 0):
        # setup: GATE high, Q = not edge; D moves to edge, GATE falls x later: Q must end at edge
        start = ((1 - edge, 1, 1, 1), 1 - edge)
        out.append(Bisection(("D", "setup", edge), paths[start], "D", "GATE", -1.5e-9, 2.5e-9, edge, False))
        # hold: GATE high, Q = not edge; GATE falls, D moves to edge x later: Q must stand
        out.append(Bisection(("D", "hold", edge), paths[start], "GATE", "D", -1.5e-9, 2.5e-9, 1 - edge, True))
    return out


FF_WINDOW = (-3e-9, 3e-9)  # s: the ff's search (the extracted cell at tt: setup up to 0.71 ns)


def ff_bisections(cell, paths):
    """Setup and hold of D against CLK rising, each edge from both stored levels (CLK low,
    D = not edge, SET_B = RESET_B = 1): the key's fourth entry is Q before; the figure is the
    greater of the two (worst_constraints). Searched over FF_WINDOW."""
    lo, hi = FF_WINDOW
    out = []
    for edge in (1, 0):
        for q0 in (1 - edge, edge):
            start = ((1 - edge, 0, 1, 1), q0)
            # setup: D moves to edge, CLK rises x later: Q must end at edge (and stand where it
            # was edge already)
            out.append(Bisection(("D", "setup", edge, q0), paths[start], "D", "CLK", lo, hi, edge,
                                 q0 == edge))
            # hold: CLK rises (Q takes not edge), D moves to edge x later: Q must end at not edge
            # (and stand where it was not edge already)
            out.append(Bisection(("D", "hold", edge, q0), paths[start], "CLK", "D", lo, hi, 1 - edge,
                                 q0 != edge))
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


# --- reading the runs ---------------------------------------------------------------------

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


def measure(cell, tr, data, vdd):
    """{delay, slew, energy, charge, leak} of one trial (SI units); raises CharError."""
    n = len(cell.inputs)
    t = data[0]
    vin = dict(zip(cell.inputs, data[1:1 + n]))
    y = data[1 + n]
    ivdd = -data[2 + n]
    iin = dict(zip(cell.inputs, data[3 + n:3 + 2 * n]))
    if tr.key[0] == "leak":
        level = tr.start[0][0] if cell.kind == "buffer" else tr.start[1]
        if np.max(np.abs(y / vdd - level)) > 0.1:
            raise CharError(f"{tr.key}: output not held at its level")
        return {"leak": float(np.mean(ivdd)) * vdd}
    pin, _, slew = tr.events[-1]
    edge = tr.edge
    tin = crossing(t, vin[pin], 0.5 * vdd, bool(edge))
    if tin is None:
        raise CharError(f"{tr.key}: input {pin} never crosses 50 %")
    out = {}
    lw = t >= t[-1] - LEAK_WINDOW
    leak = float(np.mean(ivdd[lw]))
    window = t[-1] - t[0]
    q = float(np.trapezoid(ivdd, t)) - leak * window
    out["energy"] = q * vdd
    qin = float(np.trapezoid(iin[pin] - iin[pin][-1], t))
    out["charge"] = abs(qin)
    if tr.key[0] == "arc":
        rising = bool(tr.key[2])  # the output's level after
        tout = crossing(t, y, 0.5 * vdd, rising, after=tin - slew)
        lo = crossing(t, y, 0.2 * vdd, rising, after=tin - slew)
        hi = crossing(t, y, 0.8 * vdd, rising, after=tin - slew)
        if None in (tout, lo, hi):
            raise CharError(f"{tr.key}: output {cell.output} never crosses its thresholds")
        out["delay"] = tout - tin
        out["slew"] = abs(hi - lo)
        if rising:
            out["energy"] -= tr.load * vdd * vdd
        end = y[-1] / vdd
        if abs(end - tr.key[2]) > 0.1:
            raise CharError(f"{tr.key}: output ends at {end:.2f} VDD")
    else:
        if np.max(np.abs(y / vdd - y[0] / vdd)) > 0.5:
            raise CharError(f"{tr.key}: output moved on a change that should leave it")
    return out


def parse_bisections(log_text, bis):
    found = {}
    ends = {}
    for m in re.finditer(r"^BISECTEND (\d+) (lo|hi) (\S+)\s*$", log_text, re.M):
        ends[(int(m.group(1)), m.group(2))] = float(m.group(3))
    for m in re.finditer(r"^BISECT (\d+) lo (\S+) hi (\S+)\s*$", log_text, re.M):
        found[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    out = {}
    for k, b in enumerate(bis):
        if (k, "lo") not in ends or (k, "hi") not in ends or k not in found:
            raise CharError(f"bisection {b.key}: ngspice printed no result")
        if ends[(k, "lo")] != 0 or ends[(k, "hi")] != 1:
            raise CharError(f"bisection {b.key}: the search ends do not bracket "
                            f"(works at lo {ends[(k, 'lo')]:g}, at hi {ends[(k, 'hi')]:g})")
        out[b.key] = found[k][1]
    return out


# --- one session --------------------------------------------------------------------------

def characterise(cell_name, corner, folder, netlist=None, slews=GRID_SLEW, loads=GRID_LOAD):
    """Run the session and return the result dict (also written to folder/result.json)."""
    cell = CELLS[cell_name]
    netlist = Path(netlist or ROOT / "build" / "pex" / f"{cell_name}.spice").resolve()
    if not netlist.is_file():
        raise CharError(f"no netlist {netlist}: run make cells")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spice.spiceinit(folder)
    trials, bis = plan(cell, slews, loads)
    text = deck(cell, corner, netlist, trials, bis, cell.step)
    (folder / "session.sp").write_text(text)
    exe = shutil.which("ngspice")
    if not exe:
        raise CharError("ngspice is not on PATH")
    t0 = time.time()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run([exe, "-b", "session.sp"], cwd=folder, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    wall = time.time() - t0
    log = r.stdout + r.stderr
    (folder / "session.log").write_text(log)
    if r.returncode != 0:
        raise CharError(f"ngspice exited {r.returncode} ({folder / 'session.log'})")
    bad = [ln for ln in log.splitlines() if re.match(r"\s*(Error|error:)", ln)
           or re.search(r"\bnot a valid\b.*\bignored\b", ln, re.I) or "timestep too small" in ln]
    if bad:
        raise CharError(f"ngspice: {bad[0].strip()} ({folder / 'session.log'})")
    vdd = float(corner["vdd"])
    ncols = 1 + 2 * len(cell.inputs) + 2
    meas = []
    for k, tr in enumerate(trials):
        data = read_wave(folder / f"t{k}.txt", ncols)
        meas.append((tr, measure(cell, tr, data, vdd)))
    cons = parse_bisections(log, bis)
    sides = None
    if cell.kind == "ff":  # two side states a constraint: the Liberty takes the greater
        sides, cons = cons, worst_constraints(cons)
    res = reduce(cell, corner, meas, cons, slews, loads)
    if sides is not None:
        res["constraint_sides"] = [{"pin": k[0], "kind": k[1], "edge": k[2], "q_before": k[3],
                                    "value": x} for k, x in sorted(sides.items())]
    res["wall_s"] = wall
    res["netlist"] = str(netlist.relative_to(ROOT)) if netlist.is_relative_to(ROOT) else str(netlist)
    (folder / "result.json").write_text(json.dumps(res, indent=1))
    return res


def reduce(cell, corner, meas, cons, slews, loads):
    """Tables from the trials' measurements (see the contract)."""
    arcs, pins, caps, leak = {}, {}, {}, {}
    for tr, m in meas:
        if tr.key[0] == "leak":
            leak.setdefault(tr.key[1], []).append(m["leak"])
            continue
        if tr.key[0] == "arc":
            _, rel, y = tr.key
            arcs.setdefault((rel, y), {}).setdefault((tr.i, tr.j), []).append(
                (m["delay"], m["slew"], m["energy"], tr.start, tr.edge))
        else:
            _, pin, when = tr.key
            pins.setdefault((pin, when), {}).setdefault((tr.edge, tr.i), []).append(m["energy"])
        if tr.i == 0 and tr.j == 0:
            caps.setdefault((tr.events[-1][0], tr.edge), []).append(m["charge"] / float(corner["vdd"]))
    res = {"cell": cell.name, "corner": corner["name"], "vdd": corner["vdd"], "temp": corner["temp_c"],
           "slews": list(slews), "loads": list(loads), "arcs": [], "pins": [], "caps": {}, "leakage": [],
           "constraints": []}
    for (rel, y), pts in sorted(arcs.items()):
        d = np.zeros((len(slews), len(loads)))
        s, e = np.zeros_like(d), np.zeros_like(d)
        side = set()
        for (i, j), rows in pts.items():
            worst = max(rows, key=lambda r: r[0])  # the slowest side state
            d[i, j], s[i, j] = worst[0], worst[1]
            e[i, j] = float(np.mean([r[2] for r in rows]))
            side.update(str(r[3]) for r in rows)
        if len(pts) != len(slews) * len(loads):
            raise CharError(f"{cell.name}: arc {rel} -> {cell.output} misses grid points")
        moves = {r[4] for rows in pts.values() for r in rows}
        res["arcs"].append({"related": rel, "edge": y, "delay": d.tolist(), "slew": s.tolist(),
                            "energy": e.tolist(), "states": sorted(side), "related_edges": sorted(moves)})
    for (pin, when), pts in sorted(pins.items()):
        tab = {}
        for (edge, i), es in pts.items():
            tab.setdefault(edge, [0.0] * len(slews))[i] = float(np.mean(es))
        res["pins"].append({"pin": pin, "when": when, "rise": tab.get(1), "fall": tab.get(0)})
    for pin in cell.inputs:
        r, f = caps.get((pin, 1), []), caps.get((pin, 0), [])
        if not r or not f:
            raise CharError(f"{cell.name}: no edge of {pin} to measure its capacitance")
        res["caps"][pin] = {"rise": float(np.mean(r)), "fall": float(np.mean(f))}
    for st, ws in sorted(leak.items()):
        res["leakage"].append({"when": st, "value": float(np.mean(ws))})
    for (pin, kind, edge), x in sorted(cons.items()):
        res["constraints"].append({"pin": pin, "kind": kind, "edge": edge, "value": x})
    return res


# --- Liberty ------------------------------------------------------------------------------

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


# --- command ------------------------------------------------------------------------------

def _corner(name):
    try:
        return default_corner(name)
    except ValueError as e:
        raise CharError(str(e)) from None


def _job(args):
    cell, corner, netlist_dir, work = args
    folder = Path(work) / cell / corner["name"]
    t0 = time.time()
    try:
        res = characterise(cell, corner, folder, Path(netlist_dir) / f"{cell}.spice")
    except CharError as e:
        return cell, corner["name"], None, str(e), time.time() - t0
    return cell, corner["name"], res, None, time.time() - t0


def _git_commit():
    try:
        # "-dirty" when tracked files differ from the commit (the run is then not of that commit)
        r = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                           capture_output=True, text=True)
        return r.stdout.strip() or "unknown"
    except OSError:
        return "unknown"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="juxel.characterise")
    ap.add_argument("--cells", nargs="+", default=list(CELLS), choices=list(CELLS))
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out", default=str(ROOT / "lib"))
    ap.add_argument("--netlist-dir", default=str(ROOT / "build" / "pex"),
                    help="folder of CELL.spice (default build/pex, the klayout-pex netlists)")
    ap.add_argument("--lef-dir", default=str(ROOT / "lef"), help="folder of CELL.lef (the area)")
    ap.add_argument("--work", default=str(ROOT / "build" / "lib"),
                    help="session folders WORK/CELL/CORNER (default build/lib)")
    a = ap.parse_args(argv)
    try:
        corners = [_corner(c) for c in a.corners]
    except CharError as e:
        print(f"characterise: FAIL: {e}", file=sys.stderr)
        return 1
    jobs = [(c, k, a.netlist_dir, a.work) for k in corners for c in a.cells]
    t0 = time.time()
    results, failed, core_s = {}, [], 0.0
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        for cell, cname, res, err, wall in pool.map(_job, jobs):
            core_s += wall
            if err:
                failed.append(f"{cell}/{cname}: {err}")
                print(f"characterise: {cell} {cname}: FAIL: {err}", file=sys.stderr)
            else:
                results[(cell, cname)] = res
                print(f"characterise: {cell} {cname}: {wall:.0f} s wall (ngspice {res['wall_s']:.0f} s)")
    print(f"characterise: {len(jobs)} sessions, {core_s / 60:.1f} core-min, {(time.time() - t0) / 60:.1f} min wall")
    if failed:
        return 1
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    nd = Path(a.netlist_dir).resolve()
    nets = ("klayout-pex netlists build/pex/CELL.spice" if nd == (ROOT / "build" / "pex").resolve()
            else f"netlists {nd.relative_to(ROOT) if nd.is_relative_to(ROOT) else nd}/CELL.spice")
    texts = {}
    try:  # every library composed before any is written
        for k in corners:
            comment = (f"juxel.characterise (make lib) {stamp}, commit {_git_commit()}, "
                       f"{k['name']} {k['vdd']} V {k['temp_c']} C, {nets}")
            texts[k["name"]] = liberty(k, [results[(c, k["name"])] for c in a.cells], comment,
                                       a.lef_dir)
    except CharError as e:
        print(f"characterise: FAIL: {e} (no Liberty written; results in {a.work})", file=sys.stderr)
        return 1
    for name, text in texts.items():
        (out / f"juxel_{name}.lib").write_text(text)
        print(f"characterise: wrote {out / ('juxel_' + name + '.lib')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
