"""juxel.spec and `juxel spec FILE`: defaults, merge, and one case just past each rule."""
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from juxel.spec import DEFAULT_PATH, SpecError, load_spec, spec_hash, spec_is_default

ROOT = Path(__file__).resolve().parent.parent


def run_cli(tmp_path, text, name="user.yaml"):
    """Write `text` (None: no file) to tmp_path/name and run `python -m juxel spec` there."""
    if text is not None:
        (tmp_path / name).write_text(text)
    before = {p: p.stat().st_mtime_ns for p in tmp_path.rglob("*")}
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    r = subprocess.run([sys.executable, "-m", "juxel", "spec", name], cwd=tmp_path, env=env,
                       capture_output=True, text=True, timeout=120)
    after = {p: p.stat().st_mtime_ns for p in tmp_path.rglob("*")}
    return r, before == after


def write(tmp_path, text):
    p = tmp_path / "user.yaml"
    p.write_text(text)
    return p


def test_default_resolves():
    spec = load_spec(DEFAULT_PATH)
    assert spec["slice"]["pitch_um"] == 110.4
    assert spec["counter"]["depth"] == 8
    assert [c["name"] for c in spec["corners"]] == ["tt", "ss", "ff"]
    assert spec["injection"]["charges_fc"] == [10, 30, 100, 300, 1000]
    assert spec_is_default(spec)


def test_empty_file_is_default(tmp_path):
    assert spec_is_default(load_spec(write(tmp_path, "")))


def test_partial_spec_merges(tmp_path):
    spec = load_spec(write(tmp_path, "counter: {depth: 4}\nset: {width_ps: 500}\n"))
    assert spec["counter"]["depth"] == 4
    assert spec["set"] == {"width_ps": 500.0, "pass_factor": 3.0}
    assert spec["slice"]["pitch_um"] == 110.4
    assert not spec_is_default(spec)


def test_corners_replace_whole(tmp_path):
    spec = load_spec(write(tmp_path, "corners:\n  - {name: slow, process: ss, vdd: 1.08, temp_c: 125}\n"))
    assert spec["corners"] == [{"name": "slow", "process": "ss", "vdd": 1.08, "temp_c": 125.0}]


def test_cli_prints_resolved_spec(tmp_path):
    r, unchanged = run_cli(tmp_path, "counter: {depth: 4}\n")
    assert r.returncode == 0, r.stderr
    assert r.stderr == ""
    out = yaml.safe_load(r.stdout)
    assert out["counter"]["depth"] == 4 and out["loop"] == {"seed": 1, "evaluations": 48}
    assert unchanged


def test_spec_hash():
    a = load_spec(DEFAULT_PATH)
    b = load_spec(DEFAULT_PATH)
    b["loop"]["seed"] = 2
    keys = ["slice.pitch_um", "corners", "injection"]
    assert spec_hash(a, keys) == spec_hash(b, keys) == spec_hash(b, list(reversed(keys)))
    assert spec_hash(a, keys + ["loop.seed"]) != spec_hash(b, keys + ["loop.seed"])
    assert len(spec_hash(a, keys)) == 64
    with pytest.raises(KeyError):
        spec_hash(a, ["slice.nope"])


