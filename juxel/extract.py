"""Parasitic capacitance extraction of one cell with klayout-pex (kpex) 2.5D, one thread."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from juxel.netlist import NetlistError, resolve_cdl

LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"


class ExtractError(RuntimeError):
    pass


def _logical_lines(text: str) -> list[tuple[int, int, str]]:
    """(first, last) 0-based physical line span and text of each '+'-joined SPICE line."""
    out: list[tuple[int, int, str]] = []
    for i, raw in enumerate(text.splitlines()):
        s = raw.strip()
        if s.startswith("+") and out:
            first, _, acc = out[-1]
            out[-1] = (first, i, acc + " " + s[1:].strip())
        else:
            out.append((i, i, s))
    return out


def subckt_ports(text: str, cell: str, where: str = "netlist") -> list[str]:
    """Ports of `.SUBCKT cell`, in order; parameters (name=value) end the list."""
    for _, _, s in _logical_lines(text):
        tok = s.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports: list[str] = []
            for t in tok[2:]:
                if "=" in t or t.lower().startswith("params:"):
                    break
                ports.append(t)
            return ports
    raise ExtractError(f"{where}: no .SUBCKT {cell}")


def reorder_ports(netlist: str, cell: str, ports: list[str]) -> str:
    """Check the kpex netlist and return it with its .SUBCKT header in the order `ports`."""
    lines = netlist.splitlines()
    logical = _logical_lines(netlist)
    heads = [(a, b) for a, b, s in logical if s.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ExtractError(f"kpex netlist: {len(heads)} .SUBCKT lines, want 1 (flat)")
    got = subckt_ports(netlist, cell, "kpex netlist")
    missing, extra = [p for p in ports if p not in got], [p for p in got if p not in ports]
    if missing or extra or len(got) != len(ports):
        raise ExtractError(f"kpex netlist ports {got} != CDL ports {ports} "
                           f"(missing {missing}, extra {extra})")
    ncap = 0
    for _, _, s in logical:
        head = s[:1].upper()
        if not s or head == "*" or s.lower().startswith((".subckt", ".ends")):
            continue
        if head == "C" and len(s.split()) == 4:
            ncap += 1
        elif head not in ("X", "R"):
            raise ExtractError(f"kpex netlist: unparsed line {s!r}")
    if ncap == 0:
        raise ExtractError("kpex netlist: no capacitor")
    a, b = heads[0]
    return "\n".join(lines[:a] + [f".SUBCKT {cell} {' '.join(ports)}"] + lines[b + 1:]) + "\n"



# plain node name: no blank, no backslash, no $
_PLAIN = re.compile(r"^[^\s\\$]+$")


def _unescape(name: str) -> str:
    """KLayout's SPICE writer escapes characters with a backslash (`\\$6` is layout net `$6`)."""
    return re.sub(r"\\(.)", r"\1", name)


def _node_slots(tok: list[str], where: str) -> list[int]:
    """Token indices of the nodes of one logical SPICE/CDL line.

    .SUBCKT: the ports; M: 4 nodes; C, R, D: 2 nodes; X: every bare word before the last
    (the model or subcircuit name; `/` and KEY=VALUE skipped); comments and .ENDS: none.
    Anything else raises ExtractError (`where`: unparsed line)."""
    if not tok or tok[0].startswith("*"):
        return []
    head = tok[0].lower()
    if head == ".subckt":
        slots = []
        for i in range(2, len(tok)):
            if "=" in tok[i] or tok[i].lower().startswith("params:"):
                break
            slots.append(i)
        return slots
    if head.startswith(".ends"):
        return []
    bare = {"m": 6, "c": 3, "r": 3, "d": 3}.get(head[0])   # name, nodes (and M's model) bare
    if bare is not None and len(tok) >= max(bare, 4) and not any("=" in t for t in tok[1:bare]):
        return [1, 2, 3, 4] if head[0] == "m" else [1, 2]
    if head[0] == "x":
        words = [i for i in range(1, len(tok)) if "=" not in tok[i] and tok[i] != "/"]
        if len(words) >= 2:
            return words[:-1]
    raise ExtractError(f"{where}: unparsed line {' '.join(tok)!r}")


