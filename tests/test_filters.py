"""The input filters part of bench dfdiceff (juxel.benches.dfdiceff, --only filters): judging,
levels, waves and the deck on stubs, the searches on a fake batch whose outputs follow set
thresholds, and short ngspice runs on Magic's netlist of jx_dfdiceff_1 (`signoff extract` into
the test's folder; needs build/gds from `make cells`): CLK at tt, and the pass pulse on every
filter at ss, four listed misses. 16 s on two cores.
"""
import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from juxel.benches import dfdiceff as D
from juxel.benches import spice

ROOT = Path(__file__).resolve().parent.parent
V = 1.2
MV = 1e-3
JX = D.CELLS["jx_dfdiceff_1"]
KIT = D.CELLS["sg13g2_dfrbp_1"]
U = 4.8e-9                                   # 2 x the pass pulse, 3 x 800 ps
STEP = U / 2**D.FILTER_BISECT
OUTS = {"CLK": ("c1", "c2"), "D": ("d1", "d2"), "SET_B": ("s1", "s2"), "RESET_B": ("r1", "r2")}
NETS = [n for o in OUTS.values() for n in o] + ["xm1", "xs1"]


# --- judging one output ------------------------------------------------------------------------

def levels(out, idle, toward, end=None):
    lo, hi = sorted((idle, toward))
    return {f"{out}_idle": idle, f"{out}_end": idle if end is None else end,
            f"{out}_max": hi, f"{out}_min": lo}


@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("fraction, offset, rejected, followed", [
    (0.1, -MV, True, False), (0.1, MV, False, False),
    (0.9, -MV, False, False), (0.9, MV, False, True)])
def test_outcome_at_the_band_edges(rail, fraction, offset, rejected, followed):
    """1 mV either side of each band edge, the output idling low and high."""
    idle = rail * V
    toward = idle + (1 - 2 * rail) * (fraction * V + offset)
    got = D.filter_outcome(levels("c1", idle, toward), "c1", V, "t")
    assert got[:2] == (rejected, followed) and got[2] == pytest.approx(toward)


@pytest.mark.parametrize("g, match", [
    (levels("c1", 0.5 * V, 0.6 * V), "idles at"),
    (levels("c1", 0.0, 1.2, end=0.2 * V), "not back at its rail"),
    (levels("c1", V, 0.0, end=0.8 * V), "not back at its rail"),
    (levels("c1", float("nan"), 0.0), "not a number"),
])
def test_outcome_bad_levels_fail(g, match):
    with pytest.raises(spice.SimError, match=match):
        D.filter_outcome(g, "c1", V, "t")


def test_outcome_missing_level_fails():
    g = levels("c1", 0.0, 1.2)
    del g["c1_end"]
    with pytest.raises(KeyError):
        D.filter_outcome(g, "c1", V, "t")


# --- levels, waves, deck -----------------------------------------------------------------------

RAILS = {D.HIGH: {"Q=1": {"xm1": 1, "xs1": 1}, "Q=0": {"xm1": 0, "xs1": 0}},
         D.LOW: {"Q=1": {"xs1": 1}, "Q=0": {"xs1": 0}}}
CELL = replace(JX, master=("xm1",), slave=("xs1",))


@pytest.mark.parametrize("pin, pol, want, ic", [
    ("CLK", 1, {"CLK": 0, "D": 0, "SET_B": V, "RESET_B": V}, {"xs1": 0}),
    ("CLK", -1, {"CLK": V, "D": 0, "SET_B": V, "RESET_B": V}, {"xm1": 0, "xs1": 0}),
    ("D", -1, {"CLK": 0, "D": V, "SET_B": V, "RESET_B": V}, {"xs1": 0}),
    ("SET_B", 1, {"CLK": 0, "D": 0, "SET_B": 0, "RESET_B": V}, {"xs1": 1}),
    ("SET_B", -1, {"CLK": 0, "D": 0, "SET_B": V, "RESET_B": V}, {"xs1": 0}),
    ("RESET_B", 1, {"CLK": 0, "D": 0, "SET_B": V, "RESET_B": 0}, {"xs1": 0}),
])
def test_condition(pin, pol, want, ic):
    """The pulsed pin idles at the rail its pulse leaves; Q = 1 only while SET_B idles low."""
    lv, got = D.filter_condition(CELL, RAILS, pin, pol, V)
    assert lv == want and got == ic


