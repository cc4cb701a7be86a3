"""juxel.characterise: the logic models, the reading of ngspice's output, the Liberty writer, and
one small cell (jx_setfilt_1) characterised at one corner (tt) against an expectation written in the test
of its tables and against a second simulation (juxel.benches.arcpoint, a deck of its own).

The test `test_setfilt_tt_second_simulation` is the one the planted fault liberty_edges_swapped
(tests/faults/liberty_edges_swapped.patch) must fail: a characteriser that writes a rise where a
fall belongs disagrees with the second simulation by the filter's rise/fall asymmetry."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from juxel import characterise as ch
from juxel.benches import arcpoint, spice
from juxel.views import liberty as libread

ROOT = Path(__file__).resolve().parents[1]
TT = {"name": "tt", "process": "tt", "vdd": 1.20, "temp_c": 25}


# --- logic models ---------------------------------------------------------------------------

def test_latch_states_and_changes():
    cell = ch.CELLS["jx_dicelat_1"]
    st = ch.states(cell)
    # RESET_B low: 4 vectors, Q = 0; SET_B low (RESET_B high): 4, Q = 1; transparent: 2;
    # opaque with preset and clear high: 4 vectors x 2 stored levels
    assert len(st) == 4 + 4 + 2 + 8
    for (v, q), path in st.items():
        assert path[-1] == v and path[0] in cell.starts
        d = dict(zip(cell.inputs, v))
        if not d["RESET_B"]:
            assert q == 0
        elif not d["SET_B"]:
            assert q == 1
        elif d["GATE"]:
            assert q == d["D"]
    moves = {(s0, pin): s1 for s0, pin, s1 in ch.changes(cell)}
    # opaque latch holds; GATE rising writes D
    s0 = ((1, 0, 1, 1), 0)
    assert moves[(s0, "D")][1] == 0
    assert moves[(s0, "GATE")] == ((1, 1, 1, 1), 1)
    # both low: RESET_B wins; releasing RESET_B lets the preset through
    both = ((0, 0, 0, 0), 0)
    assert both in st
    assert moves[(both, "RESET_B")][1] == 1
    assert moves[(both, "SET_B")][1] == 0


def test_buffer_states():
    cell = ch.CELLS["jx_setfilt_1"]
    assert set(ch.states(cell)) == {((0,), 0), ((1,), 1)}
    assert ch.when_text(cell, (1,), 1, None) == "A"
    assert ch.when_text(cell, (1,), 1, "A") == "1"


def test_when_text_latch():
    cell = ch.CELLS["jx_dicelat_1"]
    assert ch.when_text(cell, (1, 0, 1, 1), 0, "D") == "!GATE*SET_B*RESET_B*!Q"


def test_plan_counts():
    t, b = ch.plan(ch.CELLS["jx_setfilt_1"])
    arcs = [x for x in t if x.key[0] == "arc"]
    assert len(arcs) == 2 * 9 and len([x for x in t if x.key[0] == "leak"]) == 2 and not b
    t, b = ch.plan(ch.CELLS["jx_dicelat_1"])
    assert {x.key for x in b} == {("D", "setup", 1), ("D", "setup", 0), ("D", "hold", 1), ("D", "hold", 0)}
    # every arc group has all 9 grid points for each of its side states
    groups = {}
    for x in t:
        if x.key[0] == "arc":
            groups.setdefault((x.key, x.start), set()).add((x.i, x.j))
    assert all(len(v) == 9 for v in groups.values())
    assert {k[0][1:] for k in groups} == {(r, e) for r, e in ch.LATCH_ARCS}


def test_pwl_overlap_fails():
    cell = ch.CELLS["jx_setfilt_1"]
    tr = ch.Trial(("arc", "A", 1), [(0,)], [("A", 0.0, 1e-9), ("A", 0.1e-9, 1e-9)], 1e-15, 1e-9, ((0,), 0), 1)
    with pytest.raises(ch.CharError, match="overlap"):
        ch.pwl(cell, tr, 1.2, 10e-9)


# --- reading ngspice's output -----------------------------------------------------------------

def test_crossing():
    t = np.linspace(0, 1, 11)
    y = t.copy()
    assert ch.crossing(t, y, 0.55, True) == pytest.approx(0.55)
    assert ch.crossing(t, y, 0.55, False) is None
    assert ch.crossing(t, 1 - y, 0.25, False) == pytest.approx(0.75)
    # the last crossing after 'after'
    y2 = np.array([0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1.0])
    assert ch.crossing(t, y2, 0.5, True) == pytest.approx(0.25)
    assert ch.crossing(t, y2, 0.5, True, after=0.2) == pytest.approx(0.25)
    assert ch.crossing(t, y2, 0.5, True, after=0.3) is None


def test_read_wave_faults(tmp_path):
    with pytest.raises(ch.CharError, match="no"):
        ch.read_wave(tmp_path / "none.txt", 3)
    (tmp_path / "g.txt").write_text("0 1 2\n0.1 1 nan-x\n")
    with pytest.raises(ch.CharError, match="not numbers"):
        ch.read_wave(tmp_path / "g.txt", 3)
    (tmp_path / "s.txt").write_text("0 1 2\n0.1 1\n")
    with pytest.raises(ch.CharError, match="rows of 3"):
        ch.read_wave(tmp_path / "s.txt", 3)
    (tmp_path / "e.txt").write_text("")
    with pytest.raises(ch.CharError):
        ch.read_wave(tmp_path / "e.txt", 3)
    (tmp_path / "n.txt").write_text("\n".join(f"{k} 1 nan" for k in range(20)))
    with pytest.raises(ch.CharError, match="finite"):
        ch.read_wave(tmp_path / "n.txt", 3)
    (tmp_path / "ok.txt").write_text("\n".join(f"{k} 1 2" for k in range(20)))
    assert ch.read_wave(tmp_path / "ok.txt", 3).shape == (3, 20)


def _bis():
    return [ch.Bisection(("D", "setup", 1), [], "D", "GATE", -1e-9, 2e-9, 1, False)]


def test_parse_bisections():
    ok = "BISECTEND 0 lo 0\nBISECTEND 0 hi 1\nBISECT 0 lo 3.65E-10 hi 3.67E-10\n"
    assert ch.parse_bisections(ok, _bis()) == {("D", "setup", 1): pytest.approx(3.67e-10)}
    with pytest.raises(ch.CharError, match="no result"):
        ch.parse_bisections("BISECTEND 0 lo 0\nBISECTEND 0 hi 1\n", _bis())
    with pytest.raises(ch.CharError, match="no result"):
        ch.parse_bisections("", _bis())
    # not bracketed, in both orders
    with pytest.raises(ch.CharError, match="bracket"):
        ch.parse_bisections(ok.replace("lo 0\n", "lo 1\n"), _bis())
    with pytest.raises(ch.CharError, match="bracket"):
        ch.parse_bisections(ok.replace("hi 1\n", "hi 0\n"), _bis())


def _wave(vdd, out_rises, cross=True):
    t = np.linspace(0, 20e-9, 2001)
    vin = np.clip((t - 10e-9) / 0.1e-9 + 0.5, 0, 1) * vdd
    if cross:
        y = np.clip((t - 11e-9) / 0.5e-9 + 0.5, 0, 1) * vdd
    else:
        y = np.clip((t - 11e-9) / 0.5e-9 + 0.5, 0, 0.45) * vdd
    if not out_rises:
        y = vdd - y
    ivdd = np.zeros_like(t)
    iin = np.zeros_like(t)
    return np.vstack([t, vin, y, -ivdd, iin])


def test_measure_delay_and_slew():
    cell = ch.CELLS["jx_setfilt_1"]
    tr = ch.Trial(("arc", "A", 1), [(0,)], [("A", 0.0, 60e-12)], 1e-15, 5e-9, ((0,), 0), 1)
    m = ch.measure(cell, tr, _wave(1.2, True), 1.2)
    assert m["delay"] == pytest.approx(1e-9, rel=1e-3)
    assert m["slew"] == pytest.approx(0.3e-9, rel=1e-3)
    # rising output energy: the load's C V^2 is taken out
    assert m["energy"] == pytest.approx(-1e-15 * 1.44)


def test_measure_output_that_does_not_switch_fails():
    cell = ch.CELLS["jx_setfilt_1"]
    tr = ch.Trial(("arc", "A", 1), [(0,)], [("A", 0.0, 60e-12)], 1e-15, 5e-9, ((0,), 0), 1)
    with pytest.raises(ch.CharError, match="never crosses"):
        ch.measure(cell, tr, _wave(1.2, True, cross=False), 1.2)


def test_measure_wrong_direction_fails():
    cell = ch.CELLS["jx_setfilt_1"]
    tr = ch.Trial(("arc", "A", 1), [(0,)], [("A", 0.0, 60e-12)], 1e-15, 5e-9, ((0,), 0), 1)
    with pytest.raises(ch.CharError):
        ch.measure(cell, tr, _wave(1.2, False), 1.2)


# --- reduce: the slowest side state, in both orders ------------------------------------------

def _meas(delays):
    cell = ch.CELLS["jx_dicelat_1"]
    out = []
    for k, d in enumerate(delays):
        for i in range(3):
            for j in range(3):
                tr = ch.Trial(("arc", "SET_B", 1), [], [("SET_B", 0.0, 1e-11)], 1e-15, 1e-9,
                              ((0, 0, 1, 1), 0) if k == 0 else ((1, 0, 1, 1), 0), 0, i, j)
                out.append((tr, {"delay": d, "slew": d / 2, "energy": 1e-15 * (k + 1), "charge": 1e-15,
                                 "leak": 1e-9}))
    for edge in (0, 1):  # capacitance edges of every input
        for p in cell.inputs:
            tr = ch.Trial(("pin", p, "x"), [], [(p, 0.0, 1e-11)], 1e-15, 1e-9, ((0, 0, 1, 1), 0), edge, 0, 0)
            out.append((tr, {"energy": 0.0, "charge": 2e-15, "leak": 1e-9}))
    return out


@pytest.mark.parametrize("delays", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_reduce_takes_slowest_side_state(delays):
    res = ch.reduce(ch.CELLS["jx_dicelat_1"], TT, _meas(delays), {}, ch.GRID_SLEW, ch.GRID_LOAD)
    a = res["arcs"][0]
    assert np.allclose(a["delay"], 300e-12) and np.allclose(a["slew"], 150e-12)
    assert np.allclose(a["energy"], 1.5e-15)


def test_reduce_missing_grid_point_fails():
    m = _meas((1e-10,))
    m = [x for x in m if not (x[0].key[0] == "arc" and x[0].i == 2 and x[0].j == 2)]
    with pytest.raises(ch.CharError, match="grid"):
        ch.reduce(ch.CELLS["jx_dicelat_1"], TT, m, {}, ch.GRID_SLEW, ch.GRID_LOAD)


def test_reduce_missing_capacitance_edge_fails():
    m = [x for x in _meas((1e-10,)) if not (x[0].key[0] == "pin" and x[0].key[1] == "GATE" and x[0].edge == 1)]
    with pytest.raises(ch.CharError, match="capacitance"):
        ch.reduce(ch.CELLS["jx_dicelat_1"], TT, m, {}, ch.GRID_SLEW, ch.GRID_LOAD)


# --- one small cell at one corner ---------------------------------------------------------------

@pytest.fixture(scope="module")
def setfilt_tt(tmp_path_factory):
    netlist = ROOT / "build" / "pex" / "jx_setfilt_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}: `make test` builds the cells first (make cells)")
    folder = tmp_path_factory.mktemp("char") / "jx_setfilt_1_tt"
    res = ch.characterise("jx_setfilt_1", TT, folder, netlist)
    text = ch.liberty(TT, [res], "test run")
    lib = folder / "juxel_tt.lib"
    lib.write_text(text)
    return res, lib, netlist, folder


class _T:
    def __init__(self, t):
        self.values, self.index = np.array(t.values, float), [np.array(x, float) for x in t.index]


def _table(lib, cell, pin, related, name):
    c = libread.cell(libread.read(lib), cell)
    (t,) = libread.timings(libread.pins(c)[pin], related)
    return _T(libread.table(t, name))


def test_setfilt_tt_tables_shape(setfilt_tt):
    """Hand-written expectation: two 3 x 3 delay and slew tables on the kit's index values;
    along each row (one input slew) the delay and the output slew grow with the load; the
    delay lies between the filter's rejection (about 1.25 ns at tt) and 3 ns."""
    res, lib, _, _ = setfilt_tt
    assert [a["edge"] for a in res["arcs"]] == [0, 1]
    for edge, e in ((1, "rise"), (0, "fall")):
        d = _table(lib, "jx_setfilt_1", "Y", "A", f"cell_{e}")
        s = _table(lib, "jx_setfilt_1", "Y", "A", f"{e}_transition")
        for t in (d, s):
            assert t.values.shape == (3, 3)
            assert list(t.index[0]) == pytest.approx([0.0186, 0.3294, 1.263])
            assert list(t.index[1]) == pytest.approx([0.001, 0.0234, 0.108])
            assert (np.diff(t.values, axis=1) > 0).all(), f"{e}: not growing with the load"
        assert (d.values > 1.0).all() and (d.values < 3.0).all()
    caps = res["caps"]["A"]
    assert 5e-15 < caps["rise"] < 60e-15 and 5e-15 < caps["fall"] < 60e-15
    assert all(0 < x["value"] < 1e-7 for x in res["leakage"])


