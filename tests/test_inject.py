"""juxel.benches.inject (Qcrit bisection, spec keys, capacitance estimate, polarity rule, hits) and
the parts of juxel.benches.dicelat that need no kit models. Most ngspice decks here use a
resistor-capacitor cell with no kit models, in a folder whose .spiceinit loads none; the
bisection runs on stubs. Two live tests run the kit models at tt on the schematic of
jx_dicelat_1 and of its shared-p1 copy in tests/cases (about 3 s).
"""
import os
import re
import stat
from dataclasses import replace
from pathlib import Path

import pytest

from juxel.benches import dicelat, inject, spice
from juxel.netlist import resolve_cdl

Q = [10.0, 30.0, 100.0, 300.0, 1000.0]
V, BAND, HAIR = 1.2, inject.RAIL_BAND * 1.2, 1e-6


def step_of(lo, hi):
    return (hi - lo) / 2 ** 8


# --- Qcrit bisection on stubs ------------------------------------------------------------------

@pytest.mark.parametrize("thr, lo, hi", [
    (57.3, 30.0, 100.0),       # inside the list
    (9.9, 0.0, 10.0),          # flips already at the smallest list charge: bisect from 0
    (10.0, 10.0, 30.0),        # just not at the smallest (flips above 10 fC only)
    (999.9, 300.0, 1000.0),    # flips only at the largest
])
def test_qcrit_within_one_step(thr, lo, hi):
    asked = []

    def flips(q):
        asked.append(q)
        return q > thr
    got = inject.qcrit(flips, Q)
    assert thr < got <= thr + step_of(lo, hi)
    assert len([a for a in asked if a not in Q]) == 8


def test_qcrit_never_flips_is_above():
    got = inject.qcrit(lambda q: q > 1000.1, Q)
    assert got == inject.ABOVE == "> Qmax"
    assert isinstance(got, str)


def test_qcrit_smallest_flipping_list_charge():
    # flips at 300 only (a non-monotone cell): the search starts from the smallest flipping charge
    got = inject.qcrit(lambda q: 150.0 < q <= 300.0, Q)
    assert 150.0 < got <= 150.0 + step_of(100.0, 300.0)


def test_qcrit_stub_error_propagates():
    def flips(q):
        if q > 50:
            raise spice.SimError("fake run failed")
        return False
    with pytest.raises(spice.SimError, match="fake run failed"):
        inject.qcrit(flips, Q)


@pytest.mark.parametrize("bad", [[], [10, 10], [30, 10], [0, 10]])
def test_qcrit_bad_list(bad):
    with pytest.raises(ValueError):
        inject.qcrit(lambda q: True, bad)


def test_qcrit_batch_lockstep_matches_single():
    thr = {"a": 57.3, "b": 9.9, "c": 5000.0}
    calls = []

    def many(asks):
        calls.append(dict(asks))
        return {k: q > thr[k] for k, q in asks.items()}
    got = inject.qcrit_batch({k: Q for k in thr}, many)
    for k, t in thr.items():
        assert got[k] == inject.qcrit(lambda q, t=t: q > t, Q)
    assert len(calls) <= len(Q) + 8


def test_qcrit_batch_known_list_costs_no_step():
    thr = {"a": 57.3, "b": 9.9, "c": 999.9, "d": 5000.0}
    calls = []

    def many(asks):
        calls.append(dict(asks))
        assert not any(q in Q for q in asks.values())
        return {k: q > thr[k] for k, q in asks.items()}
    got = inject.qcrit_batch({k: Q for k in thr}, many,
                             known=lambda k, q: (q > thr[k]) if q in Q else None)
    assert len(calls) == 8 and all(len(c) == 3 for c in calls)    # d never flips: no step
    assert got["d"] == inject.ABOVE and 57.3 < got["a"] <= 57.3 + step_of(30, 100)


def test_qcrit_batch_missing_verdict_raises():
    with pytest.raises(spice.SimError):
        inject.qcrit_batch({"a": Q}, lambda asks: {})


# --- spec keys ---------------------------------------------------------------------------------