@pytest.mark.parametrize("pol", [1, -1])
def test_run_wave_and_reads(pol):
    """50 % points at FILTER_T0 and FILTER_T0 + W; levels read before the first ramp and at the
    end; extremes over the whole pulse and settling."""
    w = 2.4e-9
    r = D.filter_run("D", pol, w, ("d1", "d2"), V)
    pts = r.waves["D"]
    idle, on = (0.0, V) if pol > 0 else (V, 0.0)
    assert D.pwl_at(pts, D.FILTER_T0) == pytest.approx(V / 2)
    assert D.pwl_at(pts, D.FILTER_T0 + w) == pytest.approx(V / 2)
    assert D.pwl_at(pts, D.FILTER_T0 + w / 2) == on and pts[0][1] == idle
    assert r.stop == pytest.approx(D.FILTER_T0 + w + D.FILTER_SETTLE)
    assert ("d2_idle", "d2", D.FILTER_T0 - D.EDGE) in r.finds
    assert all(a < D.FILTER_T0 - D.EDGE / 2 and b == r.stop for _, _, _, a, b in r.extremes)
    assert {k for k, *_ in r.finds + r.extremes} == {
        f"{o}_{x}" for o in ("d1", "d2") for x in ("idle", "end", "max", "min")}


def test_run_shorter_than_its_edges_fails():
    assert D.filter_run("CLK", 1, D.EDGE, ("c1",), V)
    with pytest.raises(spice.SimError, match="shorter than its 100 ps edges"):
        D.filter_run("CLK", 1, D.EDGE * 0.99, ("c1",), V)


def test_deck_contract(tmp_path):
    (tmp_path / "c.spice").write_text(".subckt jx_dfdiceff_1 D CLK SET_B RESET_B Q VDD VSS\n"
                                      ".ends\n")
    b = D.FilterBench(JX, "* head", tmp_path / "c.spice", V, tmp_path)
    lv, ic = D.filter_condition(JX, {D.LOW: {"Q=0": {n: 0 for n in JX.slave}}}, "SET_B", -1, V)
    job = D.Job([D.filter_run("SET_B", -1, w, ("S1", "S2"), V) for w in (0.8e-9, 2.4e-9)],
                lv, ic, {}, "f_")
    deck, want, keys = b.deck(job)
    assert deck.count(f"\ntran 1e-10 ") == 2 and deck.count(" 0 2e-11\n") == 2
    assert ".ic v(x1.xs1)=0" in deck and deck.count("destroy all") == 2
    assert deck.count("alter @vset_b[pwl] = [ 0 1.2 1 1.2 ]") == 2       # back to its level
    assert "meas tran r1_S2_min min v(x1.s2) from=" in deck
    assert len(want) == 16 and keys["r1_S1_end"] == (1, "S1_end")
    with pytest.raises(spice.SimError, match="levels"):
        b.deck(D.Job([], {"CLK": 0.0}, {}, {}, "f_"))
    with pytest.raises(spice.SimError, match="not an input"):
        b.deck(D.Job([D.Run(1e-9, {"Q": [(0.0, 0.0)]})], lv, {}, {}, "f_"))


# --- the searches on a fake batch ----------------------------------------------------------------

def fake_bench(monkeypatch, reject, passing, runs=None):
    """FilterBench.batch answered from thresholds: an output of pin and polarity stays at its
    rail up to reject[pin, pol, output] (s), sits at VDD/2 up to passing[...] and reaches the
    other rail from there on; a threshold not given is 1.0 and 1.5 ns."""
    real_run = D.filter_run

    def filter_run(pin, pol, width, outputs, vdd):
        r = real_run(pin, pol, width, outputs, vdd)
        r.pulse = (pin, pol, width)
        return r

    def batch(self, jobs):
        out = []
        for job in jobs:
            got = []
            for r in job.runs:
                pin, pol, w = r.pulse
                if runs is not None:
                    runs.append((pin, pol, w))
                g = {}
                for o in {k.split("_")[0] for k, *_ in r.finds}:
                    idle = 0.0 if pol > 0 else V
                    f = (0.0 if w <= reject.get((pin, pol, o), 1.0e-9) else
                         0.5 if w < passing.get((pin, pol, o), 1.5e-9) else 1.0)
                    g.update(levels(o, idle, idle + pol * f * V))
                got.append(g)
            self.n += 1
            out.append(got)
        return out
    monkeypatch.setattr(D, "filter_run", filter_run)
    monkeypatch.setattr(D.FilterBench, "batch", batch)
    return D.Bench(CELL, "*", Path("none.spice"), V, Path("."))


