"""Cross-check of the filter rejection width (bench setfilt) against a second simulation: the delay
chain's own delay, A to AD, measured alone on the same extracted netlist (juxel.benches.chain).

A pulse on A is rejected while the delayed copy AD has not crossed before A returns, so each
polarity's rejection width lies a little above the chain delay of the same edge: the C-element
needs some overlap to switch X. Measured (run: this test, 2026-12-22, start sizing): tt 1254 /
1345 ps widths against 1018 / 1175 ps chain delays, ff 851 / 952 against 690 / 843 ps.
Bounds: width / chain delay in 1.0..1.5 per polarity catches a factor of 2 either way; at tt and
ff the chain's falling edge is the slower by more than 100 ps, and so must be the negative width,
which catches swapped polarities. (At ss the two widths lie within 30 ps of each other in the
other order, so the order is not judged there.)
Needs build/pex/jx_setfilt_1.spice (make cells); a missing netlist fails.
"""
from pathlib import Path

import pytest

from juxel.benches import chain, setfilt, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "pex" / "jx_setfilt_1.spice"
CORNERS = {"tt": dict(name="tt", process="tt", vdd=1.20, temp_c=25),
           "ff": dict(name="ff", process="ff", vdd=1.32, temp_c=-40)}


def judge(widths, delays):
    """Violations of the cross-check; widths and delays in ps."""
    bad = []
    for pol, edge in (("width_pos_ps", "rise_ps"), ("width_neg_ps", "fall_ps")):
        r = widths[pol] / delays[edge]
        if not 1.0 <= r <= 1.5:
            bad.append(f"{pol} {widths[pol]:.0f} ps is {r:.2f} x the chain's {edge} {delays[edge]:.0f} ps")
    if (widths["width_neg_ps"] > widths["width_pos_ps"]) != (delays["fall_ps"] > delays["rise_ps"]):
        bad.append("the wider polarity is not the one whose chain edge is slower")
    return bad


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_width_against_chain_delay(corner, tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST}: run make cells first"
    c = CORNERS[corner]
    b = setfilt.Bench(spice.header(c), NETLIST, c["vdd"], tmp_path / "w")
    w = setfilt.measure(b, 800e-12, 3.0)
    d = chain.delays(spice.header(c), NETLIST.resolve(), c["vdd"], tmp_path / "d")
    assert judge(w, d) == [], (w, d)


def test_judge_limits():
    good_w, good_d = {"width_pos_ps": 1254, "width_neg_ps": 1345}, {"rise_ps": 1018, "fall_ps": 1175}
    assert judge(good_w, good_d) == []
    # a factor of 2 either way
    assert judge({"width_pos_ps": 2 * 1254, "width_neg_ps": 2 * 1345}, good_d)
    assert judge({"width_pos_ps": 1254 / 2, "width_neg_ps": 1345 / 2}, good_d)
    # just past each ratio bound
    assert judge({"width_pos_ps": 1017.9, "width_neg_ps": 1345}, good_d)
    assert judge({"width_pos_ps": 1527.1, "width_neg_ps": 1600}, good_d)
    # swapped polarities, in both orders
    assert judge({"width_pos_ps": 1345, "width_neg_ps": 1254}, good_d)
    assert judge(good_w, {"rise_ps": 1175, "fall_ps": 1018})


@pytest.mark.parametrize("pol", ["pull-down", "push-up"])
def test_qcrit_cv(pol, tmp_path, monkeypatch):
    """The injection source (inject.source_line, inject.amplitude: the lines every SEU bench
    writes) on a bare 10 fF capacitor to ground: 30 fC gives dV = Q / C = 3 V within 5 %, falling
    for a pull-down and rising for a push-up (architecture, section 5; design review DR-4). The
    capacitor leaks through 1 TOhm (tau 10 ms) so that the node has a DC path; no kit models."""
    from juxel.benches import inject
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    p = inject.PULL_DOWN if pol == "pull-down" else inject.PUSH_UP
    tr, tf, q, c = 20e-12, 200e-12, 30.0, 10e-15
    src = inject.source_line("inj", "n", inject.amplitude(q, p, tr, tf), tr, tf)
    end = inject.T_HIT + 15 * tf                     # the tail left is exp(-15) of the charge
    deck = f"""* injection source on a bare capacitor
C1 n 0 {c}
R1 n 0 1e12
{src}
.tran 1p {end:.6g}
.control
run
meas tran v0 find v(n) at={inject.T_PRE:.6g}
meas tran v1 find v(n) at={end:.6g}
.endc
.end
"""
    f = spice.run(deck, tmp_path, "cap", ["v0", "v1"])
    dv = f["v1"] - f["v0"]
    want = (q * 1e-15 / c) * (-1 if p == inject.PULL_DOWN else 1)
    assert dv == pytest.approx(want, rel=0.05), (dv, want)
