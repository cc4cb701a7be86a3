"""Filter widths of jx_dfdiceff_1 on its schematic for sizings around start.yaml."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from juxel import sizing  # noqa: E402
from juxel.netlist import resolve_cdl  # noqa: E402

CELL = "jx_dfdiceff_1"
FIGURES = re.compile(r"^(filter_\w+) = (\S+)$", re.M)


def variant(text):
    """NAME:KEY=UM,KEY=UM as (name, {key: um})."""
    name, _, rest = text.partition(":")
    sizes = {}
    for part in filter(None, rest.split(",")):
        key, _, value = part.partition("=")
        sizes[key.strip()] = float(value)
    return name, sizes


def schematic(folder, sizes, cdl_source):
    base = sizing.load(CELL, path=ROOT / "cells" / CELL / "start.yaml")
    # +NAME: a size that only the CDL of --cdl reads
    unknown = {k for k in sizes if k not in base and not k.startswith("+")}
    sizes = {k.lstrip("+"): v for k, v in sizes.items()}
    if unknown:
        raise SystemExit(f"filter_sweep: no size {', '.join(sorted(unknown))} in start.yaml")
    folder.mkdir(parents=True, exist_ok=True)
    sizing.write_param({**base, **sizes}, folder / sizing.param_file(CELL), CELL, "filter_sweep")
    cdl = folder / f"{CELL}.cdl"
    cdl.write_text(cdl_source.read_text())
    path = folder / f"{CELL}.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", resolve_cdl(cdl)))
    return path


def run(name, sizes, corner, out, jobs, cdl_source):
    folder = out / name / corner
    netlist = schematic(out / name, sizes, cdl_source)
    r = subprocess.run([sys.executable, "-m", "juxel.benches.dfdiceff", "--only", "filters",
                        "--corner", corner, "--netlist", str(netlist), "--dir", str(folder),
                        "--jobs", str(jobs)], cwd=ROOT, capture_output=True, text=True)
    (out / name / f"{corner}.txt").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        return name, corner, None, r.stderr.strip().splitlines()[-1:]
    return name, corner, {k: float(v) for k, v in FIGURES.findall(r.stdout)}, []


def main(argv=None):
    p = argparse.ArgumentParser(prog="scripts/filter_sweep.py", description=__doc__)
    p.add_argument("variants", nargs="+", type=variant, help="NAME:KEY=UM,KEY=UM (empty: start.yaml)")
    p.add_argument("--out", type=Path, default=ROOT / "build" / "sweep")
    p.add_argument("--cdl", type=Path, default=ROOT / "cells" / CELL / f"{CELL}.cdl")
    p.add_argument("--corners", default="ff,ss")
    p.add_argument("--jobs", type=int, default=2, help="ngspice sessions a bench run")
    p.add_argument("--runs", type=int, default=2, help="bench runs side by side")
    a = p.parse_args(argv)
    corners = a.corners.split(",")
    tasks = [(n, s, c) for n, s in a.variants for c in corners]
    with ThreadPoolExecutor(a.runs) as pool:
        got = list(pool.map(lambda t: run(*t, a.out, a.jobs, a.cdl), tasks))
    table = {(n, c): (f, e) for n, c, f, e in got}
    print("| sizing | ff least rejection ps | ss greatest pass ps | ss pass / ff rejection |")
    print("|---|---|---|---|")
    bad = 0
    for name, sizes in a.variants:
        ff, ss = table.get((name, "ff"), (None, [])), table.get((name, "ss"), (None, []))
        if ff[0] is None or ss[0] is None:
            print(f"| {name} | FAIL {ff[1] or ''} | FAIL {ss[1] or ''} | |")
            bad += 1
            continue
        rej = ff[0].get("filter_reject_ps")
        pas = ss[0].get("filter_pass_ps")
        ratio = f"{pas / rej:.3f}" if rej and pas else "not measured"
        print(f"| {name} | {rej if rej is not None else '> upper'} | "
              f"{pas if pas is not None else '> upper'} | {ratio} |")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