def test_setfilt_tt_second_simulation(setfilt_tt):
    """The Liberty delay and slew, rise and fall, at the middle grid point, against arcpoint's
    own deck: within 3 % (both decks use the same netlist, models and ramp). The filter's rise
    and fall delays differ by more than 6 % there, so exchanged edges fail here."""
    _, lib, netlist, folder = setfilt_tt
    i, j = 1, 1
    slew, load = ch.GRID_SLEW[i], ch.GRID_LOAD[j]
    for edge, e in ((1, "rise"), (0, "fall")):
        sim = arcpoint.point("jx_setfilt_1", netlist, TT, {}, "A", edge, bool(edge), slew, load,
                             folder / "second")
        d = _table(lib, "jx_setfilt_1", "Y", "A", f"cell_{e}").values[i, j] * 1e-9
        s = _table(lib, "jx_setfilt_1", "Y", "A", f"{e}_transition").values[i, j] * 1e-9
        assert d == pytest.approx(sim["delay"], rel=0.03), f"cell_{e} {d:.4g} s, second simulation {sim['delay']:.4g} s"
        assert s == pytest.approx(sim["slew"], rel=0.03), f"{e}_transition {s:.4g} s, second simulation {sim['slew']:.4g} s"


def test_setfilt_rise_fall_apart(setfilt_tt):
    """The premise of the fault's catch: rise and fall differ by more than twice the 3 % bound."""
    res, _, _, _ = setfilt_tt
    r = np.array([a for a in res["arcs"] if a["edge"] == 1][0]["delay"])[1, 1]
    f = np.array([a for a in res["arcs"] if a["edge"] == 0][0]["delay"])[1, 1]
    assert abs(r / f - 1) > 0.06, (r, f)


