"""Cross-check of bench dfdiceff's clock-to-Q and energy figures of jx_dfdiceff_1 (which signoff
takes from the bench and does not simulate again) against a second simulation: the committed
Liberty lib/juxel_tt.lib, written by juxel.characterise from its own ngspice runs on the same
extracted netlist, read through juxel.views.liberty.

Bench figures: tests/cases/dfdiceff_bench_tt.txt (generated; its first lines name the run).
The bench's edges are 100 ps ramps (0-100 %), i.e. a 60 ps Liberty slew (20-80 %), and Q loads
10 fF: the Liberty tables are interpolated there (Table.lookup, bilinear inside the grid).
  clock-to-Q   cell_rise / cell_fall of the rising_edge arc CLK -> Q against clk_q_rise_ps /
               clk_q_fall_ps, each within TOL_Q. The Liberty takes the slowest side state and
               the bench one state, so they need not agree exactly (0.3 % apart at the time of
               writing); Q's two edges differ by more than 2 TOL_Q (1 %, tightened from 5 % when
               the edges came within 2.1 % of each other), so exchanged edges fail.
  clock energy VDD's part of the bench's clock cycles (cycle 2: D = Q = 1; cycle 4: D = Q = 0;
               a CLK fall and a CLK rise with Q standing, 25 ns of leakage) against the CLK pin's
               internal energy, fall_power + rise_power of the matching `when`, within TOL_E.
  clock source the CLK source's part of those cycles (VDD x the positive charge it delivers)
               against the CLK pin capacitance x VDD^2 (a hand calculation from the Liberty's
               figure), within TOL_C. A listed miss today (1.10; test_dfdiceff_clk_source_
               against_pin_capacitance).
Each bound has a case just past it and a factor-of-2 case; a missing or garbled figure fails.

Live: the bench's clean run at tt on Magic's netlist of today's cell (`signoff extract`, as `make
lib` characterises), printed as the fixture is and judged the same way (about 31 s). The same
run from a deck with the two clock-to-Q measures exchanged must fail on both edges.
"""
import re
from pathlib import Path

import pytest

from juxel.benches import dfdiceff as D
from juxel.benches import spice
from juxel.views import liberty as L

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "juxel_tt.lib"
BENCH = ROOT / "tests" / "cases" / "dfdiceff_bench_tt.txt"
CELL = "jx_dfdiceff_1"
SLEW_NS, LOAD_PF, VDD = 0.06, 0.010, 1.20
TOL_Q, TOL_E, TOL_C = 0.01, 0.15, 0.10
CYCLES = {2: "D*SET_B*RESET_B*Q", 4: "!D*SET_B*RESET_B*!Q"}   # clock cycles of the bench
NUM = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class CrossError(Exception):
    pass


def bench_figures(path):
    """{figure: value} and {cycle: (VDD part, CLK part)} in fJ from the bench's output lines."""
    p = Path(path)
    if not p.is_file():
        raise CrossError(f"{p}: no bench output")
    figs, cycles = {}, {}
    for line in p.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("clean: energy per cycle"):
            found = re.findall(rf"cycle (\d+) ({NUM}) \+ ({NUM})", line)
            if not found:
                raise CrossError(f"{p}: energy line without cycles: {line!r}")
            cycles.update({int(k): (float(a), float(b)) for k, a, b in found})
            continue
        m = re.fullmatch(rf"(\w+) = ({NUM})", line.strip())
        if not m:
            raise CrossError(f"{p}: unparsed line {line!r}")
        figs[m.group(1)] = float(m.group(2))
    for k in ("clk_q_rise_ps", "clk_q_fall_ps"):
        if k not in figs:
            raise CrossError(f"{p}: no {k}")
    for k in CYCLES:
        if k not in cycles:
            raise CrossError(f"{p}: no energy of cycle {k}")
    return figs, cycles


def _cell(path):
    return L.cell(L.read(path), CELL)


def _pin(cell, name):
    pin = L.pins(cell).get(name)
    if pin is None:
        raise CrossError(f"{CELL}: no pin {name}")
    return pin


def liberty_clk_q(path):
    """(rise, fall) in ps of the rising_edge arc CLK -> Q at SLEW_NS, LOAD_PF."""
    q = _pin(_cell(path), "Q")
    arcs = L.timings(q, "CLK", "rising_edge")
    if len(arcs) != 1:
        raise CrossError(f"{CELL}: {len(arcs)} rising_edge arcs CLK -> Q")
    out = []
    for kind in ("cell_rise", "cell_fall"):
        tb = L.table(arcs[0], kind)
        if tb is None:
            raise CrossError(f"{CELL}: no {kind} of CLK -> Q")
        out.append(tb.lookup(SLEW_NS, LOAD_PF) * 1e3)
    return tuple(out)


