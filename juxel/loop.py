"""The sizing loop. Today: evaluate jx_setfilt_1's start sizing on a spec, at every corner.

Contract
  evaluate(spec, out, jobs) -> {corner: figures}
    in : a resolved spec (juxel.spec.load_spec); out the run folder (build/ for the default spec,
         build/runs/RUN/ for any other); jobs the size of the process pool.
    does: builds the filter's sizing (cells/jx_setfilt_1/sizing.yaml, else start.yaml) into out
         (GDS, klayout-pex netlist, LEF), then runs bench setfilt on the extracted netlist at every
         corner of the spec, one worker a corner, one run folder a worker, one ngspice thread.
    out: out/loop/jx_setfilt_1.json (sizing, figures per corner, the spec's set.* and a verdict per
         spec row); the same printed as a table. A failed build or run raises; nothing is a pass
         by default.
  The optimiser (scipy differential_evolution over the candidates) is not built yet: signoff/pending
  row brief:loop.
"""
import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from juxel import flow, sizing as sz
from juxel.benches import setfilt, spice

CELL = "jx_setfilt_1"


def _bench(args):
    corner, netlist, folder, width_ps, factor = args
    b = setfilt.Bench(spice.header(corner), netlist, corner["vdd"], folder)
    return corner["name"], setfilt.measure(b, width_ps * 1e-12, factor)


def verdicts(spec, figs):
    """Rows setfilt_reject, _pass, _width (min set.width_ps) per corner: True, False."""
    w = spec["set"]["width_ps"]
    out = {}
    for c, f in figs.items():
        out[c] = {"setfilt_reject": f["reject_ok"] >= 1, "setfilt_pass": f["pass_ok"] >= 1,
                  "setfilt_width": f["width_ps"] >= w}
    return out


def evaluate(spec, out, jobs=1):
    out = Path(out)
    src = sz.source(CELL)
    s = sz.load(CELL)
    paths = flow.build(CELL, s, out, src=str(src.relative_to(flow.ROOT)))
    work = [(c, str(paths["pex"]), str(out / "loop" / CELL / c["name"]), spec["set"]["width_ps"],
             spec["set"]["pass_factor"]) for c in spec["corners"]]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(work)))) as pool:
        figs = dict(pool.map(_bench, work))
    result = {"cell": CELL, "sizing_source": str(src.relative_to(flow.ROOT)), "sizing": s,
              "set": spec["set"], "figures": figs, "rows": verdicts(spec, figs)}
    (out / "loop").mkdir(parents=True, exist_ok=True)
    (out / "loop" / f"{CELL}.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def table(result):
    figs = result["figures"]
    names = ["reject_ok", "pass_ok", "width_ps", "width_pos_ps", "width_neg_ps", "delay_ps",
             "energy_fj"]
    lines = [f"{result['cell']} ({result['sizing_source']}), set.width_ps = "
             f"{result['set']['width_ps']:g}, set.pass_factor = {result['set']['pass_factor']:g}",
             f"{'corner':8s}" + "".join(f"{n:>14s}" for n in names)]
    for c, f in figs.items():
        lines.append(f"{c:8s}" + "".join(f"{f[n]:14.1f}" for n in names))
    for c, rows in result["rows"].items():
        bad = [r for r, ok in rows.items() if not ok]
        lines.append(f"{c}: " + ("all setfilt rows met" if not bad else "UNMET " + " ".join(bad)))
    return "\n".join(lines)