def test_characterise_missing_netlist(tmp_path):
    with pytest.raises(ch.CharError, match="no netlist"):
        ch.characterise("jx_setfilt_1", TT, tmp_path / "x", tmp_path / "none.spice")


def test_characterise_garbled_netlist(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".SUBCKT jx_setfilt_1 A Y VDD VSS\nX1 Y A VSS VSS nokit_nmos w=1u l=1u\n.ENDS\n")
    with pytest.raises(ch.CharError):
        ch.characterise("jx_setfilt_1", TT, tmp_path / "x", bad)


def test_characterise_wrong_ports(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".SUBCKT jx_setfilt_1 A Z VDD VSS\n.ENDS\n")
    with pytest.raises(ch.CharError, match="ports"):
        ch.characterise("jx_setfilt_1", TT, tmp_path / "x", bad)


# --- the flip-flop (jx_dfdiceff_1): logic model, plan, constraints, writer, command ------------

FF = ch.CELLS["jx_dfdiceff_1"]


def _v(d, clk, s, r):
    return {"D": d, "CLK": clk, "SET_B": s, "RESET_B": r}


def test_ff_next_q_takes_d_only_at_clk_rising():
    # the edge 0 -> 1 takes D; CLK already high (just past the edge), falling, or no previous
    # vector (a start) keep q
    assert FF.next_q(_v(1, 1, 1, 1), 0, _v(1, 0, 1, 1)) == 1
    assert FF.next_q(_v(1, 1, 1, 1), 0, _v(0, 1, 1, 1)) == 0      # D moved with CLK high
    assert FF.next_q(_v(1, 0, 1, 1), 0, _v(1, 1, 1, 1)) == 0      # CLK falling
    assert FF.next_q(_v(1, 1, 1, 1), 0, None) == 0
    assert FF.next_q(_v(0, 1, 1, 1), 1, _v(0, 0, 1, 1)) == 0
    # preset and clear whatever CLK does; clear wins
    assert FF.next_q(_v(0, 1, 0, 1), 0, _v(0, 0, 0, 1)) == 1
    assert FF.next_q(_v(1, 1, 1, 0), 1, _v(1, 0, 1, 0)) == 0
    assert FF.next_q(_v(1, 1, 0, 0), 1, _v(1, 0, 0, 0)) == 0


