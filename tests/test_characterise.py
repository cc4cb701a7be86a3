"""juxel.characterise: the logic models, the walks, the reading of ngspice's output, the
bisection's rule on a stub cell, the Liberty writer, and one small cell (jx_setfilt_1, on the
netlist `signoff extract` writes) characterised at one corner (tt) against an expectation written
in the test of its tables and against a second simulation (juxel.benches.arcpoint, a deck of its
own).

The test `test_setfilt_tt_second_simulation` is the one the planted fault liberty_edges_swapped
(tests/faults/liberty_edges_swapped.patch) must fail: a characteriser that writes a rise where a
fall belongs disagrees with the second simulation by the filter's rise/fall asymmetry."""
import re
import shutil
import subprocess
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


def _arc_groups(cell, j):
    groups = {}
    for pin in cell.inputs:
        for s, pt in ch.edge_targets(cell, pin, j):
            if pt.key[0] == "arc":
                groups.setdefault((pt.key, pt.start), set()).add(pt.i)
    return groups


def test_targets_and_jobs():
    cell = ch.CELLS["jx_setfilt_1"]
    t = ch.edge_targets(cell, "A", 0)
    assert len(t) == 2 * 3 and all(pt.key[0] == "arc" for _, pt in t)
    assert ch.jobs(cell) == [("edges", "A", 0), ("leak",)] and not ch.bisections(cell)
    lat = ch.CELLS["jx_dicelat_1"]
    assert {x.key for x in ch.bisections(lat)} == {("D", "setup", 1), ("D", "setup", 0),
                                                  ("D", "hold", 1), ("D", "hold", 0)}
    # every arc from every side state at every slew at the lightest load
    groups = _arc_groups(lat, 0)
    assert all(v == {0, 1, 2} for v in groups.values())
    assert {k[0][1:] for k in groups} == {(r, e) for r, e in ch.LATCH_ARCS}
    # pin toggles that leave Q: at the lightest load only
    assert any(pt.key[0] == "pin" for _, pt in ch.edge_targets(lat, "D", 0))
    assert not any(pt.key[0] == "pin" for _, pt in ch.edge_targets(lat, "D", 1))


def test_later_loads_take_the_slowest_side_state():
    lat = ch.CELLS["jx_dicelat_1"]
    pts = [(pt, {"delay": 1e-10 * (k + 1)}) for k, (_, pt) in enumerate(ch.edge_targets(lat, "RESET_B", 0))
           if pt.key[0] == "arc"]
    (job,) = [j for j in ch.later_jobs(lat, ("edges", "RESET_B", 0), {"points": pts}) if j[2] == 1]
    sides = job[3]
    for (y, i), s in sides.items():
        mine = [(m["delay"], pt.start) for pt, m in pts if pt.key[2] == y and pt.i == i]
        assert s == max(mine)[1]
    chosen = ch.edge_targets(lat, "RESET_B", 1, sides=sides)
    assert len(chosen) == len(sides) and all(pt.start == sides[(pt.key[2], pt.i)] for _, pt in chosen)
    # no later job after a later load, a leakage run or the constraints
    assert ch.later_jobs(lat, ("edges", "RESET_B", 1), {"points": pts}) == []
    assert ch.later_jobs(lat, ("leak",), {"points": []}) == []


