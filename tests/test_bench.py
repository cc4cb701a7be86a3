"""juxel.benches.spice (ngspice runs), juxel.benches.setfilt (bisection, least width, main) and
juxel.loop.verdicts. The spice decks are an RC (1 kOhm, 1 pF: tau 1 ns) with no kit models; the
setfilt cases use a fake pulse or fake ngspice figures, so no ngspice run is made for them.
"""
import re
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


def test_rc_figures(folder):
    f = spice.run(RC.format(extra=""), folder, "rc", ["tr", "vfin"])
    assert f["tr"] == pytest.approx(0.6931e-9, rel=0.01)     # tau ln 2
    assert f["vfin"] == pytest.approx(0.9933, rel=0.01)      # 1 - exp(-5)
    assert (folder / "rc.log").is_file()


def test_failed_measure_raises(folder):
    with pytest.raises(spice.SimError):
        spice.run(RC.format(extra="meas tran never when v(out)=2 cross=1"), folder, "rc")


@pytest.mark.parametrize("meas, failed", [
    ("meas tran never when v(out)=2 cross=1", {"never": "v(out)"}),
    ("meas tran late trig v(in) val=0.5 rise=1 targ v(out) val=0.5 td=6n rise=1", {"late": "v(out)"}),
    ("meas tran early trig v(in) val=2 rise=1 targ v(out) val=0.5 rise=1", {"early": "v(in)"}),
])
def test_crossing_that_never_comes_is_a_measure_error(folder, meas, failed):
    with pytest.raises(spice.MeasureError) as e:
        spice.run(RC.format(extra=meas), folder, "rc")
    assert e.value.failed == failed


@pytest.mark.parametrize("extra", [
    "meas tran past find v(out) at=9n",                       # past the run's end: a deck fault
    "meas tran none when v(nothere)=0.5 cross=1",             # no such vector
    "meas tran odd frob v(out)",                              # no such function
    "meas tran never when v(out)=2 cross=1\nmeas tran past find v(out) at=9n",
])
def test_other_measure_fault_is_no_measure_error(folder, extra):
    with pytest.raises(spice.SimError) as e:
        spice.run(RC.format(extra=extra), folder, "rc")
    assert not isinstance(e.value, spice.MeasureError)


def test_abort_named_before_the_measure_it_spoilt(fake_ngspice, folder):
    fake_ngspice("doAnalyses: TRAN:  Timestep too small; time = 1e-14, timestep = 0\n"
                 "tran simulation(s) aborted\n"
                 "meas tran never when v(out)=2 cross=1 failed!\n"
                 "Error: measure  never  when(WHEN) : out of interval\n")
    with pytest.raises(spice.SimError, match="Timestep too small") as e:
        spice.run(RC.format(extra=""), folder, "rc")
    assert not isinstance(e.value, spice.MeasureError)


def test_dropped_line_named_before_the_measure_it_spoilt(folder):
    deck = RC.format(extra="meas tran never when v(out)=2 cross=1").replace("R1 in out 1k", "R1 in out")
    with pytest.raises(spice.SimError, match="not a valid") as e:
        spice.run(deck, folder, "rc")
    assert not isinstance(e.value, spice.MeasureError)


def test_line_of_unusual_leading_characters_raises(folder):
    deck = RC.format(extra="").replace("C1 out 0 1p", "C1 out 0 1p\n%% R2 in out 1k")
    with pytest.raises(spice.SimError):
        spice.run(deck, folder, "rc")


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


ABORT_DECK = Path(__file__).parent / "cases" / "ngspice_abort.sp"
CLEAN = "Circuit: * rc\n\ntr = 6.931e-10\n\nngspice-45 done\n"


def test_real_abort_raises(folder):
    """ngspice 45 exits 0 after this deck's abort."""
    with pytest.raises(spice.SimError, match="(?i)timestep too small|aborted"):
        spice.run(ABORT_DECK.read_text(), folder, "abort")
    log = (folder / "abort.log").read_text()
    assert "doAnalyses: TRAN:  Timestep too small" in log and "tran simulation(s) aborted" in log


