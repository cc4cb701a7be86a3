"""One delay arc of a cell at one grid point, by a deck of its own."""
from pathlib import Path

from juxel.benches import spice
from juxel.extract import ExtractError, subckt_ports


def _ports(netlist, cell):
    try:
        return subckt_ports(Path(netlist).read_text(), cell, str(netlist))
    except ExtractError as e:
        raise spice.SimError(str(e)) from None


def point(cell, netlist, corner, pins, moved, edge, out_rises, slew, load, folder, out=None, settle=10e-9):
    vdd = float(corner["vdd"])
    ports = _ports(netlist, cell)
    sup = {"VDD", "VSS"}
    if out is None:
        rest = [p for p in ports if p.upper() not in sup and p not in pins and p != moved]
        if len(rest) != 1:
            raise spice.SimError(f"{cell}: cannot tell the output among {rest}")
        out = rest[0]
    ramp = slew / 0.6
    t_edge = 2e-9
    lines = [f"* arcpoint: {cell} {moved} {'rise' if edge else 'fall'} slew {slew:g} load {load:g}",
             spice.header(corner).rstrip(), f".include {Path(netlist).resolve()}",
             f"xdut {' '.join(p.lower() for p in ports)} {cell}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cl {out.lower()} 0 {load:.6e}"]
    for p, lv in pins.items():
        lines.append(f"v_{p.lower()} {p.lower()} 0 {lv * vdd}")
    a, b = (0, vdd) if edge else (vdd, 0)
    lines.append(f"v_{moved.lower()} {moved.lower()} 0 pwl(0 {a} {t_edge - ramp / 2:.6e} {a} "
                 f"{t_edge + ramp / 2:.6e} {b})")
    ydir = "RISE" if out_rises else "FALL"
    stop = t_edge + ramp + settle
    o, m = out.lower(), moved.lower()
    lines += [".control", f"tran 1e-12 {stop:.6e} 0 5e-12",
              f"meas tran delay trig v({m}) val={vdd / 2} {'rise' if edge else 'fall'}=1 "
              f"targ v({o}) val={vdd / 2} {ydir.lower()}=1",
              f"meas tran t20 when v({o})={0.2 * vdd} {ydir.lower()}=1",
              f"meas tran t80 when v({o})={0.8 * vdd} {ydir.lower()}=1",
              "let slew = abs(t80 - t20)", 'echo "delay = $&delay"', 'echo "slew = $&slew"',
              "quit", ".endc", ".end"]
    figs = spice.run("\n".join(lines) + "\n", folder, f"{cell}_{moved}_{edge}", want=("delay", "slew"))
    return {"delay": figs["delay"], "slew": figs["slew"]}