def test_ff_states_and_changes():
    st = ch.states(FF)
    # RESET_B low: 8 vectors, Q = 0; SET_B low (RESET_B high): 4, Q = 1; both high: 4 vectors
    # x 2 stored levels (an edge-triggered cell stores in every vector)
    assert len(st) == 8 + 4 + 8
    for (v, q), path in st.items():
        assert path[-1] == v and path[0] in FF.starts
    moves = {(s0, pin): s1 for s0, pin, s1 in ch.changes(FF)}
    s0 = ((1, 0, 1, 1), 0)
    assert moves[(s0, "CLK")] == ((1, 1, 1, 1), 1)            # rising edge writes D
    assert moves[(s0, "D")] == ((0, 0, 1, 1), 0)              # D alone: no change
    s1 = ((0, 1, 1, 1), 1)
    assert moves[(s1, "CLK")] == ((0, 0, 1, 1), 1)            # falling edge: holds
    both = ((0, 0, 0, 0), 0)
    assert moves[(both, "RESET_B")][1] == 1                   # the preset takes over
    assert moves[(both, "SET_B")][1] == 0
    assert moves[(((1, 1, 0, 1), 1), "SET_B")] == ((1, 1, 1, 1), 1)   # released: holds 1


def test_ff_start_that_sets_no_state_fails():
    bad = ch.Cell("nokit_ff", FF.inputs, "Q", 8e-9, ((0, 0, 1, 1),), "ff")
    with pytest.raises(ch.CharError, match="sets no state"):
        ch.states(bad)


