"""`juxel loop SPEC` (juxel.cli, in-process): a spec fault exits 2 and writes nothing; the default
spec works in build/, any other in build/runs/RUN/. juxel.loop.evaluate is faked: no build or run.
"""
from pathlib import Path

import pytest

import juxel.loop
from juxel import cli
from juxel.spec import DEFAULT_PATH

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs"


def tree(p):
    return {q: q.stat().st_mtime_ns for q in p.rglob("*")} if p.exists() else None


@pytest.fixture
def seen(monkeypatch):
    """Fake evaluate: records its out folder, writes nothing, returns a one-corner result."""
    outs = []

    def evaluate(spec, out, jobs=1):
        outs.append(Path(out))
        return {"cell": "jx_setfilt_1", "sizing_source": "cells/jx_setfilt_1/start.yaml",
                "sizing": {}, "set": spec["set"],
                "figures": {"tt": dict.fromkeys(["reject_ok", "pass_ok", "width_ps", "width_pos_ps",
                                                 "width_neg_ps", "delay_ps", "energy_fj"], 1.0)},
                "rows": {"tt": {"setfilt_width": spec["set"]["width_ps"] != 700}}}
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
    assert "UNMET setfilt_width" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, ""])
def test_default_spec_works_in_build(tmp_path, seen, text):
    spec = DEFAULT_PATH if text is None else tmp_path / "empty.yaml"
    if text is not None:
        spec.write_text(text)
    assert cli.main(["loop", str(spec)]) == 0
    assert seen == [ROOT / "build"]
