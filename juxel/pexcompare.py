from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from juxel.benches.spice import number as value
from juxel.extract import _logical_lines

CELLS = ("jx_setfilt_1", "jx_dicelat_1", "jx_dfdiceff_1")
SUPPLIES = ("VDD", "VSS")
GROUND = ("0", "gnd")                    # ngspice's ground node names, no row of their own
# each tool's own header comment, required above the .subckt: two copies of one tool's netlist
# are never compared
SIGNATURE = {"klayout-pex": "created by KLayout-PEX", "Magic": "extracted by Magic"}

# READING

class CompareError(RuntimeError):
    pass


@dataclass
class Parasitics:
    path: Path
    nets: dict[str, str]                 # folded name -> spelling in the netlist
    capacitors: list[tuple[str, str, float]]   # folded nodes, farads

    def net_farads(self) -> dict[str, float]:
        """Each net's sum of the capacitors with a terminal on it, in farads."""
        total = {net: 0.0 for net in self.nets}
        for a, b, farads in self.capacitors:
            for node in {a, b}:
                if node in total:
                    total[node] += farads
        return total

    def total_farads(self) -> float:
        return sum(c for _, _, c in self.capacitors)


def read(path: Path, cell: str, tool: str) -> Parasitics:
    """Nets and capacitors of `.subckt cell` in a flat SPICE netlist; anything not understood fails."""
    if not path.is_file():
        raise CompareError(f"{cell}: no {tool} netlist {path}")
    nets: dict[str, str] = {}
    capacitors: list[tuple[str, str, float]] = []
    inside = found = signed = False

    def net(name: str, where: str) -> str:
        folded = name.lower()
        if folded in GROUND:
            return folded
        if nets.setdefault(folded, name) != name:
            raise CompareError(f"{where}: net {name} and net {nets[folded]} differ only in case")
        return folded

    for first, _, s in _logical_lines(path.read_text()):
        where = f"{path}:{first + 1}"
        tok = s.split()
        if not tok or tok[0].startswith("*"):
            signed |= not found and SIGNATURE[tool].lower() in s.lower()
            continue
        head = tok[0].lower()
        if head == ".subckt":
            if len(tok) < 2 or tok[1].lower() != cell.lower():
                raise CompareError(f"{where}: .subckt {tok[1] if len(tok) > 1 else ''}: only a "
                                   f"flat netlist of {cell} is compared")
            if found:
                raise CompareError(f"{where}: a second .subckt {cell}")
            inside = found = True
            for t in tok[2:]:
                if "=" in t or t.lower().startswith("params:"):
                    break
                net(t, where)
        elif head.startswith(".ends"):
            if not inside:
                raise CompareError(f"{where}: .ends outside .subckt {cell}")
            inside = False
        elif head == ".end":
            continue
        elif not inside:
            raise CompareError(f"{where}: line outside .subckt {cell}: {s!r}")
        elif head[0] == "c":
            # name, two nodes, a value or c=value
            text = tok[3] if len(tok) == 4 else ""
            if text.lower().startswith("c="):
                text = text[2:]
            try:
                farads = value(text)
            except ValueError:
                raise CompareError(f"{where}: unparsed capacitor {s!r}") from None
            if farads < 0:
                raise CompareError(f"{where}: negative capacitor {s!r}")
            capacitors.append((net(tok[1], where), net(tok[2], where), farads))
        elif head[0] == "x":
            words = [t for t in tok[1:] if "=" not in t and t != "/"]
            if len(words) < 2:
                raise CompareError(f"{where}: unparsed device {s!r}")
            for t in words[:-1]:
                net(t, where)
        elif head[0] == "m":
            if len(tok) < 6 or any("=" in t for t in tok[1:6]):
                raise CompareError(f"{where}: unparsed device {s!r}")
            for t in tok[1:5]:
                net(t, where)
        else:
            # resistors would split nets into nodes that no longer match by name
            raise CompareError(f"{where}: element not compared: {s!r}")
    if not found:
        raise CompareError(f"{cell}: no .subckt {cell} in {path}")
    if not signed:
        raise CompareError(f"{cell}: {path} does not say '{SIGNATURE[tool]}' above its .subckt")
    if inside:
        raise CompareError(f"{cell}: no .ends of .subckt {cell} in {path}")
    if not capacitors:
        raise CompareError(f"{cell}: no capacitor in {path}")
    return Parasitics(path, nets, capacitors)