def test_injection_spec_default_and_env():
    assert inject.injection_spec({}) == (20e-12, 200e-12, Q)
    env = {"SIGNOFF_INJECTION_TAU_FALL_PS": "300", "SIGNOFF_INJECTION_CHARGES_FC": "[5, 50]"}
    assert inject.injection_spec(env) == (20e-12, 300e-12, [5.0, 50.0])
    assert inject.injection_spec({"SIGNOFF_INJECTION_CHARGES_FC": "5,50 500"})[2] == [5, 50, 500]


@pytest.mark.parametrize("env", [
    {"SIGNOFF_INJECTION_CHARGES_FC": "10, x"},
    {"SIGNOFF_INJECTION_CHARGES_FC": "30, 10"},
    {"SIGNOFF_INJECTION_CHARGES_FC": "[]"},
    {"SIGNOFF_INJECTION_TAU_RISE_PS": "200"},      # rise not below fall
    {"SIGNOFF_INJECTION_TAU_RISE_PS": "0"},
])
def test_injection_spec_bad(env):
    with pytest.raises(ValueError):
        inject.injection_spec(env)


def test_amplitude_sign_and_size():
    i = inject.amplitude(30, inject.PULL_DOWN, 20e-12, 200e-12)
    assert i == pytest.approx(30e-15 / 180e-12)
    assert inject.amplitude(30, inject.PUSH_UP, 20e-12, 200e-12) == pytest.approx(-i)
    with pytest.raises(ValueError):
        inject.amplitude(30, 0, 20e-12, 200e-12)


# --- netlist reading ---------------------------------------------------------------------------

CELL_TEXT = """.SUBCKT c A Y VDD VSS
X$1 Y A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=2e-13 ad=1e-13
+ ps=2e-06 pd=1e-06
XM2 Y A VDD VDD sg13_lv_pmos m=2 w=0.5u l=0.13u as=0.1p ad=0.1p ps=1u pd=1u
Cext_1 Y VSS 1.5f
Cext_2 A Y 0.5f
.ENDS
"""


def test_node_capacitance_by_hand():
    caps, devs = inject.node_capacitance(CELL_TEXT, "c", "Y")
    assert caps == pytest.approx(2.0e-15)
    n = 0.98e-3 * 1e-13 + 0.025e-9 * 1e-6 + 0.45e-9 * 1e-6
    p = 2 * (0.86e-3 * 0.1e-12 + 0.032e-9 * 1e-6 + 0.44e-9 * 0.5e-6)
    assert devs == pytest.approx(n + p)
    _, gate = inject.node_capacitance(CELL_TEXT, "c", "A")
    assert gate == pytest.approx(15.4e-3 * 1e-6 * 0.13e-6 + 2 * 0.45e-9 * 1e-6
                                 + 2 * (17.5e-3 * 0.5e-6 * 0.13e-6 + 2 * 0.44e-9 * 0.5e-6))


@pytest.mark.parametrize("bad", [
    CELL_TEXT.replace(" as=2e-13", ""),             # device on the net without AS
    CELL_TEXT.replace("Cext_2 A Y 0.5f", "L1 A Y 1n"),
    CELL_TEXT.replace("1.5f", "1.5q"),
    CELL_TEXT.replace(".ENDS\n", ""),
])
def test_node_capacitance_bad_input(bad):
    with pytest.raises(spice.SimError):
        inject.node_capacitance(bad, "c", "Y")


def test_hit_nets_of_dicelat():
    cell = dicelat.CELLS["jx_dicelat_1"]
    text = resolve_cdl(cell.cdl)
    nets = dicelat.hit_nets(cell, text)
    cdl = inject.subckt_nets(text, "jx_dicelat_1")
    assert sorted(nets) == sorted(set(cdl) - {"D", "GATE", "SET_B", "RESET_B", "VDD", "VSS"})
    assert {"Q", "X1", "X2", "X3", "X4", "n2"} <= set(nets)
    lost = "\n".join(ln for ln in text.splitlines() if " n2 " not in ln) + "\n"
    with pytest.raises(spice.SimError, match="n2"):
        dicelat.hit_nets(cell, lost)


