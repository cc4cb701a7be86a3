"""juxel.benches.dfdiceff: the pure-Python parts (judging, figures, waveforms, the clean run's
checks on a fake ngspice, netlist checks, decks) and ngspice runs at tt on the schematic netlist
of jx_dfdiceff_1 (its CDL with the sizes resolved and the devices as X instances, the kit's
models being subcircuits), each with the CLK filter bypassed and intact: the mid-phase figure
(about 5 s a netlist: 4 of 4 wrong, 0 of 4) and the SET pulses on CLK (about 19 s a netlist:
clk_up at -0.5 ns wrong, 0 of 18) flag a flip-flop whose CLK reaches both DICE without its filter.
No stored fixtures: the netlists come from the CDLs, the fake ngspice output from the deck.
"""
import os
import re
import stat

import pytest

from juxel.benches import dfdiceff as D
from juxel.benches import spice
from juxel.netlist import resolve_cdl

V = 1.2
HAIR = 1e-6
JX = D.CELLS["jx_dfdiceff_1"]
KIT = D.CELLS["sg13g2_dfrbp_1"]


def schematic_text(cell=JX):
    """The cell's CDL with sizes resolved and devices as X instances (the kit's models are
    subcircuits)."""
    return re.sub(r"(?m)^M", "XM", resolve_cdl(cell.cdl))


def magic_text():
    """The schematic netlist as Magic writes it: ports as the CDL spells them, internal nets in
    lower case (xm1, not XM1)."""
    out = []
    for ln in schematic_text().splitlines():
        tok = ln.split()
        if tok and tok[0].startswith("X"):
            bare = [i for i, t in enumerate(tok) if "=" not in t]
            for i in bare[1:-1]:
                if tok[i] not in JX.ports:
                    tok[i] = tok[i].lower()
            ln = " ".join(tok)
        out.append(ln)
    return "\n".join(out) + "\n"


def kit_text():
    text = KIT.cdl.read_text()
    m = re.search(r"(?ms)^\.SUBCKT sg13g2_dfrbp_1 .*?^\.ENDS", text)
    return m.group(0) + "\n"


# --- judging ---------------------------------------------------------------------------------

@pytest.mark.parametrize("rail", [0, 1])
def test_wrong_just_inside_and_outside_the_band(rail):
    edge = D.RAIL_BAND * V
    toward = -1 if rail else 1          # from the rail toward the other one
    assert not D.wrong(rail * V + toward * (edge - HAIR), rail, V)
    assert D.wrong(rail * V + toward * (edge + HAIR), rail, V)
    assert not D.wrong(rail * V, rail, V)


@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("side", [-1, 1])
def test_wrong_at_half_vdd_either_side(rail, side):
    """Q a hair either side of VDD/2 is wrong for both expected values: undecided is no pass."""
    assert D.wrong(V / 2 + side * HAIR, rail, V)


def test_wrong_not_a_number_raises():
    with pytest.raises(spice.SimError):
        D.wrong(float("nan"), 1, V)


# --- clean-run figures ------------------------------------------------------------------------

def clean_meas(cqr=1.6e-9, cqf=1.5e-9, e=(300.0, 290.0, 170.0, 165.0), clk=30.0):
    """Measurements giving the energies e (fJ: write1, write0, clock0, clock1) with clk fJ of
    each from the CLK source."""
    f = {"cqr": cqr, "cqf": cqf}
    cyc = D.ENERGY_CYCLES
    for k, x in zip((cyc["write1"], cyc["write0"], cyc["clock0"], cyc["clock1"]), e):
        f[f"qc{k}"] = clk * 1e-15 / V
        f[f"qv{k}"] = -(x - clk) * 1e-15 / V
        f[f"qd{k}"] = 0.0
    return f


@pytest.mark.parametrize("a, b", [(1500.0, 1650.0), (1650.0, 1500.0)])
def test_clean_figures_worst_both_orders(a, b):
    out = D.clean_figures(clean_meas(cqr=a * 1e-12, cqf=b * 1e-12, e=(a, b, b, a)), V)
    assert out["clk_q_rise_ps"] == pytest.approx(a) and out["clk_q_fall_ps"] == pytest.approx(b)
    assert out["clk_q_ps"] == pytest.approx(max(a, b))
    assert out["write_energy_fj"] == pytest.approx(max(a, b))
    assert out["clock_energy_fj"] == pytest.approx(max(a, b))
    assert out["write1_energy_fj"] == pytest.approx(a)
    assert out["clock1_energy_fj"] == pytest.approx(a)


def test_clean_figures_count_the_clock_source():
    out = D.clean_figures(clean_meas(e=(300.0, 290.0, 170.0, 165.0), clk=40.0), V)
    assert out["clock0_energy_fj"] == pytest.approx(170.0)    # 130 fJ VDD + 40 fJ CLK


