"""Bench dicelat: SEU and timing of jx_dicelat_1 or the kit latch."""
import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from juxel.benches import inject, spice

ROOT = Path(__file__).resolve().parent.parent.parent
CLOAD = 10e-15
EDGE = 100e-12
GATE_W = 1e-9
WINDOW = 4.1e-9
BISECT = 8
KIT_LIB = Path(spice.PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple          # driven pins
    idle_high: tuple       # inputs held at VDD (preset and clear, active low)
    storage: tuple         # storage nodes; their rails in each stored state come from the timing run
    cdl: Path
    netlist: Path


CELLS = {
    "jx_dicelat_1": Cell("jx_dicelat_1", ("D", "GATE", "SET_B", "RESET_B", "Q", "VDD", "VSS"),
                         ("D", "GATE", "SET_B", "RESET_B"), ("SET_B", "RESET_B"),
                         ("X1", "X2", "X3", "X4"),
                         ROOT / "cells" / "jx_dicelat_1" / "jx_dicelat_1.cdl",
                         ROOT / "build" / "pex" / "jx_dicelat_1.spice"),
    "sg13g2_dlhq_1": Cell("sg13g2_dlhq_1", ("Q", "D", "GATE", "VDD", "VSS"), ("D", "GATE"), (),
                          ("qint", "qint_b"),
                          KIT_LIB / "cdl" / "sg13g2_stdcell.cdl",
                          ROOT / "build" / "kit" / "pex" / "sg13g2_dlhq_1.spice"),
}
SUPPLIES = ("VDD", "VSS")


def _top(port):
    return port.lower()


def instance_line(cell, netlist_text):
    """X1 line in the netlist's own port order (each port on the top-level net of its lower-case
    name); the port set must be the cell's."""
    from juxel.extract import ExtractError, subckt_ports
    try:
        ports = subckt_ports(netlist_text, cell.name)
    except ExtractError as e:
        raise spice.SimError(str(e)) from e
    if sorted(p.upper() for p in ports) != sorted(cell.ports):
        raise spice.SimError(f"{cell.name} ports in the netlist {ports}, want {list(cell.ports)}")
    return "X1 " + " ".join(_top(p) for p in ports) + f" {cell.name}"


def hit_nets(cell, netlist_text):
    """Nets to hit: every net of the netlist's subcircuit but supplies and inputs."""
    skip = {n.upper() for n in SUPPLIES + cell.inputs}
    nets = [n for n in inject.subckt_nets(netlist_text, cell.name) if n.upper() not in skip]
    have = {n.upper() for n in nets}
    cdl = inject.subckt_nets(Path(cell.cdl).read_text(), cell.name)
    missing = [n for n in cdl if n.upper() not in skip and n.upper() not in have]
    missing += [n for n in cell.storage if n.upper() not in have and n not in missing]
    if missing:
        raise spice.SimError(f"nets {missing} of {cell.name} are not in the netlist")
    return nets


spelt = inject.spelt


def stored_rails(levels, vdd):
    """{state: {node: volts}} of the held states -> {state: {node: 0 or 1}}. Every node must sit
    within inject.RAIL_BAND of VDD of a rail and take the other rail in the other state."""
    rails = {}
    for st, lv in levels.items():
        for n, v in lv.items():
            r = round(v / vdd)
            if r not in (0, 1) or abs(v - r * vdd) > inject.RAIL_BAND * vdd:
                raise spice.SimError(f"storage node {n} holds {v:.3f} V in state {st}, not a rail")
            rails.setdefault(st, {})[n] = r
    a, b = rails["Q=1"], rails["Q=0"]
    same = [n for n in a if a[n] == b[n]]
    if same:
        raise spice.SimError(f"storage nodes {same} hold the same rail for Q = 1 and Q = 0")
    return rails


def fixture(cell, head, netlist, vdd, nets, rails):
    """rails: stored_rails of the timing run, by the cell table's storage names."""
    text = Path(netlist).read_text()
    names = dict(zip(cell.storage, spelt(cell.storage, nets)))
    q1 = {names[n]: r for n, r in rails["Q=1"].items()}
    lines = [f"VDD vdd 0 {vdd}", "VSS vss 0 0", "VD d 0 {dv}", "VG gate 0 0"]
    lines += [f"V{p} {_top(p)} 0 {vdd}" for p in cell.idle_high]
    lines += [f"CL q 0 {CLOAD:.6g}", instance_line(cell, text)]
    q0 = {names[n]: r for n, r in rails["Q=0"].items()}
    states = [inject.State("Q=1", {"dv": 0.0}, q1), inject.State("Q=0", {"dv": vdd}, q0)]
    return inject.Fixture(head, Path(netlist), cell.name, "X1", "\n".join(lines), vdd, states,
                          {p: _top(p) for p in cell.ports})


def seu(inj, charges):
    """Sweep, checks and Qcrit. Returns (figures, text lines, outcomes)."""
    f = inj.f
    probe = inj.probe()
    pol = {(s, n): inj.polarities(n, probe[s][n]) for s in inj.states for n in inj.nets}
    hits = [inject.Hit(s, n, q, p) for s in inj.states for n in inj.nets for p in pol[s, n]
            for q in charges]
    outs = inj.run(hits)
    table = {(o.hit.state, o.hit.net, o.hit.charge_fc, o.hit.pol): o for o in outs}
    lines = [inject.diffusion_line(inj.diffusion, inj.nets)]
    for n in inj.nets:
        for s in inj.states:
            for p in pol[s, n]:
                row = [table[s, n, q, p] for q in charges]
                lines.append(f"seu {n} {s} idle {probe[s][n]:.3f} V "
                             f"{'pull-down' if p == inject.PULL_DOWN else 'push-up'}: extreme "
                             + " ".join(f"{o.extreme:.3f}" for o in row) + " V at "
                             + " ".join(f"{q:g}" for q in charges) + " fC; flips "
                             + " ".join(str(int(o.flipped)) for o in row))
    (inj.folder / "seu_table.txt").write_text("\n".join(lines) + "\n")
    inject.check_moved(outs, charges[-1], f.vdd)
    qmax = charges[-1]
    figs = {"seu_flips": sum(o.flipped for o in outs),
            "seu_unmoved": sum(not o.moved for o in outs if o.hit.charge_fc < qmax),
            "seu_hits": len(outs)}

    def known(key, q):
        s, n = key
        (p,) = pol[s, n]            # a storage node sits at its rail (checked by the probe)
        o = table.get((s, n, q, p))
        return None if o is None else o.flipped

    def flips_many(asks):
        keys = list(asks)
        outs = inj.run([inject.Hit(s, n, asks[s, n], pol[s, n][0]) for s, n in keys])
        return {k: o.flipped for k, o in zip(keys, outs)}

    jobs = {(s, n): charges for n in inj.storage for s in inj.states}
    qc = inject.qcrit_batch(jobs, flips_many, BISECT, known)
    text = Path(f.netlist).read_text()
    for n in inj.storage:
        try:
            caps, devs = inject.node_capacitance(text, f.cell, n)
            cv = (f"1/2 C V = {0.5 * (caps + devs) * f.vdd * 1e15:.2f} fC (comparison only: C "
                  f"{(caps + devs) * 1e15:.2f} fF, {caps * 1e15:.2f} fF netlist capacitors "
                  f"+ {devs * 1e15:.2f} fF device estimate)")
        except spice.SimError as e:
            # a comparison only: a netlist without junction areas (a schematic) gets no number
            cv = f"1/2 C V not estimated ({e})"
        for s in inj.states:
            q = qc[s, n]
            got = f"{q} ({qmax:g} fC)" if q == inject.ABOVE else f"{q:.1f} fC"
            lines.append(f"qcrit {n} {s}: {got}; {cv}")
    return figs, lines, outs


def timing_deck(cell, head, netlist, vdd, slew=None, cload=None):
    """(deck text, Q checks {name: (time s, rail 0/1)}). slew: the input edges' 20-80 % time in s
    (the kit Liberty's slew thresholds, no derating), drawn as a straight 0-100 % ramp over
    slew / 0.6; None: EDGE 0-100 %. cload: the load on Q in F; None: CLOAD."""
    e = EDGE if slew is None else slew / 0.6
    cl = CLOAD if cload is None else cload
    if not 0 < e <= GATE_W / 2:
        raise spice.SimError(f"timing deck: slew {slew!r} s gives a {e!r} s ramp, want 0 < ramp "
                             f"<= {GATE_W / 2:g} s")
    if not cl >= 0:
        raise spice.SimError(f"timing deck: load on Q {cload!r} F, want >= 0")
    v = vdd

    def pwl(points):
        return "PWL(" + " ".join(f"{t:.6g} {x:.6g}" for t, x in points) + ")"

    def steps(start, changes):
        pts, cur = [(0, start)], start
        for t, new in changes:
            pts += [(t, cur), (t + e, new)]
            cur = new
        return pwl(pts)
    # 0..5 ns transparent: D up at 1 ns, down at 3 ns; GATE down at 5 ns; D up at 6 ns (held:
    # Q stays 0), GATE pulse at 8 ns writes 1; D down at 12 ns, GATE pulse at 14 ns writes 0.
    d = steps(0, [(1e-9, v), (3e-9, 0), (6e-9, v), (12e-9, 0)])
    g = steps(v, [(5e-9, 0), (8e-9, v), (8e-9 + GATE_W, 0), (14e-9, v), (14e-9 + GATE_W, 0)])
    stop = 14e-9 - 0.1e-9 + WINDOW
    h = v / 2
    lo, hi = 0.2 * v, 0.8 * v
    meas = [
        f"meas tran dqr trig v(d) val={h} td=0.5n rise=1 targ v(q) val={h} td=0.5n rise=1",
        f"meas tran dqf trig v(d) val={h} td=2.5n fall=1 targ v(q) val={h} td=2.5n fall=1",
        f"meas tran gqr trig v(gate) val={h} td=7.5n rise=1 targ v(q) val={h} td=7.5n rise=1",
        f"meas tran gqf trig v(gate) val={h} td=13.5n rise=1 targ v(q) val={h} td=13.5n fall=1",
        # Q's 20-80 % transitions on the GATE-to-Q edges just above (post-processing only: the
        # transient and every other figure are the same with or without these two lines)
        f"meas tran tqr trig v(q) val={lo:.6g} td=7.5n rise=1 "
        f"targ v(q) val={hi:.6g} td=7.5n rise=1",
        f"meas tran tqf trig v(q) val={hi:.6g} td=13.5n fall=1 "
        f"targ v(q) val={lo:.6g} td=13.5n fall=1",
        f"meas tran ew1 integ i(vdd) from=7.9n to={7.9e-9 + WINDOW:.6g}",
        f"meas tran ew0 integ i(vdd) from=13.9n to={13.9e-9 + WINDOW:.6g}",
    ]
    checks = {"c0": (0.95e-9, 0), "c1": (2.9e-9, 1), "c2": (4.9e-9, 0), "c3": (7.9e-9, 0),
              "c4": (11.9e-9, 1), "c5": (13.9e-9, 1), "c6": (stop, 0)}
    meas += [f"meas tran {k} find v(q) at={t:.6g}" for k, (t, _) in checks.items()]
    # the held states: Q = 0 with D = 1 at 7.9 ns, Q = 1 with D = 0 at 13.9 ns, GATE low
    for j, n in enumerate(cell.storage):
        meas += [f"meas tran h0_{j} find v(x1.{n.lower()}) at=7.9n",
                 f"meas tran h1_{j} find v(x1.{n.lower()}) at=13.9n"]
    nl = "\n"
    idle = nl.join(f"V{p} {_top(p)} 0 {v}" for p in cell.idle_high)
    text = Path(netlist).read_text()
    deck = f"""* dicelat timing: {cell.name}
{head}
.include {Path(netlist).resolve()}
VDD vdd 0 {v}
VSS vss 0 0
VD d 0 {d}
VG gate 0 {g}
{idle}
CL q 0 {cl:.6g}
{instance_line(cell, text)}
.tran 5p {stop:.6g}
.control
run
{nl.join(meas)}
.endc
.end
"""
    return deck, checks


def timing(cell, head, netlist, vdd, folder, slew=None, cload=None):
    """(timing figures with the two Q transitions, stored rails {state: {node: 0/1}} read in the
    held phases); slew and cload as for timing_deck."""
    deck, checks = timing_deck(cell, head, netlist, vdd, slew, cload)
    held = [f"h{i}_{j}" for i in (0, 1) for j in range(len(cell.storage))]
    want = ["dqr", "dqf", "gqr", "gqf", "ew1", "ew0", "tqr", "tqf", *checks, *held]
    f = spice.run(deck, folder, "timing", want)
    for k, (t, rail) in checks.items():
        if abs(f[k] - rail * vdd) > 0.1 * vdd:
            raise spice.SimError(f"timing: Q = {f[k]:.3f} V at {t * 1e9:.2f} ns, want {rail * vdd:.3g} V "
                                 f"(latch does not follow D while transparent or hold while opaque; "
                                 f"{Path(folder) / 'timing.log'})")
    levels = {st: {n: f[f"h{i}_{j}"] for j, n in enumerate(cell.storage)}
              for st, i in (("Q=1", 1), ("Q=0", 0))}
    figs = timing_figures(f, vdd)
    figs.update(transition_figures(f, Path(folder) / "timing.log"))
    return figs, stored_rails(levels, vdd)


def timing_figures(f, vdd):
    out = {"d_q_rise_ps": f["dqr"] * 1e12, "d_q_fall_ps": f["dqf"] * 1e12,
           "gate_q_rise_ps": f["gqr"] * 1e12, "gate_q_fall_ps": f["gqf"] * 1e12,
           "write1_energy_fj": -f["ew1"] * vdd * 1e15, "write0_energy_fj": -f["ew0"] * vdd * 1e15}
    out["d_q_ps"] = max(out["d_q_rise_ps"], out["d_q_fall_ps"])
    out["gate_q_ps"] = max(out["gate_q_rise_ps"], out["gate_q_fall_ps"])
    out["write_energy_fj"] = max(out["write1_energy_fj"], out["write0_energy_fj"])
    return out


def transition_figures(f, log="the timing run"):
    """Q's 20-80 % transitions on the GATE-to-Q edges in ps (tqr Q rising, tqf Q falling, in s);
    a value that is not positive raises SimError."""
    out = {"gate_q_rise_tran_ps": f["tqr"] * 1e12, "gate_q_fall_tran_ps": f["tqf"] * 1e12}
    for k, x in out.items():
        if not x > 0:
            raise spice.SimError(f"timing: {k} = {x!r}, not a positive transition ({log})")
    return out


def measure(cell, head, netlist, vdd, folder, injection=None):
    """(figures, text lines) of one corner. injection: (tau_rise_s, tau_fall_s, charges_fc), by
    default inject.injection_spec() (signoff's corner params, else the default spec)."""
    t0 = time.monotonic()
    folder = Path(folder)
    tr, tf, charges = injection or inject.injection_spec()
    nets = hit_nets(cell, Path(netlist).read_text())
    tfigs, rails = timing(cell, head, netlist, vdd, folder)
    inj = inject.Injector(fixture(cell, head, netlist, vdd, nets, rails), nets, tr, tf, folder)
    figs, lines, _ = seu(inj, charges)
    figs.update(tfigs)
    lines.insert(0, "stored Q=1: " + " ".join(f"{n}={r}" for n, r in rails["Q=1"].items())
                 + " (rails held in the timing run, GATE low, D = 0)")
    lines.append(f"wall {time.monotonic() - t0:.1f} s, {inj.n + 1} ngspice processes, "
                 f"{len(nets)} nets hit, charges {' '.join(f'{q:g}' for q in charges)} fC, "
                 f"taus {tr * 1e12:g} / {tf * 1e12:g} ps ({folder})")
    return figs, lines


def kit_netlist(force=False):
    """build/kit/pex/sg13g2_dlhq_1.spice, extracted when missing (or force)."""
    return extract_kit(CELLS["sg13g2_dlhq_1"], force)


def extract_kit(cell, force=False):
    """cell.netlist of a kit cell (name, cdl, netlist), extracted by juxel.extract from the kit's
    GDS and cell.cdl when missing (or force); SimError when the extraction fails."""
    if cell.netlist.is_file() and not force:
        return cell.netlist
    from juxel.extract import ExtractError, extract
    try:
        return extract(KIT_LIB / "gds" / "sg13g2_stdcell.gds", cell.name, cell.cdl, cell.netlist,
                       ROOT / "build" / "kit" / "extract" / cell.name)
    except ExtractError as e:
        raise spice.SimError(f"extraction of the kit cell {cell.name} failed: {e}") from e


def _corner(name):
    from juxel.spec import default_corner
    return default_corner(name)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m juxel.benches.dicelat",
                                description=__doc__.splitlines()[0])
    p.add_argument("--corner", help="a corner of spec/default.yaml (outside signoff)")
    p.add_argument("--netlist", type=Path, help="the cell's netlist (outside signoff)")
    p.add_argument("--kit", action="store_true", help="bench the kit latch sg13g2_dlhq_1")
    p.add_argument("--extract", action="store_true", help="extract the kit cell again")
    p.add_argument("--dir", type=Path, help="run folder")
    a = p.parse_args(argv)
    from juxel.spec import SpecError
    cell = CELLS["sg13g2_dlhq_1" if a.kit else "jx_dicelat_1"]
    env = spice.signoff_env()
    try:
        if env:
            head, netlist = f".include {env[0]}", env[1]
            vdd = float(os.environ["SIGNOFF_VDD"])
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            if a.kit:
                netlist = kit_netlist(a.extract)
        else:
            if not a.corner:
                print("dicelat: outside signoff give --corner (and --netlist or --kit)", file=sys.stderr)
                return 2
            c = _corner(a.corner)
            head, vdd = spice.header(c), float(c["vdd"])
            netlist = kit_netlist(a.extract) if a.kit else (a.netlist or cell.netlist)
            folder = a.dir or ROOT / "build" / "benches" / "dicelat" / cell.name / c["name"]
        if not Path(netlist).is_file():
            raise spice.SimError(f"no netlist {netlist}")
        figs, lines = measure(cell, head, netlist, vdd, folder)
    except (spice.SimError, SpecError, KeyError, ValueError, OSError) as e:
        print(f"dicelat: FAIL: {e}", file=sys.stderr)
        return 1
    for ln in lines:
        print(ln)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
