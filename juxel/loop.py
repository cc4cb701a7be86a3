"""The sizing loop; today it evaluates the start sizing of every cell it knows."""
import json
import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from juxel import flow, sizing as sz
from juxel.benches import spice

CELLS = ("jx_setfilt_1", "jx_dicelat_1")
Executor = ProcessPoolExecutor        # the project's process pool (a test may put a stand-in)
INJECTION_ENV = {"tau_rise_ps": "SIGNOFF_INJECTION_TAU_RISE_PS",
                 "tau_fall_ps": "SIGNOFF_INJECTION_TAU_FALL_PS",
                 "charges_fc": "SIGNOFF_INJECTION_CHARGES_FC"}


class FigureError(ValueError):
    pass


def _num(f, name, none_ok=False):
    """f[name] as a number (None allowed when none_ok); a missing or garbled figure raises."""
    if name not in f:
        raise FigureError(f"no figure {name}")
    v = f[name]
    if v is None and none_ok:
        return None
    if isinstance(v, bool) or not isinstance(v, Real) or v != v:
        raise FigureError(f"figure {name} = {v!r} is not a number")
    return float(v)


# BENCHES
# module-level functions, so that the process pool can send them

def bench_setfilt(corner, netlist, folder, spec):
    from juxel.benches import setfilt
    b = setfilt.Bench(spice.header(corner), netlist, corner["vdd"], folder)
    return setfilt.measure(b, spec["set"]["width_ps"] * 1e-12, spec["set"]["pass_factor"])


def bench_dicelat(corner, netlist, folder, spec):
    from juxel.benches import dicelat, inject
    inj = spec["injection"]
    # spec keys checked as signoff's SIGNOFF_INJECTION_* params
    keys = inject.injection_spec({env: " ".join(f"{x:g}" for x in inj[key]) if key == "charges_fc"
                                  else f"{inj[key]:g}" for key, env in INJECTION_ENV.items()})
    figs, lines = dicelat.measure(dicelat.CELLS["jx_dicelat_1"], spice.header(corner), netlist,
                                  corner["vdd"], folder, injection=keys)
    (Path(folder) / "dicelat.txt").write_text("\n".join(lines) + "\n")
    return figs


# VERDICTS

def setfilt_rows(spec, f):
    """({row: True/False/None}, notes) of one corner's setfilt figures."""
    w = spec["set"]["width_ps"]
    rows = {"setfilt_reject": _num(f, "reject_ok") >= 1, "setfilt_pass": _num(f, "pass_ok") >= 1}
    notes = []
    width = _num(f, "width_ps", none_ok=True)
    if width is not None:
        rows["setfilt_width"] = width >= w
    else:
        upper = _num(f, "search_upper_ps")
        for k in ("width_pos_ps", "width_neg_ps"):
            v = _num(f, k, none_ok=True) if k in f else None
            if v is not None and v < upper:     # measure() gives it as the least then
                raise FigureError(f"width_ps > {upper:g} ps but {k} = {v:g} ps lies below it")
        rows["setfilt_width"] = True if upper >= w else None
        notes.append(f"setfilt_width judged from width_ps > {upper:g} ps (no measured width): "
                     + (f"met, as {upper:g} ps >= set.width_ps {w:g} ps" if upper >= w else
                        f"undecided, as {upper:g} ps < set.width_ps {w:g} ps"))
    # fail the pass on a clipped polarity, whatever pass_ok says
    clipped = [k for k in ("width_pos_ps", "width_neg_ps")
               if k in f and _num(f, k, none_ok=True) is None]
    if clipped:
        rows["setfilt_pass"] = False
        notes.append(f"setfilt_pass unmet: {' and '.join(clipped)} > "
                     f"{_num(f, 'search_upper_ps'):g} ps (not a measured width)")
    return rows, notes


def dicelat_rows(spec, f):
    flips, hits = _num(f, "seu_flips"), _num(f, "seu_hits")
    if hits <= 0:
        return {"dicelat_seu": None}, ["dicelat_seu undecided: the sweep made no hit"]
    return {"dicelat_seu": flips == 0}, []


def verdicts(spec, figs):
    """Rows setfilt_reject, _pass, _width per corner: True, False or None (undecided)."""
    return {c: setfilt_rows(spec, f)[0] for c, f in figs.items()}


@dataclass(frozen=True)
class Family:
    bench: object          # (corner, netlist, folder, spec) -> {name: number or None}
    rows: object           # (spec, figures) -> ({row: True/False/None}, [note])
    spec_keys: tuple       # spec sections the bench reads
    row_names: tuple       # the spec rows it judges
    columns: tuple         # figures in the table


FAMILIES = {
    "jx_setfilt_1": Family(bench_setfilt, setfilt_rows, ("set",),
                           ("setfilt_reject", "setfilt_pass", "setfilt_width"),
                           ("reject_ok", "pass_ok", "width_ps", "width_pos_ps", "width_neg_ps",
                            "delay_ps", "energy_fj")),
    "jx_dicelat_1": Family(bench_dicelat, dicelat_rows, ("injection",), ("dicelat_seu",),
                           ("seu_flips", "seu_hits", "seu_unmoved", "d_q_ps", "gate_q_ps",
                            "write_energy_fj")),
}


# POOL TASKS