def run(monkeypatch, reject=None, passing=None, runs=None, width=0.8e-9):
    b = fake_bench(monkeypatch, reject or {}, passing or {}, runs)
    return D.filter_runs(b, NETS, RAILS, width, 3.0)


def test_every_output_both_polarities(monkeypatch):
    """32 widths, every output and polarity, within one step below (reject) and above (pass)
    the fake thresholds; the lesser and greater over all of them; both judgements met."""
    figs, lines = run(monkeypatch)
    for o in (n for v in OUTS.values() for n in v):
        for pol in ("pos", "neg"):
            assert 1000 - STEP * 1e12 < figs[f"filter_{o}_reject_{pol}_ps"] <= 1000
            assert 1500 <= figs[f"filter_{o}_pass_{pol}_ps"] < 1500 + STEP * 1e12
    assert len([k for k in figs if k.startswith("filter_") and k.endswith("_pos_ps")]) == 16
    assert figs["filter_reject_ok"] == 1 and figs["filter_pass_ok"] == 1
    assert figs["filter_reject_ps"] <= 1000 and figs["filter_pass_ps"] >= 1500
    assert lines[0].startswith("filter CLK pos: extreme towards the other rail, 800 ps pulse "
                               "C1 0.000 V C2 0.000 V; 2400 ps pulse C1 1.200 V C2 1.200 V")


@pytest.mark.parametrize("first", [("D", -1, "d2"), ("RESET_B", 1, "r1")])
@pytest.mark.parametrize("thr, ok", [(800e-12, 1), (799e-12, 0)])
def test_reject_on_the_lesser(monkeypatch, first, thr, ok):
    """One output of one polarity rejects up to thr, in two places (both orders against the
    rest): the set.width_ps pulse is judged on it, and so is filter_reject_ps."""
    figs, _ = run(monkeypatch, reject={first: thr})
    assert figs["filter_reject_ok"] == ok
    assert thr * 1e12 - STEP * 1e12 < figs["filter_reject_ps"] <= thr * 1e12


@pytest.mark.parametrize("slow", [("D", -1, "d1"), ("CLK", 1, "c2")])
@pytest.mark.parametrize("thr, ok", [(2400e-12, 1), (2401e-12, 0), (3126e-12, 0)])
def test_pass_on_the_greater(monkeypatch, slow, thr, ok):
    """One output of one polarity follows from thr on: the pass pulse is judged on it, and a
    slow width past the pass pulse is a measured number."""
    figs, lines = run(monkeypatch, reject={slow: thr - 50e-12}, passing={slow: thr})
    assert figs["filter_pass_ok"] == ok
    assert thr * 1e12 <= figs["filter_pass_ps"] < thr * 1e12 + STEP * 1e12
    pin, pol, o = slow
    assert figs[f"filter_{o}_pass_{'pos' if pol > 0 else 'neg'}_ps"] == figs["filter_pass_ps"]
    assert not any(" > " in ln for ln in lines)


@pytest.mark.parametrize("thr, measured", [
    (U - 1e-12, True), (U, True), (U + 1e-12, False), (1.0, False)])
def test_pass_at_and_under_the_upper_end(monkeypatch, thr, measured):
    """An output that follows pulses from thr on: just under and exactly at the upper end its
    pass width is U, measured by the pulse of U itself; just past it and far past it, "> U" (a
    text line, no figure). The pass fails in every case."""
    figs, lines = run(monkeypatch, passing={("SET_B", -1, "s2"): thr})
    assert figs["filter_pass_ok"] == 0
    if measured:
        assert figs["filter_s2_pass_neg_ps"] == pytest.approx(4800.0)
        assert figs["filter_pass_ps"] == figs["filter_s2_pass_neg_ps"]
    else:
        assert "filter_s2_pass_neg_ps" not in figs and "filter_pass_ps" not in figs
        assert "filter_s2_pass_neg > 4800 ps (upper end of the search; not a measured width)" in lines
        assert "filter_pass > 4800 ps (upper end of the search; not a measured width)" in lines
    assert figs["filter_s2_reject_neg_ps"] <= 1000


