"""`juxel loop SPEC` (juxel.cli, in-process): a spec fault exits 2 and writes nothing; the default
spec works in build/, any other in build/runs/RUN/ (juxel.loop.evaluate faked: no build or run).
Then juxel.loop.evaluate itself on stub benches (no build, no ngspice): both cells of CELLS, every
corner, exit 1 on a failed build or run, an unmet or undecided row of either cell, 0 when all met.
"""
import json
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

import juxel.loop
from juxel import cli, flow, loop
from juxel.spec import DEFAULT_PATH

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs"


def tree(p):
    return {q: q.stat().st_mtime_ns for q in p.rglob("*")} if p.exists() else None


@pytest.fixture
def seen(monkeypatch):
    """Fake evaluate: records its out folder, writes nothing, returns one cell at one corner."""
    outs = []

    def evaluate(spec, out, jobs=1):
        outs.append(Path(out))
        return [{"cell": "jx_setfilt_1", "sizing_source": "cells/jx_setfilt_1/start.yaml",
                 "sizing": {}, "spec": {"set": spec["set"]},
                 "figures": {"tt": dict.fromkeys(["reject_ok", "pass_ok", "width_ps", "width_pos_ps",
                                                  "width_neg_ps", "delay_ps", "energy_fj"], 1.0)},
                 "rows": {"tt": {"setfilt_width": spec["set"]["width_ps"] != 700}},
                 "notes": {}, "failures": {}}]
    monkeypatch.setattr(juxel.loop, "evaluate", evaluate)
    return outs


@pytest.mark.parametrize("text", ["set: {width_ps: [800\n", "set: {width_ps: -1}\n",
                                  "nokit: 1\n"])
def test_spec_fault_exits_2_writes_nothing(tmp_path, seen, capsys, text):
    spec = tmp_path / "bad.yaml"
    spec.write_text(text)
    before = tree(RUNS)
    assert cli.main(["loop", str(spec)]) == 2
    assert tree(RUNS) == before
    assert seen == []
    assert capsys.readouterr().err.startswith("spec: ")


def test_user_spec_works_in_runs(tmp_path, seen, capsys):
    spec = tmp_path / "w700.yaml"
    spec.write_text("set: {width_ps: 700}\n")
    assert cli.main(["loop", str(spec)]) == 1   # the fake result has an unmet row
    (out,) = seen
    assert out.parent == RUNS and out != ROOT / "build"
    got = capsys.readouterr()
    assert "UNMET setfilt_width" in got.out
    assert "loop: jx_setfilt_1 tt: setfilt_width unmet" in got.err


@pytest.mark.parametrize("text", [None, ""])
def test_default_spec_works_in_build(tmp_path, seen, text):
    spec = DEFAULT_PATH if text is None else tmp_path / "empty.yaml"
    if text is not None:
        spec.write_text(text)
    assert cli.main(["loop", str(spec)]) == 0
    assert seen == [ROOT / "build"]


# --- evaluate on stub benches ----------------------------------------------------------------
SETFILT_OK = {"reject_peak_mv": 20.0, "reject_ok": 1, "pass_ok": 1, "width_pos_ps": 1254.0,
              "width_neg_ps": 1345.0, "width_ps": 1254.0, "search_upper_ps": 2400.0,
              "delay_ps": 1200.0, "energy_fj": 30.0}
DICELAT_OK = {"seu_flips": 0, "seu_unmoved": 12, "seu_hits": 230, "d_q_ps": 150.0,
              "gate_q_ps": 160.0, "write_energy_fj": 20.0}