def test_when_text_ff():
    assert ch.when_text(FF, (1, 0, 1, 1), 0, "CLK") == "D*SET_B*RESET_B*!Q"


def test_plan_ff():
    t, b = ch.plan(FF)
    groups = {}
    for x in t:
        if x.key[0] == "arc":
            groups.setdefault((x.key, x.start), set()).add((x.i, x.j))
    assert all(len(v) == 9 for v in groups.values())
    assert {k[0][1:] for k in groups} == set(ch.FF_ARCS)
    sides = {}
    for (key, start) in groups:
        sides.setdefault(key[1:], set()).add(start)
    assert {k: len(v) for k, v in sides.items()} == {("CLK", 1): 1, ("CLK", 0): 1, ("SET_B", 1): 4,
                                                     ("RESET_B", 0): 8, ("RESET_B", 1): 4}
    assert len([x for x in t if x.key[0] == "leak"]) == 20
    # setup and hold of D, each edge from both stored levels; CLK low, D the other level
    assert {x.key for x in b} == {("D", k, e, q) for k in ("setup", "hold") for e in (0, 1) for q in (0, 1)}
    for x in b:
        _, kind, edge, q0 = x.key
        assert x.path[-1] == (1 - edge, 0, 1, 1)
        assert (x.first, x.second) == (("D", "CLK") if kind == "setup" else ("CLK", "D"))
        assert x.target == (edge if kind == "setup" else 1 - edge)
        assert x.stands == (q0 == x.target)          # Q must stand where it is already the target
        assert x.lo < 0 < x.hi and x.hi - x.lo >= 4e-9