def test_abort_line_raises(folder, fake_ngspice, abort_line):
    fake_ngspice(CLEAN.replace("\n\nngspice", f"\n{abort_line}\nngspice"))
    with pytest.raises(spice.SimError, match=re.escape(abort_line.strip())):
        spice.run(RC.format(extra=""), folder, "rc", ["tr"])


def test_clean_fake_run_passes(folder, fake_ngspice):
    fake_ngspice(CLEAN)
    assert spice.run(RC.format(extra=""), folder, "rc", ["tr"]) == {"tr": 6.931e-10}


def test_fake_run_exit_status_raises(folder, fake_ngspice):
    fake_ngspice(CLEAN, status=1)
    with pytest.raises(spice.SimError, match="exited 1"):
        spice.run(RC.format(extra=""), folder, "rc", ["tr"])


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",  # the operating point still found by a later way
    "Note: Transient op finished successfully",
    "tr = 6.931e-10",
    "BISECT 0 lo 1e-10 hi 2e-10",
])
def test_faults_pass_the_lines_of_a_run(line):
    assert spice.faults(line) == []


def test_run_fails_on_any_failed_line(folder, fake_ngspice):
    fake_ngspice(CLEAN.replace("\n\nngspice", "\nWarning: Dynamic gmin stepping failed\nngspice"))
    with pytest.raises(spice.SimError, match="gmin stepping failed"):
        spice.run(RC.format(extra=""), folder, "rc", ["tr"])


def test_faults_in_the_log_order():
    log = "x = 1\ntran simulation(s) aborted\nError: no such vector\n"
    assert spice.faults(log) == ["tran simulation(s) aborted", "Error: no such vector"]


def bench(tmp_path, monkeypatch, reject_up_to, log=None):
    """A Bench whose pulse rejects a pulse of width <= reject_up_to[pol] (s) and passes any other;
    log, a list, gets (width, pol) of every pulse run."""
    b = setfilt.Bench("* no header", tmp_path / "none.spice", 1.2, tmp_path)

    def pulse(width, pol, timing=False):
        if log is not None:
            log.append((width, pol))
        rejected = width <= reject_up_to[pol]
        f = {"ystart": 0.0, "yext": 0.0 if rejected else 1.2,
             "tda": 1e-9, "tdy": 1.1e-9, "tdb": 11e-9, "tdz": 11.2e-9, "eq": -10e-15}
        return not rejected, rejected, f
    monkeypatch.setattr(b, "pulse", pulse)
    return b


U = 4.8e-9                               # 2 x the pass pulse of 800 ps x 3
LIMITS_LIB = Path(__file__).parent / "cases" / "setfilt_limits.lib"
STEP = 4800.0 / 2**setfilt.BISECT        # ps


@pytest.mark.parametrize("thr", [1e-12, 1.2e-9, 2.39e-9, 3.1e-9, U - 3e-12])
def test_width_bisection(tmp_path, monkeypatch, thr):
    w = bench(tmp_path, monkeypatch, {1: thr, -1: thr}).width(1, U)
    assert thr - U / 2**setfilt.BISECT < w <= thr


def test_width_zero_when_followed(tmp_path, monkeypatch):
    assert bench(tmp_path, monkeypatch, {1: -1.0, -1: -1.0}).width(1, U) == 0.0


@pytest.mark.parametrize("thr", [U, U + 1e-12, 1.0])
def test_width_at_or_above_upper_is_none(tmp_path, monkeypatch, thr):
    """Every mid rejected and then the pulse of the upper width itself, exactly at the threshold,
    just past it and far below it: "> upper", never a number."""
    log = []
    assert bench(tmp_path, monkeypatch, {1: thr, -1: thr}, log).width(1, U) is None
    assert log[-1] == (U, 1) and len(log) == setfilt.BISECT + 1