@pytest.mark.parametrize("cqr", [0.0, -1e-12, float("nan")])
def test_clean_figures_clk_q_not_positive_raises(cqr):
    with pytest.raises(spice.SimError, match="clk_q_rise_ps"):
        D.clean_figures(clean_meas(cqr=cqr), V)


# --- the clean run on a fake ngspice -----------------------------------------------------------

RAILS_Q1 = {"XM1": 1, "XM2": 0, "XM3": 1, "XM4": 0, "XS1": 1, "XS2": 0, "XS3": 1, "XS4": 0}


def fake_ngspice(folder, monkeypatch, text):
    bindir = folder / "bin"
    bindir.mkdir(exist_ok=True)
    (folder / "out.txt").write_text(text)
    fake = bindir / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat '{folder / 'out.txt'}'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")


def clean_bench(folder):
    (folder / "cell.spice").write_text(schematic_text())
    return D.Bench(JX, "* no models", folder / "cell.spice", V, folder / "run")


def clean_output(b, change=None, drop=None):
    """What ngspice would print for a clean run that captures as planned."""
    _, checks, held = D.timing_deck(b, 25e-9)
    f = clean_meas()
    f.update({k: rail * V for k, (_, rail) in checks.items()})
    for (ph, st), names in held.items():
        for n, name in names.items():
            r = RAILS_Q1[n] if st == "Q=1" else 1 - RAILS_Q1[n]
            f[name] = r * V
    f.update(change or {})
    return "".join(f"{k} = {x!r}\n" for k, x in f.items() if k != drop)


def test_clean_run_good(folder, monkeypatch):
    b = clean_bench(folder)
    fake_ngspice(folder, monkeypatch, clean_output(b))
    figs, lines, rails = D.clean(b, 25e-9)
    assert rails[D.HIGH]["Q=1"] == RAILS_Q1
    assert rails[D.LOW]["Q=0"] == {n: 1 - r for n, r in RAILS_Q1.items() if n.startswith("XS")}
    assert figs["clk_q_ps"] == pytest.approx(1600.0)
    assert any(ln.startswith("stored Q=1: XM1=1 XM2=0") for ln in lines)


@pytest.mark.parametrize("hair, fails", [(-HAIR, False), (HAIR, True)])
def test_clean_run_capture_check_at_the_band(folder, monkeypatch, hair, fails):
    """Q just inside / just outside the band at the check after the Q-rising capture."""
    b = clean_bench(folder)
    fake_ngspice(folder, monkeypatch, clean_output(b, {"qa1": V - D.RAIL_BAND * V - hair}))
    if fails:
        with pytest.raises(spice.SimError, match="does not capture"):
            D.clean(b, 25e-9)
    else:
        D.clean(b, 25e-9)


@pytest.mark.parametrize("change, match", [
    ({"hh1_0": 0.9}, "not a rail"),                 # XM1 off its rail, CLK high, Q = 1
    ({"hl1_0": 0.0, "hl0_0": 1.2}, "with CLK high"),  # XS1 on the other rail with CLK low
    ({"hh1_1": 1.2}, "same rail"),                  # XM2 on 1 in both stored states
    ({"cqf": -2e-10}, "clk_q_fall_ps"),
])
def test_clean_run_bad_levels_fail(folder, monkeypatch, change, match):
    b = clean_bench(folder)
    fake_ngspice(folder, monkeypatch, clean_output(b, change))
    with pytest.raises(spice.SimError, match=match):
        D.clean(b, 25e-9)


@pytest.mark.parametrize("drop", ["qv3", "qb4", "hl0_3", "cqr"])
def test_clean_run_missing_measurement_fails(folder, monkeypatch, drop):
    b = clean_bench(folder)
    fake_ngspice(folder, monkeypatch, clean_output(b, drop=drop))
    with pytest.raises(spice.SimError, match=drop):
        D.clean(b, 25e-9)


def test_clean_run_garbled_number_fails(folder, monkeypatch):
    b = clean_bench(folder)
    fake_ngspice(folder, monkeypatch, clean_output(b).replace("qa2 = ", "qa2 = 1.2.3 "))
    with pytest.raises(spice.SimError):
        D.clean(b, 25e-9)


def test_clean_run_short_period_fails(folder):
    with pytest.raises(spice.SimError, match="4 ns a phase"):
        D.timing_deck(clean_bench(folder), 7e-9)


# --- netlist checks ----------------------------------------------------------------------------