@pytest.mark.parametrize("nets, want", [
    (["Q", "x1", "x2", "n2"], ("x1", "x2")),         # Magic: internal nets in lower case
    (["Q", "X1", "X2", "n2"], ("X1", "X2")),         # klayout-pex and the CDL
])
def test_spelt_ignores_case(nets, want):
    assert dicelat.spelt(("X1", "X2"), nets) == want


@pytest.mark.parametrize("nets, match", [
    (["Q", "x1", "n2"], "X2 is not in"),
    (["Q", "x1", "X1", "x2"], "X1 is spelt x1 and X1"),
])
def test_spelt_missing_or_twice_fails(nets, match):
    with pytest.raises(spice.SimError, match=match):
        dicelat.spelt(("X1", "X2"), nets)


def test_fixture_storage_in_the_netlists_spelling(tmp_path):
    cell = dicelat.CELLS["jx_dicelat_1"]
    text = lower_internal(resolve_cdl(cell.cdl), cell.ports)
    (tmp_path / "magic.spice").write_text(text)
    nets = dicelat.hit_nets(cell, text)
    rails = {"Q=1": {"X1": 1, "X2": 0, "X3": 1, "X4": 0},
             "Q=0": {"X1": 0, "X2": 1, "X3": 0, "X4": 1}}
    fx = dicelat.fixture(cell, "*", tmp_path / "magic.spice", 1.2, nets, rails)
    assert fx.states[0].storage == {"x1": 1, "x2": 0, "x3": 1, "x4": 0}
    inject.Injector(fx, nets, 20e-12, 200e-12, tmp_path)      # every net found in the netlist


def lower_internal(text, ports):
    """A netlist as Magic writes it: ports as the CDL spells them, internal nets in lower
    case (devices as X or M lines, bare words between the name and the model being nets)."""
    out = []
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "XxMm":
            bare = [i for i, t in enumerate(tok) if "=" not in t]
            for i in bare[1:-1]:
                if tok[i] not in ports:
                    tok[i] = tok[i].lower()
            ln = " ".join(tok)
        out.append(ln)
    return "\n".join(out) + "\n"


# --- polarity by diffusion ---------------------------------------------------------------------
# N, M n+ only; P p+ only; Y both; A, B, G gates only; VSS n+ and VDD p+ (sources), bulks no
# diffusion

DIFF_TEXT = """.SUBCKT d A B G Y VDD VSS
XN1 N A VSS VSS sg13_lv_nmos w=1u l=0.13u
MN2 M B N VSS sg13_lv_nmos m=1 w=1u l=0.13u
XP1 P A VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 Y B P VDD sg13_lv_pmos w=1u l=0.13u
XN3 Y G M VSS sg13_lv_nmos w=1u l=0.13u
+ ad=1p pd=4u
C1 G VSS 1f
R1 M VSS 1meg
.ENDS
"""
N_ONLY, P_ONLY, BOTH, NONE = frozenset("n"), frozenset("p"), frozenset("np"), frozenset()
DOWN, UP = [inject.PULL_DOWN], [inject.PUSH_UP]


def test_diffusions_by_hand():
    assert inject.diffusions(DIFF_TEXT, "d") == {
        "A": NONE, "B": NONE, "G": NONE, "Y": BOTH, "VDD": P_ONLY, "VSS": N_ONLY,
        "N": N_ONLY, "M": N_ONLY, "P": P_ONLY}