def test_width_just_under_upper_is_measured(tmp_path, monkeypatch):
    """Every mid rejected, the pulse of the upper width not: the width is measured, one step
    below the upper end."""
    thr = U - 1e-12
    w = bench(tmp_path, monkeypatch, {1: thr, -1: thr}).width(1, U)
    assert w == pytest.approx(U * (1 - 2**-setfilt.BISECT))
    assert thr - U / 2**setfilt.BISECT < w <= thr


@pytest.mark.parametrize("first", [True, False])
def test_width_takes_a_known_pulse(tmp_path, monkeypatch, first):
    """A pulse already run (the pass pulse, the first mid) is not run again, and its outcome
    is the one used, whichever it is."""
    log = []
    w = bench(tmp_path, monkeypatch, {1: 1.5e-9, -1: 1.5e-9}, log).width(1, U, {U / 2: first})
    assert (U / 2, 1) not in log and len(log) == setfilt.BISECT - 1
    if first:
        assert U / 2 - STEP * 1e-12 < w <= U / 2
    else:
        assert 1.5e-9 - STEP * 1e-12 < w <= 1.5e-9


def test_search_told_out_of_turn_raises():
    s = setfilt.Search(U, 3)
    with pytest.raises(ValueError, match="asked for"):
        s.tell(U / 4, True)
    for _ in range(3):
        s.tell(s.next(), True)
    s.tell(s.next(), True)             # the upper end
    assert s.next() is None and s.below() is None and s.above() is None
    with pytest.raises(ValueError, match="asked for None"):
        s.tell(U, True)


@pytest.mark.parametrize("thr, below, above", [
    (U - 1e-12, U * (1 - 2**-3), U), (1.3e-9, 1.2e-9, 1.8e-9), (-1.0, 0.0, U / 8)])
def test_search_below_and_above(thr, below, above):
    """below() is the widest short pulse, above() the narrowest long one, within one step of the
    threshold on either side."""
    s = setfilt.Search(U, 3)
    while (w := s.next()) is not None:
        s.tell(w, w <= thr)
    assert s.below() == pytest.approx(below) and s.above() == pytest.approx(above)


@pytest.mark.parametrize("pos, neg", [(900e-12, 850e-12), (850e-12, 900e-12)])
def test_measure_least_width(tmp_path, monkeypatch, pos, neg):
    out = setfilt.measure(bench(tmp_path, monkeypatch, {1: pos, -1: neg}), 800e-12, 3.0)
    assert pos * 1e12 - STEP < out["width_pos_ps"] <= pos * 1e12
    assert neg * 1e12 - STEP < out["width_neg_ps"] <= neg * 1e12
    assert out["width_ps"] == min(out["width_pos_ps"], out["width_neg_ps"])
    assert out["width_max_ps"] == max(out["width_pos_ps"], out["width_neg_ps"])
    assert out["width_ps"] < 850.0 + 1e-9
    assert out["reject_ok"] == 1 and out["pass_ok"] == 1


@pytest.mark.parametrize("slow", [1, -1])
@pytest.mark.parametrize("thr, passed", [(2399e-12, 1), (2401e-12, 0), (3100e-12, 0)])
def test_measure_pass_on_the_greater(tmp_path, monkeypatch, slow, thr, passed):
    """One polarity rejects up to 900 ps, the other up to thr, in both orders: the pass is judged
    on the greater, and a slow width past the pass pulse is a measured number, not "> upper"."""
    out = setfilt.measure(bench(tmp_path, monkeypatch, {slow: thr, -slow: 900e-12}), 800e-12, 3.0)
    name = {1: "width_pos_ps", -1: "width_neg_ps"}
    assert thr * 1e12 - STEP < out[name[slow]] <= thr * 1e12
    assert out["width_max_ps"] == out[name[slow]]
    assert 900.0 - STEP < out["width_ps"] <= 900.0
    assert out["pass_ok"] == passed and out["reject_ok"] == 1
    assert loop.setfilt_rows(SPEC, out)[0]["setfilt_pass"] is bool(passed)