def test_hit_nets_of_the_cell():
    text = schematic_text()
    nets = D.hit_nets(JX, text)
    cdl = D.inject.subckt_nets(text, JX.name)
    assert sorted(nets) == sorted(set(cdl) - {"D", "CLK", "SET_B", "RESET_B", "VDD", "VSS"})
    assert {"Q", "XM1", "XS4", "C1", "CAD", "cxp1", "am1", "ps2", "GBS1"} <= set(nets)


@pytest.mark.parametrize("lost", ["XM2", "cxn1", "XS3"])
def test_hit_nets_missing_net_fails(lost):
    """A netlist lacking a storage node or another CDL net: the devices on it removed."""
    text = "\n".join(ln for ln in schematic_text().splitlines()
                     if f" {lost} " not in f" {ln} ") + "\n"
    with pytest.raises(spice.SimError, match=lost):
        D.hit_nets(JX, text)


@pytest.mark.parametrize("lost", ["xm2", "cxn1", "xs3"])
def test_hit_nets_missing_net_fails_on_lower_case_nets(lost):
    """Magic's spelling does not hide a storage node or a CDL net that is truly missing."""
    text = "\n".join(ln for ln in magic_text().splitlines()
                     if f" {lost} " not in f" {ln} ") + "\n"
    with pytest.raises(spice.SimError, match=lost.upper() if lost.startswith("x") else lost):
        D.hit_nets(JX, text)


def test_netlist_cell_lower_case_internal_nets():
    text = magic_text()
    nets = D.inject.subckt_nets(text, JX.name)
    assert "xm1" in nets and "XM1" not in nets and "Q" in nets
    cell = D.netlist_cell(JX, D.hit_nets(JX, text))
    assert cell.master == ("xm1", "xm2", "xm3", "xm4")
    assert cell.slave == ("xs1", "xs2", "xs3", "xs4")
    assert (cell.ports, cell.inputs, cell.name) == (JX.ports, JX.inputs, JX.name)


def test_netlist_cell_keeps_the_cdl_case():
    assert D.netlist_cell(JX, D.hit_nets(JX, schematic_text())) == JX


@pytest.mark.parametrize("nets, match", [
    (["Q", "xm1", "xm2", "xm3", "xs1", "xs2", "xs3", "xs4"], "XM4 is not in"),
    (["Q", "xm1", "XM1", "xm2", "xm3", "xm4", "xs1", "xs2", "xs3", "xs4"], "spelt xm1 and XM1"),
])
def test_netlist_cell_missing_or_twice_fails(nets, match):
    with pytest.raises(spice.SimError, match=match):
        D.netlist_cell(JX, nets)


def test_hit_nets_of_the_kit_cell():
    nets = D.hit_nets(KIT, kit_text())
    assert {"net6", "net4", "net5", "net2", "Q", "Q_N", "clkneg"} <= set(nets)
    lost = "\n".join(ln for ln in kit_text().splitlines() if " net2 " not in f" {ln} ") + "\n"
    with pytest.raises(spice.SimError, match="net2"):
        D.hit_nets(KIT, lost)


def test_instance_line_port_set_checked(tmp_path):
    text = schematic_text().replace(" Q VDD VSS\n", " Q QB VDD VSS\n", 1)    # a port too many
    (tmp_path / "c.spice").write_text(text)
    b = D.Bench(JX, "*", tmp_path / "c.spice", V, tmp_path)
    with pytest.raises(spice.SimError, match="ports"):
        b.instance()


# --- SEU outcome -----------------------------------------------------------------------------

NODES = ("XS1", "XS2", "Q")
RAILS = {"XS1": 1, "XS2": 0, "Q": 1}
# diffusions: storage nodes both; zpm1 p+ only, nm1 n+ only (writer stack nodes)
TABLE = {"XS1": frozenset("np"), "XS2": frozenset("np"), "Q": frozenset("np"),
         "zpm1": frozenset("p"), "nm1": frozenset("n")}


def got(v0=1.2, ext=0.2, before=(1.2, 0.0, 1.2), end=(1.2, 0.0, 1.2)):
    g = {"v0": v0, "ext": ext}
    for j, (b0, e0) in enumerate(zip(before, end)):
        g[f"b{j}"], g[f"e{j}"] = b0, e0
    return g


HIT = D.Hit(D.LOW, "Q=1", "XS1", 100.0, -1)


@pytest.mark.parametrize("hair, flipped", [(-HAIR, False), (HAIR, True)])
def test_outcome_judged_at_the_band(hair, flipped):
    o = D.outcome(HIT, got(end=(V - D.RAIL_BAND * V - hair, 0.0, 1.2)), 1.2, RAILS, NODES, V, TABLE)
    assert o.flipped is flipped