# one writer stack of jx_dicelat_1 as Magic and klayout-pex write it (written here, not extracted)
MAGIC_STACK = """* jx_dicelat_1, extracted by Magic
.subckt jx_dicelat_1 D GATE SET_B RESET_B Q VDD VSS
X3 p1 z VDD VDD sg13_lv_pmos ad=0.3293p pd=1.63u as=0.4329p ps=2.65u w=0.74u l=0.13u pre_layout=0
X5 x1 gb1 p1 VDD sg13_lv_pmos ad=0.20055p pd=1.395u as=0.3293p ps=1.63u w=0.74u l=0.13u pre_layout=0
X18 n1 g1 x1 VSS sg13_lv_nmos ad=0.174p pd=1.27u as=0.11625p ps=1.055u w=0.4u l=0.13u pre_layout=0
X2 VSS z n1 VSS sg13_lv_nmos ad=0.234p pd=1.97u as=0.174p ps=1.27u w=0.4u l=0.13u pre_layout=0
Cw0 D RESET_B 6.324e-17
C1 p1 VSS 0.2f
.ends
"""
KPEX_STACK = """.SUBCKT jx_dicelat_1 D GATE SET_B RESET_B Q VDD VSS
X$2 n1 G1 X1 VSS sg13_lv_nmos w=4e-07 l=1.3e-07 as=1.1625e-13 ad=1.74e-13
+ ps=1.055e-06 pd=1.27e-06
X$3 VSS Z n1 VSS sg13_lv_nmos w=4e-07 l=1.3e-07 as=1.74e-13 ad=2.34e-13
+ ps=1.27e-06 pd=1.97e-06
X$7 p1 Z VDD VDD sg13_lv_pmos w=7.4e-07 l=1.3e-07 as=4.329e-13 ad=3.293e-13
+ ps=2.65e-06 pd=1.63e-06
X$8 X1 GB1 p1 VDD sg13_lv_pmos w=7.4e-07 l=1.3e-07 as=3.293e-13 ad=2.0055e-13
+ ps=1.63e-06 pd=1.395e-06
Cext_1 X1 GB1 0.1981f
.ENDS
"""


@pytest.mark.parametrize("text", [MAGIC_STACK, KPEX_STACK])
def test_diffusions_of_extracted_netlists(text):
    t = inject.diffusions(text, "jx_dicelat_1")
    assert inject.polarities(t, "P1", V, V) == UP and inject.polarities(t, "N1", 0.0, V) == DOWN
    assert inject.polarities(t, "X1", V, V) == DOWN and inject.polarities(t, "X1", 0.0, V) == UP
    assert t["GATE"] == NONE and t["VSS"] == N_ONLY


def test_diffusions_of_the_netlists_read():
    """The CDL (M lines) and a copy in Magic's spelling (lower-case internal nets) give the
    writer stacks of jx_dicelat_1 alike: p1 p+ only, n1 n+ only, X1 both, GATE gates only."""
    cell = dicelat.CELLS["jx_dicelat_1"]
    cdl = resolve_cdl(cell.cdl)
    for text, spell in ((cdl, str), (lower_internal(cdl, cell.ports), str.lower)):
        t = inject.diffusions(text, "jx_dicelat_1")
        assert t[spell("p1")] == P_ONLY and t[spell("n1")] == N_ONLY
        assert t[spell("X1")] == BOTH and t["GATE"] == NONE and t["VSS"] == N_ONLY


@pytest.mark.parametrize("v0", [0.0, V / 2, V])
def test_polarity_one_diffusion_type_whatever_the_level(v0):
    t = inject.diffusions(DIFF_TEXT, "d")
    assert inject.polarities(t, "N", v0, V) == DOWN
    assert inject.polarities(t, "M", v0, V) == DOWN
    assert inject.polarities(t, "P", v0, V) == UP


@pytest.mark.parametrize("net", ["Y", "G"])          # both diffusions; gates only
def test_polarity_by_level_at_the_mid_band(net):
    t = inject.diffusions(DIFF_TEXT, "d")
    band = inject.MID_BAND * V
    assert inject.polarities(t, net, V / 2 + band + HAIR, V) == DOWN
    assert inject.polarities(t, net, V / 2 - band - HAIR, V) == UP
    assert inject.polarities(t, net, V, V) == DOWN and inject.polarities(t, net, 0.0, V) == UP
    both = [inject.PULL_DOWN, inject.PUSH_UP]
    assert inject.polarities(t, net, V / 2 + band - HAIR, V) == both
    assert inject.polarities(t, net, V / 2 - band + HAIR, V) == both


def test_polarity_in_the_netlists_spelling():
    t = inject.diffusions(DIFF_TEXT.replace(" P ", " p "), "d")
    assert inject.polarities(t, "P", 1.2, V) == UP           # as the bench table spells it
    twice = inject.diffusions(DIFF_TEXT.replace("XP2 Y B P ", "XP2 Y B p "), "d")
    with pytest.raises(spice.SimError, match="spelt"):
        inject.polarities(twice, "P", 1.2, V)


