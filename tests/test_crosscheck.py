"""Cross-check of the filter rejection width (bench setfilt) against a second simulation: the delay
from A to AD (the input buffer and the chain), measured alone on the same extracted netlist
(juxel.benches.chain).

A pulse on A is rejected while the delayed copy AD has not crossed before A returns, so each
polarity's rejection width lies a little above the delay of the same edge: the C-element needs
some overlap to switch X. Measured (run: this test's two simulations on build/pex from
`make cells`, 2026-12-24, start sizing with l_dly 1.22 um): tt 1371 / 1458 ps widths against
1272 / 1347 ps delays, ff 919 / 1015 against 859 / 957 ps, ss 2311 / 2292 against 2129 / 2098 ps.
test_judge_limits keeps the figures of the 2026-12-22 run, before the input buffer.
Bounds: width / chain delay in 1.0..1.5 per polarity catches a factor of 2 either way; at tt and
ff the chain's falling edge is the slower by more than 100 ps, and so must be the negative width,
which catches swapped polarities. (At ss the two widths lie within 30 ps of each other in the
other order, so the order is not judged there.)
Needs build/pex/jx_setfilt_1.spice (make cells); a missing netlist fails.

kit_clk_q (below): GATE-to-Q delays and Q's transitions of the kit latch sg13g2_dlhq_1 from bench
dicelat's timing deck on our extraction against the kit's Liberty tables at one grid point, read
through juxel.views.liberty (grid_table, Table.at: no interpolation); its bounds are stated there.
"""
import math
import re
from pathlib import Path

import pytest

from juxel.benches import chain, dicelat, setfilt, spice
from juxel.views import liberty as L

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


# --- the pass at the Liberty's limits against a second deck ----------------------------------------
# Bench setfilt's pass_limits figures (setfilt.pass_at) against a plain deck written here: A from a
# PULSE source whose rise and fall are the whole ramp of 1.263 ns between 20 % and 80 % (2105 ps,
# worked out from the Liberty's numbers, not read through setfilt.liberty_limits), Y's move taken
# by ngspice's max or min over the run. On Magic's netlist at ss, at the Liberty's 108 fF and at
# 1 pF, where Y moves part of the way and the NMOS and PMOS of the restoring inverter set
# different moves. Within 0.5 % of VDD each; 2400 ps from 50 % to 50 % is the PULSE's pw + tr.
# Measured (this test's runs, 2026-12-24, at 4e182ee): positive / negative 99.66 / 99.12 % at
# 108 fF and 22.79 / 18.37 % at 1 pF, the two decks within 0.002 % of VDD, so a swapped polarity
# (4.4 % apart at 1 pF) or a factor of 2 fails.
SS = dict(name="ss", process="ss", vdd=1.08, temp_c=125)
RAMP = 1.263e-9 / 0.6


def second_deck(head, netlist, vdd, pol, width, cload):
    lo, hi = (0.0, vdd) if pol > 0 else (vdd, 0.0)
    stop = 1e-9 + width + RAMP + 8e-9
    y = "max" if pol > 0 else "min"
    return f"""* pass at the limits, second deck
{head}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 PULSE({lo} {hi} 1n {RAMP:.6g} {RAMP:.6g} {width - RAMP:.6g} 1)
X1 a y vdd vss jx_setfilt_1
CL y 0 {cload:.6g}
.tran 2p {stop:.6g}
.control
run
meas tran y0 find v(y) at=1n
meas tran y1 {y} v(y) from=1n to={stop:.6g}
.endc
.end
"""


@pytest.fixture(scope="module")
def magic_setfilt(tmp_path_factory):
    from test_characterise import magic_netlists
    return magic_netlists(tmp_path_factory.mktemp("magic"), "jx_setfilt_1") / "jx_setfilt_1.spice"