# (spec text, key, value as printed, words of the rule)
FAILS = [
    ("slice: {pitch_um: 110.41}", "slice.pitch_um", "110.41", "multiple of 0.48"),
    ("slice: {pitch_um: 0}", "slice.pitch_um", "0.0", "> 0"),
    ("slice: {pitch_um: -0.48}", "slice.pitch_um", "-0.48", "> 0"),
    ("slice: {height_um: 3.79}", "slice.height_um", "3.79", "template height 3.78"),
    ("slice: {height_um: 3.77}", "slice.height_um", "3.77", "template height 3.78"),
    ("counter: {depth: 1}", "counter.depth", "1", "2 to 16"),
    ("counter: {depth: 17}", "counter.depth", "17", "2 to 16"),
    ("counter: {depth: 8.0}", "counter.depth", "8.0", "integer"),
    ("counter: {depth: true}", "counter.depth", "true", "integer"),
    ("set: {width_ps: 0}", "set.width_ps", "0.0", "> 0"),
    ("set: {pass_factor: 1.0}", "set.pass_factor", "1.0", "> 1"),
    ("set: {pass_factor: true}", "set.pass_factor", "true", "number"),
    ("clock: {rate_mhz: 0}", "clock.rate_mhz", "0.0", "> 0"),
    ("clock: {rate_mhz: .nan}", "clock.rate_mhz", "NaN", "finite"),
    ("area: {slice_budget_um2: 0}", "area.slice_budget_um2", "0.0", "> 0"),
    ("corners: []", "corners", "[]", "non-empty"),
    ("corners: [{name: tt, process: xx, vdd: 1.2, temp_c: 25}]", "corners[0].process", "xx",
     "one of tt ss ff sf fs"),
    ("corners: [{name: a, process: tt, vdd: 1.2, temp_c: 25}, {name: a, process: ss, vdd: 1.08, temp_c: 125}]",
     "corners[1].name", "a", "duplicate"),
    ("corners: [{name: 1a, process: tt, vdd: 1.2, temp_c: 25}]", "corners[0].name", "1a", "identifier"),
    ("corners: [{name: tt, process: tt, vdd: 0, temp_c: 25}]", "corners[0].vdd", "0.0", "> 0"),
    ("corners: [{name: tt, process: tt, vdd: 1.2}]", "corners[0].temp_c", "(missing)", "required"),
    ("corners: [{name: tt, process: tt, vdd: 1.2, temp_c: 25, extra: 1}]", "corners[0].extra", "1",
     "unknown key"),
    ("corners: [{name: tt, process: tt, vdd: 1.2, temp_c: hot}]", "corners[0].temp_c", "hot", "number"),
    ("injection: {tau_rise_ps: 0}", "injection.tau_rise_ps", "0.0", "> 0"),
    ("injection: {tau_fall_ps: 20}", "injection.tau_fall_ps", "20.0", "> injection.tau_rise_ps"),
    ("injection: {tau_rise_ps: 201}", "injection.tau_fall_ps", "200.0", "> injection.tau_rise_ps"),
    ("injection: {charges_fc: [10, 30, 30]}", "injection.charges_fc[2]", "30.0", "strictly increasing"),
    ("injection: {charges_fc: [30, 10]}", "injection.charges_fc[1]", "10.0", "strictly increasing"),
    ("injection: {charges_fc: [0, 10]}", "injection.charges_fc[0]", "0.0", "> 0"),
    ("injection: {charges_fc: []}", "injection.charges_fc", "[]", "non-empty"),
    ("injection: {charges_fc: 10}", "injection.charges_fc", "10", "must be a list"),
    ("loop: {seed: -1}", "loop.seed", "-1", ">= 0"),
    ("loop: {evaluations: 0}", "loop.evaluations", "0", ">= 1"),
    ("loop: {seed: false}", "loop.seed", "false", "integer"),
    ("loop: {evaluations: 48.5}", "loop.evaluations", "48.5", "integer"),
    ("bogus: 1", "bogus", "1", "unknown key"),
    ("slice: {pitch: 110.4}", "slice.pitch", "110.4", "unknown key"),
    ("slice: {pitch_um: wide}", "slice.pitch_um", "wide", "must be a number"),
    ("slice: 110.4", "slice", "110.4", "must be a mapping"),
    ("corners: {name: tt, process: tt, vdd: 1.2, temp_c: 25}", "corners",
     '{"name": "tt", "process": "tt", "vdd": 1.2, "temp_c": 25}', "must be a list"),
    ("slice: {pitch_um: 110.4, pitch_um: 120}", "file", "user.yaml", "duplicate key"),
]


@pytest.mark.parametrize("text,key,value,rule", FAILS, ids=[f[1] + "=" + f[2] for f in FAILS])
def test_rule_fails_with_one_line(tmp_path, text, key, value, rule):
    r, unchanged = run_cli(tmp_path, text + "\n")
    assert r.returncode == 2
    assert r.stdout == ""
    lines = r.stderr.splitlines()
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith(f"spec: {key} = {value}: "), lines[0]
    assert rule in lines[0].split(f"= {value}: ", 1)[1], lines[0]
    assert unchanged
    with pytest.raises(SpecError):
        load_spec(tmp_path / "user.yaml")


PASSES = [
    "slice: {pitch_um: 0.48}",
    "slice: {pitch_um: 110.88}",
    "slice: {height_um: 3.78}",
    "counter: {depth: 2}",
    "counter: {depth: 16}",
    "set: {pass_factor: 1.01}",
    "set: {width_ps: 0.001}",
    "clock: {rate_mhz: 0.001}",
    "corners: [{name: sf_hot, process: sf, vdd: 1, temp_c: -40.5}, {name: fs, process: fs, vdd: 1.2, temp_c: 0}]",
    "injection: {tau_rise_ps: 20, tau_fall_ps: 20.001, charges_fc: [0.1, 0.2]}",
    "loop: {seed: 0, evaluations: 1}",
]


@pytest.mark.parametrize("text", PASSES)
def test_value_just_inside_passes(tmp_path, text):
    r, unchanged = run_cli(tmp_path, text + "\n")
    assert r.returncode == 0, r.stderr
    assert r.stderr == ""
    assert unchanged


@pytest.mark.parametrize("text,key,rule", [
    ("slice: {pitch_um: [110.4\n", "file", "not valid YAML"),
    ("slice:\n  pitch_um: 1\n bad: 2\n", "file", "not valid YAML"),
    ("- 1\n- 2\n", "top level", "must be a mapping"),
    ("just a string\n", "top level", "must be a mapping"),
])
def test_garbled_or_not_a_mapping(tmp_path, text, key, rule):
    r, unchanged = run_cli(tmp_path, text)
    assert r.returncode == 2 and r.stdout == ""
    lines = r.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"spec: {key} = ") and rule in lines[0], r.stderr
    assert unchanged


def test_missing_file(tmp_path):
    r, unchanged = run_cli(tmp_path, None, name="absent.yaml")
    assert r.returncode == 2 and r.stdout == ""
    assert r.stderr.splitlines() == ["spec: file = absent.yaml: no such file"]
    assert unchanged
    assert list(tmp_path.iterdir()) == []