@pytest.mark.parametrize("fast", [1, -1])
@pytest.mark.parametrize("thr, rejected", [(800e-12, 1), (799e-12, 0)])
def test_measure_reject_on_the_lesser(tmp_path, monkeypatch, fast, thr, rejected):
    """One polarity rejects up to thr, the other up to 1500 ps, in both orders: the rejection of
    the set.width_ps pulse is judged on the lesser."""
    out = setfilt.measure(bench(tmp_path, monkeypatch, {fast: thr, -fast: 1.5e-9}), 800e-12, 3.0)
    assert out["reject_ok"] == rejected and out["pass_ok"] == 1
    assert thr * 1e12 - STEP < out["width_ps"] <= thr * 1e12


def test_measure_always_rejected_is_above_upper(tmp_path, monkeypatch):
    """Every pulse rejected (set.width_ps 400, pass factor 3: the held-out spec's case): no width
    is a number; the upper end 2400 ps is kept apart, and the pass fails."""
    out = setfilt.measure(bench(tmp_path, monkeypatch, {1: 1.0, -1: 1.0}), 400e-12, 3.0)
    assert out["width_pos_ps"] is None and out["width_neg_ps"] is None and out["width_ps"] is None
    assert out["width_max_ps"] is None
    assert out["search_upper_ps"] == pytest.approx(2400.0)
    assert out["pass_ok"] == 0 and out["reject_ok"] == 1


@pytest.mark.parametrize("clipped", [1, -1])
def test_measure_one_polarity_clipped(tmp_path, monkeypatch, clipped):
    """One polarity rejected at every width, the other below 850 ps, in both orders: the least is
    the measured one; the clipped one is None, and so is the greatest, and the pass fails."""
    thr = {clipped: 1.0, -clipped: 850e-12}
    out = setfilt.measure(bench(tmp_path, monkeypatch, thr), 800e-12, 3.0)
    name = {1: "width_pos_ps", -1: "width_neg_ps"}
    assert out[name[clipped]] is None
    assert 850.0 - STEP < out[name[-clipped]] <= 850.0
    assert out["width_ps"] == out[name[-clipped]]
    assert out["width_max_ps"] is None and out["pass_ok"] == 0


@pytest.mark.parametrize("thr, measured", [(U - 1e-12, True), (U, False)])
def test_measure_just_below_and_at_upper(tmp_path, monkeypatch, thr, measured):
    """A threshold 1 ps below the upper end (4800 ps): the pulse of that width leaves the band, so
    the width is measured one step below it; at the upper end that pulse is rejected too. The
    pass fails either way."""
    out = setfilt.measure(bench(tmp_path, monkeypatch, {1: thr, -1: 850e-12}), 800e-12, 3.0)
    if measured:
        assert out["width_pos_ps"] == pytest.approx(4800.0 * (1 - 2**-setfilt.BISECT))
        assert out["width_max_ps"] == out["width_pos_ps"]
    else:
        assert out["width_pos_ps"] is None and out["width_max_ps"] is None
    assert out["width_ps"] == out["width_neg_ps"]
    assert out["pass_ok"] == 0
    assert loop.setfilt_rows(SPEC, out)[0]["setfilt_pass"] is False


@pytest.mark.parametrize("ws, want", [
    ([900.0, 850.0], 850.0), ([850.0, 900.0], 850.0),
    ([None, 850.0], 850.0), ([850.0, None], 850.0),
    ([None, None], None),
    ([None, 1200.0], None), ([1200.0, None], None),     # not below the upper end: unknown
    ([None, 1199.9], 1199.9),
])
def test_least_width_rule(ws, want):
    assert setfilt.least_width(ws, 1200.0) == want


@pytest.mark.parametrize("ws, want", [
    ([900.0, 850.0], 900.0), ([850.0, 900.0], 900.0),
    ([None, 850.0], None), ([850.0, None], None), ([None, None], None),
])
def test_greatest_width_rule(ws, want):
    assert setfilt.greatest_width(ws) == want