@pytest.fixture
def stubs(tmp_path, monkeypatch):
    """The project root moved to tmp_path (so the default spec works in tmp_path/build), a thread
    pool standing in for the process pool, a fake build, and per-cell, per-corner stub figures:
    stubs[cell][corner] = dict (figures) or Exception (the run raises it)."""
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(loop, "Executor", ThreadPoolExecutor)
    monkeypatch.setattr(loop.sz, "source", lambda cell: tmp_path / "cells" / cell / "start.yaml")
    monkeypatch.setattr(loop.sz, "load", lambda cell: {"w": 1.0})
    built = []

    def build(cell, sizing, out, src):
        built.append(cell)
        if isinstance(figs.get(("build", cell)), Exception):
            raise figs[("build", cell)]
        return {"pex": Path(out) / "pex" / f"{cell}.spice"}
    monkeypatch.setattr(flow, "build", build)
    figs = {cell: {c: dict(ok) for c in ("tt", "ss", "ff")}
            for cell, ok in (("jx_setfilt_1", SETFILT_OK), ("jx_dicelat_1", DICELAT_OK))}
    calls = []

    def stub(cell):
        def bench(corner, netlist, folder, spec):
            calls.append((cell, corner["name"], Path(folder)))
            assert Path(folder).is_dir() and Path(netlist).name == f"{cell}.spice"
            got = figs[cell][corner["name"]]
            if isinstance(got, Exception):
                raise got
            return got
        return bench
    for cell in loop.CELLS:
        monkeypatch.setitem(loop.FAMILIES, cell, replace(loop.FAMILIES[cell], bench=stub(cell)))
    figs["calls"], figs["built"] = calls, built
    return figs


def run_loop(capsys, jobs="3"):
    rc = cli.main(["loop", str(DEFAULT_PATH), "--jobs", jobs])
    return rc, capsys.readouterr()


def test_all_met_exits_0_both_tables(stubs, tmp_path, capsys):
    rc, got = run_loop(capsys)
    assert rc == 0, got.err
    assert sorted(stubs["built"]) == sorted(loop.CELLS)
    assert sorted((c, k) for c, k, _ in stubs["calls"]) == sorted(
        (c, k) for c in loop.CELLS for k in ("tt", "ss", "ff"))
    # one run folder a run
    assert len({f for _, _, f in stubs["calls"]}) == 6
    assert "jx_setfilt_1 (cells/jx_setfilt_1/start.yaml)" in got.out
    assert "jx_dicelat_1 (cells/jx_dicelat_1/start.yaml)" in got.out
    for c in ("tt", "ss", "ff"):
        assert f"{c}: all jx_setfilt_1 rows met" in got.out
        assert f"{c}: all jx_dicelat_1 rows met (dicelat_seu)" in got.out
    for cell in loop.CELLS:
        r = json.loads((tmp_path / "build" / "loop" / f"{cell}.json").read_text())
        assert list(r["rows"]) == ["tt", "ss", "ff"] and r["failures"] == {}
        assert all(v is True for rows in r["rows"].values() for v in rows.values())
    assert got.err == ""


@pytest.mark.parametrize("cell", loop.CELLS)
def test_bench_fails_exits_1(stubs, tmp_path, capsys, cell):
    stubs[cell]["ss"] = RuntimeError("ngspice exited 1: fake.log")
    rc, got = run_loop(capsys)
    assert rc == 1
    assert f"loop: {cell} ss: FAIL RuntimeError: ngspice exited 1: fake.log" in got.err
    assert "ss: FAIL RuntimeError" in got.out
    other = [c for c in loop.CELLS if c != cell][0]
    assert f"tt: all {other} rows met" in got.out and f"ss: all {other} rows met" in got.out
    r = json.loads((tmp_path / "build" / "loop" / f"{cell}.json").read_text())
    assert "ss" not in r["figures"] and all(v is None for v in r["rows"]["ss"].values())