def test_reject_above_the_upper_end(monkeypatch):
    """An output that rejects every pulse: both its widths are "> U", the least rejection comes
    from the others, the pass fails."""
    key = ("CLK", 1, "c1")
    figs, lines = run(monkeypatch, reject={key: 1.0}, passing={key: 1.0})
    assert "filter_c1_reject_pos_ps" not in figs and "filter_c1_pass_pos_ps" not in figs
    assert "filter_c1_reject_pos > 4800 ps (upper end of the search; not a measured width)" in lines
    assert figs["filter_reject_ps"] <= 1000 and "filter_pass_ps" not in figs
    assert figs["filter_pass_ok"] == 0 and figs["filter_reject_ok"] == 1


def test_runs_shared_and_the_pass_pulse_once(monkeypatch):
    """Each pin and polarity runs each width once: the set.width_ps pulse, the pass pulse (the
    first mid of all four searches) and the later mids."""
    runs = []
    run(monkeypatch, runs=runs)
    assert len(runs) == len(set(runs))
    for pin in OUTS:
        for pol in (1, -1):
            ws = [w for p, q, w in runs if (p, q) == (pin, pol)]
            assert sum(math.isclose(w, 2.4e-9) for w in ws) == 1
            assert sum(math.isclose(w, 0.8e-9) for w in ws) == 1
            assert len(ws) <= 2 + 4 * (D.FILTER_BISECT - 1)


def test_garbled_level_fails(monkeypatch):
    b = fake_bench(monkeypatch, {}, {})
    good = D.FilterBench.batch

    def batch(self, jobs):
        out = good(self, jobs)
        out[0][0]["c1_max"] = out[0][0]["c1_min"] = float("nan")
        return out
    monkeypatch.setattr(D.FilterBench, "batch", batch)
    with pytest.raises(spice.SimError, match="not a number"):
        D.filter_runs(b, NETS, RAILS, 0.8e-9, 3.0)


def test_missing_output_net_fails(monkeypatch):
    b = fake_bench(monkeypatch, {}, {})
    with pytest.raises(spice.SimError, match="net S2 is not in the netlist"):
        D.filter_runs(b, [n for n in NETS if n != "s2"], RAILS, 0.8e-9, 3.0)


def test_kit_cell_has_no_filters():
    b = D.Bench(KIT, "*", Path("none.spice"), V, Path("."))
    assert D.filter_runs(b, [], {}, 0.8e-9, 3.0) == (
        {}, ["filters: skipped: sg13g2_dfrbp_1 has no input filters"])


def test_main_prints_no_figure_for_a_clipped_width(folder, monkeypatch, capsys):
    """main() read with signoff's figure pattern: a "> U" width is a text line only."""
    def measure(cell, head, netlist, vdd, folder, only, **kw):
        assert only == ("filters",)
        return D.filter_runs(fake_bench(monkeypatch, {("D", -1, "d1"): 1.0},
                                        {("D", -1, "d1"): 1.0}), NETS, RAILS, 0.8e-9, 3.0)
    monkeypatch.setattr(D, "measure", measure)
    (folder / "x.spice").write_text("* x\n")
    assert D.main(["--corner", "ss", "--netlist", str(folder / "x.spice"), "--dir", str(folder),
                   "--only", "filters"]) == 0
    out = capsys.readouterr().out
    figs = dict(spice.FIG.findall(out))
    assert "filter_d1_reject_neg_ps" not in figs and "filter_pass_ps" not in figs
    assert figs["filter_pass_ok"] == "0" and "filter_d1_pass_neg > 4800 ps" in out