# COMPARING

@dataclass
class Row:
    net: str
    pex_farads: float
    magic_farads: float
    supply: bool

    @property
    def ratio(self) -> float:
        return self.pex_farads / self.magic_farads


@dataclass
class Comparison:
    cell: str
    pex: Parasitics
    magic: Parasitics
    rows: list[Row]

    @property
    def total_ratio(self) -> float:
        return self.pex.total_farads() / self.magic.total_farads()

    def extremes(self) -> tuple[Row, Row]:
        """Signal nets of the least and greatest ratio (the first in net order on a tie)."""
        signal = [r for r in self.rows if not r.supply]
        return (min(signal, key=lambda r: r.ratio), max(signal, key=lambda r: r.ratio))


def compare(cell: str, pex_path: Path, magic_path: Path) -> Comparison:
    """Per-net capacitance of klayout-pex's and Magic's netlist of cell, nets matched by folded case."""
    pex = read(pex_path, cell, "klayout-pex")
    magic = read(magic_path, cell, "Magic")
    for one, other in ((pex, magic), (magic, pex)):
        missing = sorted(one.nets[n] for n in one.nets if n not in other.nets)
        if missing:
            raise CompareError(f"{cell}: net {', '.join(missing)} of {one.path} missing "
                               f"in {other.path}")
    pex_nets, magic_nets = pex.net_farads(), magic.net_farads()
    supplies = [s.lower() for s in SUPPLIES]
    order = sorted((n for n in pex.nets if n not in supplies), key=lambda n: pex.nets[n]) \
        + [s for s in supplies if s in pex.nets]
    rows = [Row(pex.nets[n], pex_nets[n], magic_nets[n], n in supplies) for n in order]
    if all(r.supply for r in rows):
        raise CompareError(f"{cell}: no signal net in {pex.path}")
    for r in rows:
        for farads, tool in ((r.pex_farads, "klayout-pex"), (r.magic_farads, "Magic")):
            if farads == 0:
                raise CompareError(f"{cell}: net {r.net} has no capacitor in {tool}'s netlist "
                                   "(ratio undecided)")
    return Comparison(cell, pex, magic, rows)


# COMMAND LINE

def table(c: Comparison) -> str:
    width = max(8, *(len(r.net) + (9 if r.supply else 0) for r in c.rows))
    lines = [f"{c.cell}: klayout-pex {c.pex.path}, Magic {c.magic.path}",
             f"{'net':<{width}} {'klayout-pex fF':>14} {'Magic fF':>10} {'ratio':>6}"]
    for r in c.rows:
        name = f"{r.net} (supply)" if r.supply else r.net
        lines.append(f"{name:<{width}} {r.pex_farads * 1e15:14.4f} {r.magic_farads * 1e15:10.4f} "
                     f"{r.ratio:6.3f}")
    lines.append(f"{'total':<{width}} {c.pex.total_farads() * 1e15:14.4f} "
                 f"{c.magic.total_farads() * 1e15:10.4f} {c.total_ratio:6.3f}")
    least, greatest = c.extremes()
    lines.append(f"signal nets: least ratio {least.ratio:.3f} ({least.net}), greatest "
                 f"{greatest.ratio:.3f} ({greatest.net})")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m juxel.pexcompare",
                                description="capacitance per net, klayout-pex against Magic")
    p.add_argument("cells", nargs="*", default=list(CELLS), metavar="CELL")
    p.add_argument("--pex-dir", type=Path, default=Path("build/pex"))
    p.add_argument("--magic-dir", type=Path, default=Path("build/extracted"),
                   help="signoff extract's folder (its --to)")
    a = p.parse_args(argv)
    try:
        done = [compare(cell, a.pex_dir / f"{cell}.spice", a.magic_dir / f"{cell}.spice")
                for cell in a.cells]
    except CompareError as e:
        print(f"pexcompare: FAIL: {e}", file=sys.stderr)
        return 1
    print("\n\n".join(table(c) for c in done))
    return 0


if __name__ == "__main__":
    sys.exit(main())