@pytest.mark.parametrize("cload", [108e-15, 1e-12])
def test_pass_at_limits_against_second_deck(magic_setfilt, tmp_path, cload):
    head = spice.header(SS)
    b = setfilt.Bench(head, magic_setfilt, SS["vdd"], tmp_path / "bench")
    got = setfilt.pass_at(b, 2.4e-9, RAMP, cload)
    for pol, name in ((1, "pass_limits_pos_pct"), (-1, "pass_limits_neg_pct")):
        f = spice.run(second_deck(head, magic_setfilt.resolve(), SS["vdd"], pol, 2.4e-9, cload),
                      tmp_path / "second", f"p{pol:+d}", ["y0", "y1"])
        want = abs(f["y1"] - f["y0"]) / SS["vdd"] * 100
        assert got[name] == pytest.approx(want, abs=0.5), (name, got, want)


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


# kit_clk_q: GATE-to-Q of the kit latch sg13g2_dlhq_1, extracted by our flow and run in bench
# dicelat's timing deck, against the kit's own Liberty tables (sg13g2_stdcell_typ_1p20V_25C,
# cell sg13g2_dlhq_1, pin Q, timing() related_pin GATE, timing_type rising_edge: cell_rise,
# cell_fall, rise_transition, fall_transition) at one grid point: input_net_transition 0.0966 ns
# (index_1), total output net capacitance 0.0234 pF (index_2), corner tt (1.20 V, 25 C: the
# library's nom_voltage and nom_temperature). The deck draws the edge as a straight 0-100 % ramp
# over slew / 0.6, which holds for the library's 20 % / 80 % slew thresholds with
# slew_derate_from_library 1; delays are 50 % to 50 % as the library's input and output
# thresholds, and Q's transitions (gate_q_rise_tran_ps, gate_q_fall_tran_ps) 20 % to 80 % as its
# slew thresholds. Both are asserted from the file. The tables are read through
# juxel.views.liberty: grid_table (the table must be there, variable_1 input_net_transition,
# variable_2 total_output_net_capacitance, written row by row with no empty entry) and Table.at
# (a point off the grid raises; no interpolation), in the library's time_unit and
# capacitive_load_unit, converted here to s and F (a missing time_unit or capacitive_load_unit
# raises).
#
# Tolerance: ours / kit within 1 / 1.25 .. 1.25 on each of the four figures. Measured (run: this
# test, 2026-12-22, extracted build/kit/pex/sg13g2_dlhq_1.spice): delays ours 273.6 / 275.6 ps
# rise / fall against the kit's 250.9 / 251.6 ps, ratios 1.090 / 1.096; transitions ours
# 104.1 / 80.1 ps against the kit's 102.8 / 78.5 ps, ratios 1.012 / 1.022. The deck's ideal
# straight-ramp GATE and our extraction are not the kit's characterisation set-up; the band
# leaves 14 % above the highest of today's ratios and 26 % below the lowest. A factor of 2 either
# way on any figure (ratio 2 or 0.5) lies far outside it.
# Exchanged edges (Q's rise taken for its fall, in our bench or in the reading of the kit's
# tables) exchange each delay together with its transition. The delays cannot show it: the
# kit's lie 0.6 ps (0.25 %) apart at this point, so the exchanged delay ratios, 1.098 / 1.087,
# stay in the band. The transitions do: Q rises about 1.3 x slower than it falls, in ours
# (104.1 / 80.1 ps) and in the kit's (102.8 / 78.5 ps), so exchanging ours gives transition
# ratios 80.1 / 102.8 = 0.780 on rise_transition (2.6 % below 0.8) and 104.1 / 78.5 = 1.326 on
# fall_transition (6.1 % above 1.25), and exchanging the kit's gives the same two. Either one
# alone fails the test. An exchange would pass only if both came inside at once: our fall
# transition at or above 82.2 ps and our rise transition at or below 98.1 ps, i.e. our rise /
# fall transition ratio down from 1.30 to 1.19 or less (against the kit's 1.31).
# No order check on the delays: the slower delay edge (by 0.6 ps in the kit's, 2.1 ps in ours)
# could change with a model or extraction change and no fault; the bands above do not hang on it.
KIT_LIB_FILE = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SLEW, KIT_LOAD = 0.0966e-9, 0.0234e-12        # s (20-80 %), F: entries of index_1, index_2
CLK_Q_TOL = 1.25                                  # ours / kit in 1 / CLK_Q_TOL .. CLK_Q_TOL
CLK_Q_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KIT_THRESHOLDS = {"slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                  "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
                  "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                  "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                  "slew_derate_from_library": 1}