# BAND EDGES

MV = 1e-3


def waveform_bench(tmp_path, monkeypatch, vdd, move, idle=0.0):
    """A Bench whose ngspice run is replaced by figures: Y idles `idle` (V) off its rail and its
    extreme lies move(width, pol) (V) off that rail, towards the other one."""
    def run(deck, folder, name, want=()):
        width, pol = deck
        rail = 0.0 if pol > 0 else vdd
        return {"ystart": rail + pol * idle, "yext": rail + pol * move(width, pol),
                "tda": 1e-9, "tdy": 1.1e-9, "tdb": 11e-9, "tdz": 11.2e-9, "eq": -10e-15}
    monkeypatch.setattr(setfilt, "deck", lambda head, netlist, vdd, width, pol, *rest: (width, pol))
    monkeypatch.setattr(spice, "run", run)
    return setfilt.Bench("* no header", tmp_path / "none.spice", vdd, tmp_path)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
@pytest.mark.parametrize("pol", [1, -1])
@pytest.mark.parametrize("fraction, offset, followed, rejected", [
    (0.1, -MV, False, True),
    (0.1, MV, False, False),
    (0.9, -MV, False, False),
    (0.9, MV, True, False),
])
def test_pulse_band_edges(tmp_path, monkeypatch, vdd, pol, fraction, offset, followed, rejected):
    """Rejected while Y stays within 10 % of VDD of its rail, followed once it comes within 10 % of
    the other rail: 1 mV either side of each edge, both polarities, two supplies."""
    b = waveform_bench(tmp_path, monkeypatch, vdd, lambda w, p: fraction * vdd + offset)
    assert b.pulse(800e-12, pol)[:2] == (followed, rejected)


@pytest.mark.parametrize("pol", [1, -1])
def test_pulse_idle_edge(tmp_path, monkeypatch, pol):
    idle = 0.1 * 1.2 - MV
    b = waveform_bench(tmp_path, monkeypatch, 1.2, lambda w, p: idle, idle=idle)
    assert b.pulse(800e-12, pol)[:2] == (False, True)
    b = waveform_bench(tmp_path, monkeypatch, 1.2, lambda w, p: idle + 2 * MV, idle=idle + 2 * MV)
    with pytest.raises(spice.SimError, match="idles at"):
        b.pulse(800e-12, pol)


@pytest.mark.parametrize("pol", [1, -1])
@pytest.mark.parametrize("row, offset, met", [
    ("setfilt_reject", -MV, True), ("setfilt_reject", MV, False),
    ("setfilt_pass", MV, True), ("setfilt_pass", -MV, False),
])
def test_rows_at_band_edges(tmp_path, monkeypatch, pol, row, offset, met):
    """One polarity's set.width_ps pulse (setfilt_reject) or pass pulse (setfilt_pass) ends 1 mV
    either side of its band edge; every other pulse lies well inside its band."""
    vdd = 1.2

    def move(width, p):
        if width <= 800e-12:
            return 0.1 * vdd + offset if (row, p) == ("setfilt_reject", pol) else 0.05 * vdd
        return 0.9 * vdd + offset if (row, p) == ("setfilt_pass", pol) else 0.97 * vdd
    out = setfilt.measure(waveform_bench(tmp_path, monkeypatch, vdd, move), 800e-12, 3.0)
    rows, _ = loop.setfilt_rows(SPEC, out)
    other = {"setfilt_reject": "setfilt_pass", "setfilt_pass": "setfilt_reject"}[row]
    assert rows[row] is met and rows[other] is True