@pytest.mark.parametrize("hair, moved", [(-HAIR, True), (HAIR, False)])
def test_outcome_moved_at_half_vdd(hair, moved):
    assert D.outcome(HIT, got(ext=V / 2 + hair), 1.2, RAILS, NODES, V, TABLE).moved is moved
    up = D.Hit(D.LOW, "Q=1", "XS2", 100.0, 1)
    assert D.outcome(up, got(v0=0.0, ext=V / 2 - hair), 0.0, RAILS, NODES, V, TABLE).moved is moved


def test_outcome_q_judged():
    assert D.outcome(HIT, got(end=(1.2, 0.0, 0.5)), 1.2, RAILS, NODES, V, TABLE).flipped


@pytest.mark.parametrize("kw, match", [
    (dict(before=(1.2, 0.2, 1.2)), "XS2 at 0.200 V before the hit"),
    (dict(v0=1.2 - 0.05 * V - 0.01), "in the probe"),
    (dict(v0=0.2), "in the probe"),
])
def test_outcome_bad_start_raises(kw, match):
    with pytest.raises(spice.SimError, match=match):
        D.outcome(HIT, got(**kw), 1.2, RAILS, NODES, V, TABLE)


def test_outcome_wrong_side_raises():
    """Probe and run agree, but the net sits on the other side of the polarity's choice."""
    with pytest.raises(spice.SimError, match="side"):
        D.outcome(HIT, got(v0=0.3), 0.3, RAILS, NODES, V, TABLE)


@pytest.mark.parametrize("net, v0, pol, ok", [
    ("nm1", 0.0, -1, True),         # n+ only at 0: pulled down, away from VDD/2
    ("nm1", 1.2, -1, True),
    ("nm1", 0.0, 1, False),         # pushed up: the impossible way
    ("zpm1", 1.2, 1, True),         # p+ only at VDD: pushed up
    ("zpm1", 1.2, -1, False),
])
def test_outcome_polarity_by_diffusion(net, v0, pol, ok):
    hit = D.Hit(D.LOW, "Q=1", net, 100.0, pol)
    if ok:
        D.outcome(hit, got(v0=v0, ext=v0), v0, RAILS, NODES, V, TABLE)
    else:
        with pytest.raises(spice.SimError, match="side"):
            D.outcome(hit, got(v0=v0, ext=v0), v0, RAILS, NODES, V, TABLE)


@pytest.mark.parametrize("net, v0, pol", [("nm1", 0.0, -1), ("zpm1", 1.2, 1)])
@pytest.mark.parametrize("hair, moved", [(HAIR, True), (-HAIR, False)])
def test_outcome_moved_away_from_half_vdd(net, v0, pol, hair, moved):
    """A hit away from VDD/2 moved its net when it took it more than 10 % of VDD past v0."""
    hit = D.Hit(D.LOW, "Q=1", net, 100.0, pol)
    g = got(v0=v0, ext=v0 + pol * (D.RAIL_BAND * V + hair))
    assert D.outcome(hit, g, v0, RAILS, NODES, V, TABLE).moved is moved


def test_outcome_net_not_in_the_netlist_fails():
    with pytest.raises(spice.SimError, match="nothere is not in"):
        D.outcome(D.Hit(D.LOW, "Q=1", "nothere", 100.0, -1), got(), 1.2, RAILS, NODES, V, TABLE)


def test_seu_figures_count():
    def o(q, flipped, moved):
        return D.inject.Outcome(D.Hit(D.HIGH, "Q=1", "n", q, -1), 1.2, 0.0, moved, flipped, {})
    outs = [o(10, False, False), o(10, True, True), o(1000, False, False), o(1000, True, True)]
    assert D.seu_figures(outs, 1000) == {"seu_flips": 2, "seu_unmoved": 1, "seu_hits": 4}


def test_polarities_inject_rule_on_the_netlist(tmp_path):
    """The bench takes inject's rule on its own netlist's diffusions (Magic's spelling here)."""
    (tmp_path / "c.spice").write_text(magic_text())
    b = D.Bench(JX, "*", tmp_path / "c.spice", V, tmp_path)
    band = D.inject.MID_BAND * V
    pol = D.inject.polarities
    assert pol(b.diffusion, "XM1", V / 2 + band + HAIR, V) == [D.inject.PULL_DOWN]
    assert pol(b.diffusion, "XM1", V / 2 - band - HAIR, V) == [D.inject.PUSH_UP]
    assert len(pol(b.diffusion, "XM1", V / 2 + band - HAIR, V)) == 2
    kinds = {n: b.diffusion[n] for n in ("xm1", "Q", "CLK")}
    assert kinds == {"xm1": frozenset("np"), "Q": frozenset("np"), "CLK": frozenset()}
    single = {n: k for n, k in b.diffusion.items() if len(k) == 1 and n not in ("VDD", "VSS")}
    assert single and all(pol(b.diffusion, n, V, V) == pol(b.diffusion, n, 0.0, V)
                          for n in single)