# bench dicelat's figure for each of the kit's tables (by Q's edge)
OUR_FIGURES = {"cell_rise": "gate_q_rise_ps", "cell_fall": "gate_q_fall_ps",
               "rise_transition": "gate_q_rise_tran_ps", "fall_transition": "gate_q_fall_tran_ps"}


KIT_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def lib_number(lib, name):
    """A simple attribute of the library group as a float; a missing or unreadable one raises
    LibertyError."""
    v = L.attr_float(lib, name)
    if v is None:
        raise L.LibertyError(f"{lib.path}: no {name} in library {lib.name}")
    return v


def kit_thresholds(lib):
    """{name: float} of the library's slew and delay thresholds named in KIT_THRESHOLDS."""
    return {n: lib_number(lib, n) for n in KIT_THRESHOLDS}


def kit_si_units(lib):
    """(s, F) of one time unit and one capacitance unit of the library; no time_unit (the Liberty
    default of 1ns is not taken) or no capacitive_load_unit raises LibertyError."""
    if "time_unit" not in lib.attrs:
        raise L.LibertyError(f"{lib.path}: no time_unit in library {lib.name}")
    u = L.units(lib)
    return u.ns * 1e-9, u.need("pf") * 1e-12


def kit_arc(lib):
    """The one timing() group of sg13g2_dlhq_1 pin Q with related_pin GATE and timing_type
    rising_edge; no cell, no pin or other than one such group raises LibertyError."""
    c = L.cell(lib, "sg13g2_dlhq_1")
    q = L.pins(c).get("Q")
    if q is None:
        raise c.error("no pin Q in cell sg13g2_dlhq_1")
    ts = L.timings(q, "GATE", "rising_edge")
    if len(ts) != 1:
        raise q.error(f"{len(ts)} timing () groups with related_pin GATE and timing_type "
                      f"rising_edge, want 1")
    return ts[0]


def kit_clk_q(lib_path, slew=KIT_SLEW, load=KIT_LOAD):
    """{table: ps} of CLK_Q_TABLES: sg13g2_dlhq_1 GATE-to-Q delays and Q transitions at a grid
    point, slew in s and load in F; a point off the grid or any fault of the file raises
    LibertyError."""
    lib = L.read(lib_path)
    ts, cs = kit_si_units(lib)
    arc = kit_arc(lib)
    return {k: L.grid_table(arc, k, KIT_VARIABLES).at(slew / ts, load / cs) * ts * 1e12
            for k in CLK_Q_TABLES}


def judge_clk_q(ours, kit, tol=CLK_Q_TOL):
    """Violations, one "TABLE: ..." per figure of CLK_Q_TABLES whose ours / kit ratio lies outside
    1 / tol .. tol; ours and kit {table: ps}. A missing figure or a value that is not a positive
    finite number raises ValueError."""
    for who, d in (("ours", ours), ("kit", kit)):
        for k in CLK_Q_TABLES:
            x = d.get(k)
            if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) \
                    or x <= 0:
                raise ValueError(f"{who} {k} = {x!r}: not a positive time in ps")
    bad = []
    for k in CLK_Q_TABLES:
        r = ours[k] / kit[k]
        if not 1 / tol <= r <= tol:
            bad.append(f"{k}: ours {ours[k]:.1f} ps is {r:.3f} x the kit's {kit[k]:.1f} ps "
                       f"(want {1 / tol:.3f} .. {tol:.3f})")
    return bad


