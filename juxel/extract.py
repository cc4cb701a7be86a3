"""Parasitic capacitance extraction of one cell with klayout-pex (kpex) 2.5D, one thread.

Contract
  in : GDS holding CELL (Activ, GatPoly, Cont, Metal1 with Metal1 pin/text labels, ...),
       CDL with `.SUBCKT CELL <ports>` (the schematic for kpex's LVS).
  run: kpex extract --pdk ihp-sg13g2 --2.5D --mode CC --check true --threads 1
       --cache-lvs false, in WORKDIR (log: WORKDIR/kpex.log).
  out: OUT_SPICE, one flat `.SUBCKT CELL <ports in CDL order>` holding the extracted
       devices (X... sg13_lv_nmos / sg13_lv_pmos, W/L/AS/AD/PS/PD in m) and coupling
       capacitors (Cext_* in fF). Unlabelled nets are named like `\\$6`.
  fails (ExtractError naming the log): kpex or klayout missing, non-zero exit, LVS log
       missing or without "Netlists match", no netlist, no/several .SUBCKT, a port
       missing on either side, an unparsed netlist line, no capacitor.
"""
from __future__ import annotations

import os
import shutil
import subprocess

from juxel.netlist import NetlistError, resolve_cdl
import sys
from pathlib import Path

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
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / "kpex.log"
    raw = workdir / f"{cell}_kpex.spice"
    # kpex names its run folder <GDS name up to the first '.'>__<CELL>
    lvs_log = workdir / "kpex" / f"{gds.name.split('.')[0]}__{cell}" / f"{cell}_lvs.log"
    out_spice = Path(out_spice)
    for stale in (raw, lvs_log, out_spice):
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
    text = reorder_ports(raw.read_text(), cell, ports)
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