# --- SET and mid-phase plans -------------------------------------------------------------------

def test_set_plan_cells():
    plan, skipped = D.set_plan(JX)
    assert len(plan) == 6 * 9 and skipped == []
    assert sorted({round(x[4] * 1e9, 3) for x in plan}) == [-2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2]
    plan, skipped = D.set_plan(KIT)
    assert len(plan) == 5 * 9 and not any(x[1] == "SET_B" for x in plan)
    assert skipped == ["set: setb_down pulses skipped: sg13g2_dfrbp_1 has no SET_B pin"]


def test_set_times_judge_five_ns_after_the_latest_pulse():
    w = 0.8e-9
    te, tj = D.set_times(w)
    assert te - 2e-9 - w / 2 == pytest.approx(D.SET_LEAD)
    assert tj - (te + 2e-9 + w / 2) == pytest.approx(5e-9)


@pytest.mark.parametrize("d", [0, 1])
@pytest.mark.parametrize("hair, ok", [(-HAIR, True), (HAIR, False)])
def test_set_expected_from_the_clean_run(d, hair, ok):
    q = d * V + (-1 if d else 1) * (D.RAIL_BAND * V + hair)
    if ok:
        assert D.set_expected(q, d, V) == d
    else:
        with pytest.raises(spice.SimError, match="does not capture"):
            D.set_expected(q, d, V)


def test_set_run_waves():
    """CLK down at +1.5 ns: the clock rises at t_e, is forced low over the pulse (centred 1.5 ns
    after t_e), and comes back; D down at -2 ns."""
    w = 0.8e-9
    te, _ = D.set_times(w)
    r = D.set_run(JX, V, w, 0, ("CLK", -1, 1.5e-9))
    clk = r.waves["CLK"]
    assert D.pwl_at(clk, te - D.EDGE) == pytest.approx(0.0)
    assert D.pwl_at(clk, te + 0.5e-9) == pytest.approx(V)
    assert D.pwl_at(clk, te + 1.5e-9 - w / 2 + D.EDGE / 2) == pytest.approx(0.0)
    assert D.pwl_at(clk, te + 1.5e-9 + w / 2 + D.EDGE / 2) == pytest.approx(V)
    r = D.set_run(JX, V, w, 1, ("D", -1, -2e-9))
    assert D.pwl_at(r.waves["D"], te - 2e-9) == pytest.approx(0.0)
    assert D.pwl_at(r.waves["D"], te) == pytest.approx(V)
    assert D.pwl_at(r.waves["CLK"], te - 2e-9) == 0.0


@pytest.mark.parametrize("d", [0, 1])
def test_set_run_late_d(d):
    """CLK kinds: D is not d until SET_LEAD, then d to the end; other runs keep D at d."""
    w = 0.8e-9
    te, tj = D.set_times(w)
    r = D.set_run(JX, V, w, d, ("CLK", 1, -0.5e-9), late=True)
    dw = r.waves["D"]
    assert D.pwl_at(dw, D.SET_LEAD - D.EDGE / 2 - 1e-12) == pytest.approx((1 - d) * V)
    assert [D.pwl_at(dw, x) for x in (D.SET_LEAD + D.EDGE / 2, te, tj)] == pytest.approx([d * V] * 3)
    assert D.pwl_at(r.waves["CLK"], te - 0.5e-9) == pytest.approx(V)
    assert "D" not in D.set_run(JX, V, w, d, ("CLK", 1, -0.5e-9)).waves
    assert "D" in D.set_run(JX, V, w, d, None, late=True).waves


def fake_set_batch(monkeypatch, q_of):
    """Bench.batch for set_runs: every run starts from a stored not d; q_of(d, run index) gives
    Q at the judge time (index 0 the clean run with D held, 1 the one with D late)."""
    def batch(self, jobs):
        out = []
        for job in jobs:
            d = int(job.title[len("set_d")])
            st = "Q=1" if d == 0 else "Q=0"
            pre = {f"pre{j}": (RAILS_Q1[n] if st == "Q=1" else 1 - RAILS_Q1[n]) * V
                   for j, n in enumerate(JX.slave)}
            out.append([dict(pre, pre_q=(1 - d) * V, q=q_of(d, k)) for k in range(len(job.runs))])
        return out
    monkeypatch.setattr(D.Bench, "batch", batch)


def set_rails():
    slave = {n: r for n, r in RAILS_Q1.items() if n.startswith("XS")}
    return {D.LOW: {"Q=1": slave, "Q=0": {n: 1 - r for n, r in slave.items()}}}


NO_PROBES = {D.LOW: {"Q=1": {}, "Q=0": {}}}