def test_polarity_net_absent_fails():
    with pytest.raises(spice.SimError, match="nothere is not in"):
        inject.polarities(inject.diffusions(DIFF_TEXT, "d"), "nothere", 1.2, V)


@pytest.mark.parametrize("old, new", [
    ("XN1 N A VSS VSS sg13_lv_nmos", "XN1 N A VSS sg13_lv_nmos"),            # three nets
    ("XN1 N A VSS VSS sg13_lv_nmos", "XN1 N A VSS VSS VSS sg13_lv_nmos"),    # five
    ("XP1 P A VDD VDD sg13_lv_pmos", "XP1 P A VDD VDD sg13_hv_pmos"),        # another model
    ("XP1 P A VDD VDD sg13_lv_pmos", "XP1 P A VDD VDD"),                     # no model
    ("MN2 M B N VSS sg13_lv_nmos m=1 w=1u", "MN2 M B N VSS sg13_lv_nmos m = 1 w=1u"),
    ("C1 G VSS 1f", "D1 G VSS dantenna"),                                    # a diode
    ("C1 G VSS 1f", "C1 G VSS"),
    ("R1 M VSS 1meg", "X9 M VSS inv"),                                       # a subcircuit
    (".ENDS\n", ""),
])
def test_diffusions_garbled_fails(old, new):
    assert old in DIFF_TEXT
    with pytest.raises(spice.SimError):
        inject.diffusions(DIFF_TEXT.replace(old, new), "d")


@pytest.mark.parametrize("pol, v0, edge", [
    (inject.PULL_DOWN, V, V / 2), (inject.PUSH_UP, 0.0, V / 2),                # toward VDD/2
    (inject.PULL_DOWN, 0.0, -inject.RAIL_BAND * V),                            # away from it
    (inject.PUSH_UP, V, V + inject.RAIL_BAND * V),
    (inject.PULL_DOWN, 0.2, 0.2 - inject.RAIL_BAND * V),
])
def test_moved_just_either_side(pol, v0, edge):
    beyond = -HAIR if pol == inject.PULL_DOWN else HAIR
    assert inject.moved(v0, edge + beyond, pol, V)
    assert not inject.moved(v0, edge - beyond, pol, V)


def test_moved_away_needs_more_than_being_past_half_vdd():
    """An n+ only net at 0 pulled down is past VDD/2 before the hit: that is no sign of a hit."""
    assert not inject.moved(0.0, -0.01, inject.PULL_DOWN, V)
    assert not inject.moved(V, V + 0.01, inject.PUSH_UP, V)


def test_check_moved_names_the_away_rule():
    hit = inject.Hit("S", "n1", 1000.0, inject.PULL_DOWN)
    o = inject.Outcome(hit, 0.0, -0.05, False, False, {})
    with pytest.raises(inject.NotMoved, match=r"net n1 .* not more than 10 ?% of VDD beyond"):
        inject.check_moved([o], 1000.0, V)
    o = inject.Outcome(hit, 1.2, 0.7, False, False, {})
    with pytest.raises(inject.NotMoved, match="not past VDD/2"):
        inject.check_moved([o], 1000.0, V)


def test_diffusion_line_counts():
    t = inject.diffusions(DIFF_TEXT, "d")
    assert inject.diffusion_line(t, ["N", "M", "P", "Y", "G", "A"]) == (
        "seu polarity: 2 nets n+ only (pulled down), 1 p+ only (pushed up), 1 with both and 2 "
        "with none (by level)")


def test_stored_rails():
    ok = {"Q=1": {"X1": 1.19, "X2": 0.01}, "Q=0": {"X1": 0.0, "X2": 1.2}}
    assert dicelat.stored_rails(ok, 1.2) == {"Q=1": {"X1": 1, "X2": 0}, "Q=0": {"X1": 0, "X2": 1}}
    with pytest.raises(spice.SimError, match="not a rail"):        # just past the 10 % band
        dicelat.stored_rails({"Q=1": {"X1": 1.07, "X2": 0.0}, "Q=0": {"X1": 0.0, "X2": 1.2}}, 1.2)
    with pytest.raises(spice.SimError, match="same rail"):
        dicelat.stored_rails({"Q=1": {"X1": 1.2, "X2": 0.0}, "Q=0": {"X1": 1.2, "X2": 1.2}}, 1.2)