def cdl_nets(text: str, cell: str, where: str = "CDL") -> list[str]:
    """Net names of `.SUBCKT cell` in a CDL, spelt as written there (ports first)."""
    nets: list[str] = []
    inside = False
    for _, _, s in _logical_lines(text):
        tok = s.split()
        if not inside:
            inside = len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell
            if not inside:
                continue
        elif tok and tok[0].lower().startswith(".ends"):
            return nets
        for i in _node_slots(tok, where):
            if tok[i] not in nets:
                nets.append(tok[i])
    raise ExtractError(f"{where}: no .SUBCKT {cell} ... .ENDS")


def net_map(pairs, schematic_nets: list[str], where: str) -> dict[str, str]:
    """Layout net name -> schematic net name, spelt as in the CDL.

    pairs: (layout name or None, schematic name or None, xref status) per net pair of the
    cell, as lvsdb_pairs gives them; schematic names may come upper-cased (KLayout's reader).
    Fails (ExtractError, `where` first) on: a pair missing either side (a layout net with no
    schematic net, or a schematic net with no layout net), a status other than Match (MatchWithWarning is an ambiguous, undecided match: label the
    net); a layout net paired with two schematic nets; a schematic name the CDL does not spell,
    or spells in two cases; a name that is not plain; two distinct layout nets on one name
    (compared case-insensitively, as ngspice does). The same pair twice is one net, not an error.
    """
    spelt: dict[str, set[str]] = {}
    for n in schematic_nets:
        spelt.setdefault(n.upper(), set()).add(n)
    got: dict[str, set[str]] = {}
    for lay, sch, status in pairs:
        if lay is None or sch is None or status != "Match":
            raise ExtractError(f"{where}: net pair layout {lay} / schematic {sch} is no strict "
                               f"match (status {status})")
        got.setdefault(lay, set()).add(sch)
    mapping: dict[str, str] = {}
    for lay, schs in got.items():
        if len(schs) != 1:
            raise ExtractError(f"{where}: layout net {lay} matched to {len(schs)} schematic "
                               f"nets {sorted(schs)}")
        (sch,) = schs
        names = spelt.get(sch.upper(), set())
        if len(names) != 1:
            raise ExtractError(f"{where}: schematic net {sch} spelt {sorted(names) or 'nowhere'}"
                               " in the CDL, want once")
        (name,) = names
        if not _PLAIN.match(name):
            raise ExtractError(f"{where}: schematic net name {name!r} is not plain")
        mapping[lay] = name
    _check_clash(mapping, where)
    return mapping


def _check_clash(mapping: dict[str, str], where: str) -> None:
    by: dict[str, list[str]] = {}
    for lay, name in mapping.items():
        by.setdefault(name.lower(), []).append(lay)
    clash = {k: sorted(v) for k, v in by.items() if len(v) > 1}
    if clash:
        raise ExtractError(f"{where}: name clash, distinct layout nets on one name: {clash}")


def rename_nets(netlist: str, mapping: dict[str, str], where: str) -> str:
    """The kpex netlist with every node (.SUBCKT ports, device, Cext and continuation lines)
    renamed from its layout name (escaped, `\\$6`) to mapping[layout name]. Fails on a node
    missing from mapping, a name clash among the nodes used, a new name not plain, or an
    unparsed line. Line breaks are kept; spacing within a line becomes single blanks."""
    lines = netlist.splitlines()
    out = list(lines)
    used: dict[str, str] = {}
    for a, b, s in _logical_lines(netlist):
        slots = set(_node_slots(s.split(), where))
        if not slots:
            continue
        k = 0
        for i in range(a, b + 1):
            body = lines[i].strip()
            cont = i > a
            tok = (body[1:] if cont else body).split()
            for j, t in enumerate(tok):
                if k + j not in slots:
                    continue
                lay = _unescape(t)
                if lay not in mapping:
                    raise ExtractError(f"{where}: node {t} (layout net {lay}) has no schematic net")
                if not _PLAIN.match(mapping[lay]):
                    raise ExtractError(f"{where}: new name {mapping[lay]!r} for {lay} is not plain")
                used[lay] = mapping[lay]
                tok[j] = mapping[lay]
            k += len(tok)
            out[i] = ("+ " if cont else "") + " ".join(tok)
    _check_clash(used, where)
    return "\n".join(out) + "\n"