def test_set_runs_late_clean_run_must_capture(tmp_path, monkeypatch):
    fake_set_batch(monkeypatch, lambda d, k: (1 - d) * V if k == 1 else d * V)
    b = D.Bench(JX, "*", tmp_path / "c.spice", V, tmp_path)
    with pytest.raises(spice.SimError, match="D = 0 from 0.50 ns leaves Q = 1.200 V"):
        D.set_runs(b, 0.8e-9, set_rails(), NO_PROBES)


def test_set_runs_counts_a_wrong_clk_run(tmp_path, monkeypatch):
    """Run 2 of d = 1 is clk_up at -2 ns (the plan's order); Q left at 0.61 V there, between
    the bands, is wrong."""
    fake_set_batch(monkeypatch, lambda d, k: 0.61 if (d, k) == (1, 2) else d * V)
    b = D.Bench(JX, "*", tmp_path / "c.spice", V, tmp_path)
    figs, lines = D.set_runs(b, 0.8e-9, set_rails(), NO_PROBES)
    assert figs == {"set_flips": 1, "set_runs": 54}
    assert lines[0].startswith("set clk_up d=1 (D = 0 until 0.50 ns): Q 0.610 1.200")
    assert lines[0].endswith("; wrong 1 0 0 0 0 0 0 0 0")
    assert lines[2].startswith("set d_up d=0: Q 0.000")


def test_mid_run_waves_and_fit():
    t = 25e-9
    r = D.mid_run(JX, V, 0.8e-9, t, D.HIGH)
    clk = r.waves["CLK"]
    assert [D.pwl_at(clk, x) for x in (1e-9, t / 4, t / 2 - 0.2e-9, t / 2 + 1e-9)] == \
        pytest.approx([V, 0.0, V, 0.0])
    assert r.finds[-1] == ("q", "Q", pytest.approx(t - 0.1e-9))
    r = D.mid_run(JX, V, 0.8e-9, t, D.LOW)
    assert D.pwl_at(r.waves["CLK"], t / 4) == pytest.approx(V)
    assert D.pwl_at(r.waves["CLK"], t / 4 - 0.5e-9) == pytest.approx(0.0)
    with pytest.raises(spice.SimError, match="does not fit"):
        D.mid_run(JX, V, 12e-9, t, D.HIGH)          # wider than the phase's middle allows


# --- waveforms -------------------------------------------------------------------------------

def test_pwl_combine_exact_at_the_crossing():
    a = [(0.0, 0.0), (1.0, 1.0)]
    b = [(0.0, 1.0), (1.0, 0.0)]
    hi = D.pwl_combine(a, b, max)
    assert hi == [(0.0, 1.0), (0.5, 0.5), (1.0, 1.0)]
    assert D.pwl_combine(b, a, min) == [(0.0, 0.0), (0.5, 0.5), (1.0, 0.0)]


def test_ramps_checks():
    assert D.ramps(0.0, [(1e-9, 1.2)], 2e-9) == [(0.0, 0.0), (0.95e-9, 0.0), (1.05e-9, 1.2),
                                                 (2e-9, 1.2)]
    with pytest.raises(ValueError):
        D.ramps(0.0, [(1e-9, 1.2), (1.05e-9, 0.0)], 2e-9)       # overlapping edges
    with pytest.raises(ValueError):
        D.ramps(0.0, [(1.99e-9, 1.2)], 2e-9)                    # past the end


# --- spec values and the deck -------------------------------------------------------------------

def test_spec_value_default_and_env():
    assert D.spec_value("set.width_ps", {}) == 800.0
    assert D.spec_value("clock.rate_mhz", {}) == 40.0
    assert D.spec_value("clock.rate_mhz", {"SIGNOFF_CLOCK_RATE_MHZ": "20"}) == 20.0


@pytest.mark.parametrize("raw", ["abc", "0", "-800", "nan", "inf"])
def test_spec_value_bad(raw):
    with pytest.raises(ValueError):
        D.spec_value("set.width_ps", {"SIGNOFF_SET_WIDTH_PS": raw})