@pytest.mark.parametrize("a, b", [(200.0, 365.0), (365.0, 200.0)])
def test_timing_worst_both_orders(a, b):
    f = {"dqr": a * 1e-12, "dqf": b * 1e-12, "gqr": b * 1e-12, "gqf": a * 1e-12,
         "ew1": -a * 1e-15 / 1.2, "ew0": -b * 1e-15 / 1.2}
    out = dicelat.timing_figures(f, 1.2)
    assert out["d_q_ps"] == pytest.approx(max(a, b))
    assert out["gate_q_ps"] == pytest.approx(max(a, b))
    assert out["write_energy_fj"] == pytest.approx(max(a, b))


# --- hits on a resistor-capacitor cell (real ngspice, no kit models) ---------------------------
# Inner net n is held at VDD (or VSS) through R (HOLD); inner storage node s sits at VDD through
# 1 kOhm (RESTORE), each with 10 fF. No diffusion on either: the level rule, unless a test sets
# the injector's diffusion table.

RC_CELL = """.SUBCKT rc VDD VSS
R1 N {to} {hold}
C1 N VSS 10f
R2 S VDD 1k
C2 S VSS 10f
.ENDS
"""


def rc_injector(folder, hold="10k", nets=("n", "s"), restore="1k", to="VDD"):
    text = RC_CELL.format(hold=hold, to=to).replace("VDD 1k", f"VDD {restore}")
    (folder / "rc.spice").write_text(text)
    fx = inject.Fixture("* no models", folder / "rc.spice", "rc", "X1",
                        "VDD vdd 0 {vsup}\nVSS vss 0 0\nX1 vdd vss rc", 1.2,
                        [inject.State("S", {"vsup": 1.2}, {"s": 1})], {})
    return inject.Injector(fx, list(nets), 20e-12, 200e-12, folder)


def test_hits_on_rc_cell(folder):
    inj = rc_injector(folder)
    probe = inj.probe()
    assert probe["S"]["n"] == pytest.approx(1.2, abs=1e-3)
    assert inj.polarities("n", probe["S"]["n"]) == [inject.PULL_DOWN]     # no diffusion: level
    out = inj.run([inject.Hit("S", "n", q, inject.PULL_DOWN) for q in (1.0, 1000.0)])
    assert not out[0].moved and out[1].moved          # 1 fC: 0.1 V; 1000 fC through 10 kOhm
    assert not any(o.flipped for o in out)
    inject.check_moved(out, 1000.0, 1.2)              # moved at the largest: no raise
    assert inj.n == 2                                 # probe and hits, one process each


def test_hit_storage_node_flips(folder):
    (o,) = rc_injector(folder).run([inject.Hit("S", "s", 1000.0, inject.PULL_DOWN)])
    assert o.moved and not o.flipped                  # 1 kOhm restores s within 5 ns
    (o,) = rc_injector(folder, restore="1e9").run([inject.Hit("S", "s", 100.0, inject.PULL_DOWN)])
    assert o.flipped                                  # nothing restores s: a flip


def test_unmoved_at_largest_charge_fails(folder):
    inj = rc_injector(folder, hold="10")              # 10 Ohm: 1000 fC moves n by ~55 mV
    charges = [10.0, 1000.0]
    with pytest.raises(inject.NotMoved, match="net n in state S"):
        dicelat.seu(inj, charges)
    out = inj.run([inject.Hit("S", "n", 10.0, inject.PULL_DOWN)])
    inject.check_moved(out, 1000.0, 1.2)              # unmoved below the largest: counted only