def test_kit_clk_q(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    lib = L.read(KIT_LIB_FILE)
    assert kit_thresholds(lib) == KIT_THRESHOLDS, "the deck's ramps and levels assume these"
    c = dicelat._corner("tt")
    assert (float(c["vdd"]), float(c["temp_c"])) == (lib_number(lib, "nom_voltage"),
                                                     lib_number(lib, "nom_temperature")), c
    kit = kit_clk_q(KIT_LIB_FILE)
    netlist = dicelat.kit_netlist()
    figs, _ = dicelat.timing(dicelat.CELLS["sg13g2_dlhq_1"], spice.header(c), netlist,
                             float(c["vdd"]), tmp_path / "kit_clk_q", KIT_SLEW, KIT_LOAD)
    ours = {k: figs[f] for k, f in OUR_FIGURES.items()}
    print("kit_clk_q sg13g2_dlhq_1 tt: " + ", ".join(
        f"{k} ours {ours[k]:.2f} / kit {kit[k]:.2f} ps" for k in CLK_Q_TABLES))
    bad = judge_clk_q(ours, kit)
    assert bad == [], (f"sg13g2_dlhq_1 GATE-to-Q at tt, slew {KIT_SLEW * 1e12:g} ps, load "
                       f"{KIT_LOAD * 1e15:g} fF ({netlist}): "
                       + ", ".join(f"{k} ours {ours[k]:.1f} / kit {kit[k]:.1f} ps"
                                   for k in CLK_Q_TABLES) + f": {bad}")


# the figures of the run above and the kit's tables, for the limit cases below
OURS = {"cell_rise": 273.579, "cell_fall": 275.644, "rise_transition": 104.053,
        "fall_transition": 80.150}
KIT = {"cell_rise": 250.949, "cell_fall": 251.575, "rise_transition": 102.787,
       "fall_transition": 78.4589}


def _kinds(bad):
    return sorted(b.split(":")[0] for b in bad)


def _exchanged(d):
    """Q's rising and falling edge exchanged: each delay together with its transition."""
    return {"cell_rise": d["cell_fall"], "cell_fall": d["cell_rise"],
            "rise_transition": d["fall_transition"], "fall_transition": d["rise_transition"]}


def test_judge_clk_q_measured_and_exchanged():
    assert judge_clk_q(OURS, KIT) == []
    # exchanged edges, ours or the kit's: both transitions leave the band, the delays do not
    assert _kinds(judge_clk_q(_exchanged(OURS), KIT)) == ["fall_transition", "rise_transition"]
    assert _kinds(judge_clk_q(OURS, _exchanged(KIT))) == ["fall_transition", "rise_transition"]
    # the delays alone exchanged stay inside: the catch rests on the transitions
    assert judge_clk_q(dict(OURS, cell_rise=OURS["cell_fall"], cell_fall=OURS["cell_rise"]),
                       KIT) == []


@pytest.mark.parametrize("table", CLK_Q_TABLES)
@pytest.mark.parametrize("side", ["upper", "lower"])
def test_judge_clk_q_band(table, side):
    # every figure just inside the bound, then one of them just past it
    f = CLK_Q_TOL if side == "upper" else 1 / CLK_Q_TOL
    inside = {k: KIT[k] * f * (0.9995 if side == "upper" else 1.0005) for k in KIT}
    assert judge_clk_q(inside, KIT) == []
    outside = dict(inside, **{table: KIT[table] * f * (1.0005 if side == "upper" else 0.9995)})
    assert _kinds(judge_clk_q(outside, KIT)) == [table]


@pytest.mark.parametrize("table", [*CLK_Q_TABLES, "all"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_judge_clk_q_factor_2(table, factor):
    scaled = CLK_Q_TABLES if table == "all" else (table,)
    ours = {k: KIT[k] * (factor if k in scaled else 1.0) for k in KIT}
    assert _kinds(judge_clk_q(ours, KIT)) == sorted(scaled)
    # and the kit a factor off ours (the other order)
    kit = {k: OURS[k] * (factor if k in scaled else 1.0) for k in OURS}
    assert _kinds(judge_clk_q(OURS, kit)) == sorted(scaled)


@pytest.mark.parametrize("table", CLK_Q_TABLES)
@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), 0.0, -100.0, "100", True])
def test_judge_clk_q_bad_input_raises(table, value):
    bad = dict(KIT)
    if value is None:
        del bad[table]                                # missing
    else:
        bad[table] = value                            # garbled
    with pytest.raises(ValueError):
        judge_clk_q(bad, KIT)
    with pytest.raises(ValueError):
        judge_clk_q(OURS, bad)