def liberty_clock_energy(path, when):
    """fall_power + rise_power (fJ) of pin CLK's internal_power under `when`, at SLEW_NS."""
    clk = _pin(_cell(path), "CLK")
    groups = [g for g in clk.groups("internal_power") if g.attrs.get("when", "").strip('"') == when]
    if len(groups) != 1:
        raise CrossError(f"{CELL}: {len(groups)} internal_power groups of CLK when {when}")
    total = 0.0
    for kind in ("rise_power", "fall_power"):
        tb = L.table(groups[0], kind)
        if tb is None:
            raise CrossError(f"{CELL}: no {kind} of CLK when {when}")
        total += tb.lookup(SLEW_NS) * 1e3
    return total


def liberty_clk_cap(path):
    """CLK's capacitance in fF."""
    c = L.attr_float(_pin(_cell(path), "CLK"), "capacitance")
    if c is None:
        raise CrossError(f"{CELL}: no capacitance of pin CLK")
    return c * 1e3


def judge_ratio(name, ours, ref, tol):
    r = ours / ref
    return [] if abs(r - 1) <= tol else [f"{name}: bench {ours:.1f} is {r:.3f} x Liberty {ref:.1f}"]


def judge(figs, cycles, q, energy, cap):
    """Violations: q = (rise, fall) ps; energy = {cycle: fJ}; cap in fF."""
    bad = judge_ratio("clk_q_rise", figs["clk_q_rise_ps"], q[0], TOL_Q)
    bad += judge_ratio("clk_q_fall", figs["clk_q_fall_ps"], q[1], TOL_Q)
    for k, e in energy.items():
        bad += judge_ratio(f"clock energy, cycle {k}", cycles[k][0], e, TOL_E)
        bad += judge_ratio(f"CLK source, cycle {k}", cycles[k][1], cap * VDD ** 2, TOL_C)
    return bad


def source_apart(bad):
    """(violations but the CLK source's, the CLK source's)"""
    src = [b for b in bad if b.startswith("CLK source")]
    return [b for b in bad if b not in src], src


def fixture_judge():
    figs, cycles = bench_figures(BENCH)
    energy = {k: liberty_clock_energy(LIB, w) for k, w in CYCLES.items()}
    return judge(figs, cycles, liberty_clk_q(LIB), energy, liberty_clk_cap(LIB))


@pytest.mark.xfail(strict=True, reason="listed miss: the CLK source's VDD x positive charge is "
                   "up to 30.8 fJ a cycle, 1.104 x the Liberty CLK capacitance x VDD^2 (27.9 fJ), "
                   "past TOL_C (1.11 before the pins' Metal2 windows, 1.09 before the upper_metal "
                   "band)")
def test_dfdiceff_clk_source_against_pin_capacitance():
    assert source_apart(fixture_judge())[1] == []


def test_dfdiceff_bench_against_liberty():
    figs, cycles = bench_figures(BENCH)
    q = liberty_clk_q(LIB)
    energy = {k: liberty_clock_energy(LIB, w) for k, w in CYCLES.items()}
    cap = liberty_clk_cap(LIB)
    print(f"dfdiceff tt: clk_q bench {figs['clk_q_rise_ps']:.1f} / {figs['clk_q_fall_ps']:.1f} ps, "
          f"Liberty {q[0]:.1f} / {q[1]:.1f} ps; clock energy bench "
          + ", ".join(f"{cycles[k][0]:.1f}" for k in CYCLES) + " fJ, Liberty "
          + ", ".join(f"{energy[k]:.1f}" for k in CYCLES) + f" fJ; CLK source bench "
          + ", ".join(f"{cycles[k][1]:.2f}" for k in CYCLES) + f" fJ, C V^2 {cap * VDD ** 2:.2f} fJ")
    assert source_apart(judge(figs, cycles, q, energy, cap))[0] == []
    # the two edges differ by more than the tolerance allows: exchanged edges would be seen
    assert abs(q[0] / q[1] - 1) > 2 * TOL_Q


# -- limit cases of the judge, on fixed numbers ------------------------------------------------
FIGS = {"clk_q_rise_ps": 2400.0, "clk_q_fall_ps": 2100.0}
CYC = {2: (240.0, 31.0), 4: (236.0, 31.0)}
Q = (2400.0, 2100.0)
E = {2: 240.0, 4: 236.0}
CAP = 31.0 / VDD ** 2


def test_judge_agreeing_figures_pass():
    assert judge(FIGS, CYC, Q, E, CAP) == []


@pytest.mark.parametrize("f, fails", [(1 + TOL_Q - 0.001, False), (1 + TOL_Q + 0.001, True),
                                      (1 - TOL_Q - 0.001, True), (2.0, True), (0.5, True)])
def test_judge_clk_q_bound(f, fails):
    figs = dict(FIGS, clk_q_rise_ps=FIGS["clk_q_rise_ps"] * f)
    assert bool(judge(figs, CYC, Q, E, CAP)) == fails


def test_judge_clk_q_exchanged_edges_fail():
    figs = {"clk_q_rise_ps": FIGS["clk_q_fall_ps"], "clk_q_fall_ps": FIGS["clk_q_rise_ps"]}
    bad = judge(figs, CYC, Q, E, CAP)
    assert [b.split(":")[0] for b in bad] == ["clk_q_rise", "clk_q_fall"]