def test_deck_contract(tmp_path):
    (tmp_path / "c.spice").write_text(schematic_text())
    b = D.Bench(JX, "* head", tmp_path / "c.spice", V, tmp_path)
    lv = D.phase_levels(JX, D.HIGH, "Q=1", V)
    job = D.Job([D.seu_run(b, D.Hit(D.HIGH, "Q=1", "XM1", 100.0, -1), D.judged(JX, D.HIGH)),
                 D.set_run(JX, V, 0.8e-9, 1, ("D", -1, 0.0))],
                lv, {"XM1": 1}, {"XM1": 1.2, "C1": 1.2}, "t_")
    deck, want, _ = b.deck(job)
    assert ".ic v(x1.xm1)=1.2" in deck and ".nodeset v(x1.xm1)=1.2 v(x1.c1)=1.2" in deck
    assert deck.count("\ntran ") == 2 and deck.count("destroy all") == 2
    assert "alter @ihit0[exp] = [ 0 0.000555556" in deck         # 100 fC / 180 ps
    assert "alter @vd[pwl] = [ 0 0 1 0 ]" in deck                  # D back to its level
    assert "r0_e8" in want and "r1_q" in want                     # Q judged after XS4
    with pytest.raises(spice.SimError, match="levels"):
        b.deck(D.Job([], {"CLK": 0.0}, {}, {}, "t_"))
    bad = D.Run(1e-9, {"SET_B": [(0.0, 1.2)]})
    (tmp_path / "k.spice").write_text(kit_text())
    with pytest.raises(spice.SimError, match="not an input"):
        D.Bench(KIT, "*", tmp_path / "k.spice", V, tmp_path).deck(
            D.Job([bad], D.phase_levels(KIT, D.LOW, "Q=1", V), {}, {}, "t_"))


def test_batch_keeps_order_side_by_side(tmp_path, monkeypatch):
    b = D.Bench(JX, "*", tmp_path / "c.spice", V, tmp_path, jobs=3)
    monkeypatch.setattr(D, "CHUNK", 2)
    monkeypatch.setattr(D.Bench, "_session",
                        lambda self, job, name: [{"k": r.stop} for r in job.runs])
    jobs = [D.Job([D.Run(float(i * 10 + k)) for k in range(n)], {}, {}, {}, f"j{i}_")
            for i, n in enumerate((5, 1, 3))]
    out = b.batch(jobs)
    assert [[g["k"] for g in r] for r in out] == [[0, 1, 2, 3, 4], [10], [20, 21, 22]]
    assert b.n == 3 + 1 + 2


# --- a corner on fake runs: storage nodes by the netlist's spelling ------------------------------

def fake_corner(monkeypatch, calls):
    """clean, probe and run_hits that key their answers as the real ones do: rails by the
    bench's storage names, probe levels by the hit nets, nothing flips."""
    def clean(b, period):
        q1 = {n: RAILS_Q1[n.upper()] for n in b.cell.storage}
        slave = {n: r for n, r in q1.items() if n in b.cell.slave}
        rails = {D.HIGH: {"Q=1": q1, "Q=0": {n: 1 - r for n, r in q1.items()}},
                 D.LOW: {"Q=1": slave, "Q=0": {n: 1 - r for n, r in slave.items()}}}
        return {}, [], rails

    def probe(b, nets, rails, phase):
        return {st: {n: rails[phase][st].get(n, 0) * V for n in nets} for st in D.STATES}

    def run_hits(b, hits, probes, rails):
        calls.append(hits)
        return [D.inject.Outcome(h, probes[h.phase][h.state][h.net], V / 2 - h.pol * 0.1, True,
                                 False, {}) for h in hits]
    monkeypatch.setattr(D, "clean", clean)
    monkeypatch.setattr(D, "probe", probe)
    monkeypatch.setattr(D, "run_hits", run_hits)


@pytest.mark.parametrize("text, xm1", [(schematic_text, "XM1"), (magic_text, "xm1")])
@pytest.mark.parametrize("only", [("qcrit",), ("seu", "qcrit")])
def test_measure_qcrit_on_either_spelling(tmp_path, monkeypatch, text, xm1, only):
    """Magic's netlist (xm1) failed here with KeyError 'XM1': Qcrit looked its storage nodes up
    by the cell table's spelling in probes keyed by the netlist's."""
    (tmp_path / "cell.spice").write_text(text())
    calls = []
    fake_corner(monkeypatch, calls)
    figs, lines = D.measure(JX, "*", tmp_path / "cell.spice", V, tmp_path, only,
                            injection=(20e-12, 200e-12, [10.0, 100.0]), width=0.8e-9,
                            period=25e-9)
    qc = [ln for ln in lines if ln.startswith("qcrit ")]
    assert len(qc) == 16 and qc[0].startswith(f"qcrit {xm1} Q=1 (clk-high): > Qmax (100 fC)")
    assert {h.net for hs in calls for h in hs} >= set(D.netlist_cell(
        JX, D.hit_nets(JX, text())).storage)
    if "seu" in only:
        # list charges answered from the sweep: nothing flips, so no Qcrit run at all
        assert len(calls) == 1 and figs["seu_flips"] == 0
    else:
        assert len(calls) == 2       # the two list charges, all 16 searches in each


# --- main --------------------------------------------------------------------------------------