def test_away_hits_run_and_judged_by_their_own_rule(folder):
    """n held at 0 through R and taken as n+ only: pulled down, never pushed up, run (not left
    out) and failed at the largest charge when it stays within 10 % of VDD of its rail."""
    inj = rc_injector(folder, hold="10", to="VSS")     # 10 Ohm: 1000 fC moves n by ~55 mV
    inj.diffusion = dict(inj.diffusion, N=frozenset("n"))
    with pytest.raises(inject.NotMoved, match=r"pull-down\) on net n .*beyond its level"):
        dicelat.seu(inj, [10.0, 1000.0])
    inj = rc_injector(folder, hold="10k", to="VSS")
    inj.diffusion = dict(inj.diffusion, N=frozenset("n"))
    figs, lines, outs = dicelat.seu(inj, [1.0, 1000.0])
    assert figs["seu_hits"] == 4 and figs["seu_unmoved"] == 2        # 1 fC on n and s
    assert lines[0].startswith("seu polarity: 1 nets n+ only (pulled down)")
    down = [o for o in outs if o.hit.net == "n"]
    assert [o.hit.pol for o in down] == [inject.PULL_DOWN] * 2
    assert down[1].moved and down[1].extreme < -inject.RAIL_BAND * V


@pytest.mark.parametrize("kinds, pol, ok", [
    ("n", inject.PULL_DOWN, True),      # n+ only at 0: pulled down, away from VDD/2
    ("n", inject.PUSH_UP, False),       # the impossible way
    ("p", inject.PUSH_UP, True),
    ("p", inject.PULL_DOWN, False),
    ("np", inject.PUSH_UP, True),       # both: by its level, 0 V
    ("np", inject.PULL_DOWN, False),
])
def test_run_checks_the_polarity_rule(folder, monkeypatch, kinds, pol, ok):
    inj = rc_injector(folder)
    inj.diffusion = dict(inj.diffusion, N=frozenset(kinds))
    fake_ngspice(folder, monkeypatch, "r0_v0 = 0.0\nr0_ext = 0.0\nr0_b0 = 1.2\nr0_e0 = 1.2\n")
    hit = inject.Hit("S", "n", 100.0, pol)
    if ok:
        inj.run([hit])
    else:
        with pytest.raises(spice.SimError, match="not on the side its polarity was chosen for"):
            inj.run([hit])


def test_no_storage_node_raises(folder):
    inj = rc_injector(folder)
    inj.f.states = [inject.State("S", {"vsup": 1.2}, {})]
    with pytest.raises(spice.SimError, match="storage"):
        inject.Injector(inj.f, ["n"], 20e-12, 200e-12, folder)


def test_unknown_net_raises(folder):
    with pytest.raises(spice.SimError, match="nothere"):
        rc_injector(folder, nets=("n", "nothere"))


@pytest.mark.parametrize("output", [
    "",                                               # nothing printed
    "r0_v0 = 1.2\nr0_ext = 1.2\n",                    # storage measures missing
    "r0_v0 = 1.2.3\nr0_ext = 0.2\nr0_b0 = 1.2\nr0_e0 = 1.2\n",   # garbled number
    "garbage\x00\n",
])
def test_garbled_ngspice_output_raises(folder, monkeypatch, output):
    fake_ngspice(folder, monkeypatch, output)
    inj = rc_injector(folder)
    with pytest.raises(spice.SimError):
        inj.run([inject.Hit("S", "n", 10.0, inject.PULL_DOWN)])


def fake_ngspice(folder, monkeypatch, output):
    bindir = folder / "bin"
    bindir.mkdir(exist_ok=True)
    fake = bindir / "ngspice"
    (folder / "out.txt").write_text(output)
    fake.write_text(f"#!/bin/sh\ncat '{folder / 'out.txt'}'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")



@pytest.mark.parametrize("rail, end, flipped", [
    (1, 0.61, True),                   # stuck mid-rail, on the stored side of VDD/2
    (0, 0.59, True),
    (1, V - BAND + HAIR, False),       # just inside the band
    (1, V - BAND - HAIR, True),        # just outside
    (0, BAND - HAIR, False),
    (0, BAND + HAIR, True),
    (1, 0.0, True),
    (0, V, True),
])
def test_storage_node_judged_by_the_band(folder, monkeypatch, rail, end, flipped):
    """A storage node left between the bands 5 ns after the hit is a flip: undecided is no pass."""
    inj = rc_injector(folder)
    inj.states["S"].storage = {"s": rail}
    fake_ngspice(folder, monkeypatch, f"r0_v0 = 1.2\nr0_ext = 0.2\nr0_b0 = {rail * V!r}\n"
                                      f"r0_e0 = {end!r}\n")
    (o,) = inj.run([inject.Hit("S", "n", 100.0, inject.PULL_DOWN)])
    assert o.flipped is flipped
    assert o.end == {"s": pytest.approx(end)}