def _build(cell, sizing, out, src):
    return str(flow.build(cell, sizing, out, src=src)["pex"])


def _run(cell, corner, netlist, folder, spec):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return FAMILIES[cell].bench(corner, netlist, folder, spec)


def _fail(e):
    return f"{type(e).__name__}: {e}"


def evaluate(spec, out, jobs=1, cells=CELLS):
    out = Path(out)
    corners = [c["name"] for c in spec["corners"]]
    res = {}
    for cell in cells:
        fam = FAMILIES[cell]
        res[cell] = {"cell": cell, "sizing_source": None, "sizing": None,
                     "spec": {k: spec[k] for k in fam.spec_keys}, "figures": {}, "rows": {},
                     "notes": {}, "failures": {}}
    got = {}
    workers = max(1, min(jobs, len(cells) * max(1, len(corners))))
    with Executor(max_workers=workers) as pool:
        builds = {}
        for cell in cells:
            r = res[cell]
            try:
                src = sz.source(cell)
                r["sizing_source"] = str(src.relative_to(flow.ROOT))
                r["sizing"] = sz.load(cell)
            except Exception as e:   # a missing or garbled sizing is a failed build
                r["failures"]["build"] = _fail(e)
                continue
            builds[pool.submit(_build, cell, r["sizing"], out, r["sizing_source"])] = cell
        runs = {}
        for fut in as_completed(builds):
            cell = builds[fut]
            try:
                netlist = fut.result()
            except Exception as e:   # any failure of a tool or a file is a failed build
                res[cell]["failures"]["build"] = _fail(e)
                continue
            for c in spec["corners"]:
                folder = out / "loop" / cell / c["name"]
                runs[pool.submit(_run, cell, c, netlist, str(folder), spec)] = (cell, c["name"])
        for fut in as_completed(runs):
            cell, c = runs[fut]
            try:
                got[cell, c] = fut.result()
            except Exception as e:   # a failed run is reported, never a figure
                res[cell]["failures"][c] = _fail(e)
    for cell in cells:
        r, fam = res[cell], FAMILIES[cell]
        for c in corners:
            r["rows"][c] = dict.fromkeys(fam.row_names)      # undecided until judged
            if (cell, c) not in got:
                continue
            f = got[cell, c]
            r["figures"][c] = f
            try:
                rows, notes = fam.rows(spec, f)
            except (FigureError, TypeError, KeyError) as e:
                r["failures"][c] = f"garbled figures: {e}"
                continue
            r["rows"][c].update(rows)
            if notes:
                r["notes"][c] = notes
        (out / "loop").mkdir(parents=True, exist_ok=True)
        (out / "loop" / f"{cell}.json").write_text(json.dumps(r, indent=2) + "\n")
    return [res[cell] for cell in cells]


def unmet(results):
    """["CELL CORNER: ROW" or "CELL CORNER: FAIL ..."] for every row not met and every failure."""
    bad = []
    for r in results:
        for where, msg in r["failures"].items():
            bad.append(f"{r['cell']} {where}: FAIL {msg}")
        for c, rows in r["rows"].items():
            bad += [f"{r['cell']} {c}: {row} {'undecided' if ok is None else 'unmet'}"
                    for row, ok in rows.items() if ok is not True]
    return bad


def _cell(v, upper):
    if v is None:
        return f"> {upper:g}" if upper is not None else "> upper"
    if isinstance(v, int) and not isinstance(v, bool):
        return str(v)                      # counts: flips, hits, *_ok
    if isinstance(v, float):
        return f"{v:.1f}"
    return repr(v)


def _spec_text(v):
    if isinstance(v, (list, tuple)):
        return "[" + ", ".join(_spec_text(x) for x in v) + "]"
    return f"{v:g}" if isinstance(v, (int, float)) and not isinstance(v, bool) else str(v)


def table(result):
    """One cell's table: figures per corner, then the verdicts (and failures) per corner."""
    fam = FAMILIES[result["cell"]]
    names = fam.columns
    head = f"{result['cell']} ({result['sizing_source']})"
    for k, v in result["spec"].items():
        head += ", " + ", ".join(f"{k}.{kk} = {_spec_text(vv)}" for kk, vv in v.items())
    lines = [head, f"{'corner':8s}" + "".join(f"{n:>16s}" for n in names)]
    if "build" in result["failures"]:
        lines.append(f"build: FAIL {result['failures']['build']}")
    for c, f in result["figures"].items():
        upper = f.get("search_upper_ps")
        lines.append(f"{c:8s}" + "".join(f"{_cell(f[n], upper) if n in f else 'missing':>16s}"
                                          for n in names))
    for c, rows in result["rows"].items():
        if c in result["failures"]:
            lines.append(f"{c}: FAIL {result['failures'][c]}")
        bad = [r for r, ok in rows.items() if ok is False]
        und = [r for r, ok in rows.items() if ok is None]
        msg = (f"all {result['cell']} rows met ({', '.join(rows)})" if not bad and not und else
               " ".join((["UNMET " + " ".join(bad)] if bad else [])
                        + (["UNDECIDED " + " ".join(und)] if und else [])))
        lines.append(f"{c}: {msg}")
        for n in result["notes"].get(c, []):
            lines.append(f"{c}: {n}")
    return "\n".join(lines)
