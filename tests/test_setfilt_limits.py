"""Bench setfilt's pass at the Liberty's limits: the limits read from a Liberty, the pulses that
judge them, and main's choice of the corner's Liberty. No ngspice run is made."""
import re
from pathlib import Path

import pytest

from juxel.benches import setfilt, spice

CASE = Path(__file__).parent / "cases" / "setfilt_limits.lib"
MV = 1e-3


def lib(tmp_path, *edits):
    """The case Liberty with (old, new) text edits, written to tmp_path."""
    text = CASE.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    p = tmp_path / "edited.lib"
    p.write_text(text)
    return p


# READING THE LIMITS

def test_limits_of_the_case():
    m = setfilt.liberty_limits(CASE)
    assert m.slew == pytest.approx(1.263e-9)
    assert m.edge == pytest.approx(1.263e-9 / 0.6)      # 20-80 % of a straight ramp
    assert m.cload == pytest.approx(108e-15)


def test_limits_follow_thresholds_derate_and_units(tmp_path):
    p = lib(tmp_path, ('time_unit : "1ns"', 'time_unit : "1ps"'),
            ("default_max_transition : 1.263", "default_max_transition : 1263"),
            ("max_transition : 1.263;\n    }", "max_transition : 900;\n    }"),
            ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)"),
            ("max_capacitance : 0.108", "max_capacitance : 50"),
            ("slew_derate_from_library : 1", "slew_derate_from_library : 0.5"),
            ("lower_threshold_pct_fall : 20", "lower_threshold_pct_fall : 10"),
            ("lower_threshold_pct_rise : 20", "lower_threshold_pct_rise : 10"),
            ("upper_threshold_pct_fall : 80", "upper_threshold_pct_fall : 90"),
            ("upper_threshold_pct_rise : 80", "upper_threshold_pct_rise : 90"))
    m = setfilt.liberty_limits(p)
    assert m.slew == pytest.approx(900e-12)
    assert m.edge == pytest.approx(900e-12 * 0.5 / 0.8)
    assert m.cload == pytest.approx(50e-15)


def test_pin_transition_before_the_default(tmp_path):
    p = lib(tmp_path, ("max_transition : 1.263;\n    }", "max_transition : 0.9;\n    }"))
    assert setfilt.liberty_limits(p).slew == pytest.approx(0.9e-9)
    p = lib(tmp_path, ("      max_transition : 1.263;\n", ""))
    assert setfilt.liberty_limits(p).slew == pytest.approx(1.263e-9)


@pytest.mark.parametrize("edits, says", [
    ([("      max_transition : 1.263;\n", ""), ("  default_max_transition : 1.263;\n", "")],
     "A max_transition"),
    ([("      max_capacitance : 0.108;\n", "")], "Y max_capacitance"),
    ([("  slew_upper_threshold_pct_fall : 80;\n", "")], "slew_upper_threshold_pct_fall"),
    ([("  slew_derate_from_library : 1;\n", "")], "slew_derate_from_library"),
    ([("lower_threshold_pct_fall : 20", "lower_threshold_pct_fall : 10")], "differ"),
    ([("max_capacitance : 0.108", "max_capacitance : 0")], "unusable"),
    ([("max_capacitance : 0.108", "max_capacitance : 0.1o8")], "unreadable number"),
    ([("upper_threshold_pct_rise : 80", "upper_threshold_pct_rise : 20"),
      ("upper_threshold_pct_fall : 80", "upper_threshold_pct_fall : 20")], "unusable"),
    ([("pin (Y)", "pin (Z)")], "no pin Y"),
    ([("cell (jx_setfilt_1)", "cell (jx_other_1)")], "no cell jx_setfilt_1"),
    ([("  capacitive_load_unit (1,pf);\n", "")], "capacitive_load_unit"),
    ([("    pin (A) {", "    pin (A) {{")], "edited.lib"),
])
def test_missing_or_garbled_limits_fail(tmp_path, edits, says):
    with pytest.raises(setfilt.LimitsError, match=re.escape(says)):
        setfilt.liberty_limits(lib(tmp_path, *edits))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(setfilt.LimitsError, match="no such file"):
        setfilt.liberty_limits(tmp_path / "juxel_ss.lib")


# THE DECK

