"""juxel.benches.spice (ngspice runs), juxel.benches.setfilt (bisection, least width, main) and
juxel.loop.verdicts. The spice decks are an RC (1 kOhm, 1 pF: tau 1 ns) with no kit models; the
setfilt cases use a fake pulse, so no ngspice run is made for them.
"""
from pathlib import Path

import pytest

from juxel import loop
from juxel.benches import setfilt, spice

RC = """* rc: 1 kOhm, 1 pF
R1 in out 1k
C1 out 0 1p
V1 in 0 PULSE(0 1 0 1p 1p 10n 20n)
.tran 10p 5n
.control
run
meas tran tr when v(out)=0.5 cross=1
meas tran vfin find v(out) at=5n
{extra}
.endc
.end
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder whose .spiceinit loads no kit models; not under signoff."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


def test_rc_figures(folder):
    f = spice.run(RC.format(extra=""), folder, "rc", ["tr", "vfin"])
    assert f["tr"] == pytest.approx(0.6931e-9, rel=0.01)     # tau ln 2
    assert f["vfin"] == pytest.approx(0.9933, rel=0.01)      # 1 - exp(-5)
    assert (folder / "rc.log").is_file()


def test_failed_measure_raises(folder):
    with pytest.raises(spice.SimError):
        spice.run(RC.format(extra="meas tran never when v(out)=2 cross=1"), folder, "rc")


@pytest.mark.parametrize("bad", [
    ".tarn 10p 5n",          # misspelt analysis: ngspice exits 1
    "R2 in out",             # resistor with no value: ngspice ignores the line and exits 0
])
def test_syntax_error_raises(folder, bad):
    deck = RC.format(extra="").replace("C1 out 0 1p", f"C1 out 0 1p\n{bad}")
    with pytest.raises(spice.SimError):
        spice.run(deck, folder, "rc")


def test_missing_figure_raises(folder):
    with pytest.raises(spice.SimError, match="nothere"):
        spice.run(RC.format(extra=""), folder, "rc", ["tr", "nothere"])


def test_no_ngspice_raises(folder, monkeypatch):
    empty = folder / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SimError, match="not on PATH"):
        spice.run(RC.format(extra=""), folder, "rc")


def bench(tmp_path, monkeypatch, reject_up_to):
    """A Bench whose pulse rejects a pulse of width <= reject_up_to[pol] (s) and passes any other."""
    b = setfilt.Bench("* no header", tmp_path / "none.spice", 1.2, tmp_path)

    def pulse(width, pol, timing=False):
        rejected = width <= reject_up_to[pol]
        f = {"ystart": 0.0, "yext": 0.0 if rejected else 1.2,
             "tda": 1e-9, "tdy": 1.1e-9, "tdb": 11e-9, "tdz": 11.2e-9, "eq": -10e-15}
        return not rejected, rejected, f
    monkeypatch.setattr(b, "pulse", pulse)
    return b


@pytest.mark.parametrize("thr", [1e-12, 1.2e-9, 2.4e-9 - 1e-12])
def test_width_bisection(tmp_path, monkeypatch, thr):
    hi = 2.4e-9
    w = bench(tmp_path, monkeypatch, {1: thr, -1: thr}).width(1, hi)
    assert thr - hi / 2**setfilt.BISECT < w <= thr


def test_width_zero_when_followed(tmp_path, monkeypatch):
    assert bench(tmp_path, monkeypatch, {1: -1.0, -1: -1.0}).width(1, 2.4e-9) == 0.0


@pytest.mark.parametrize("pos, neg", [(900e-12, 850e-12), (850e-12, 900e-12)])
def test_measure_least_width(tmp_path, monkeypatch, pos, neg):
    out = setfilt.measure(bench(tmp_path, monkeypatch, {1: pos, -1: neg}), 800e-12, 3.0)
    step = 2400.0 / 2**setfilt.BISECT
    assert pos * 1e12 - step < out["width_pos_ps"] <= pos * 1e12
    assert neg * 1e12 - step < out["width_neg_ps"] <= neg * 1e12
    assert out["width_ps"] == min(out["width_pos_ps"], out["width_neg_ps"])
    assert out["width_ps"] < 850.0 + 1e-9
    assert out["reject_ok"] == 1 and out["pass_ok"] == 1


SPEC = {"set": {"width_ps": 800.0, "pass_factor": 3.0}}
GOOD = {"reject_ok": 1, "pass_ok": 1, "width_ps": 800.0}


def test_verdict_width_limit():
    assert loop.verdicts(SPEC, {"tt": GOOD})["tt"] == {
        "setfilt_reject": True, "setfilt_pass": True, "setfilt_width": True}
    assert loop.verdicts(SPEC, {"tt": dict(GOOD, width_ps=799.9)})["tt"]["setfilt_width"] is False


def test_verdict_reject_pass():
    assert loop.verdicts(SPEC, {"tt": dict(GOOD, reject_ok=0)})["tt"]["setfilt_reject"] is False
    assert loop.verdicts(SPEC, {"tt": dict(GOOD, pass_ok=0)})["tt"]["setfilt_pass"] is False


def test_verdicts_per_corner():
    v = loop.verdicts(SPEC, {"tt": GOOD, "ss": dict(GOOD, width_ps=700.0), "ff": GOOD})
    assert all(v["tt"].values()) and all(v["ff"].values())
    assert v["ss"]["setfilt_width"] is False
    v = loop.verdicts(SPEC, {"tt": dict(GOOD, width_ps=700.0), "ss": GOOD})
    assert v["tt"]["setfilt_width"] is False and all(v["ss"].values())


def test_main_sim_error_exits_1(tmp_path, monkeypatch, capsys):
    (tmp_path / "head.spice").write_text("* header\n")
    (tmp_path / "cell.spice").write_text("* netlist\n")
    for k, v in {"SIGNOFF_HEADER": tmp_path / "head.spice", "SIGNOFF_NETLIST": tmp_path / "cell.spice",
                 "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": tmp_path, "SIGNOFF_SET_WIDTH_PS": "800",
                 "SIGNOFF_SET_PASS_FACTOR": "3"}.items():
        monkeypatch.setenv(k, str(v))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)

    def fail(*a, **k):
        raise spice.SimError("fake run failed")
    monkeypatch.setattr(spice, "run", fail)
    assert setfilt.main() == 1
    r = capsys.readouterr()
    assert "setfilt: FAIL: fake run failed" in r.err and r.out == ""


def test_main_without_header_exits_2(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "cell.spice")
    assert setfilt.main() == 2