def test_transition_figures():
    # bench dicelat's two Q transitions: ps from the deck's s; a positive value just above zero
    # passes, zero, a negative value or nan fails the run, a missing measure raises
    f = {"tqr": 104.053e-12, "tqf": 1e-18}
    assert dicelat.transition_figures(f) == pytest.approx(
        {"gate_q_rise_tran_ps": 104.053, "gate_q_fall_tran_ps": 1e-6})
    for bad in (0.0, -1e-18, float("nan")):
        for k in ("tqr", "tqf"):
            with pytest.raises(spice.SimError):
                dicelat.transition_figures(dict(f, **{k: bad}))
    with pytest.raises(KeyError):
        dicelat.transition_figures({"tqr": 104.053e-12})


# kit_clk_q's reading of the Liberty (kit_clk_q, kit_arc, kit_si_units, kit_thresholds) on a
# made-up library in the kit's form; what juxel.views.liberty's read() and table() refuse on their
# own (braces, strings, ';', unreadable numbers, value counts, a missing file, unreadable units)
# is tested in tests/test_views.py and not again here.
MINI = """/* a made-up library in the kit's form */
library (nokit) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (T2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.02");
  }
  cell (sg13g2_dlhq_1) {
    pin (Q) {
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (T2x2) {
          values ( \\
            "0.10, 0.20", \\
            "0.30, 0.40" \\
          );
        }
        cell_fall (T2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.11, 0.21", "0.31, 0.41");
        }
        rise_transition (T2x2) {
          values ("0.05, 0.06", "0.07, 0.08");
        }
        fall_transition (T2x2) {
          values ("0.04, 0.05", "0.06, 0.07");
        }
      }
    }
  }
}
"""
MINI_AT_HI = {"cell_rise": 400.0, "cell_fall": 410.0, "rise_transition": 80.0,
              "fall_transition": 70.0}                  # ps at 0.1 ns, 0.02 pF
MINI_AT_LO = {"cell_rise": 100.0, "cell_fall": 110.0, "rise_transition": 50.0,
              "fall_transition": 40.0}                  # ps at 0.01 ns, 0.001 pF


def test_kit_clk_q_reads_mini(tmp_path):
    p = tmp_path / "mini.lib"
    p.write_text(MINI)
    assert kit_clk_q(p, 0.1e-9, 0.02e-12) == pytest.approx(MINI_AT_HI)
    assert kit_clk_q(p, 0.01e-9, 0.001e-12) == pytest.approx(MINI_AT_LO)


def _mini_in(time_unit, cap_unit, per_ns, per_pf):
    """MINI in other units: index_2 scaled by per_pf, index_1 and the values by per_ns."""
    out = []
    for line in MINI.replace('"1ns"', f'"{time_unit}"').replace("(1,pf)", f"({cap_unit})") \
            .splitlines(keepends=True):
        f = per_pf if "index_2" in line else per_ns
        out.append(re.sub(r'"([0-9., ]+)"', lambda m: '"' + ", ".join(
            f"{float(x) * f:g}" for x in m.group(1).split(",")) + '"', line))
    return "".join(out)


@pytest.mark.parametrize("time_unit, cap_unit, per_ns, per_pf",
                         [("1ps", "1,ff", 1000, 1000), ("100ps", "10,ff", 10, 100)])
def test_kit_clk_q_units(tmp_path, time_unit, cap_unit, per_ns, per_pf):
    # the same library in other units gives the same figures in ps
    p = tmp_path / "mini.lib"
    p.write_text(_mini_in(time_unit, cap_unit, per_ns, per_pf))
    assert '"0.01, 0.1"' not in p.read_text()
    assert kit_clk_q(p, 0.1e-9, 0.02e-12) == pytest.approx(MINI_AT_HI)
    assert kit_clk_q(p, 0.01e-9, 0.001e-12) == pytest.approx(MINI_AT_LO)