def lvsdb_pairs(lvsdb: Path, cell: str) -> list[tuple[str | None, str | None, str]]:
    """(layout net, schematic net, status) of every net pair of layout circuit `cell` in
    KLayout's LVS database (names as KLayout expands them: `$6` for an unnamed net)."""
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        raise ExtractError(f"no LVS cross-reference {lvsdb}")
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as e:
        raise ExtractError(f"{lvsdb}: unreadable LVS database ({e})") from e
    xref = lvs.xref()
    if xref is None:
        raise ExtractError(f"{lvsdb}: no cross-reference")
    cps = [cp for cp in xref.each_circuit_pair()
           if cp.first() is not None and cp.first().name == cell]
    if len(cps) != 1:
        raise ExtractError(f"{lvsdb}: {len(cps)} circuit pairs for layout circuit {cell}, want 1")
    if cps[0].second() is None or str(cps[0].status()) not in ("Match", "MatchWithWarning"):
        raise ExtractError(f"{lvsdb}: circuit {cell} status {cps[0].status()}")
    name = lambda n: None if n is None else n.expanded_name()  # noqa: E731
    return [(name(p.first()), name(p.second()), str(p.status())) for p in xref.each_net_pair(cps[0])]

def _tool(name: str) -> str:
    path = os.pathsep.join([os.environ.get("PATH", ""), str(Path(sys.executable).parent)])
    found = shutil.which(name, path=path)
    if not found:
        raise ExtractError(f"{name} not found on PATH nor beside {sys.executable}")
    return found


def extract(gds: Path, cell: str, cdl: Path, out_spice: Path, workdir: Path) -> Path:
    gds, cdl, workdir = Path(gds).resolve(), Path(cdl).resolve(), Path(workdir).resolve()
    ports = subckt_ports(cdl.read_text(), cell, str(cdl))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        resolved = resolve_cdl(cdl)
    except NetlistError as e:
        raise ExtractError(str(e))
    cdl = workdir / f"{cell}.resolved.cdl"   # kpex's LVS reads numbers, not .param names
    cdl.write_text(resolved)
    kpex = _tool("kpex")
    _tool(os.environ.get("KPEX_KLAYOUT_EXE", "klayout"))
    log = workdir / "kpex.log"
    raw = workdir / f"{cell}_kpex.spice"
    # kpex names its run folder <GDS name up to the first '.'>__<CELL>
    lvs_log = workdir / "kpex" / f"{gds.name.split('.')[0]}__{cell}" / f"{cell}_lvs.log"
    lvsdb = lvs_log.parent / f"{cell}.lvsdb.gz"
    out_spice = Path(out_spice)
    for stale in (raw, lvs_log, lvsdb, out_spice):
        stale.unlink(missing_ok=True)
    cmd = [kpex, "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC", "--check", "true",
           "--threads", "1", "--cache-lvs", "false", "--gds", str(gds), "--schematic", str(cdl),
           "--cell", cell, "--out-dir", str(workdir / "kpex"), "-o", str(raw)]
    env = dict(os.environ, OMP_NUM_THREADS="1", COLUMNS="200")
    with log.open("w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        rc = subprocess.run(cmd, cwd=workdir, env=env, stdout=f, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL).returncode
    if rc != 0:
        raise ExtractError(f"kpex exited {rc}, see {log}")
    check_lvs_log(lvs_log, log)
    if not raw.is_file():
        raise ExtractError(f"kpex wrote no netlist {raw}, see {log}")
    try:
        mapping = net_map(lvsdb_pairs(lvsdb, cell), cdl_nets(resolved, cell, str(cdl)), str(lvsdb))
        text = reorder_ports(rename_nets(raw.read_text(), mapping, str(raw)), cell, ports)
    except ExtractError as e:
        raise ExtractError(f"{e}, see {log}") from e
    out_spice.parent.mkdir(parents=True, exist_ok=True)
    out_spice.write_text(text)
    return out_spice


def check_lvs_log(lvs_log: Path, log: Path) -> None:
    if not lvs_log.is_file():
        raise ExtractError(f"no LVS log {lvs_log}, see {log}")
    text = lvs_log.read_text(errors="replace")
    if LVS_MISMATCH in text or LVS_MATCH not in text:
        raise ExtractError(f"LVS did not match, see {lvs_log}")


def main(argv: list[str] | None = None) -> int:
    import argparse
    p = argparse.ArgumentParser(prog="python -m juxel.extract", description=__doc__.splitlines()[0])
    p.add_argument("gds", type=Path)
    p.add_argument("cell")
    p.add_argument("cdl", type=Path)
    p.add_argument("out", type=Path)
    p.add_argument("--workdir", type=Path, help="default: build/extract/CELL")
    a = p.parse_args(argv)
    try:
        out = extract(a.gds, a.cell, a.cdl, a.out, a.workdir or Path("build/extract") / a.cell)
    except ExtractError as e:
        print(f"extract: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"extract: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