@pytest.mark.parametrize("cell", loop.CELLS)
def test_build_fails_exits_1(stubs, capsys, cell):
    stubs[("build", cell)] = RuntimeError("kpex: Netlists don't match")
    rc, got = run_loop(capsys)
    assert rc == 1
    assert f"loop: {cell} build: FAIL RuntimeError: kpex" in got.err
    assert not any(c == cell for c, _, _ in stubs["calls"])      # no bench on a failed build
    assert f"build: FAIL RuntimeError" in got.out


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_dicelat_one_flip_exits_1(stubs, capsys, corner):
    stubs["jx_dicelat_1"][corner]["seu_flips"] = 1
    rc, got = run_loop(capsys)
    assert rc == 1
    assert f"loop: jx_dicelat_1 {corner}: dicelat_seu unmet" in got.err
    assert f"{corner}: UNMET dicelat_seu" in got.out
    assert "all jx_setfilt_1 rows met" in got.out


@pytest.mark.parametrize("bad", [{"seu_hits": 0}, {"seu_flips": "0"}, {"seu_flips": None},
                                 {"seu_hits": float("nan")}])
def test_dicelat_undecided_or_garbled_exits_1(stubs, capsys, bad):
    stubs["jx_dicelat_1"]["ss"].update(bad)
    rc, got = run_loop(capsys)
    assert rc == 1
    assert "jx_dicelat_1 ss:" in got.err


def test_dicelat_missing_figure_exits_1(stubs, capsys):
    del stubs["jx_dicelat_1"]["tt"]["seu_flips"]
    rc, got = run_loop(capsys)
    assert rc == 1
    assert "jx_dicelat_1 tt: FAIL garbled figures: no figure seu_flips" in got.err


def test_setfilt_unmet_width_exits_1(stubs, capsys):
    stubs["jx_setfilt_1"]["ff"].update(width_ps=799.9, width_pos_ps=799.9)
    rc, got = run_loop(capsys)
    assert rc == 1
    assert "loop: jx_setfilt_1 ff: setfilt_width unmet" in got.err


def test_setfilt_above_upper_not_a_number(stubs, capsys):
    """A "> upper" width (both polarities clipped): the table prints "> 2400", the width row is met
    (2400 ps >= 800 ps), the pass row is not (the pass pulse was rejected): exit 1."""
    stubs["jx_setfilt_1"]["ss"].update(width_ps=None, width_pos_ps=None, width_neg_ps=None,
                                       pass_ok=0)
    rc, got = run_loop(capsys)
    assert rc == 1
    line = next(ln for ln in got.out.splitlines() if ln.startswith("ss ") and "> 2400" in ln)
    assert line.count("> 2400") == 3
    assert got.err.strip().splitlines() == ["loop: jx_setfilt_1 ss: setfilt_pass unmet"]


def test_dicelat_injection_from_spec(monkeypatch, tmp_path):
    """bench_dicelat hands the spec's injection keys to the bench, whatever the environment holds,
    and leaves the environment as it was."""
    from juxel.benches import dicelat
    seen = {}

    def measure(cell, head, netlist, vdd, folder, injection=None):
        seen["inj"] = injection
        return {"seu_flips": 0}, ["a text line"]
    monkeypatch.setattr(dicelat, "measure", measure)
    monkeypatch.delenv("SIGNOFF_INJECTION_CHARGES_FC", raising=False)
    monkeypatch.setenv("SIGNOFF_INJECTION_TAU_RISE_PS", "7")
    spec = {"injection": {"tau_rise_ps": 10.0, "tau_fall_ps": 150.0, "charges_fc": [5.0, 50.0]}}
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp_c": 25}
    assert loop.bench_dicelat(corner, "x.spice", tmp_path, spec) == {"seu_flips": 0}
    tr, tf, q = seen["inj"]
    assert (tr, tf, q) == (pytest.approx(10e-12), pytest.approx(150e-12), [5.0, 50.0])
    assert os.environ["SIGNOFF_INJECTION_TAU_RISE_PS"] == "7"
    assert "SIGNOFF_INJECTION_CHARGES_FC" not in os.environ
    assert (tmp_path / "dicelat.txt").read_text() == "a text line\n"