@pytest.mark.parametrize("edge", [setfilt.EDGE, 2.105e-9])
@pytest.mark.parametrize("pol", [1, -1])
def test_deck_width_between_50_points(pol, edge):
    """The PWL on A crosses VDD/2 width apart whatever the edge, and the run lasts SETTLE past the
    trailing edge's end or more."""
    vdd, width = 1.08, 2.4e-9
    d = setfilt.deck("* head", "cell.spice", vdd, width, pol, edge=edge, cload=108e-15)
    pwl = [float(x) for x in re.search(r"^VA a 0 PWL\((.*)\)$", d, re.M).group(1).split()]
    pts = list(zip(pwl[::2], pwl[1::2]))
    cross = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            cross.append(t0 + (vdd / 2 - v0) / (v1 - v0) * (t1 - t0))
    assert len(cross) == 2 and cross[1] - cross[0] == pytest.approx(width, abs=1e-15)
    assert pts[2][0] - pts[1][0] == pytest.approx(edge)
    assert pts[1][1] == (0.0 if pol > 0 else vdd)
    assert re.search(r"^CL y 0 1\.08e-13$", d, re.M)
    stop = float(re.search(r"^\.tran 5p (\S+)$", d, re.M).group(1))
    assert stop >= pts[-1][0] + setfilt.SETTLE - setfilt.EDGE - 1e-15


def test_default_deck_keeps_its_edge_and_load():
    d = setfilt.deck("* head", "cell.spice", 1.2, 800e-12, 1)
    assert "CL y 0 5e-15" in d and "PWL(0 0.0 1e-09 0.0 1.05e-09 1.2 1.8e-09 1.2 1.85e-09 0.0)" in d


# THE PULSES AT THE LIMITS

LIMITS = setfilt.Limits(1.263e-9, 2.105e-9, 108e-15)


def stub(tmp_path, monkeypatch, vdd, move, log, sample=False):
    """A Bench whose pulse is replaced: Y's extreme lies move(width, pol, edge, cload) (V) off its
    rail towards the other one; log gets (width, pol, edge, cload) of every pulse."""
    def run(deck, folder, name, want=()):
        width, pol, edge, cload = deck
        log.append(deck)
        rail = 0.0 if pol > 0 else vdd
        return {"ystart": rail, "yext": rail + pol * move(width, pol, edge, cload),
                "tda": 1e-9, "tdy": 1.1e-9, "tdb": 11e-9, "tdz": 11.2e-9, "eq": -10e-15}
    monkeypatch.setattr(setfilt, "deck", lambda head, netlist, vdd, width, pol, timing=False,
                        edge=setfilt.EDGE, cload=setfilt.CLOAD: (width, pol, edge, cload))
    monkeypatch.setattr(spice, "run", run)
    return setfilt.Bench("* no header", tmp_path / "none.spice", vdd, tmp_path, sample)


def filter_like(vdd, held=None, offset=0.0):
    """Y follows pulses over 1000 ps fully and rejects shorter ones; at the limits the polarity
    held ends offset (V) off 0.9 VDD."""
    def move(width, pol, edge, cload):
        if edge == LIMITS.edge and pol == held:
            return 0.9 * vdd + offset
        return vdd if width > 1e-9 else 0.0
    return move


@pytest.mark.parametrize("vdd", [1.08, 1.32])
@pytest.mark.parametrize("held", [1, -1])
@pytest.mark.parametrize("offset, ok", [(MV, 1), (-MV, 0)])
def test_pass_limits_at_the_band_edge(tmp_path, monkeypatch, vdd, held, offset, ok):
    """One polarity ends 1 mV either side of 0.9 VDD at the limits, the other follows: the row
    takes the worse, in both orders."""
    log = []
    out = setfilt.measure(stub(tmp_path, monkeypatch, vdd, filter_like(vdd, held, offset), log),
                          800e-12, 3.0, LIMITS)
    assert out["pass_limits_ok"] == ok and out["pass_ok"] == 1
    name = {1: "pass_limits_pos_pct", -1: "pass_limits_neg_pct"}
    assert out[name[held]] == pytest.approx((0.9 * vdd + offset) / vdd * 100)
    assert out[name[-held]] == pytest.approx(100.0)
    at_limits = [x for x in log if x[2:] == (LIMITS.edge, LIMITS.cload)]
    assert sorted(x[:2] for x in at_limits) == [(pytest.approx(2.4e-9), -1), (pytest.approx(2.4e-9), 1)]
    assert all(x[2:] == (setfilt.EDGE, setfilt.CLOAD) for x in log if x not in at_limits)