def test_pin_toggles_first_slew_then_reference_states():
    lat = ch.CELLS["jx_dicelat_1"]
    first = [pt for _, pt in ch.edge_targets(lat, "D", 0) if pt.key[0] == "pin"]
    assert first and {pt.i for pt in first} == {0}
    pts = [(pt, {"energy": 1e-15 * k}) for k, pt in enumerate(first)]
    refs = ch.reference_states(pts, "D")
    for edge, s in refs.items():
        mine = sorted((m["energy"], pt.start) for pt, m in pts if pt.edge == edge)
        assert s == mine[(len(mine) - 1) // 2][1]
    later = ch.pin_targets(lat, "D", refs)
    assert {(pt.start, pt.i) for _, pt in later} == {(s, i) for s in refs.values() for i in (1, 2)}
    (job,) = [j for j in ch.later_jobs(lat, ("edges", "D", 0), {"points": pts}) if j[0] == "pins"]
    assert job == ("pins", "D", refs) and ch.job_name(job) == "pins_D"
    # a state whose toggle moves the output is no reference
    with pytest.raises(ch.CharError, match="reference state"):
        ch.pin_targets(lat, "D", {1: ((0, 1, 1, 1), 0)})


@pytest.mark.parametrize("order", [1, -1])
def test_reference_state_is_the_median_in_both_orders(order):
    lat = ch.CELLS["jx_dicelat_1"]
    first = [pt for _, pt in ch.edge_targets(lat, "D", 0) if pt.key[0] == "pin" and pt.edge == 1][:3]
    pts = [(pt, {"energy": e}) for pt, e in zip(first[::order], (1e-15, 3e-15, 2e-15))]
    assert ch.reference_states(pts, "D") == {1: pts[2][0].start}


def test_constraint_jobs_keep_their_seeds_inside_the_edge():
    for edge in (1, 0):
        b = ch.bisections(FF, edge)
        assert {x.key[2] for x in b} == {edge} and b[0].seed is None
        assert all(x.seed is None or (x.seed[0] < k and b[x.seed[0]].key[2] == edge) for k, x in enumerate(b))


def test_slowest_sides_in_both_orders():
    lat = ch.CELLS["jx_dicelat_1"]
    a = ch.Point(("arc", "SET_B", 1), "SET_B", ((0, 0, 1, 1), 0), 0, 1, 0)
    b = ch.Point(("arc", "SET_B", 1), "SET_B", ((1, 0, 1, 1), 0), 0, 1, 0)
    for pa, pb in ((a, b), (b, a)):
        got = ch.slowest_sides([(pa, {"delay": 300e-12}), (pb, {"delay": 300e-12 + 1e-15})])
        assert got == {("SET_B", 1, 1): pb.start}


def test_route_and_walk():
    lat = ch.CELLS["jx_dicelat_1"]
    st = ch.states(lat)
    a, b = ((0, 1, 1, 1), 0), ((1, 0, 1, 1), 1)
    pins = ch.route(lat, a, b)
    s = a
    for p in pins:
        s = ch.toggle(lat, s, p)
    assert s == b and len(pins) == 2
    run = ch.walk(lat, ch.edge_targets(lat, "GATE", 0), ch.GRID_SLEW, "tt", ch.GRID_LOAD[0])
    # the edges chain from the start state; each measured edge leaves its target's state
    s = ch.start_state(lat, lat.starts[0])
    for e in run.edges:
        assert e.before == s and e.after == ch.toggle(lat, s, e.pin)
        assert e.t1 > e.t0 and (e.point is None or e.point.start == s)
        s = e.after
    assert {(e.point.key, e.point.start, e.point.i) for e in run.edges if e.point} == {
        (pt.key, pt.start, pt.i) for _, pt in ch.edge_targets(lat, "GATE", 0)}
    assert all(x.t1 == y.t0 for x, y in zip(run.edges, run.edges[1:]))
    assert set(st) >= {e.after for e in run.edges}


def test_windows_grow_with_the_load_and_an_unknown_process_takes_the_longest():
    ff = ch.CELLS["jx_dfdiceff_1"]
    assert ff.window(ff.settle, "tt", ch.GRID_LOAD[2]) > ff.window(ff.settle, "tt", ch.GRID_LOAD[0])
    assert ff.window(ff.settle, "sf") == max(ff.settle.values())


def test_pwl_overlap_fails():
    cell = ch.CELLS["jx_setfilt_1"]
    s0 = ch.start_state(cell, (0,))
    e1 = ch.Edge("A", 1e-9, s0, ((1,), 1), None, 0.0, 1e-9, 2e-9)
    e2 = ch.Edge("A", 1e-9, ((1,), 1), s0, None, 0.0, 0.5e-9, 2e-9)
    run = ch.Run(cell, s0, 1e-15, [e1, e2], [], 3e-9)
    with pytest.raises(ch.CharError, match="overlap"):
        ch.pwl(cell, run, 1.2)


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


# --- the session runner: ngspice's log -----------------------------------------------------------

ABORT_DECK = ROOT / "tests" / "cases" / "ngspice_abort.sp"
STUB_DECK = "* stub\n.end\n"


def _session(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_ngspice_real_abort_fails(tmp_path):
    """ngspice 45 exits 0 after this deck's abort."""
    folder = _session(tmp_path)
    with pytest.raises(ch.CharError, match="(?i)timestep too small|aborted"):
        ch._ngspice(folder, ABORT_DECK.read_text())
    log = (folder / "session.log").read_text()
    assert "doAnalyses: TRAN:  Timestep too small" in log and "tran simulation(s) aborted" in log


def test_ngspice_abort_line_fails(tmp_path, fake_ngspice, abort_line):
    fake_ngspice(f"Circuit: * stub\nBISECT 0 lo 1e-10 hi 2e-10\n{abort_line}\nngspice-45 done\n")
    with pytest.raises(ch.CharError, match=re.escape(abort_line.strip())):
        ch._ngspice(_session(tmp_path), STUB_DECK)


def test_ngspice_clean_fake_run_passes(tmp_path, fake_ngspice):
    fake_ngspice("Circuit: * stub\nWarning: m=xx on .subckt line will override multiplier m "
                 "hierarchy!\nBISECT 0 lo 1e-10 hi 2e-10\nngspice-45 done\n")
    assert "BISECT 0 lo 1e-10" in ch._ngspice(_session(tmp_path), STUB_DECK)


def test_ngspice_failed_step_fails(tmp_path, fake_ngspice):
    fake_ngspice("Circuit: * stub\nWarning: Dynamic gmin stepping failed\nBISECT 0 lo 1e-10 hi 2e-10\n"
                 "ngspice-45 done\n")
    with pytest.raises(ch.CharError, match="gmin stepping failed"):
        ch._ngspice(_session(tmp_path), STUB_DECK)


def test_ngspice_exit_status_fails(tmp_path, fake_ngspice):
    fake_ngspice("Circuit: * stub\n", status=1)
    with pytest.raises(ch.CharError, match="exited 1"):
        ch._ngspice(_session(tmp_path), STUB_DECK)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ch.CharError, match="not on PATH"):
        ch._ngspice(_session(tmp_path), STUB_DECK)


def test_cli_job_whose_ngspice_aborts_fails(tmp_path, fake_ngspice, capsys):
    fake_ngspice("Circuit: * stub\ndoAnalyses: TRAN:  Timestep too small; time = 1e-14\n"
                 "tran simulation(s) aborted\nngspice-45 done\n")
    nets = tmp_path / "nets"
    nets.mkdir()
    (nets / "jx_setfilt_1.spice").write_text(".SUBCKT jx_setfilt_1 A Y VDD VSS\n.ENDS\n")
    out = tmp_path / "out"
    rc = ch.main(["--cells", "jx_setfilt_1", "--corners", "tt", "--jobs", "1", "--out", str(out),
                  "--netlist-dir", str(nets), "--work", str(tmp_path / "work")])
    err = capsys.readouterr().err
    assert rc == 1 and "FAIL: ngspice: doAnalyses: TRAN:  Timestep too small" in err, err
    assert not out.exists()


def _bis():
    return [ch.Bisection(("D", "setup", 1), [], "D", "GATE", -1e-9, 2e-9, 1, False),
            ch.Bisection(("D", "hold", 1), [], "GATE", "D", -1e-9, 2e-9, 0, True, (0, -1))]


STEP_WHOLE = 3e-9 / 2 ** ch.BISECT
STEP_SEEDED = 2 * ch.SEED_SPAN / 2 ** ch.BISECT_SEEDED


def _log(lo0=0, hi0=1, seed1=1, width0=STEP_WHOLE, width1=STEP_SEEDED):
    return (f"BISECTEND 0 lo {lo0}\nBISECTEND 0 hi {hi0}\nBISECTSEED 0 0\n"
            f"BISECT 0 lo 3.65E-10 hi {3.65e-10 + width0:.6E}\n"
            f"BISECTEND 1 lo 0\nBISECTEND 1 hi 1\nBISECTSEED 1 {seed1}\n"
            f"BISECT 1 lo -3.7E-10 hi {-3.7e-10 + width1:.6E}\n")


def test_parse_bisections():
    got = ch.parse_bisections(_log(), _bis())
    assert got == {("D", "setup", 1): pytest.approx(3.65e-10 + STEP_WHOLE),
                   ("D", "hold", 1): pytest.approx(-3.7e-10 + STEP_SEEDED)}
    # a seed that missed falls back to the whole window and its steps
    assert ch.parse_bisections(_log(seed1=0, width1=STEP_WHOLE), _bis())[("D", "hold", 1)] == (
        pytest.approx(-3.7e-10 + STEP_WHOLE))
    with pytest.raises(ch.CharError, match="no result"):
        ch.parse_bisections(_log().replace("BISECT 1 lo", "BISECTX 1 lo"), _bis())
    with pytest.raises(ch.CharError, match="no result"):
        ch.parse_bisections(_log().replace("BISECTSEED 0 0\n", ""), _bis())
    with pytest.raises(ch.CharError, match="no result"):
        ch.parse_bisections("", _bis())
    # not bracketed, in both orders
    with pytest.raises(ch.CharError, match="bracket"):
        ch.parse_bisections(_log(lo0=1), _bis())
    with pytest.raises(ch.CharError, match="bracket"):
        ch.parse_bisections(_log(hi0=0), _bis())


def test_parse_bisections_final_bracket_just_past_its_steps():
    ch.parse_bisections(_log(width0=STEP_WHOLE * 1.009), _bis())
    with pytest.raises(ch.CharError, match="final bracket"):
        ch.parse_bisections(_log(width0=STEP_WHOLE * 1.02), _bis())
    # a seeded search that did not take its narrow steps
    with pytest.raises(ch.CharError, match="final bracket"):
        ch.parse_bisections(_log(width1=STEP_SEEDED * 1.02), _bis())


def _wave(vdd, out_rises, cross=True, tail_current=0.0, end_level=None):
    t = np.linspace(0, 20e-9, 2001)
    vin = np.clip((t - 10e-9) / 0.1e-9 + 0.5, 0, 1) * vdd
    if cross:
        y = np.clip((t - 11e-9) / 0.5e-9 + 0.5, 0, 1) * vdd
    else:
        y = np.clip((t - 11e-9) / 0.5e-9 + 0.5, 0, 0.45) * vdd
    if not out_rises:
        y = vdd - y
    if end_level is not None:
        y = np.where(t > 15e-9, end_level * vdd, y)
    ivdd = np.where(t > 19.4e-9, tail_current, 0.0)
    iin = np.zeros_like(t)
    return np.vstack([t, vin, y, -ivdd, iin])


def _edge(out_rises=True, point=True):
    cell = ch.CELLS["jx_setfilt_1"]
    s0 = ((0,), 0) if out_rises else ((1,), 1)
    s1 = ch.toggle(cell, s0, "A")
    pt = ch.Point(("arc", "A", s1[1]), "A", s0, s1[0][0], 0, 0) if point else None
    return ch.Edge("A", 60e-12, s0, s1, pt, 0.0, 9.9e-9, 20e-9)


def test_measure_delay_and_slew():
    cell = ch.CELLS["jx_setfilt_1"]
    m = ch.measure(cell, _edge(), _wave(1.2, True), 1.2, 1e-15)
    assert m["delay"] == pytest.approx(1e-9, rel=1e-3)
    assert m["slew"] == pytest.approx(0.3e-9, rel=1e-3)
    # rising output energy: the load's C V^2 is taken out
    assert m["energy"] == pytest.approx(-1e-15 * 1.44)


def test_measure_output_that_does_not_switch_fails():
    cell = ch.CELLS["jx_setfilt_1"]
    with pytest.raises(ch.CharError):
        ch.measure(cell, _edge(), _wave(1.2, True, cross=False), 1.2, 1e-15)


def test_measure_wrong_direction_fails():
    cell = ch.CELLS["jx_setfilt_1"]
    with pytest.raises(ch.CharError):
        ch.measure(cell, _edge(), _wave(1.2, False), 1.2, 1e-15)


@pytest.mark.parametrize("point", [True, False])
def test_window_end_level_just_inside_and_past_the_band(point):
    cell = ch.CELLS["jx_setfilt_1"]
    ch.measure(cell, _edge(point=point), _wave(1.2, True, end_level=1 - ch.END_BAND + 0.005), 1.2, 1e-15)
    with pytest.raises(ch.CharError, match="ends at"):
        ch.measure(cell, _edge(point=point), _wave(1.2, True, end_level=1 - ch.END_BAND - 0.005), 1.2, 1e-15)


@pytest.mark.parametrize("point", [True, False])
def test_window_that_ends_while_the_cell_draws_current_fails(point):
    cell = ch.CELLS["jx_setfilt_1"]
    ch.measure(cell, _edge(point=point), _wave(1.2, True, tail_current=0.95 * ch.QUIET), 1.2, 1e-15)
    with pytest.raises(ch.CharError, match="too short"):
        ch.measure(cell, _edge(point=point), _wave(1.2, True, tail_current=1.05 * ch.QUIET), 1.2, 1e-15)


def test_pin_edge_excursion_and_hazards():
    cell = ch.CELLS["jx_dicelat_1"]
    s0 = ((0, 0, 1, 1), 0)
    s1 = ch.toggle(cell, s0, "D")
    pt = ch.Point(("pin", "D", "x"), "D", s0, 1, 0, 0)
    e = ch.Edge("D", 60e-12, s0, s1, pt, 0.0, 9.9e-9, 20e-9)
    t = np.linspace(0, 20e-9, 2001)
    vin = np.clip((t - 10e-9) / 0.1e-9 + 0.5, 0, 1) * 1.2
    found = []
    for dip in (ch.STAND_BAND - 0.01, ch.STAND_BAND + 0.01):
        y = np.where((t > 12e-9) & (t < 12.2e-9), dip * 1.2, 0.0)
        data = np.vstack([t, vin, vin * 0, vin * 0 + 1.2, vin * 0 + 1.2, y, t * 0, t * 0, t * 0, t * 0, t * 0])
        m = ch.measure(cell, e, data, 1.2, 1e-15)
        assert m["excursion"] == pytest.approx(dip)
        found.append(ch.hazards([(pt, m)]))
    assert found[0] == [] and len(found[1]) == 1


# --- reduce: the slowest side state, in both orders ------------------------------------------

def _meas(delays, loads_states=None):
    """Arc points of SET_B rising Q from two side states (delays in that order) at every grid
    point, and capacitance edges of every input. loads_states: {j: side state indices measured}
    (default both everywhere)."""
    cell = ch.CELLS["jx_dicelat_1"]
    starts = (((0, 0, 1, 1), 0), ((1, 0, 1, 1), 0))
    out = []
    for k, d in enumerate(delays):
        for i in range(3):
            for j in range(3):
                if loads_states and k not in loads_states.get(j, (0, 1)):
                    continue
                pt = ch.Point(("arc", "SET_B", 1), "SET_B", starts[k], 0, i, j)
                out.append((pt, {"delay": d, "slew": d / 2, "energy": 1e-15 * (k + 1) * (j + 1),
                                 "charge": 1e-15}))
    for edge in (0, 1):  # pin energy and capacitance edges of every input
        for p in cell.inputs:
            for i in range(3):
                out.append((ch.Point(("pin", p, "x"), p, starts[0], edge, i, 0),
                            {"energy": 0.0, "charge": 2e-15, "excursion": 0.0}))
    return out


LEAK = {"x": 1e-9}


@pytest.mark.parametrize("delays", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_reduce_takes_slowest_side_state(delays):
    res = ch.reduce(ch.CELLS["jx_dicelat_1"], TT, _meas(delays), {}, LEAK)
    a = res["arcs"][0]
    assert np.allclose(a["delay"], 300e-12) and np.allclose(a["slew"], 150e-12)
    assert np.allclose(np.array(a["energy"])[:, 0], 1.5e-15)


@pytest.mark.parametrize("delays", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_reduce_later_loads_with_the_slowest_side_state_alone(delays):
    slow = 0 if delays[0] > delays[1] else 1
    m = _meas(delays, {1: (slow,), 2: (slow,)})
    a = ch.reduce(ch.CELLS["jx_dicelat_1"], TT, m, {}, LEAK)["arcs"][0]
    assert np.allclose(a["delay"], 300e-12)
    # energy at a later load: the slow state's there, plus the lightest load's mean less its own
    for j in (1, 2):
        want = 1e-15 * (slow + 1) * (j + 1) + (1.5e-15 - 1e-15 * (slow + 1))
        assert np.allclose(np.array(a["energy"])[:, j], want)
    # a later load that holds the other state alone fails
    with pytest.raises(ch.CharError, match="slowest side state"):
        ch.reduce(ch.CELLS["jx_dicelat_1"], TT, _meas(delays, {2: (1 - slow,)}), {}, LEAK)


def test_reduce_missing_grid_point_fails():
    m = _meas((1e-10,))
    m = [x for x in m if not (x[0].key[0] == "arc" and x[0].i == 2 and x[0].j == 2)]
    with pytest.raises(ch.CharError, match="grid"):
        ch.reduce(ch.CELLS["jx_dicelat_1"], TT, m, {}, LEAK)


def test_reduce_missing_capacitance_edge_fails():
    m = [x for x in _meas((1e-10,)) if not (x[0].key[0] == "pin" and x[0].pin == "GATE" and x[0].edge == 1)]
    with pytest.raises(ch.CharError, match="capacitance"):
        ch.reduce(ch.CELLS["jx_dicelat_1"], TT, m, {}, LEAK)


def _pins(measured):
    """Pin points of D rising: measured {(when, slew index): energy}."""
    out = []
    for (when, i), e in measured.items():
        out.append((ch.Point(("pin", "D", when), "D", ((0, 0, 1, 1), 0), 1, i, 0), {"energy": e, "charge": 2e-15}))
    return out


def test_reduce_pin_energy_at_later_slews_from_the_reference_state():
    m = [x for x in _meas((1e-10,)) if x[0].key[0] == "arc" or x[0].pin != "D"]
    m += _pins({("a", 0): 10e-15, ("a", 1): 12e-15, ("a", 2): 15e-15, ("b", 0): 20e-15})
    m += [(ch.Point(("pin", "D", "a"), "D", ((0, 0, 1, 1), 0), 0, i, 0), {"energy": 1e-15, "charge": 2e-15})
          for i in range(3)]
    res = ch.reduce(ch.CELLS["jx_dicelat_1"], TT, m, {}, LEAK)
    rows = {p["when"]: p for p in res["pins"] if p["pin"] == "D"}
    assert rows["a"]["rise"] == pytest.approx([10e-15, 12e-15, 15e-15])
    assert rows["b"]["rise"] == pytest.approx([20e-15, 22e-15, 25e-15])
    # no state measured at a later slew: no table
    m2 = [x for x in m if not (x[0].key[0] == "pin" and x[0].pin == "D" and x[0].i == 2)]
    with pytest.raises(ch.CharError, match="no energy at slew 2"):
        ch.reduce(ch.CELLS["jx_dicelat_1"], TT, m2, {}, LEAK)


def test_reduce_no_leakage_fails():
    with pytest.raises(ch.CharError, match="leakage"):
        ch.reduce(ch.CELLS["jx_dicelat_1"], TT, _meas((1e-10,)), {}, {})


# --- hazards: an output that should stand moves past STAND_BAND ---------------------------------

def _part(excursions):
    """A job's part: _meas's points with the given pin edges' excursions {(pin, edge): VDD}."""
    pts = []
    for pt, m in _meas((1e-10,)):
        if pt.key[0] == "pin" and pt.i == 0 and (pt.pin, pt.edge) in excursions:
            m = dict(m, excursion=excursions[(pt.pin, pt.edge)])
        pts.append((pt, m))
    return {"points": pts, "leak": LEAK, "constraints": {}}


@pytest.mark.parametrize("x, hazard", [(ch.STAND_BAND - 0.01, False), (ch.STAND_BAND, False),
                                       (ch.STAND_BAND + 0.01, True), (float("nan"), True)])
def test_combine_hazard_just_inside_and_past_the_band(x, hazard):
    res = ch.combine("jx_dicelat_1", TT, [_part({("D", 1): x})])
    assert len(res["hazards"]) == int(hazard)
    if hazard:
        h = res["hazards"][0]
        assert (h["key"][1], h["edge"], h["slew"]) == ("D", 1, 0)


def _found(a, b):
    return [("jx_dicelat_1", "tt", {"key": ["pin", "D", "x"], "start": "s", "edge": 1, "slew": 0,
                                    "excursion": a}),
            ("jx_dicelat_1", "ss", {"key": ["pin", "GATE", "x"], "start": "s", "edge": 0, "slew": 0,
                                    "excursion": b})]


@pytest.mark.parametrize("a, b", [(0.5, 0.9), (0.9, 0.5), (0.5, float("nan")), (float("nan"), 0.5)])
def test_worst_hazard_in_both_orders(a, b):
    greatest = ch.worst_hazard(_found(a, b))
    assert greatest[1] == ("ss" if b > a or b != b else "tt")


def test_hazard_text_names_cell_corner_pin_edge_and_excursion():
    text = ch.hazard_text(*_found(0.11, 0.5)[0])
    assert text.startswith("jx_dicelat_1 tt: hazard: D rise from s (slew 0) moves the output 0.110 VDD")


def _cli_hazards(tmp_path, monkeypatch, by_corner):
    """main on jx_dicelat_1 at tt and ss with jobs whose parts hold by_corner {corner: {(pin,
    edge): excursion}}; the Liberty writer stubbed."""
    parts = {("jx_dicelat_1", k): [_part(x)] for k, x in by_corner.items()}
    for k in by_corner:
        (tmp_path / "work" / "jx_dicelat_1" / k).mkdir(parents=True)
    monkeypatch.setattr(ch, "run_all", lambda *a, **k: (parts, [], {}))
    monkeypatch.setattr(ch, "liberty", lambda *a, **k: "library (stub) {}\n")
    out = tmp_path / "out"
    rc = ch.main(["--cells", "jx_dicelat_1", "--corners", *by_corner, "--jobs", "1", "--out", str(out),
                  "--work", str(tmp_path / "work")])
    return rc, out


@pytest.mark.parametrize("tt, ss, greatest", [
    (0.09, 0.09, None), (0.11, 0.09, "tt D rise"), (0.09, 0.11, "ss GATE fall"),
    (0.5, 0.9, "ss GATE fall"), (0.9, 0.5, "tt D rise")])
def test_cli_hazard_past_the_band_fails(tmp_path, monkeypatch, capsys, tt, ss, greatest):
    rc, out = _cli_hazards(tmp_path, monkeypatch, {"tt": {("D", 1): tt}, "ss": {("GATE", 0): ss}})
    o = capsys.readouterr()
    if greatest is None:
        assert rc == 0 and "hazard:" not in o.out + o.err
        assert sorted(p.name for p in out.iterdir()) == ["juxel_ss.lib", "juxel_tt.lib"]
        return
    assert rc == 1 and not out.exists()
    lines = [ln for ln in o.err.splitlines() if "hazard:" in ln]
    past = [(k, x) for k, x in (("tt D rise", tt), ("ss GATE fall", ss)) if x > ch.STAND_BAND]
    assert len(lines) == len(past) + 1, o.err
    for k, x in past:
        corner, pin, edge = k.split()
        assert any(f"FAIL: jx_dicelat_1 {corner}: hazard: {pin} {edge} from " in ln and
                   f"moves the output {x:.3f} VDD" in ln for ln in lines), o.err
    corner, pin, edge = greatest.split()
    assert f"{len(past)} hazards, the greatest: jx_dicelat_1 {corner}: hazard: {pin} {edge}" in lines[-1]


@pytest.mark.parametrize("x, fails", [(ch.STAND_BAND - 0.01, False), (ch.STAND_BAND + 0.01, True)])
def test_characterise_hazard_fails(tmp_path, monkeypatch, x, fails):
    monkeypatch.setattr(ch, "run_all", lambda *a, **k: ({("jx_dicelat_1", "tt"): [_part({("D", 1): x})]},
                                                         [], {}))
    if fails:
        with pytest.raises(ch.CharError, match=f"jx_dicelat_1 tt: hazard: D rise .* {x:.3f} VDD"):
            ch.characterise("jx_dicelat_1", TT, tmp_path / "c", tmp_path / "none.spice")
    else:
        assert ch.characterise("jx_dicelat_1", TT, tmp_path / "c", tmp_path / "none.spice")["hazards"] == []


# --- one small cell at one corner ---------------------------------------------------------------

def magic_netlists(folder, *cells):
    """Magic's netlists from `signoff extract` (the ones make lib characterises) into folder."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH: Magic's netlists cannot be built"
    for c in cells:
        if not (ROOT / "build" / "gds" / f"{c}.gds").is_file():
            pytest.fail(f"no build/gds/{c}.gds: `make test` builds the cells first (make cells)")
    # own work folder: parallel workers must not share build/signoff
    r = subprocess.run([signoff, "extract", "signoff/juxel.toml", *cells, "--to", str(folder),
                        "--out", str(folder / "work"), "-j", "1"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return folder


@pytest.fixture(scope="module")
def setfilt_tt(tmp_path_factory):
    nets = magic_netlists(tmp_path_factory.mktemp("magic"), "jx_setfilt_1")
    netlist = nets / "jx_setfilt_1.spice"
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
    # A drives only the input inverter's two gates (0.30 and 0.40 um wide, L 0.13 um)
    caps = res["caps"]["A"]
    assert 1e-15 < caps["rise"] < 5e-15 and 1e-15 < caps["fall"] < 5e-15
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


# --- the bisection's rule in ngspice, on a stub latch --------------------------------------------

STUB = """* stub latch: Q is a source that ignores the inputs
.SUBCKT jx_dicelat_1 D GATE SET_B RESET_B Q VDD VSS
BQ Q VSS V = {level} * V(VDD)
.ENDS jx_dicelat_1
"""


def _stub_ends(tmp_path, b, level, dip=None):
    """BISECTEND values of search b run in ngspice on the stub whose Q stands at level x VDD
    (and, with dip, drops to dip x VDD in the middle of every trial)."""
    cell = ch.CELLS["jx_dicelat_1"]
    text = STUB.replace("{level}", f"{level}")
    if dip is not None:
        lead, settle = cell.window(cell.lead, "tt"), cell.window(cell.settle, "tt")
        t1, tend = ch._bisection_times(b, lead, settle)
        text = text.replace(f"BQ Q VSS V = {level} * V(VDD)",
                            f"VQ Q VSS pwl(0 {level * 1.2} {t1:.4e} {level * 1.2} {t1 + 1e-10:.4e} "
                            f"{dip * 1.2} {t1 + 2e-10:.4e} {dip * 1.2} {t1 + 3e-10:.4e} {level * 1.2})")
    tmp_path.mkdir(parents=True)
    net = tmp_path / "stub.spice"
    net.write_text(text)
    folder = tmp_path / "run"
    folder.mkdir()
    ch.spice.spiceinit(folder)
    log = ch._ngspice(folder, ch.bisection_deck(cell, TT, net, [b]))
    ends = dict(re.findall(r"^BISECTEND 0 (lo|hi) (\S+)", log, re.M))
    assert set(ends) == {"lo", "hi"}, log[-2000:]
    return ends


def _latch_search(stands):
    paths = ch.states(ch.CELLS["jx_dicelat_1"])
    start = ((0, 1, 1, 1), 0)
    return ch.Bisection(("D", "hold" if stands else "setup", 1), paths[start], "D", "GATE", -1.5e-9,
                        2.5e-9, 1, stands)


def test_bisection_end_rule_just_inside_and_past_the_band(tmp_path):
    b = _latch_search(False)
    assert _stub_ends(tmp_path / "in", b, 1 - ch.END_BAND + 0.01) == {"lo": "1", "hi": "1"}
    assert _stub_ends(tmp_path / "out", b, 1 - ch.END_BAND - 0.01) == {"lo": "0", "hi": "0"}


def test_bisection_stand_rule_just_inside_and_past_the_band(tmp_path):
    b = _latch_search(True)
    assert _stub_ends(tmp_path / "in", b, 1.0, dip=1 - ch.STAND_BAND + 0.02) == {"lo": "1", "hi": "1"}
    assert _stub_ends(tmp_path / "out", b, 1.0, dip=1 - ch.STAND_BAND - 0.02) == {"lo": "0", "hi": "0"}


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
    bad = ch.Cell("nokit_ff", FF.inputs, "Q", ((0, 0, 1, 1),), "ff", FF.settle, FF.lead)
    with pytest.raises(ch.CharError, match="sets no state"):
        ch.states(bad)


def test_when_text_ff():
    assert ch.when_text(FF, (1, 0, 1, 1), 0, "CLK") == "D*SET_B*RESET_B*!Q"


def test_ff_targets_and_bisections():
    groups = _arc_groups(FF, 0)
    assert all(v == {0, 1, 2} for v in groups.values())
    assert {k[0][1:] for k in groups} == set(ch.FF_ARCS)
    sides = {}
    for (key, start) in groups:
        sides.setdefault(key[1:], set()).add(start)
    assert {k: len(v) for k, v in sides.items()} == {("CLK", 1): 1, ("CLK", 0): 1, ("SET_B", 1): 4,
                                                     ("RESET_B", 0): 8, ("RESET_B", 1): 4}
    assert ("edges", "D", 0) in ch.jobs(FF)
    assert [j for j in ch.jobs(FF) if j[0] == "constraints"] == [("constraints", 1), ("constraints", 0)]
    # setup and hold of D, each edge from both stored levels; CLK low, D the other level
    b = ch.bisections(FF)
    assert {x.key for x in b} == {("D", k, e, q) for k in ("setup", "hold") for e in (0, 1) for q in (0, 1)}
    for k, x in enumerate(b):
        _, kind, edge, q0 = x.key
        assert x.path[-1] == (1 - edge, 0, 1, 1)
        assert (x.first, x.second) == (("D", "CLK") if kind == "setup" else ("CLK", "D"))
        assert x.target == (edge if kind == "setup" else 1 - edge)
        assert x.stands == (q0 == x.target)          # Q must stand where it is already the target
        assert x.lo < 0 < x.hi and x.hi - x.lo >= 4e-9
        # seeds: a neighbour searched before; hold from minus the setup of the same edge and level
        if x.seed is not None:
            m, sign = x.seed
            assert m < k and b[m].key[2:] == x.key[2:] if kind == "hold" else b[m].key[2] == edge
            assert sign == (-1 if kind == "hold" else 1)


def test_ff_window_brackets_twice_the_widest_figure():
    """The search of setup and hold reaches past twice the cell's widest figure on Magic's
    netlist (setup of D falling at ss, 1.018 ns, lib/juxel_ss.lib of 2026-12-23) on both sides."""
    lo, hi = ch.FF_WINDOW
    assert lo < -2 * 1.018e-9 and hi > 2 * 1.018e-9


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


FIXLEF = ROOT / "tests" / "cases" / "dfdiceff"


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
    assert rc == 1 and "jx_dfdiceff_1 tt edges_D_0: FAIL: no netlist" in err and "nonet" in err
    assert not out.exists()


def test_cli_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        ch.main(["--cells", "nokit_inv_1", "--out", str(tmp_path)])


# --- the flip-flop's preset hazard --------------------------------------------------------------

def test_dfdiceff_preset_while_set_holds_q(tmp_path):
    """Clear, then preset, then SET_B released, then asserted again: Q must stay within
    STAND_BAND of VDD (the characteriser's hazard rule) on the netlist signoff judges. With the
    slave data gates on SBNi, Q dropped to about 0 V for about 135 ps there (tt, ss and ff); they
    take SXi now."""
    nets = magic_netlists(tmp_path / "magic", "jx_dfdiceff_1")
    s0 = ((0, 0, 1, 1), 1)
    pt = ch.Point(("pin", "SET_B", ch.when_text(FF, *s0, "SET_B")), "SET_B", s0, 0, 0, 0)
    run = ch.walk(FF, [(s0, pt)], ch.GRID_SLEW, "tt", ch.GRID_LOAD[0])
    folder = tmp_path / "run"
    folder.mkdir()
    ch.spice.spiceinit(folder)
    ch._ngspice(folder, ch.run_deck(FF, TT, (nets / "jx_dfdiceff_1.spice").resolve(), run, ch.TMAX))
    points = ch.measure_run(FF, run, ch.read_wave(folder / "run.txt", 11), 1.2)
    assert [pt.key[0] for pt, _ in points] == ["pin"]
    assert ch.hazards(points) == [], points