def test_main_fails_one_line(folder, monkeypatch, capsys):
    def boom(*a, **k):
        raise spice.SimError("clean run: Q = 0.600 V at 37.40 ns (the flip-flop does not capture)")
    monkeypatch.setattr(D, "measure", boom)
    (folder / "x.spice").write_text("* x\n")
    assert D.main(["--corner", "tt", "--netlist", str(folder / "x.spice"),
                   "--dir", str(folder)]) == 1
    r = capsys.readouterr()
    assert r.out == "" and r.err.count("\n") == 1 and r.err.startswith("dfdiceff: FAIL: clean run")


@pytest.mark.parametrize("args", [["--only", "seu,nothing"], ["--only", ""], ["--jobs", "0"]])
def test_main_bad_options_fail(folder, capsys, args):
    (folder / "x.spice").write_text("* x\n")
    assert D.main(["--corner", "tt", "--netlist", str(folder / "x.spice"), *args]) == 1
    assert capsys.readouterr().err.startswith("dfdiceff: FAIL:")


def test_main_missing_netlist_fails(folder, capsys):
    assert D.main(["--corner", "tt", "--netlist", str(folder / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_main_without_corner_exits_2(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert D.main([]) == 2


# --- one ngspice run on the schematic ------------------------------------------------------------

def bypass_clock_filter(text):
    """CLK straight into the phase gates of both DICE halves (NAND3 of the master phase and
    the slave's clock inverter), the filter left in place but unused."""
    out = []
    for ln in text.splitlines():
        if re.match(r"XM(N|P)(MA|CB)[12] ", ln):
            ln = re.sub(r" C[12] ", " CLK ", ln)
        out.append(ln)
    return "\n".join(out) + "\n"


def schematic_bench(folder, monkeypatch, bypassed):
    """(bench at tt on the schematic, intact or with the CLK filter bypassed, rails by hand,
    no .nodeset)."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = schematic_text()
    if bypassed:
        text = bypass_clock_filter(text)
        assert text.count(" CLK ") > schematic_text().count(" CLK ")
    (folder / "cell.spice").write_text(text)
    c = D.dicelat._corner("tt")
    b = D.Bench(JX, spice.header(c), folder / "cell.spice", float(c["vdd"]), folder)
    q1 = dict(RAILS_Q1)
    rails = {D.HIGH: {"Q=1": q1, "Q=0": {n: 1 - r for n, r in q1.items()}},
             D.LOW: {"Q=1": {n: r for n, r in q1.items() if n.startswith("XS")},
                     "Q=0": {n: 1 - r for n, r in q1.items() if n.startswith("XS")}}}
    no_nodeset = {ph: {st: {} for st in D.STATES} for ph in (D.HIGH, D.LOW)}
    return b, rails, no_nodeset


@pytest.mark.parametrize("bypassed, flips", [(True, 4), (False, 0)])
def test_mid_phase_catches_a_bypassed_clock_filter(tmp_path, monkeypatch, bypassed, flips):
    """tt, schematic netlist with the CLK filter bypassed: the 800 ps mid-phase CLK pulses make
    the opaque latch take D (opposite the stored value), so Q is wrong before the next edge.
    The intact schematic is the control: its filter takes the pulses, 0 of 4."""
    b, rails, no_nodeset = schematic_bench(tmp_path, monkeypatch, bypassed)
    figs, lines = D.mid_runs(b, 0.8e-9, 25e-9, rails, no_nodeset)
    assert figs["set_mid_runs"] == 4
    assert figs["set_mid_flips"] == flips, lines
    assert sum("wrong" in ln for ln in lines) == flips


@pytest.mark.parametrize("bypassed", [True, False])
def test_set_clk_pulses_catch_a_bypassed_clock_filter(tmp_path, monkeypatch, bypassed):
    """tt, the CLK kinds only (18 runs): D is not d until SET_LEAD, so a CLK pulse that merges
    with the edge and gets through captures the old D early. Bypassed: clk_up at -0.5 ns is
    wrong (1 of 18 on the run of 2026-12-23); with D held at d the same runs gave 0 of 18.
    The intact schematic is the control: 0 of 18."""
    b, rails, no_nodeset = schematic_bench(tmp_path, monkeypatch, bypassed)
    monkeypatch.setattr(D, "KINDS", tuple(k for k in D.KINDS if k[1] == "CLK"))
    figs, lines = D.set_runs(b, 0.8e-9, rails, no_nodeset)
    assert figs["set_runs"] == 18
    if not bypassed:
        assert figs["set_flips"] == 0, lines
        return
    assert figs["set_flips"] >= 1, lines
    (up,) = [ln for ln in lines if ln.startswith("set clk_up d=1 (D = 0 until 0.50 ns): ")]
    offsets = up.split(" V at offsets ")[1].split(" ns;")[0].split()
    assert dict(zip(offsets, up.split("; wrong ")[1].split()))["-0.5"] == "1", lines