def test_ff_windows_cover_the_slow_corner():
    """The trial after an event lasts the cell's step: the extracted cell at ss, slew 1.263 ns and
    0.108 pF, brings Q within 10 % of its rail 7.23 ns after SET_B's 50 % point (its slowest arc;
    one-off deck of 2026-12-23), and the trial runs the rest of the ramp and the step after it.
    The search of setup and hold reaches past twice the extracted cell's largest figure at tt
    (setup 0.71 ns, hold -0.70 ns) on both sides, so that it brackets at ss."""
    assert 1.263e-9 / ch.SLEW_SPAN + FF.step > 7.23e-9 + 2e-9
    lo, hi = ch.FF_WINDOW
    assert lo < -2 * 0.71e-9 and hi > 2 * 0.71e-9


@pytest.mark.parametrize("a, b", [(120e-12, 180e-12), (180e-12, 120e-12)])
def test_worst_constraints_takes_the_greater(a, b):
    cons = {("D", "setup", 1, 0): a, ("D", "setup", 1, 1): b, ("D", "hold", 0, 0): -a,
            ("D", "hold", 0, 1): -b}
    w = ch.worst_constraints(cons)
    assert w == {("D", "setup", 1): 180e-12, ("D", "hold", 0): -120e-12}
    # just apart: the greater by one femtosecond
    assert ch.worst_constraints({("D", "hold", 1, 0): 1e-10, ("D", "hold", 1, 1): 1e-10 + 1e-15}) == {
        ("D", "hold", 1): 1e-10 + 1e-15}


def test_worst_constraints_latch_keys_pass_and_garbled_fails():
    assert ch.worst_constraints({("D", "setup", 1): 3e-10}) == {("D", "setup", 1): 3e-10}
    with pytest.raises(ch.CharError, match="key"):
        ch.worst_constraints({("D", "setup"): 3e-10})


