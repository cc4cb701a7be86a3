"""Bench cold: write delay of the DICE cells at ss and low VDD from -40 C to 125 C."""
import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from juxel.benches import dfdiceff, dicelat, spice

ROOT = Path(__file__).resolve().parent.parent.parent
TEMPS = (-40, -25, -10, 25, 125)
LATCH_PULSE = 10e-9
LATCH_LEAD = 2e-9      # D settles this long before GATE rises
BAND = 0.1             # written rail, fraction of VDD
EDGE = 100e-12
Q = "v(q)"             # the output's vector in both decks
# short figure name, bench table, cell
LATCHES = {"jx_dicelat_1": "dicelat", "sg13g2_dlhq_1": "dlhq"}
FLOPS = {"jx_dfdiceff_1": "dfdiceff", "sg13g2_dfrbp_1": "dfrbp"}
OWN = ("jx_dicelat_1", "jx_dfdiceff_1")
KIT = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1")


def temp_name(t):
    return f"m{-t}" if t < 0 else f"{t}"


def ss_corner(temp):
    from juxel.spec import default_corner
    c = dict(default_corner("ss"))
    return {"name": f"ss_{temp_name(temp)}", "process": c["process"], "vdd": float(c["vdd"]),
            "temp_c": temp}


# LATCH
def latch_deck(cell, head, netlist, vdd):
    """(deck, {check: (time s, rail)}): write 0 from the power-up state, then 1, then 0, each by one
    long GATE pulse; the delays are of the last two."""
    v, e = vdd, EDGE
    t0 = 0.5e-9
    t1 = t0 + LATCH_PULSE + 3e-9
    t2 = t1 + LATCH_PULSE + 3e-9
    stop = t2 + LATCH_PULSE + 3e-9

    def pwl(points):
        return "PWL(" + " ".join(f"{t:.6g} {x:.6g}" for t, x in points) + ")"
    d = pwl([(0, 0), (t1 - LATCH_LEAD, 0), (t1 - LATCH_LEAD + e, v),
             (t2 - LATCH_LEAD, v), (t2 - LATCH_LEAD + e, 0)])
    g = pwl([(0, 0), (t0, 0), (t0 + e, v), (t0 + LATCH_PULSE, v), (t0 + LATCH_PULSE + e, 0),
             (t1, 0), (t1 + e, v), (t1 + LATCH_PULSE, v), (t1 + LATCH_PULSE + e, 0),
             (t2, 0), (t2 + e, v), (t2 + LATCH_PULSE, v), (t2 + LATCH_PULSE + e, 0)])
    h = v / 2
    checks = {"w": (t1 - 0.5e-9, 0), "w1": (t1 + LATCH_PULSE, 1), "w0": (t2 + LATCH_PULSE, 0)}
    meas = [f"meas tran dr trig v(gate) val={h:.6g} td={t1 - 0.5e-9:.6g} rise=1 "
            f"targ v(q) val={h:.6g} td={t1 - 0.5e-9:.6g} rise=1",
            f"meas tran df trig v(gate) val={h:.6g} td={t2 - 0.5e-9:.6g} rise=1 "
            f"targ v(q) val={h:.6g} td={t2 - 0.5e-9:.6g} fall=1"]
    meas += [f"meas tran {k} find v(q) at={t:.6g}" for k, (t, _) in checks.items()]
    idle = [f"V{p} {p.lower()} 0 {v}" for p in cell.idle_high]
    nl = "\n"
    deck = f"""* cold latch: {cell.name}
{head}
.include {Path(netlist).resolve()}
VDD vdd 0 {v}
VSS vss 0 0
VD d 0 {d}
VG gate 0 {g}
{nl.join(idle)}
CL q 0 {dicelat.CLOAD:.6g}
{dicelat.instance_line(cell, Path(netlist).read_text())}
.tran 5p {stop:.6g}
.control
run
{nl.join(meas)}
.endc
.end
"""
    return deck, checks


def written(f, checks, vdd, what):
    """Q at each check time within BAND of its rail, else SimError naming the check."""
    for k, (t, rail) in checks.items():
        if k not in f:
            raise spice.SimError(f"{what}: no Q level at {t * 1e9:.2f} ns")
        if abs(f[k] - rail * vdd) > BAND * vdd:
            raise spice.SimError(f"{what}: not written: Q = {f[k]:.3f} V at {t * 1e9:.2f} ns, "
                                 f"want {rail * vdd:.3g} V")


def latch_delay(cell, netlist, temp, folder):
    c = ss_corner(temp)
    deck, checks = latch_deck(cell, spice.header(c), netlist, c["vdd"])
    what = f"{cell.name} at {temp} C"
    try:
        f = spice.run(deck, folder, "latch", want=["dr", "df", *checks])
    except spice.SimError as e:
        raise reading(e, what) from e
    written(f, checks, c["vdd"], what)
    return worse_edge(f, what)