# --- on Magic's netlist ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def magic(tmp_path_factory):
    """Magic's netlist of jx_dfdiceff_1 from `signoff extract`, the one signoff judges."""
    # pytest.fail, not assert: the xfail below takes only an AssertionError as its miss
    signoff = shutil.which("signoff")
    if not signoff:
        pytest.fail("signoff is not on PATH: Magic's netlist cannot be built")
    if not (ROOT / "build" / "gds" / "jx_dfdiceff_1.gds").is_file():
        pytest.fail("no build/gds/jx_dfdiceff_1.gds: `make test` builds the cells first (make cells)")
    folder = tmp_path_factory.mktemp("magic")
    r = subprocess.run([signoff, "extract", "signoff/juxel.toml", "jx_dfdiceff_1", "--to",
                        str(folder), "--out", str(folder / "work"), "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0 or not (folder / "jx_dfdiceff_1.spice").is_file():
        pytest.fail(f"signoff extract failed: {r.stdout}{r.stderr}")
    return folder / "jx_dfdiceff_1.spice"


def pulses(netlist, corner, folder, width, conds):
    """{(pin, pol): {output: filter_outcome}} of one pulse of width per condition. No clean
    run: the storage nodes get the rails the clean run reads on this cell (XM1 = XM3 = XS1 =
    XS3 = Q)."""
    from juxel.benches import dicelat
    c = dicelat._corner(corner)
    nets = D.hit_nets(JX, netlist.read_text())
    cell = D.netlist_cell(JX, nets)
    rails = {ph: {st: {n: int((st == "Q=1") == (n.upper() in ("XM1", "XM3", "XS1", "XS3")))
                       for n in (cell.storage if ph == D.HIGH else cell.slave)}
                  for st in D.STATES} for ph in (D.HIGH, D.LOW)}
    b = D.FilterBench(cell, spice.header(c), netlist, c["vdd"], folder, jobs=2)
    outs = {pin: dicelat.spelt(names, nets) for pin, names in D.FILTERS[JX.name]}
    jobs = []
    for pin, pol in conds:
        lv, ic = D.filter_condition(cell, rails, pin, pol, b.vdd)
        jobs.append(D.Job([D.filter_run(pin, pol, width, outs[pin], b.vdd)], lv, ic, {},
                          f"f_{pin.lower()}_{pol + 1}_"))
    return {cond: {o: D.filter_outcome(got[0], o, b.vdd, str(cond)) for o in outs[cond[0]]}
            for cond, got in zip(conds, b.batch(jobs))}


def test_live_clock_filter_rejects_and_passes_at_tt(magic, tmp_path):
    """CLK, both polarities, at tt: 800 ps rejected and 2400 ps followed at C1 and C2 (bench
    dfdiceff --only filters, 2026-12-23: rejection from 1484 ps, pass by 2025 ps)."""
    conds = [("CLK", 1), ("CLK", -1)]
    for width, want in ((0.8e-9, (True, False)), (2.4e-9, (False, True))):
        got = pulses(magic, "tt", tmp_path / f"w{width * 1e12:.0f}", width, conds)
        assert all(x[:2] == want for c in conds for x in got[c].values()), got


# figures: bench dfdiceff --only filters at ss on Magic's netlist of 6bd2e90, 2026-12-23
# ("jx_dfdiceff_1: DF-DICE flip-flop", "Input filters on Magic's netlist"); the output of each
# filter that passes last
SS_MISSES = {"CLK": "C1 from 2627 ps positive and 3206 ps negative",
             "D": "D1 from 2536 ps positive and 3108 ps negative",
             "SET_B": "S1 from 2822 ps positive and 3466 ps negative",
             "RESET_B": "R1 from 2660 ps positive and 3298 ps negative"}


@pytest.mark.parametrize("pin", [pytest.param(pin, marks=pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason=f"listed miss: at ss the {pin} filter's outputs follow {SS_MISSES[pin]}, above the "
           "2400 ps pass pulse; the fix goes into the slice's filters, not into a shorter pass "
           "pulse")) for pin in SS_MISSES])
def test_live_filter_passes_2400_ps_at_ss(magic, tmp_path, pin):
    """The pass pulse (set.pass_factor x set.width_ps, 2400 ps) of both polarities on the
    filter's pin at ss must take both its outputs within 10 % of the other rail."""
    conds = [(pin, 1), (pin, -1)]
    got = pulses(magic, "ss", tmp_path, 2.4e-9, conds)
    missed = [f"{p} {pol:+d} {o}" for (p, pol), outs in got.items()
              for o, x in outs.items() if not x[1]]
    assert missed == []