@pytest.mark.parametrize("edge, fails", [(2.4e-9, False), (2.401e-9, True)])
def test_pass_pulse_shorter_than_the_ramp_fails(tmp_path, monkeypatch, edge, fails):
    """A ramp longer than the pass pulse never lets A reach its rail: the bench fails, never a
    figure."""
    b = stub(tmp_path, monkeypatch, 1.2, filter_like(1.2), [])
    limits = setfilt.Limits(edge * 0.6, edge, 108e-15)
    if fails:
        with pytest.raises(ValueError, match="shorter than the"):
            setfilt.measure(b, 800e-12, 3.0, limits)
    else:
        assert setfilt.measure(b, 800e-12, 3.0, limits)["pass_limits_ok"] == 1


def test_no_limits_no_pulses_at_them(tmp_path, monkeypatch):
    log = []
    out = setfilt.measure(stub(tmp_path, monkeypatch, 1.2, filter_like(1.2), log), 800e-12, 3.0)
    assert not any(k.startswith("pass_limits") for k in out)
    assert all(x[2:] == (setfilt.EDGE, setfilt.CLOAD) for x in log)


def test_sample_runs_no_pulse_at_the_limits(tmp_path, monkeypatch):
    log = []
    b = stub(tmp_path, monkeypatch, 1.2, filter_like(1.2), log, sample=True)
    out = setfilt.measure(b, 800e-12, 3.0, LIMITS)
    assert set(out) == {"reject_ok", "reject_peak_mv", "pass_ok"} and len(log) == 4


# MAIN

def _env(tmp_path, monkeypatch, corner, seed=None):
    (tmp_path / "head.spice").write_text("* header\n")
    (tmp_path / "cell.spice").write_text("* netlist\n")
    for k, v in {"SIGNOFF_HEADER": tmp_path / "head.spice", "SIGNOFF_NETLIST": tmp_path / "cell.spice",
                 "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": tmp_path, "SIGNOFF_SET_WIDTH_PS": "800",
                 "SIGNOFF_SET_PASS_FACTOR": "3", "SIGNOFF_CORNER": corner}.items():
        monkeypatch.setenv(k, str(v))
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)


@pytest.mark.parametrize("corner, cap", [("ss", 50e-15), ("ff", 70e-15)])
def test_main_reads_the_corner_liberty(tmp_path, monkeypatch, capsys, corner, cap):
    for c, v in (("ss", "0.05"), ("ff", "0.07")):
        text = CASE.read_text().replace("max_capacitance : 0.108", f"max_capacitance : {v}")
        (tmp_path / f"juxel_{c}.lib").write_text(text)
    monkeypatch.setattr(setfilt, "LIB", str(tmp_path / "juxel_{corner}.lib"))
    _env(tmp_path, monkeypatch, corner)
    log = []
    stub(tmp_path, monkeypatch, 1.2, filter_like(1.2), log)
    assert setfilt.main() == 0
    figs = dict(spice.FIG.findall(capsys.readouterr().out))
    assert figs["pass_limits_ok"] == "1"
    loads = [x[3] for x in log if x[2] == LIMITS.edge]
    assert len(loads) == 2 and loads == [pytest.approx(cap)] * 2


def test_main_without_the_liberty_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(setfilt, "LIB", str(tmp_path / "juxel_{corner}.lib"))
    _env(tmp_path, monkeypatch, "ss")
    stub(tmp_path, monkeypatch, 1.2, filter_like(1.2), [])
    assert setfilt.main() == 1
    r = capsys.readouterr()
    assert "setfilt: FAIL:" in r.err and "juxel_ss.lib: no such file" in r.err and r.out == ""


def test_main_sample_reads_no_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(setfilt, "LIB", str(tmp_path / "juxel_{corner}.lib"))
    _env(tmp_path, monkeypatch, "tt", seed="7")
    stub(tmp_path, monkeypatch, 1.2, filter_like(1.2), [])
    assert setfilt.main() == 0
    assert "pass_limits" not in capsys.readouterr().out