def worse_edge(f, what):
    """The greater of GATE to Q rising (dr) and GATE to Q falling (df); each must be positive."""
    for k in ("dr", "df"):
        if k not in f:
            raise spice.SimError(f"{what}: no delay {k}")
        positive(f[k], f"{what} ({k})")
    return max(f["dr"], f["df"])


def reading(e, what):
    """A failed run as the bench reads it: Q off its rail in the flip-flop's clean run, or only Q
    crossings that never came, is a cell not written; any other fault reads as itself."""
    if isinstance(e, dfdiceff.NotCaptured):
        return spice.SimError(f"{what}: not written ({e})")
    if isinstance(e, spice.MeasureError) and set(e.failed.values()) == {Q}:
        names = ", ".join(sorted(e.failed))
        return spice.SimError(f"{what}: not written: Q never crosses in {names} ({e})")
    return spice.SimError(f"{what}: {e}")


# FLIP-FLOP
def flop_delay(cell, netlist, temp, folder):
    c = ss_corner(temp)
    period = 1e-6 / dfdiceff.spec_value("clock.rate_mhz")
    b = dfdiceff.Bench(cell, spice.header(c), Path(netlist), c["vdd"], Path(folder))
    what = f"{cell.name} at {temp} C"
    try:
        figs, _, _ = dfdiceff.clean(b, period)
    except spice.SimError as e:
        raise reading(e, what) from e
    # the worse of Q rising and falling (dfdiceff.clean_figures)
    return positive(figs["clk_q_ps"] * 1e-12, what)


def positive(x, what):
    if not x > 0:
        raise spice.SimError(f"{what}: delay {x!r} s is not positive")
    return x


# SWEEP
def job(args):
    name, netlist, temp, folder = args
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # own header, so own OSDI set-up even under signoff
    spice.spiceinit(folder)
    if name in LATCHES:
        return latch_delay(dicelat.CELLS[name], netlist, temp, folder)
    return flop_delay(dfdiceff.CELLS[name], netlist, temp, folder)


def ratios(delays):
    """{cell: {temp: s}} -> figures: every delay in ps and each cell's ratio of the first temperature
    to the last of TEMPS; a missing temperature fails."""
    out = {}
    for name, by_temp in delays.items():
        short = {**LATCHES, **FLOPS}[name]
        missing = [t for t in TEMPS if t not in by_temp]
        if missing:
            raise spice.SimError(f"{name}: no delay at {missing} C")
        for t in TEMPS:
            out[f"{short}_delay_{temp_name(t)}_ps"] = by_temp[t] * 1e12
        out[f"{short}_delay_ratio"] = positive(by_temp[TEMPS[0]], name) / positive(by_temp[TEMPS[-1]], name)
    return out


def sweep(netlists, folder, jobs=1):
    """netlists: {cell: path}. Returns figures (ratios)."""
    for name, path in netlists.items():
        if not Path(path).is_file():
            raise spice.SimError(f"no netlist {path} for {name}")
    todo = [(n, str(p), t, str(Path(folder) / n / temp_name(t)))
            for n, p in netlists.items() for t in TEMPS]
    if jobs > 1:
        with ProcessPoolExecutor(jobs) as ex:
            got = list(ex.map(job, todo))
    else:
        got = [job(a) for a in todo]
    delays = {}
    for (n, _, t, _), x in zip(todo, got):
        delays.setdefault(n, {})[t] = x
    return ratios(delays)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m juxel.benches.cold",
                                description=__doc__.splitlines()[0])
    p.add_argument("--kit", action="store_true", help="the kit cells sg13g2_dlhq_1, sg13g2_dfrbp_1")
    p.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted",
                   help="folder of CELL.spice (outside signoff)")
    p.add_argument("--dir", type=Path, help="run folder")
    p.add_argument("--jobs", type=int, default=1, help="ngspice sessions side by side")
    a = p.parse_args(argv)
    env = spice.signoff_env()
    try:
        if a.jobs < 1:
            raise ValueError(f"--jobs {a.jobs}: want >= 1")
        if a.kit:
            netlists = {"sg13g2_dlhq_1": dicelat.kit_netlist(), "sg13g2_dfrbp_1": dfdiceff.kit_netlist()}
        else:
            # signoff writes every cell the bench holds into its one netlist
            netlists = {n: env[1] if env else a.netlists / f"{n}.spice" for n in OWN}
        if env:
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        else:
            folder = a.dir or ROOT / "build" / "benches" / "cold" / ("kit" if a.kit else "juxel")
        figs = sweep(netlists, folder, a.jobs)
    except (spice.SimError, KeyError, ValueError, OSError) as e:
        print(f"cold: FAIL: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