@pytest.mark.parametrize("f, fails", [(1 + TOL_E - 0.001, False), (1 + TOL_E + 0.001, True),
                                      (1 - TOL_E - 0.001, True), (2.0, True), (0.5, True)])
def test_judge_energy_bound(f, fails):
    cyc = {**CYC, 4: (CYC[4][0] * f, CYC[4][1])}
    assert bool(judge(FIGS, cyc, Q, E, CAP)) == fails


@pytest.mark.parametrize("f, fails", [(1 + TOL_C - 0.001, False), (1 + TOL_C + 0.001, True),
                                      (1 - TOL_C - 0.001, True), (2.0, True)])
def test_judge_clock_source_bound(f, fails):
    cyc = {**CYC, 2: (CYC[2][0], CYC[2][1] * f)}
    assert bool(judge(FIGS, cyc, Q, E, CAP)) == fails


# -- missing or garbled inputs fail ------------------------------------------------------------
@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("clk_q_fall_ps", "clk_q_fell_ps"), "no clk_q_fall_ps"),
    (lambda t: t.replace("cycle 4 ", "cycle 5 "), "no energy of cycle 4"),
    (lambda t: t + "clk_q_ps = lots\n", "unparsed line"),
    (lambda t: re.sub(r"cycle \d+ [^,]*", "", t), "without cycles"),
])
def test_bench_output_garbled_fails(tmp_path, edit, match):
    p = tmp_path / "b.txt"
    p.write_text(edit(BENCH.read_text()))
    with pytest.raises(CrossError, match=match):
        bench_figures(p)


def test_bench_output_missing_fails(tmp_path):
    with pytest.raises(CrossError, match="no bench output"):
        bench_figures(tmp_path / "none.txt")


def test_liberty_without_the_arc_or_when_fails(tmp_path):
    text = LIB.read_text()
    p = tmp_path / "x.lib"
    p.write_text(text.replace("timing_type : rising_edge;", "timing_type : falling_edge;"))
    with pytest.raises(CrossError, match="0 rising_edge arcs"):
        liberty_clk_q(p)
    p.write_text(text.replace(f'when : "{CYCLES[2]}";', 'when : "D*SET_B*RESET_B";'))
    with pytest.raises(CrossError, match="0 internal_power groups"):
        liberty_clock_energy(p, CYCLES[2])


# -- live: the bench's clean run against the Liberty ---------------------------------------------
@pytest.fixture(scope="module")
def magic_netlist(tmp_path_factory):
    from test_characterise import magic_netlists
    return magic_netlists(tmp_path_factory.mktemp("magic"), CELL) / f"{CELL}.spice"


def live_printout(netlist, folder):
    """The bench's clean run at tt, written as the fixture's lines (clean energy line, figures)."""
    c = D.dicelat._corner("tt")
    assert float(c["vdd"]) == VDD
    cell = D.netlist_cell(D.CELLS[CELL], D.hit_nets(D.CELLS[CELL], netlist.read_text()))
    b = D.Bench(cell, spice.header(c), netlist, VDD, folder)
    figs, lines, _ = D.clean(b, 1e-6 / D.spec_value("clock.rate_mhz", {}))
    out = folder / "bench.txt"
    out.write_text("".join(f"{ln}\n" for ln in lines if ln.startswith("clean: energy"))
                   + "".join(f"{k} = {v:.6g}\n" for k, v in figs.items()))
    return bench_figures(out)


def live_judge(netlist, folder):
    figs, cycles = live_printout(netlist, folder)
    q = liberty_clk_q(LIB)
    energy = {k: liberty_clock_energy(LIB, w) for k, w in CYCLES.items()}
    return judge(figs, cycles, q, energy, liberty_clk_cap(LIB)), figs, q


def test_dfdiceff_bench_live_against_liberty(magic_netlist, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    bad, figs, q = live_judge(magic_netlist, tmp_path)
    print(f"dfdiceff tt live: clk_q bench {figs['clk_q_rise_ps']:.1f} / "
          f"{figs['clk_q_fall_ps']:.1f} ps, Liberty {q[0]:.1f} / {q[1]:.1f} ps")
    assert source_apart(bad)[0] == []
    assert abs(q[0] / q[1] - 1) > 2 * TOL_Q


def test_dfdiceff_bench_live_swapped_measures_fail(magic_netlist, tmp_path, monkeypatch):
    """timing_deck with cqr and cqf exchanged: the bench's rise is then Q's fall."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    real = D.timing_deck

    def swapped(b, period):
        deck, checks, held = real(b, period)
        out = re.sub(r"(?m)^meas tran cq([rf]) ",
                     lambda m: f"meas tran cq{'f' if m.group(1) == 'r' else 'r'} ", deck)
        assert out != deck and out.count("meas tran cqr ") == out.count("meas tran cqf ") == 1
        return out, checks, held
    monkeypatch.setattr(D, "timing_deck", swapped)
    bad, _, _ = live_judge(magic_netlist, tmp_path)
    bad = source_apart(bad)[0]
    assert [x.split(":")[0] for x in bad] == ["clk_q_rise", "clk_q_fall"], bad