def _ff_result(arcs=None):
    grid = [[1e-9 + 1e-10 * i + 1e-11 * j for j in range(3)] for i in range(3)]

    def arc(rel, edge, moves):
        return {"related": rel, "edge": edge, "delay": grid, "slew": grid, "energy": grid,
                "states": [], "related_edges": moves}
    return {"cell": "jx_dfdiceff_1", "corner": "tt", "vdd": 1.2, "temp": 25,
            "arcs": arcs if arcs is not None else [arc("CLK", 0, [1]), arc("CLK", 1, [1]),
                                                   arc("RESET_B", 0, [0]), arc("RESET_B", 1, [1]),
                                                   arc("SET_B", 1, [0])],
            "pins": [], "leakage": [{"when": "D*!CLK*SET_B*RESET_B*Q", "value": 1e-9}],
            "caps": {p: {"rise": 2e-15, "fall": 3e-15} for p in FF.inputs},
            "constraints": [{"pin": "D", "kind": k, "edge": e, "value": v}
                            for k, e, v in (("setup", 1, 2.1e-10), ("setup", 0, 1.8e-10),
                                            ("hold", 1, -1.2e-10), ("hold", 0, -0.9e-10))]}


FIXLEF = ROOT / "tests" / "fixtures" / "dfdiceff"


def test_ff_liberty_writer(tmp_path):
    text = ch.liberty(TT, [_ff_result()], "test", FIXLEF)
    p = tmp_path / "ff.lib"
    p.write_text(text)
    c = libread.cell(libread.read(p), "jx_dfdiceff_1")
    (ff,) = c.groups("ff")
    assert ff.names == ["IQ", "IQN"]
    assert {k: ff.attrs[k] for k in ("next_state", "clocked_on", "preset", "clear",
                                     "clear_preset_var1", "clear_preset_var2")} == {
        "next_state": "D", "clocked_on": "CLK", "preset": "!SET_B", "clear": "!RESET_B",
        "clear_preset_var1": "L", "clear_preset_var2": "H"}
    assert not c.groups("latch")
    pins = libread.pins(c)
    assert pins["Q"].attrs["function"] == "IQ"
    got = [(libread.related(t)[0], libread.timing_type(t), t.attrs["timing_sense"],
            libread.table(t, "cell_rise") is not None, libread.table(t, "cell_fall") is not None)
           for t in pins["Q"].groups("timing")]
    assert got == [("CLK", "rising_edge", "non_unate", True, True),
                   ("RESET_B", "clear", "positive_unate", False, True),
                   ("RESET_B", "preset", "positive_unate", True, False),
                   ("SET_B", "preset", "negative_unate", True, False)]
    assert pins["CLK"].attrs.get("clock") == "true"
    assert all("clock" not in pins[p].attrs for p in ("D", "SET_B", "RESET_B"))
    for tt, rise, fall in (("setup_rising", 0.21, 0.18), ("hold_rising", -0.12, -0.09)):
        (t,) = libread.timings(pins["D"], "CLK", tt)
        assert libread.table(t, "rise_constraint").at() == pytest.approx(rise)
        assert libread.table(t, "fall_constraint").at() == pytest.approx(fall)
    assert libread.attr_float(c, "area") == pytest.approx(60.48 * 3.78)


def test_ff_liberty_writer_unknown_arc_fails():
    res = _ff_result()
    res["arcs"].append(dict(res["arcs"][0], related="D", edge=1))   # D never moves Q
    with pytest.raises(ch.CharError, match="D -> Q rise has no timing type"):
        ch.liberty(TT, [res], "test", FIXLEF)


def test_liberty_writer_missing_lef_fails(tmp_path):
    with pytest.raises(ch.CharError, match="no such file"):
        ch.liberty(TT, [_ff_result()], "test", tmp_path)


def test_cli_netlist_dir_missing_netlist(tmp_path, capsys):
    out = tmp_path / "out"
    rc = ch.main(["--cells", "jx_dfdiceff_1", "--corners", "tt", "--jobs", "1", "--out", str(out),
                  "--netlist-dir", str(tmp_path / "nonet"), "--work", str(tmp_path / "work")])
    err = capsys.readouterr().err
    assert rc == 1 and "jx_dfdiceff_1 tt: FAIL: no netlist" in err and "nonet" in err
    assert not out.exists()


def test_cli_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        ch.main(["--cells", "nokit_inv_1", "--out", str(tmp_path)])