@pytest.mark.parametrize("pos, neg, met", [
    (805.0, 810.0, True), (810.0, 805.0, True),
    (799.0, 810.0, False), (810.0, 799.0, False),
])
def test_width_at_band_edge(tmp_path, monkeypatch, pos, neg, met):
    """Y moves in proportion to the pulse width and leaves its 10 % band at pos or neg (ps): the
    width of each polarity lands within one bisection step below that point, in both orders."""
    vdd, edge = 1.2, {1: pos * 1e-12, -1: neg * 1e-12}
    b = waveform_bench(tmp_path, monkeypatch, vdd, lambda w, p: 0.1 * vdd * w / edge[p])
    out = setfilt.measure(b, 800e-12, 3.0)
    assert out["width_pos_ps"] is not None and out["width_neg_ps"] is not None, out
    assert pos - STEP < out["width_pos_ps"] <= pos
    assert neg - STEP < out["width_neg_ps"] <= neg
    assert out["width_ps"] == min(out["width_pos_ps"], out["width_neg_ps"])
    assert loop.setfilt_rows(SPEC, out)[0]["setfilt_width"] is met


def _main_env(tmp_path, monkeypatch, width_ps="400"):
    (tmp_path / "head.spice").write_text("* header\n")
    (tmp_path / "cell.spice").write_text("* netlist\n")
    for k, v in {"SIGNOFF_HEADER": tmp_path / "head.spice", "SIGNOFF_NETLIST": tmp_path / "cell.spice",
                 "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": tmp_path, "SIGNOFF_SET_WIDTH_PS": width_ps,
                 "SIGNOFF_SET_PASS_FACTOR": "3", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(k, str(v))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    # A's ramp (1.0 ns) within the 1200 ps pass pulse of set.width_ps 400
    lib = LIMITS_LIB.read_text().replace("max_transition : 1.263;\n    }", "max_transition : 0.6;\n    }")
    (tmp_path / "juxel_tt.lib").write_text(lib)
    monkeypatch.setattr(setfilt, "LIB", str(tmp_path / "juxel_{corner}.lib"))


def _stub_bench(monkeypatch, reject_up_to):
    class Stub(setfilt.Bench):
        def pulse(self, width, pol, timing=False, **edge_and_load):
            rejected = width <= reject_up_to[pol]
            f = {"ystart": 0.0, "yext": 0.0 if rejected else 1.2,
                 "tda": 1e-9, "tdy": 1.1e-9, "tdb": 11e-9, "tdz": 11.2e-9, "eq": -10e-15}
            return not rejected, rejected, f
    monkeypatch.setattr(setfilt, "Bench", Stub)


@pytest.mark.parametrize("clipped", [(1, -1), (1,), (-1,), ()])
def test_main_prints_no_figure_for_clipped_width(tmp_path, monkeypatch, capsys, clipped):
    """main() output read with signoff's figure pattern (spice.FIG), set.width_ps 400 (upper end
    2400 ps): a clipped polarity gives a text line and no width figure, and no width_max_ps;
    width_ps only when the least is known; pass_ok 0 whenever one is clipped."""
    _main_env(tmp_path, monkeypatch)
    _stub_bench(monkeypatch, {p: (1.0 if p in clipped else 500e-12) for p in (1, -1)})
    assert setfilt.main() == 0
    out = capsys.readouterr().out
    figs = dict(spice.FIG.findall(out))
    step = 2400 / 2**setfilt.BISECT
    for pol, name in ((1, "width_pos"), (-1, "width_neg")):
        if pol in clipped:
            assert f"{name}_ps" not in figs
            assert f"{name} > 2400 ps (upper end of the search; not a measured width)" in out
        else:
            assert 500 - step < float(figs[f"{name}_ps"]) <= 500
    if len(clipped) == 2:
        assert "width_ps" not in figs and not any(k.startswith("width") for k in figs)
        assert "width > 2400 ps (both polarities;" in out
    else:
        assert 500 - step < float(figs["width_ps"]) <= 500
    if clipped:
        assert "width_max_ps" not in figs and "width_max > 2400 ps (upper end" in out
    else:
        assert 500 - step < float(figs["width_max_ps"]) <= 500
    assert "search_upper_ps" not in figs and "2398.8" not in out
    assert figs["reject_ok"] == "1" and figs["pass_ok"] == ("0" if clipped else "1")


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


def test_verdict_width_above_upper():
    """A "> upper" width is judged from what is known: at least the upper end, which is above
    set.width_ps when pass_factor > 1; undecided (None) when the upper end is not above it."""
    above = dict(GOOD, width_ps=None, search_upper_ps=2400.0, pass_ok=0)
    rows, notes = loop.setfilt_rows(SPEC, above)
    assert rows == {"setfilt_reject": True, "setfilt_pass": False, "setfilt_width": True}
    assert "> 2400 ps" in notes[0] and "met" in notes[0]
    rows, notes = loop.setfilt_rows(SPEC, dict(above, search_upper_ps=799.9))
    assert rows["setfilt_width"] is None and "undecided" in notes[0]
    rows, _ = loop.setfilt_rows(SPEC, dict(above, search_upper_ps=800.0))
    assert rows["setfilt_width"] is True


@pytest.mark.parametrize("clipped", ["width_pos_ps", "width_neg_ps"])
def test_verdict_clipped_polarity_fails_the_pass(clipped):
    """pass_ok 1 beside a polarity of "> upper" (figures from elsewhere than measure()), in both
    orders: the pass is unmet, never a pass; the rejection and the width stand on the rest."""
    other = {"width_pos_ps": "width_neg_ps", "width_neg_ps": "width_pos_ps"}[clipped]
    f = dict(GOOD, search_upper_ps=4800.0, **{clipped: None, other: 800.0})
    rows, notes = loop.setfilt_rows(SPEC, f)
    assert rows == {"setfilt_reject": True, "setfilt_pass": False, "setfilt_width": True}
    assert notes == [f"setfilt_pass unmet: {clipped} > 4800 ps (not a measured width)"]
    assert loop.setfilt_rows(SPEC, dict(f, **{clipped: 2500.0}))[0]["setfilt_pass"] is True


@pytest.mark.parametrize("bad", [
    {"width_ps": "1198.8"}, {"width_ps": float("nan")}, {"reject_ok": None}, {"pass_ok": True},
    {"width_ps": None},                                   # "> upper" without its upper end
    {"width_ps": None, "search_upper_ps": 2400.0, "width_neg_ps": 1100.0},  # a polarity below it
    {"width_pos_ps": None},                               # a clipped polarity, no upper end
    {"width_neg_ps": "2500"}, {"width_pos_ps": float("nan")},
])
def test_verdict_garbled_raises(bad):
    with pytest.raises(loop.FigureError):
        loop.setfilt_rows(SPEC, dict(GOOD, **bad))


def test_verdict_missing_figure_raises():
    f = dict(GOOD)
    del f["width_ps"]
    with pytest.raises(loop.FigureError, match="width_ps"):
        loop.setfilt_rows(SPEC, f)


def test_table_prints_above_upper():
    figs = {"reject_ok": 1, "pass_ok": 0, "width_ps": None, "width_pos_ps": None,
            "width_neg_ps": None, "search_upper_ps": 1200.0, "delay_ps": 900.0, "energy_fj": 5.0}
    rows, notes = loop.setfilt_rows({"set": {"width_ps": 400.0, "pass_factor": 3.0}}, figs)
    result = {"cell": "jx_setfilt_1", "sizing_source": "cells/jx_setfilt_1/start.yaml",
              "spec": {"set": {"width_ps": 400.0, "pass_factor": 3.0}}, "figures": {"tt": figs},
              "rows": {"tt": rows}, "notes": {"tt": notes}, "failures": {}}
    text = loop.table(result)
    line = next(ln for ln in text.splitlines() if ln.startswith("tt "))
    assert line.count("> 1200") == 3 and "1198.8" not in text
    assert "UNMET setfilt_pass" in text and "setfilt_width judged from width_ps > 1200 ps" in text
    assert loop.unmet([result]) == ["jx_setfilt_1 tt: setfilt_pass unmet"]


def test_main_sim_error_exits_1(tmp_path, monkeypatch, capsys):
    _main_env(tmp_path, monkeypatch, "800")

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