def test_wrong_not_a_number_raises():
    with pytest.raises(spice.SimError, match="not a number"):
        inject.wrong(float("nan"), 1, V)


def test_main_fails_one_line(folder, monkeypatch, capsys):
    def boom(*a, **k):
        raise inject.NotMoved("a 1000 fC hit on net p1 moved it only to 0.9 V")
    monkeypatch.setattr(dicelat, "measure", boom)
    (folder / "x.spice").write_text("* x\n")
    assert dicelat.main(["--corner", "tt", "--netlist", str(folder / "x.spice"),
                         "--dir", str(folder)]) == 1
    r = capsys.readouterr()
    assert r.out == "" and r.err.count("\n") == 1 and "net p1" in r.err


def test_main_without_corner_exits_2(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert dicelat.main([]) == 2


# --- the shared writer stack on the schematic (kit models, tt) ---------------------------------

SHARED_P1 = Path(__file__).parent / "cases" / "jx_dicelat_1_shared_p1.cdl"
RAILS = {"Q=1": {"X1": 1, "X2": 0, "X3": 1, "X4": 0}, "Q=0": {"X1": 0, "X2": 1, "X3": 0, "X4": 1}}


def schematic_injector(folder, monkeypatch, cdl, nets):
    """Injector on the schematic of cdl (sizes resolved, devices as X instances) at tt, rails
    given here (the probe checks them)."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = re.sub(r"(?m)^M", "XM", resolve_cdl(cdl))
    (folder / "cell.spice").write_text(text)
    cell = replace(dicelat.CELLS["jx_dicelat_1"], cdl=cdl, netlist=folder / "cell.spice")
    c = dicelat._corner("tt")
    fx = dicelat.fixture(cell, spice.header(c), folder / "cell.spice", float(c["vdd"]),
                         dicelat.hit_nets(cell, text), RAILS)
    return inject.Injector(fx, nets, 20e-12, 200e-12, folder)


def test_shared_writer_stack_flips_when_pushed_up(tmp_path, monkeypatch):
    """The deliberately defective latch: one p+ only node p1 feeds both writers. With Q = 0
    (D = 1, Z = 0) p1 idles at VDD; a strike there pushes it up until both writer PMOS open
    and write X1 and X3 at once. The level rule pulled p1 down instead (to -20 V at 300 fC,
    no flip; run of 2026-12-24 on fa12923)."""
    inj = schematic_injector(tmp_path, monkeypatch, SHARED_P1, ["p1"])
    level = inj.probe()["Q=0"]["p1"]
    assert level == pytest.approx(V, abs=0.01)
    assert inj.polarities("p1", level) == [inject.PUSH_UP]
    (o,) = inj.run([inject.Hit("Q=0", "p1", 300.0, inject.PUSH_UP)])
    assert o.moved and o.extreme > V and o.flipped, o


def test_writer_stacks_of_the_cell_hold(tmp_path, monkeypatch):
    """The control, jx_dicelat_1 as drawn: the same push-up on p1 holds, and so does n1 (n+
    only, at 0 V with Q = 1: Z = 1) pulled down at 1000 fC, a hit away from VDD/2 that is run
    and moves n1 more than 10 % of VDD below its rail."""
    cell = dicelat.CELLS["jx_dicelat_1"]
    inj = schematic_injector(tmp_path, monkeypatch, cell.cdl, ["p1", "n1"])
    probe = inj.probe()
    assert probe["Q=1"]["n1"] == pytest.approx(0.0, abs=0.01)
    assert inj.polarities("n1", probe["Q=1"]["n1"]) == [inject.PULL_DOWN]
    up, down = inj.run([inject.Hit("Q=0", "p1", 300.0, inject.PUSH_UP),
                        inject.Hit("Q=1", "n1", 1000.0, inject.PULL_DOWN)])
    assert up.moved and not up.flipped, up
    assert down.moved and down.extreme < -inject.RAIL_BAND * V and not down.flipped, down