@pytest.mark.parametrize("change", [
    # (text, its replacement, words the message must hold)
    ('"0.30, 0.40"', '"0.30, , 0.40"', "cell_rise: values: an empty entry"),
    ('values ("0.11, 0.21", "0.31, 0.41")', 'values ("0.11, 0.21, 0.31", "0.41")',
     "cell_fall: values written as 2 rows of 3, 1 entries"),
    ('index_2 ("0.001, 0.02");', 'index_2 ("0.001, , 0.02");', ":9: cell_rise: index_2: an empty"),
    ('index_1 ("0.01, 0.1");\n    index_2', "index_2", "4 values for a scalar table"),
    ("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;",
     "variables total_output_net_capacitance, total_output_net_capacitance, want"),
    ('related_pin : "GATE";', 'related_pin : "D";', "0 timing () groups"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "0 timing () groups"),
    ("      timing () {", '      timing () {\n related_pin : "GATE";\n timing_type : rising_edge;\n'
     "      }\n      timing () {", "2 timing () groups"),
    ("cell (sg13g2_dlhq_1)", "cell (nokit_cell)", "no cell sg13g2_dlhq_1"),
    ("pin (Q)", "pin (QN)", "no pin Q in cell"),
    ("fall_transition (T2x2)", "rise_transition (T2x2)", "rise_transition given twice"),
    ("cell_rise (T2x2)", "nokit_rise (T2x2)", "no cell_rise table"),
    ("fall_transition (T2x2)", "nokit_fall (T2x2)", "no fall_transition table"),
    ('time_unit : "1ns";', "", "no time_unit"),
    ("capacitive_load_unit (1,pf);", "", "no capacitive_load_unit"),
])
def test_kit_clk_q_garbled_raises(tmp_path, change):
    old, new, words = change
    assert old in MINI
    p = tmp_path / "bad.lib"
    p.write_text(MINI.replace(old, new, 1))
    with pytest.raises(L.LibertyError) as e:
        kit_clk_q(p, 0.1e-9, 0.02e-12)
    assert words in str(e.value)


@pytest.mark.parametrize("slew, load", [(0.05e-9, 0.02e-12), (0.1e-9, 0.01e-12),
                                        (0.2e-9, 0.02e-12), (0.1e-9, 0.04e-12)])
def test_kit_clk_q_off_grid_raises(tmp_path, slew, load):
    # between grid points and beyond the grid, on each axis: no interpolation, no extrapolation
    p = tmp_path / "mini.lib"
    p.write_text(MINI)
    with pytest.raises(L.LibertyError, match="no grid point"):
        kit_clk_q(p, slew, load)


def test_kit_clk_q_kit_off_grid_and_empty_raise(tmp_path):
    with pytest.raises(L.LibertyError, match="0.1 is no grid point of index_1"):
        kit_clk_q(KIT_LIB_FILE, 0.1e-9, KIT_LOAD)      # between 0.0966 and 0.174 ns
    p = tmp_path / "empty.lib"
    p.write_text("")
    with pytest.raises(L.LibertyError):
        kit_clk_q(p)


THRESH = "".join(f"  {n} : {v};\n" for n, v in KIT_THRESHOLDS.items()) + \
    "  nom_voltage : 1.2;\n  nom_temperature : 25;\n"


def test_kit_thresholds(tmp_path):
    p = tmp_path / "t.lib"
    p.write_text(MINI.replace("  time_unit", THRESH + "  time_unit", 1))
    lib = L.read(p)
    assert kit_thresholds(lib) == KIT_THRESHOLDS
    assert (lib_number(lib, "nom_voltage"), lib_number(lib, "nom_temperature")) == (1.2, 25.0)
    p = tmp_path / "none.lib"
    p.write_text(MINI)
    with pytest.raises(L.LibertyError, match="no slew_lower_threshold_pct_rise"):
        kit_thresholds(L.read(p))
    for i, n in enumerate([*KIT_THRESHOLDS, "nom_voltage", "nom_temperature"]):
        line = f"  {n} : {KIT_THRESHOLDS.get(n, 1.2 if n == 'nom_voltage' else 25)};\n"
        assert line in THRESH
        for how, text in (("missing", ""), ("garbled", f"  {n} : 2O;\n")):
            p = tmp_path / f"{how}{i}.lib"
            p.write_text(MINI.replace("  time_unit", THRESH.replace(line, text) + "  time_unit"))
            lib = L.read(p)
            with pytest.raises(L.LibertyError, match=n):
                kit_thresholds(lib), lib_number(lib, "nom_voltage"), \
                    lib_number(lib, "nom_temperature")
