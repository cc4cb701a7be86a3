"""juxel.views.liberty, .verilog and .datasheet: the Liberty reader on the kit's Liberty (sg13g2_buf_1,
sg13g2_dlhrq_1, sg13g2_dlhq_1) and on the composed fixtures tests/cases/juxel_{tt,ss,ff}.lib
(test data, not characterised), garbled Liberty written in tmp_path; Verilog models compiled and a
latch bench run with iverilog; datasheets from the fixtures. Nothing is written under build/ or
into committed paths: every output goes to tmp_path.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from juxel.views import datasheet as ds
from juxel.views import liberty as L
from juxel.views import verilog as V

ROOT = Path(__file__).resolve().parent.parent
FIX = ROOT / "tests" / "cases"
TT = FIX / "juxel_tt.lib"
KITDIR = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_TT = KITDIR / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_V = KITDIR / "verilog" / "sg13g2_stdcell.v"
CELLS = ["jx_setfilt_1", "jx_dicelat_1"]


def run(module, *args, env=None):
    e = dict(os.environ, PYTHONPATH=str(ROOT), **(env or {}))
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=e,
                          capture_output=True, text=True, timeout=300)


def iverilog():
    path = shutil.which("iverilog")
    if path is None:
        pytest.fail("iverilog is not installed (not on PATH): the Verilog models cannot be compiled")
    return path


# --- liberty: the kit's files -------------------------------------------------------------------

def test_kit_buf_1():
    lib = L.read(KIT_TT)
    u = L.units(lib)
    assert (u.ns, u.pf, u.pw) == (1.0, 1.0, 1.0)
    c = L.cell(lib, "sg13g2_buf_1")
    assert L.attr_float(c, "area") == 7.2576
    pins = L.pins(c)
    assert list(pins) == ["X", "A"]
    assert L.expr(pins["X"], "function") == ("pin", "A")
    (t,) = L.timings(pins["X"], "A", "combinational")
    assert t.attrs["timing_sense"] == "positive_unate"
    rise = L.table(t, "cell_rise")
    assert rise.variables == ("input_net_transition", "total_output_net_capacitance")
    assert len(rise.index[0]) == 7 and len(rise.index[1]) == 7
    assert rise.at(0.3294, 0.0234) == 0.202704            # row 0.3294 ns, column 0.0234 pF
    assert rise.mid() == ((0.3294, 0.0648), 0.317797)     # index 3 of 7 on both axes
    assert (rise.lo, rise.hi) == (0.0497009, 1.1786)
    assert [len(g.names) for g in c.groups("leakage_power")] == [0, 0]


def test_kit_dlhrq_1():
    lib = L.read(KIT_TT)
    c = L.cell(lib, "sg13g2_dlhrq_1")
    pins = L.pins(c)
    q = pins["Q"]
    assert [(L.timing_type(t), L.related(t)) for t in q.groups("timing")] == [
        ("combinational", ["D"]), ("rising_edge", ["GATE"]), ("clear", ["RESET_B"])]
    (clr,) = L.timings(q, "RESET_B", "clear")
    assert L.table(clr, "cell_rise") is None and L.table(clr, "cell_fall") is not None
    (rec,) = L.timings(pins["RESET_B"], "GATE", "recovery_falling")
    tb = L.table(rec, "rise_constraint")
    assert tb.variables == ("constrained_pin_transition", "related_pin_transition")
    assert tb.index[0] == [0.0186, 0.51636, 1.263, 2.5074]
    assert L.table(rec, "fall_constraint") is None
    (latch,) = c.groups("latch")
    assert latch.names == ["IQ", "IQN"]
    assert L.expr(latch, "clear") == ("not", ("pin", "RESET_B"))


def test_kit_dlhq_1():
    lib = L.read(KIT_TT)
    c = L.cell(lib, "sg13g2_dlhq_1")
    gate = L.pins(c)["GATE"]
    (mpw,) = L.timings(gate, "GATE", "min_pulse_width")
    tb = L.table(mpw, "rise_constraint")
    assert tb.variables == ("constrained_pin_transition",)
    assert tb.mid() == ((0.51636,), 0.852051)             # index (4 - 1) // 2 = 1
    assert tb.lookup(0.0186) == 0.0798035
    # linear between 0.0186 and 0.51636: the middle of the span is the mean
    assert tb.lookup((0.0186 + 0.51636) / 2) == pytest.approx((0.0798035 + 0.852051) / 2)
    d = L.pins(c)["D"]
    (setup,) = L.timings(d, "GATE", "setup_falling")
    st = L.table(setup, "rise_constraint")
    with pytest.raises(L.LibertyError, match="0.3294 is no grid point of index_1"):
        st.at(0.3294, 0.3294)
    with pytest.raises(L.LibertyError, match="lies outside index_2"):
        st.lookup(0.3294, 3.0)
    corner = st.lookup(0.0186, 0.0186)
    assert corner == st.values[0][0] == 0.102698


def test_kit_cell_missing():
    with pytest.raises(L.LibertyError, match="no cell nokit_inv_1"):
        L.cell(L.read(KIT_TT), "nokit_inv_1")


# --- liberty: the fixtures and its rules -----------------------------------------------------------

def test_fixture_reads():
    lib = L.read(TT)
    assert lib.kind == "library" and lib.name == "juxel_tt_fixture"
    assert lib.attrs["comment"].startswith("composed fixture")
    c = L.cell(lib, "jx_setfilt_1")
    (t,) = L.timings(L.pins(c)["Y"], "A")
    assert L.related(t) == ["A"]  # a // comment after the statement is read as space
    rise = L.table(t, "cell_rise")
    assert rise.values == [[1.401, 1.452, 1.601], [1.452, 1.503, 1.652], [1.560, 1.611, 1.760]]
    assert rise.mid() == ((0.3294, 0.0234), 1.503)
    tr = L.table(t, "rise_transition")  # its index from the template delay_3x3
    assert tr.index == rise.index and tr.at(0.3294, 0.0234) == 0.120
    ft = L.table(t, "fall_transition")  # values continued over two lines
    assert ft.values[2] == [0.027, 0.097, 0.348]
    d = L.pins(L.cell(lib, "jx_dicelat_1"))["D"]
    (hold,) = L.timings(d, "GATE", "hold_falling")
    h = L.table(hold, "rise_constraint")
    assert (h.template, h.index, h.variables, h.values) == ("scalar", [], (), [[-0.05]])
    assert h.at() == -0.05 and h.mid() == ((), -0.05)


def _table(values):
    return L.Table("cell_rise", "t", ("input_net_transition",), [[0.1, 0.2, 0.3]], [values],
                   "x.lib", 1)


@pytest.mark.parametrize("values, lo, hi", [([1.0, 2.0, 3.0], 1.0, 3.0),
                                            ([3.0, 2.0, 1.0], 1.0, 3.0),
                                            ([2.0, 3.0, 1.0], 1.0, 3.0)])
def test_table_least_greatest_any_order(values, lo, hi):
    tb = _table(values)
    assert (tb.lo, tb.hi) == (lo, hi)
    assert tb.mid() == ((0.2,), values[1])


def test_table_grid_point_just_off():
    tb = _table([1.0, 2.0, 3.0])
    assert tb.at(0.2) == 2.0
    assert tb.at(0.2 * (1 + 1e-7)) == 2.0          # within the 1e-6 grid tolerance
    with pytest.raises(L.LibertyError, match="no grid point"):
        tb.at(0.2 * (1 + 1e-5))
    assert tb.lookup(0.3) == 3.0
    with pytest.raises(L.LibertyError, match="outside"):
        tb.lookup(0.3 + 1e-9)
    with pytest.raises(L.LibertyError, match="1-D table, asked at 2"):
        tb.at(0.2, 0.1)


def test_units_other_than_the_kit(tmp_path):
    p = tmp_path / "u.lib"
    p.write_text('library (u) {\n time_unit : "1ps";\n capacitive_load_unit (1,ff);\n'
                 ' leakage_power_unit : "1nW";\n}\n')
    u = L.units(L.read(p))
    assert u.ns == pytest.approx(1e-3) and u.pf == pytest.approx(1e-3)
    assert u.pw == pytest.approx(1e3)
    p.write_text('library (u) {\n time_unit : "1 fortnight";\n}\n')
    with pytest.raises(L.LibertyError, match=r"u.lib:2: time_unit: unreadable unit"):
        L.units(L.read(p))


@pytest.mark.parametrize("text, want", [
    ("A", ("pin", "A")),
    ("!A", ("not", ("pin", "A"))),
    ("A'", ("not", ("pin", "A"))),
    ("A B", ("and", [("pin", "A"), ("pin", "B")])),
    ("A*B+C", ("or", [("and", [("pin", "A"), ("pin", "B")]), ("pin", "C")])),
    ("A+B*C", ("or", [("pin", "A"), ("and", [("pin", "B"), ("pin", "C")])])),
    ("(A | B) & !C", ("and", [("or", [("pin", "A"), ("pin", "B")]), ("not", ("pin", "C"))])),
    ("A ^ B", ("xor", [("pin", "A"), ("pin", "B")])),
    ("!(A & 1)", ("not", ("and", [("pin", "A"), ("const", 1)]))),
])
def test_expressions(text, want):
    assert L.parse_expr(text) == want


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A $ B", "!"])
def test_expressions_garbled(text):
    with pytest.raises(ValueError):
        L.parse_expr(text)


GOOD = """library (g) {
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  cell (c) {
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (t2) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""


def _garble(case):
    """GOOD with one fault; returns (text, line the message must name, words it must hold)."""
    g = GOOD
    if case == "brace_not_closed":
        return g.rstrip()[:-1], 1, "library (g) opened here is not closed at the end of the file"
    if case == "brace_missing_in_cell":
        two = g.replace("  cell (c) {", "  cell (b) {\n    area : 1;\n\n  cell (c) {")
        return two, 8, "cell (b) opened here is not closed before cell (c) at line 11"
    if case == "brace_extra":
        return g + "}\n", 21, "unbalanced '}'"
    if case == "values_count":
        return g.replace('"1, 2", "3, 4"', '"1, 2", "3"'), 15, "3 values for a 2 x 2 table (4 wanted)"
    if case == "values_count_scalar":
        return (g.replace("cell_rise (t2)", "cell_rise (scalar)").replace('"1, 2", "3, 4"', '"1, 2"'),
                15, "2 values for a scalar table (1 wanted)")
    if case == "number":
        return g.replace('"3, 4"', '"3, 4.O"'), 15, "unreadable number '4.O'"
    if case == "number_nan":
        return g.replace('"3, 4"', '"3, nan"'), 15, "unreadable number 'nan'"
    if case == "index_order":
        return g.replace('index_1 ("0.1, 0.2")', 'index_1 ("0.2, 0.1")'), 5, "index_1 (template t2) does not increase"
    if case == "no_semicolon":
        return g.replace("direction : output;", "direction : output"), 11, "no ';' before it"
    if case == "comment_open":
        return g.replace("cell (c) {", "cell (c) { /* never closed"), 8, "comment '/*' is not closed"
    if case == "string_open":
        return g.replace('function : "A";', 'function : "A;'), 11, "string '\"' is not closed"
    if case == "paren_open":
        return g.replace('index_2 ("0.01, 0.02");', 'index_2 ("0.01, 0.02";'), 6, "inside '( )'"
    if case == "after_library":
        return g + "cell (d) { }\n", 21, "after the end of library (g)"
    if case == "no_template":
        return g.replace("cell_rise (t2)", "cell_rise (t9)"), 14, "template t9 is not defined"
    if case == "not_a_statement":
        return g.replace("direction : output;", "direction = output;"), 10, "expected ':' or '('"
    raise AssertionError(case)


GARBLED = ["brace_not_closed", "brace_missing_in_cell", "brace_extra", "values_count", "values_count_scalar", "number",
           "number_nan", "index_order", "no_semicolon", "comment_open", "string_open", "paren_open",
           "after_library", "no_template", "not_a_statement"]


def _rise(path):
    lib = L.read(path)
    (t,) = L.pins(L.cell(lib, "c"))["Y"].groups("timing")
    return L.table(t, "cell_rise")


def test_good_small_library(tmp_path):
    p = tmp_path / "g.lib"
    p.write_text(GOOD)
    assert _rise(p).values == [[1.0, 2.0], [3.0, 4.0]]


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_fails_naming_file_and_line(tmp_path, case):
    text, line, words = _garble(case)
    p = tmp_path / "g.lib"
    p.write_text(text)
    with pytest.raises(L.LibertyError) as e:
        _rise(p)
    assert str(e.value).startswith(f"{p}:{line}: "), str(e.value)
    assert words in str(e.value)


def test_missing_file(tmp_path):
    with pytest.raises(L.LibertyError, match=r"nokit\.lib: no such file"):
        L.read(tmp_path / "nokit.lib")
    r = run("juxel.views.liberty", str(tmp_path / "nokit.lib"))
    assert r.returncode == 1 and len(r.stderr.strip().splitlines()) == 1


DELAY_VARS = ("input_net_transition", "total_output_net_capacitance")


def test_grid_table_kit_and_fixture():
    lib = L.read(KIT_TT)
    (t,) = L.timings(L.pins(L.cell(lib, "sg13g2_dlhq_1"))["Q"], "GATE", "rising_edge")
    tb = L.grid_table(t, "cell_rise", DELAY_VARS)
    assert tb == L.table(t, "cell_rise")
    assert tb.at(0.0966, 0.0234) == 0.250949          # row 0.0966 ns, column 0.0234 pF
    gate = L.pins(L.cell(lib, "sg13g2_dlhq_1"))["GATE"]
    (mpw,) = L.timings(gate, "GATE", "min_pulse_width")  # a 1-D table: one row
    assert L.grid_table(mpw, "rise_constraint", ["constrained_pin_transition"]).at(0.0186) \
        == 0.0798035
    d = L.pins(L.cell(L.read(TT), "jx_dicelat_1"))["D"]
    (hold,) = L.timings(d, "GATE", "hold_falling")    # a scalar table
    assert L.grid_table(hold, "rise_constraint", ()).at() == -0.05


@pytest.mark.parametrize("old, new, line, words", [
    ('"1, 2", "3, 4"', '"1, 2, 3", "4"', 15, "values written as 2 rows of 3, 1 entries, want 2 "
                                             "rows of 2"),
    ('"1, 2", "3, 4"', '"1, , 2", "3, 4"', 15, "values: an empty entry"),
    ('"1, 2", "3, 4"', '"1 2", "3, 4"', 15, "entries not parted by commas in '1 2'"),
    ('"1, 2", "3, 4"', '"1, 2", "3, 4,"', 15, "values: an empty entry"),
    ('index_1 ("0.1, 0.2")', 'index_1 ("0.1, , 0.2")', 5, "index_1: an empty entry"),
])
def test_grid_table_rows_and_entries(tmp_path, old, new, line, words):
    # table() reads each of these as the 2 x 2 table [[1, 2], [3, 4]]; grid_table refuses it
    p = tmp_path / "g.lib"
    p.write_text(GOOD.replace(old, new, 1))
    assert _rise(p).values == [[1.0, 2.0], [3.0, 4.0]]
    (t,) = L.pins(L.cell(L.read(p), "c"))["Y"].groups("timing")
    with pytest.raises(L.LibertyError) as e:
        L.grid_table(t, "cell_rise", DELAY_VARS)
    assert str(e.value).startswith(f"{p}:{line}: "), str(e.value)
    assert words in str(e.value)


def test_grid_table_missing_and_variables(tmp_path):
    p = tmp_path / "g.lib"
    p.write_text(GOOD)
    (t,) = L.pins(L.cell(L.read(p), "c"))["Y"].groups("timing")
    assert L.grid_table(t, "cell_rise", list(DELAY_VARS)).values == [[1.0, 2.0], [3.0, 4.0]]
    with pytest.raises(L.LibertyError, match=r"g\.lib:12: no cell_fall table in timing \(\)"):
        L.grid_table(t, "cell_fall", DELAY_VARS)
    for want in (DELAY_VARS[::-1], DELAY_VARS[:1], ("input_net_transition", "nokit")):
        with pytest.raises(L.LibertyError, match=r"g\.lib:14: cell_rise \(t2\): variables "
                                                 r"input_net_transition, total_output_net_cap"):
            L.grid_table(t, "cell_rise", want)


# --- verilog -------------------------------------------------------------------------------------

BEGIN_LINE = V.BEGIN.format(lib="lib/juxel_tt.lib")


def _specify(text):
    return text.split("\tspecify\n", 1)[1].split("\tendspecify\n", 1)[0]


def test_committed_sources_have_markers():
    for cell in CELLS:
        text = (ROOT / "cells" / cell / f"{cell}.v").read_text()
        head, indent, tail = V.split(text)
        assert BEGIN_LINE in text
        assert tail.lstrip().startswith(V.END)
        ports, dirs, _ = V.module_ports(head + tail, cell)
        assert "VDD" not in ports and "VSS" not in ports



def _generate(cell, lib=TT):
    src = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    return V.generate(src, lib, cell, "lib/juxel_tt.lib", f"cells/{cell}/{cell}.v")


def test_setfilt_specify():
    text = _generate("jx_setfilt_1")
    assert _specify(text).split("\n")[:-1] == [
        "\t\t(posedge A => (Y : A)) = (1.503, 1.439);",
        "\t\t(negedge A => (Y : A)) = (1.503, 1.439);"]
    assert BEGIN_LINE in text
    assert "placeholder" not in text


def test_dicelat_specify():
    lines = [s.strip() for s in _specify(_generate("jx_dicelat_1")).splitlines()]
    assert lines == [
        "(posedge D => (Q : D)) = (0.485, 0.444);",
        "(negedge D => (Q : D)) = (0.485, 0.444);",
        "(posedge GATE => (Q : D)) = (0.505, 0.464);",
        "(negedge SET_B => (Q : 1'b1)) = (0.4, 0.4);",        # preset: cell_rise only, both
        "(negedge RESET_B => (Q : 1'b0)) = (0.37, 0.37);",    # clear: cell_fall only, both
        "$setuphold (negedge GATE, posedge D, 0.21, -0.05, notifier,,, delayed_GATE, delayed_D);",
        "$setuphold (negedge GATE, negedge D, 0.18, -0.03, notifier,,, delayed_GATE, delayed_D);",
        "$recrem (posedge SET_B, negedge GATE, 0.15, 0.06, notifier,,,, delayed_GATE);",
        "$recrem (posedge RESET_B, negedge GATE, 0.14, 0.055, notifier,,,, delayed_GATE);",
        "$width (posedge GATE, 0.25, 0, notifier);"]


def test_release_arcs(tmp_path):
    """Arcs of the release edges, as a characteriser may write them: a clear arc from SET_B
    (negative_unate: SET_B rising lets Q fall) and a preset arc from RESET_B (positive_unate)
    take the edge their sense gives, as the kit's (posedge RESET_B => (Q : 1'b1))."""
    text = TT.read_text()
    extra = """      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ("0.5, 0.6, 0.7", "0.5, 0.61, 0.7", "0.5, 0.6, 0.7");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ("0.5, 0.6, 0.7", "0.5, 0.62, 0.7", "0.5, 0.6, 0.7");
        }
      }
    }
    pin (D) {"""
    lib = tmp_path / "release.lib"
    lib.write_text(text.replace("    }\n    pin (D) {", extra, 1))
    spec = _specify(_generate("jx_dicelat_1", lib))
    assert "\t\t(posedge SET_B => (Q : 1'b0)) = (0.61, 0.61);\n" in spec
    assert "\t\t(posedge RESET_B => (Q : 1'b1)) = (0.62, 0.62);\n" in spec


@pytest.mark.parametrize("cell, pin, words", [
    ("sg13g2_dllr_1", "Q_N", "Q_N follows not D while GATE_N is low and holds while it is not; "
                             "Q_N = 1 while RESET_B is low (clear)."),
    ("sg13g2_dfrbp_1", "Q", "Q takes D when CLK rises; Q = 0 while RESET_B is low (clear)."),
    ("sg13g2_sdfbbp_1", "Q_N", "Q_N takes not ((SCE and SCD) or (not SCE and D)) when CLK rises; "
                               "Q_N = 0 while SET_B is low (preset); Q_N = 1 while RESET_B is low "
                               "(clear); with both, Q_N = 0 (preset wins)."),
    ("sg13g2_a21o_1", "X", "X = (A1 and A2) or B1"),
])
def test_function_words_kit(cell, pin, words):
    got = {p: w for p, w, _ in ds.function(L.read(KIT_TT), cell)}
    assert got[pin] == words


def test_generate_is_idempotent():
    for cell in CELLS:
        once = _generate(cell)
        assert V.generate(once, TT, cell, "lib/juxel_tt.lib") == once


@pytest.mark.parametrize("lib, cell", [(TT, "jx_setfilt_1"), (TT, "jx_dicelat_1"),
                                       (KIT_TT, "sg13g2_buf_1"), (KIT_TT, "sg13g2_dlhrq_1"),
                                       (KIT_TT, "sg13g2_dlhq_1")])
def test_every_number_within_its_table(lib, cell):
    declared = {"sg13g2_dlhrq_1": ["D", "GATE", "RESET_B"], "sg13g2_dlhq_1": ["D", "GATE"]}
    lines, values, _ = V.specify(L.read(lib), cell, declared.get(cell, ["D", "GATE"]))
    assert values
    for v, tb in values:
        assert tb is not None and tb.lo <= v <= tb.hi, (v, tb)
    written = [float(x) for s in lines for x in re.findall(r"(?<![\w'.])-?\d+\.\d+", s)]
    assert set(written) == {v for v, _ in values}


# a module body for a kit cell, as the kit's own model declares it (for form checks only)
KIT_BODY = """`timescale 1ns/1ps
module {cell} ({ports});
\toutput {outs};
\tinput {ins};
{decl}\treg IQ;
\talways @({sens}) IQ = {func};
\tbuf ({out0}, IQ);
\t// specify: generated by juxel.views.verilog from kit; do not edit by hand (make views).
\t// end of the generated specify block
endmodule
"""

KIT_CELLS = {
    "sg13g2_buf_1": ("X", "A", "", "A", "A"),
    "sg13g2_dlhq_1": ("Q", "D, GATE", "\treg notifier;\n\twire delayed_D, delayed_GATE;\n",
                      "delayed_D or delayed_GATE", "delayed_GATE ? delayed_D : IQ"),
    "sg13g2_dlhrq_1": ("Q", "D, GATE, RESET_B",
                       "\treg notifier;\n\twire delayed_D, delayed_GATE, delayed_RESET_B;\n",
                       "delayed_D or delayed_GATE or delayed_RESET_B",
                       "!delayed_RESET_B ? 1'b0 : delayed_GATE ? delayed_D : IQ"),
}


def _kit_source(cell):
    out, ins, decl, sens, func = KIT_CELLS[cell]
    return KIT_BODY.format(cell=cell, ports=f"{out}, {ins}", outs=out, ins=ins, decl=decl,
                           sens=sens, func=func, out0=out)


def _forms(specify_text):
    """The lines of a specify block with every number as N and spaces normalised."""
    out = set()
    for s in specify_text.replace("\n\t\t\t", " ").splitlines():
        s = re.sub(r"-?\d+\.\d+", "N", s.strip())
        s = re.sub(r"\s+", " ", s).replace("(Q :1'b", "(Q : 1'b").replace(":", " : ")
        s = re.sub(r"\s+", " ", s)
        if s and s not in ("specify", "endspecify"):
            out.add(s)
    return out


@pytest.mark.parametrize("cell, kit_only", [
    ("sg13g2_buf_1", set()),
    ("sg13g2_dlhq_1", {"(negedge GATE => (Q : D)) = (N,N);"}),
    ("sg13g2_dlhrq_1", {"(negedge GATE => (Q : D)) = (N,N);"}),
])
def test_kit_forms(cell, kit_only, tmp_path):
    """Our specify for a kit cell, from the kit's Liberty, has the kit model's forms; the kit's
    model also has a negedge GATE path, which its Liberty has no arc for."""
    ours = V.generate(_kit_source(cell), KIT_TT, cell, "kit")
    kit = KIT_V.read_text()
    m = re.search(rf"module {cell} \(.*?\bspecify\n(.*?)\bendspecify", kit, re.S)
    kit_forms = _forms(m.group(1))
    our_forms = {s.replace(", ", ",").replace(",", ", ") for s in _forms(_specify(ours))}
    kit_forms = {s.replace(", ", ",").replace(",", ", ") for s in kit_forms}
    kit_only = {s.replace(", ", ",").replace(",", ", ") for s in kit_only}
    assert our_forms <= kit_forms, our_forms - kit_forms
    assert kit_forms - our_forms == kit_only
    (tmp_path / f"{cell}.v").write_text(ours)
    r = subprocess.run([iverilog(), "-g2012", "-Wall", "-o", os.devnull, str(tmp_path / f"{cell}.v")],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0 and r.stderr == "", r.stderr


def test_kit_when_conditions(tmp_path):
    """sg13g2_a21o_1: Liberty's when becomes the kit's 'if (A1 == 1'b1 && A2 == 1'b0)' form; its
    arcs without when are written unconditional (the kit writes ifnone, which iverilog refuses
    on edge-sensitive paths)."""
    src = _kit_source("sg13g2_buf_1").replace("sg13g2_buf_1", "sg13g2_a21o_1").replace(
        "(X, A)", "(X, A1, A2, B1)").replace("input A;", "input A1, A2, B1;").replace(
        "always @(A) IQ = A;", "always @(A1 or A2 or B1) IQ = (A1 & A2) | B1;")
    text = V.generate(src, KIT_TT, "sg13g2_a21o_1", "kit")
    spec = _specify(text)
    assert "\t\tif (B1 == 1'b0)\n\t\t\t(posedge A1 => (X : A1)) = (" in spec
    assert "\t\tif (A1 == 1'b1 && A2 == 1'b0)\n\t\t\t(negedge B1 => (X : B1)) = (" in spec
    assert "\t\t(posedge B1 => (X : B1)) = (" in spec
    (tmp_path / "a21o.v").write_text(text)
    for flags in (["-g2012"], ["-g2012", "-gspecify"]):
        r = subprocess.run([iverilog(), *flags, "-Wall", "-o", os.devnull, str(tmp_path / "a21o.v")],
                           capture_output=True, text=True, timeout=120)
        assert r.returncode == 0 and r.stderr == "", r.stderr


def test_kit_three_state_has_no_form():
    src = _kit_source("sg13g2_buf_1").replace("sg13g2_buf_1", "sg13g2_ebufn_2")
    src = src.replace("(X, A)", "(Z, A, TE_B)").replace("output X", "output Z").replace(
        "input A", "input A, TE_B").replace("buf (X", "buf (Z")
    with pytest.raises(L.LibertyError, match=r"timing_type three_state_\w+ has no Verilog form"):
        V.generate(src, KIT_TT, "sg13g2_ebufn_2", "kit")


@pytest.mark.parametrize("cell", CELLS)
def test_cli_writes_and_iverilog_compiles(cell, tmp_path):
    out = tmp_path / f"{cell}.v"
    r = run("juxel.views.verilog", cell, "--lib", str(TT), "--out", str(out))
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    src = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    head, _, tail = V.split(src)
    assert text.startswith(head) and text.endswith(tail)   # the source body is kept as is
    r = subprocess.run([iverilog(), "-g2012", "-Wall", "-o", os.devnull, str(out)],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0 and r.stderr == "", r.stderr


LATCH_BENCH = r"""`timescale 1ns/1ps
module tb;
	reg D, GATE, SET_B, RESET_B;
	wire Q;
	integer errors;
	jx_dicelat_1 dut (.D(D), .GATE(GATE), .SET_B(SET_B), .RESET_B(RESET_B), .Q(Q));
	task want(input v, input [8*40-1:0] what);
		if (Q !== v) begin
			errors = errors + 1;
			$display("FAIL %0s: Q = %b, want %b", what, Q, v);
		end else
			$display("ok %0s", what);
	endtask
	initial begin
		errors = 0;
		SET_B = 1; RESET_B = 1; GATE = 1; D = 0;
		#5 want(0, "transparent, D 0");
		D = 1;
		if ($test$plusargs("timed")) begin
			#0.2 want(0, "D to Q not yet at 0.2 ns");
			#0.8 want(1, "D to Q by 1.0 ns");
		end
		#5 want(1, "transparent, D 1");
		D = 0; #5 want(0, "transparent, D 0 again");
		GATE = 0; #5 D = 1; #5 want(0, "opaque: holds 0, D 1");
		GATE = 1; #5 GATE = 0; #5 D = 0; #5 want(1, "opaque: holds 1, D 0");
		D = 1; #1 D = 0; #5 want(1, "opaque: a D pulse does not pass");
		SET_B = 0; #5 want(1, "preset, Q was 1");
		RESET_B = 0; SET_B = 1; #5 want(0, "clear while opaque");
		RESET_B = 1; #5 want(0, "clear released: holds 0");
		SET_B = 0; #5 want(1, "preset while opaque, D 0");
		SET_B = 1; #5 want(1, "preset released: holds 1");
		RESET_B = 0; SET_B = 0; #5 want(0, "both low: clear wins");
		RESET_B = 1; #5 want(1, "clear released, preset still low");
		SET_B = 1; #5 want(1, "both released: holds 1");
		GATE = 1; D = 1; RESET_B = 0; #5 want(0, "clear wins over transparent D 1");
		SET_B = 0; #5 want(0, "clear wins over preset and D 1");
		RESET_B = 1; SET_B = 1; #5 want(1, "released: transparent D 1");
		D = 0; SET_B = 0; #5 want(1, "preset wins over transparent D 0");
		SET_B = 1; #5 want(0, "preset released: transparent D 0");
		if (errors == 0) $display("BENCH PASS"); else $display("BENCH FAIL %0d", errors);
		$finish;
	end
endmodule
"""


@pytest.mark.parametrize("timed", [False, True])
def test_latch_bench(tmp_path, timed):
    model = tmp_path / "jx_dicelat_1.v"
    model.write_text(_generate("jx_dicelat_1"))
    tb = tmp_path / "tb.v"
    tb.write_text(LATCH_BENCH)
    flags = ["-g2012", "-gspecify"] if timed else ["-g2012"]
    r = subprocess.run([iverilog(), *flags, "-o", str(tmp_path / "sim"), str(tb), str(model)],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    # with -gspecify iverilog says it does not run timing checks; nothing else may be said
    other = [s for s in r.stderr.splitlines() if "Timing checks are not supported" not in s]
    assert other == [], other
    vvp = shutil.which("vvp") or pytest.fail("vvp (iverilog's runtime) is not on PATH")
    r = subprocess.run([vvp, "-n", str(tmp_path / "sim")] + (["+timed"] if timed else []),
                       capture_output=True, text=True, timeout=120)
    lines = r.stdout.splitlines()
    assert "BENCH PASS" in lines, r.stdout
    assert sum(s.startswith("ok ") for s in lines) == (21 if timed else 19)


def _cli_fault(tmp_path, *args):
    r = run("juxel.views.verilog", *args)
    assert r.returncode == 1, r.stdout + r.stderr
    assert len(r.stderr.strip().splitlines()) == 1, r.stderr
    return r.stderr


def _src(tmp_path, cell="jx_dicelat_1", edit=lambda s: s):
    p = tmp_path / f"{cell}.v"
    p.write_text(edit((ROOT / "cells" / cell / f"{cell}.v").read_text()))
    return str(p)


def test_cli_missing_lib(tmp_path):
    err = _cli_fault(tmp_path, "jx_setfilt_1", "--lib", str(tmp_path / "nokit.lib"),
                     "--out", str(tmp_path / "o.v"))
    assert "nokit.lib: no such file" in err
    assert not (tmp_path / "o.v").exists()


def test_cli_cell_missing_from_lib(tmp_path):
    lib = tmp_path / "one.lib"
    text = TT.read_text()
    lib.write_text(text[:text.index("  cell (jx_dicelat_1)")] + "}\n")
    err = _cli_fault(tmp_path, "jx_dicelat_1", "--lib", str(lib), "--src", _src(tmp_path),
                     "--out", str(tmp_path / "o.v"))
    assert "no cell jx_dicelat_1" in err


@pytest.mark.parametrize("edit, words", [
    (lambda s: s.replace("(D, GATE, SET_B, RESET_B, Q)", "(D, GATE, SET_B, RESET_B, Q, VDD)")
     .replace("output Q;", "output Q;\n\tinput VDD;"), "not in Liberty: VDD"),
    (lambda s: s.replace("(D, GATE, SET_B, RESET_B, Q)", "(D, GATE, RESET_B, Q)")
     .replace("input D, GATE, SET_B, RESET_B;", "input D, GATE, RESET_B;"),
     "not in the module: SET_B"),
    (lambda s: s.replace("output Q;", "inout Q;"), "Q is inout in the module, output in"),
    (lambda s: re.sub(r"^.*// specify: generated.*\n", "", s, flags=re.M), "0 BEGIN and 1 END"),
    (lambda s: re.sub(r"^.*// end of the generated specify block\n", "", s, flags=re.M),
     "1 BEGIN and 0 END"),
    (lambda s: s.replace("`timescale 1ns/1ps", "`timescale 1ps/1ps"), "no `timescale 1ns"),
    (lambda s: s.replace("wire delayed_D, delayed_GATE;", "wire delayed_D, delayed_GATE, delayed_Z;"),
     "delayed_Z names no port"),
])
def test_cli_source_faults(tmp_path, edit, words):
    err = _cli_fault(tmp_path, "jx_dicelat_1", "--lib", str(TT), "--src", _src(tmp_path, edit=edit),
                     "--out", str(tmp_path / "o.v"))
    assert words in err


def test_cli_delayed_net_no_check_drives(tmp_path):
    lib = tmp_path / "nosetup.lib"
    text = TT.read_text()
    a = text.index("      timing () {\n        related_pin : \"GATE\";\n        timing_type : setup_falling")
    b = text.index("    pin (GATE) {")
    lib.write_text(text[:a] + "    }\n" + text[b:])
    err = _cli_fault(tmp_path, "jx_dicelat_1", "--lib", str(lib), "--src", _src(tmp_path),
                     "--out", str(tmp_path / "o.v"))
    assert "delayed_D is declared but no setup/hold" in err


# --- datasheet -----------------------------------------------------------------------------------

def _kit_fig(corner_file, cell, pin, rel, kind):
    lib = L.read(KITDIR / "lib" / f"sg13g2_stdcell_{corner_file}.lib")
    (t,) = L.timings(L.pins(L.cell(lib, cell))[pin], rel, "combinational")
    return L.table(t, kind).at(0.3294, 0.0234) * 1000.0


def test_datasheet_markdown_figures():
    s = ds.sheet("jx_setfilt_1", FIX, ROOT / "lef" / "jx_setfilt_1.lef", os.environ["PDK_ROOT"])
    md = ds.markdown(s)
    first = md.splitlines()[0]
    assert first.startswith("Generated by juxel.views.datasheet from tests/cases/juxel_{tt,ss,ff}"
                            ".lib and lef/jx_setfilt_1.lef; do not edit by hand")
    kit = [_kit_fig(k, "sg13g2_dlygate4sd3_1", "X", "A", "cell_rise")
           for k in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")]
    row = (f"| A -> Y, delay rise | ps | 1503.0 | {kit[0]:.1f} | 2330.0 | {kit[1]:.1f} | "
           f"1052.0 | {kit[2]:.1f} |")
    assert row in md.splitlines()
    assert "| A -> Y, slew fall | ps | 92.0 |" in md
    assert "| cell leakage | pW | 950.5 |" in md
    assert "| capacitance A | fF | 2.10 |" in md
    assert "| A | input | 2.10 |" in md and "| VDD | inout (power, LEF only) | - |" in md
    assert "- Run tt (tests/cases/juxel_tt.lib): composed fixture" in md
    assert "- Run ss (tests/cases/juxel_ss.lib): no run named" in md
    assert "Y follows A (a buffer)" in md and "`Y = A`" in md
    assert "Liberty area 47.1744 um2; LEF SIZE 12.480 x 3.780 um = 47.1744 um2 (they agree)." in md


def test_datasheet_latch_figures():
    s = ds.sheet("jx_dicelat_1", FIX, ROOT / "lef" / "jx_dicelat_1.lef", os.environ["PDK_ROOT"])
    md = ds.markdown(s)
    assert ("Q follows D while GATE is high and holds while it is not; Q = 1 while SET_B is low "
            "(preset); Q = 0 while RESET_B is low (clear); with both, Q = 0 (clear wins).") in md
    assert "clear !RESET_B, clear_preset_var1 L" in md
    rows = {r.split(" | ")[0][2:]: r for r in md.splitlines() if r.startswith("| ")}
    assert rows["setup, D rising before GATE falls"].startswith(
        "| setup, D rising before GATE falls | ps | 210.0 | ")
    # the kit's setup is read at its first grid point (0.0186 ns on both slew axes: 0.102698 ns in
    # the kit's typ_1p20V_25C file), not interpolated
    assert rows["setup, D rising before GATE falls"].split(" | ")[3] == "102.7"
    assert rows["hold, D falling after GATE falls"].split(" | ")[2:8:2] == ["-30.0", "-47.0",
                                                                           "-21.0"]
    assert rows["SET_B (preset) -> Q, delay rise"].split(" | ")[3] == "-"   # dlhq_1 has no SET_B
    assert "RESET_B (clear) -> Q, delay rise" not in rows                  # no cell_rise: no row
    assert "Figures marked * lie off their table's grid" not in md


def test_datasheet_lef_pins_differ(tmp_path):
    lef = tmp_path / "jx_setfilt_1.lef"
    lef.write_text((ROOT / "lef" / "jx_setfilt_1.lef").read_text().replace("PIN Y", "PIN Z")
                   .replace("END Y", "END Z"))
    with pytest.raises(ds.DatasheetError, match="signal pins A Z differ"):
        ds.sheet("jx_setfilt_1", FIX, lef, os.environ["PDK_ROOT"])


def test_datasheet_corner_lacks_an_arc(tmp_path):
    for c in ("tt", "ff"):
        shutil.copy(FIX / f"juxel_{c}.lib", tmp_path)
    ss = (FIX / "juxel_ss.lib").read_text()
    a = ss.index("        fall_transition (delay_3x3)")
    b = ss.index("        }\n", a) + len("        }\n")
    (tmp_path / "juxel_ss.lib").write_text(ss[:a] + ss[b:])
    with pytest.raises(ds.DatasheetError, match="juxel_ss.lib: jx_setfilt_1 has no figure for "
                                                "'A -> Y, slew fall'"):
        ds.sheet("jx_setfilt_1", tmp_path, ROOT / "lef" / "jx_setfilt_1.lef",
                 os.environ["PDK_ROOT"])


def _ds_cli(tmp_path, *args, env=None):
    md, pdf = tmp_path / "x.md", tmp_path / "x.pdf"
    r = run("juxel.views.datasheet", *args, "--md", str(md), "--pdf", str(pdf), env=env)
    return r, md, pdf


@pytest.mark.parametrize("case, words", [
    ("no_lib", "juxel_tt.lib: no such file (make lib writes it)"),
    ("no_cell_entry", "nokit_inv_1: no datasheet entry"),
    ("no_pdk", "PDK_ROOT is not set"),
    ("no_lef", "nokit.lef: no such file"),
])
def test_datasheet_cli_faults(tmp_path, case, words):
    cell, args, env = "jx_setfilt_1", ["--lib-dir", str(FIX)], None
    if case == "no_lib":
        args = ["--lib-dir", str(tmp_path)]
    elif case == "no_cell_entry":
        cell = "nokit_inv_1"
    elif case == "no_pdk":
        env = {"PDK_ROOT": ""}
    elif case == "no_lef":
        args += ["--lef", str(tmp_path / "nokit.lef")]
    (tmp_path / "x.pdf").write_bytes(b"%PDF stale")
    r, md, pdf = _ds_cli(tmp_path, cell, *args, env=env)
    assert r.returncode == 1 and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert words in r.stderr
    assert not md.exists() and not pdf.exists()   # nothing written, the stale PDF removed


def _write(tmp_path, cell="jx_setfilt_1", lib_dir=FIX, lef=None, pdf=None):
    md, pdf = tmp_path / "x.md", pdf or tmp_path / "x.pdf"
    ds.write(cell, lib_dir, lef, md, pdf, os.environ["PDK_ROOT"])
    return md, pdf


def _stale(tmp_path):
    (tmp_path / "x.pdf").write_bytes(b"%PDF stale")


def _nothing_left(tmp_path):
    assert sorted(p.name for p in tmp_path.iterdir()) == []


def _savefig_writes(monkeypatch, body):
    """matplotlib's savefig stubbed to write body (bytes, or None: no file at all)."""
    import matplotlib.figure

    def savefig(fig, fname, **kw):
        if body is not None:
            Path(fname).write_bytes(body)
    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", savefig)


@pytest.mark.parametrize("payload, words", [
    (None, "matplotlib wrote 0 bytes that are no PDF"),
    (b"", "matplotlib wrote 0 bytes that are no PDF"),
    (b"<html>", "matplotlib wrote 6 bytes that are no PDF"),
    (b"%PDF-1.4\n%%EOF\n", "runs to 0 pages, one wanted"),
    (b"%PDF-1.4\n1 0 obj << /Type /Page >>\n2 0 obj << /Type /Page >>\n3 0 obj << /Type /Pages >>\n",
     "runs to 2 pages, one wanted"),
])
def test_datasheet_pdf_checked(tmp_path, monkeypatch, payload, words):
    _savefig_writes(monkeypatch, payload)
    _stale(tmp_path)
    with pytest.raises(ds.DatasheetError, match=re.escape(words)):
        _write(tmp_path)
    _nothing_left(tmp_path)   # no MD, no temporary file, the stale PDF removed


def test_datasheet_pdf_savefig_raises(tmp_path, monkeypatch):
    import matplotlib.figure

    def savefig(fig, fname, **kw):
        Path(fname).write_bytes(b"%PDF-1.4\n")   # a half-written file first
        raise OSError(28, "No space left on device")
    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", savefig)
    _stale(tmp_path)
    with pytest.raises(ds.DatasheetError, match=r"x\.pdf: the PDF cannot be written: OSError: "
                                                r"\[Errno 28\] No space left on device"):
        _write(tmp_path)
    _nothing_left(tmp_path)


def test_datasheet_pdf_folder_is_a_file(tmp_path):
    (tmp_path / "afile").write_text("")
    with pytest.raises(ds.DatasheetError, match="afile: no folder for the PDF: File exists"):
        _write(tmp_path, pdf=tmp_path / "afile" / "x.pdf")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["afile"]
    r = run("juxel.views.datasheet", "jx_setfilt_1", "--lib-dir", str(FIX), "--md",
            str(tmp_path / "x.md"), "--pdf", str(tmp_path / "afile" / "x.pdf"))
    assert r.returncode == 1 and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert "afile: no folder for the PDF" in r.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["afile"]


def test_datasheet_pdf_target_unwritable(tmp_path):
    """The PDF's folder exists but the temporary file cannot be made in it (a folder in its
    place): savefig's own error, as DatasheetError."""
    (tmp_path / "x.pdf.partial").mkdir()
    with pytest.raises(ds.DatasheetError, match=r"x\.pdf: the PDF cannot be written: "
                                                r"IsADirectoryError"):
        _write(tmp_path)
    assert not (tmp_path / "x.pdf").exists() and not (tmp_path / "x.md").exists()


def test_datasheet_pdf_is_a_folder(tmp_path):
    (tmp_path / "x.pdf").mkdir()
    with pytest.raises(ds.DatasheetError, match=r"x\.pdf: the PDF cannot be written: "
                                                r"IsADirectoryError"):
        _write(tmp_path)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["x.pdf"]   # no partial file left


def test_datasheet_no_matplotlib(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    _stale(tmp_path)
    with pytest.raises(ds.DatasheetError, match="matplotlib cannot be imported .* make setup "
                                                "installs it"):
        _write(tmp_path)
    _nothing_left(tmp_path)


def test_pdf_page_count():
    assert ds.pdf_pages(b"<< /Type /Page >> << /Type /Pages >> << /Type/Page >>") == 2


def _one_page(pdf):
    data = pdf.read_bytes()
    assert data.startswith(b"%PDF") and data.rstrip().endswith(b"%%EOF")
    assert ds.pdf_pages(data) == 1
    assert re.search(rb"/MediaBox\s*\[\s*0 0 595\.28 841\.89\s*\]", data), "not A4"


@pytest.mark.parametrize("cell", CELLS)
def test_datasheet_pdf(tmp_path, cell):
    """The real thing: matplotlib's pdf backend writes the sheet, read back from the file."""
    r, md, pdf = _ds_cli(tmp_path, cell, "--lib-dir", str(FIX))
    assert r.returncode == 0, f"datasheet failed: {r.stderr}"
    _one_page(pdf)
    assert md.read_text().startswith("Generated by juxel.views.datasheet")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["x.md", "x.pdf"]


def test_datasheet_pdf_without_groff(tmp_path):
    """No tool on PATH at all (groff, gs, nothing): the PDF is still written."""
    empty = tmp_path / "empty"
    empty.mkdir()
    assert shutil.which("groff", path=str(empty)) is None
    r, md, pdf = _ds_cli(tmp_path, "jx_setfilt_1", "--lib-dir", str(FIX), env={"PATH": str(empty)})
    assert r.returncode == 0, r.stderr
    _one_page(pdf)


def test_datasheet_pdf_same_bytes(tmp_path):
    one, two = tmp_path / "one", tmp_path / "two"
    one.mkdir()
    two.mkdir()
    assert _write(one)[1].read_bytes() == _write(two)[1].read_bytes()


def _sheet(cell="jx_setfilt_1"):
    return ds.sheet(cell, FIX, ROOT / "lef" / f"{cell}.lef", os.environ["PDK_ROOT"])


def test_datasheet_page_full(tmp_path):
    """Rows added to the figures table until the page is full: the last that fits is written as
    one page, one more fails."""
    s = _sheet()
    extra = ("added row", "ps", ["1.0"] * 6)

    def fits(n):
        try:
            ds.page(dict(s, table=s["table"] + [extra] * n))
        except ds.DatasheetError as e:
            assert "runs" in str(e) and "pt past the foot of one A4 page" in str(e), str(e)
            return False
        return True
    fitting, failing = 0, 120
    assert fits(fitting) and not fits(failing)
    while failing - fitting > 1:
        middle = (fitting + failing) // 2
        fitting, failing = (middle, failing) if fits(middle) else (fitting, middle)
    with pytest.raises(ds.DatasheetError, match=r"runs [0-9]+ pt past the foot"):
        ds.page(dict(s, table=s["table"] + [extra] * failing))
    assert fitting > 20   # the fixture's sheet leaves room below its plot
    ds.make_pdf(dict(s, table=s["table"] + [extra] * fitting), tmp_path / "x.pdf")
    _one_page(tmp_path / "x.pdf")


def test_datasheet_page_full_writes_one_page(tmp_path):
    s = _sheet("jx_dicelat_1")   # the fullest sheet of the fixtures
    pdf = tmp_path / "x.pdf"
    ds.make_pdf(s, pdf)
    _one_page(pdf)


@pytest.mark.parametrize("where, words", [
    ("table", "the table 'figure, ...' is wider than the datasheet's line"),
    ("desc", "is wider than the datasheet's line"),
])
def test_datasheet_line_too_wide(where, words):
    s = _sheet()
    long = "x" * 160
    if where == "table":
        s = dict(s, table=s["table"] + [(f"label {long}", "ps", ["1.0"] * 6)])
    else:
        s = dict(s, desc=f"a word {long} no line holds")
    with pytest.raises(ds.DatasheetError, match=re.escape(words)):
        ds.page(s)


def test_datasheet_curves_fixture():
    (arc, lines), = _sheet()["curves"]
    assert arc == "A -> Y"
    assert [(c, e) for c, e, *_ in lines] == [("tt", "rise"), ("ss", "rise"), ("ff", "rise"),
                                             ("tt", "fall"), ("ss", "fall"), ("ff", "fall")]
    corner, edge, slew, loads, delays = lines[0]
    assert slew == 0.3294 and loads == pytest.approx([1.0, 23.4, 108.0])
    assert delays == pytest.approx([1452.0, 1503.0, 1652.0])   # the middle row of cell_rise
    assert lines[3][4] == pytest.approx([1398.0, 1439.0, 1560.0])


def test_datasheet_curves_latch_arcs():
    arcs = dict(_sheet("jx_dicelat_1")["curves"])
    assert list(arcs) == ["D -> Q", "GATE (rise) -> Q", "SET_B (preset) -> Q",
                          "RESET_B (clear) -> Q"]
    assert [e for _, e, *_ in arcs["SET_B (preset) -> Q"]] == ["rise"] * 3   # cell_rise only
    assert [e for _, e, *_ in arcs["RESET_B (clear) -> Q"]] == ["fall"] * 3


CURVE_LIB = """library (g) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (t) {
    variable_1 : VAR1;
    variable_2 : VAR2;
    index_1 ("0.1, 0.2, 0.3");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (one) {
    variable_1 : VAR1;
    index_1 ("0.001, 0.01, 0.1");
  }
  cell (c) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (TEMPLATE) {
          VALUES;
        }
      }
    }
  }
}
"""
KEY = ("arc", "Y", "A", "combinational", None, "cell_rise")
TWO = 'values ("1, 2, 3", "4, 5, 6", "7, 8, 9")'


def _curve(tmp_path, template, var1, var2, values):
    p = tmp_path / "c.lib"
    p.write_text(CURVE_LIB.replace("VAR1", var1).replace("VAR2", var2)
                 .replace("TEMPLATE", template).replace("VALUES", values))
    return ds.curve(L.read(p), "c", KEY)


def test_curve_slew_first(tmp_path):
    slew, loads, delays = _curve(tmp_path, "t", "input_net_transition",
                                 "total_output_net_capacitance", TWO)
    assert slew == 0.2 and loads == pytest.approx([1.0, 10.0, 100.0])
    assert delays == pytest.approx([4000.0, 5000.0, 6000.0])   # the middle row


def test_curve_load_first(tmp_path):
    slew, loads, delays = _curve(tmp_path, "t", "total_output_net_capacitance",
                                 "input_net_transition", TWO)
    assert slew == pytest.approx(0.01)                     # the middle of index_2
    assert loads == pytest.approx([100.0, 200.0, 300.0])   # index_1, pF as fF
    assert delays == pytest.approx([2000.0, 5000.0, 8000.0])   # the middle column


def test_curve_load_only(tmp_path):
    slew, loads, delays = _curve(tmp_path, "one", "total_output_net_capacitance", "x",
                                 'values ("1, 2, 3")')
    assert slew is None and loads == pytest.approx([1.0, 10.0, 100.0])
    assert delays == pytest.approx([1000.0, 2000.0, 3000.0])


@pytest.mark.parametrize("template, var1, var2, values, have", [
    ("scalar", "x", "x", 'values ("1")', "none (a scalar table)"),
    ("one", "input_net_transition", "x", 'values ("1, 2, 3")', "input_net_transition"),
    ("t", "total_output_net_capacitance", "total_output_net_capacitance", TWO,
     "total_output_net_capacitance, total_output_net_capacitance"),
    ("t", "input_net_transition", "nokit_axis", TWO, "input_net_transition, nokit_axis"),
])
def test_curve_no_load_axis(tmp_path, template, var1, var2, values, have):
    with pytest.raises(ds.DatasheetError, match=re.escape(f"variables {have}: the delay-versus-"
                                                          f"load plot wants a load axis")):
        _curve(tmp_path, template, var1, var2, values)


# --- the flip-flop jx_dfdiceff_1: Verilog from the composed fixtures tests/cases/dfdiceff/ ---

FFFIX = FIX / "dfdiceff"
FF_TT = FFFIX / "juxel_tt.lib"
FF_LEF = FFFIX / "jx_dfdiceff_1.lef"


def test_ff_source_has_markers():
    text = (ROOT / "cells" / "jx_dfdiceff_1" / "jx_dfdiceff_1.v").read_text()
    head, indent, tail = V.split(text)
    assert BEGIN_LINE in text and tail.lstrip().startswith(V.END)
    ports, dirs, _ = V.module_ports(head + tail, "jx_dfdiceff_1")
    assert ports == ["D", "CLK", "SET_B", "RESET_B", "Q"]
    assert {p: dirs[p] for p in ports} == {"D": "input", "CLK": "input", "SET_B": "input",
                                          "RESET_B": "input", "Q": "output"}


def test_ff_specify():
    """The flip-flop's forms: an edge-sensitive path from CLK to Q with D as its data, preset and
    clear paths on the edge their sense gives, $setuphold of D against CLK rising, driving
    delayed_CLK and delayed_D; the middle grid values of the fixture's tables."""
    lines = [s.strip() for s in _specify(_generate("jx_dfdiceff_1", FF_TT)).splitlines()]
    assert lines == [
        "(posedge CLK => (Q : D)) = (1.7041, 1.6041);",
        "(negedge RESET_B => (Q : 1'b0)) = (1.5041, 1.5041);",    # clear: cell_fall only
        "(posedge RESET_B => (Q : 1'b1)) = (1.8041, 1.8041);",    # release under SET_B low
        "(negedge SET_B => (Q : 1'b1)) = (1.7541, 1.7541);",      # preset: cell_rise only
        "$setuphold (posedge CLK, posedge D, 0.21, -0.12, notifier,,, delayed_CLK, delayed_D);",
        "$setuphold (posedge CLK, negedge D, 0.18, -0.09, notifier,,, delayed_CLK, delayed_D);"]
    assert V.generate(_generate("jx_dfdiceff_1", FF_TT), FF_TT, "jx_dfdiceff_1",
                      "lib/juxel_tt.lib") == _generate("jx_dfdiceff_1", FF_TT)


def test_ff_every_number_within_its_table():
    lines, values, driven = V.specify(L.read(FF_TT), "jx_dfdiceff_1", ["D", "CLK"])
    assert driven == {"D", "CLK"}
    for v, tb in values:
        assert tb is not None and tb.lo <= v <= tb.hi, (v, tb)
    written = [float(x) for s in lines for x in re.findall(r"(?<![\w'.])-?\d+\.\d+", s)]
    assert set(written) == {v for v, _ in values}


def test_ff_falling_edge_clock(tmp_path):
    """The same cell clocked on the falling edge: the path and the checks take negedge CLK."""
    lib = tmp_path / "neg.lib"
    lib.write_text(FF_TT.read_text().replace("timing_type : rising_edge;", "timing_type : falling_edge;")
                   .replace("setup_rising", "setup_falling").replace("hold_rising", "hold_falling"))
    spec = _specify(_generate("jx_dfdiceff_1", lib))
    assert "\t\t(negedge CLK => (Q : D)) = (1.7041, 1.6041);\n" in spec
    assert "$setuphold (negedge CLK, posedge D, 0.21, -0.12" in spec
    assert "posedge CLK" not in spec


def test_ff_setup_without_hold(tmp_path):
    """Only the setup group: $setup (data, reference, limit) for each edge; delayed_ nets then
    have no check to drive them, which fails."""
    text = FF_TT.read_text()
    a = text.index("      timing () {\n        related_pin : \"CLK\";\n        timing_type : hold_rising")
    b = text.index("      internal_power () {", a)
    lib = tmp_path / "nohold.lib"
    lib.write_text(text[:a] + text[b:])
    lines, _, _ = V.specify(L.read(lib), "jx_dfdiceff_1", [])
    assert "$setup (posedge D, posedge CLK, 0.21, notifier);" in lines
    assert "$setup (negedge D, posedge CLK, 0.18, notifier);" in lines
    assert not [s for s in lines if s.startswith("$hold") or s.startswith("$setuphold")]
    err = _cli_fault(tmp_path, "jx_dfdiceff_1", "--lib", str(lib), "--src",
                     _src(tmp_path, "jx_dfdiceff_1"), "--out", str(tmp_path / "o.v"))
    assert "delayed_CLK is declared but no setup/hold" in err


def test_ff_ports_differ_from_liberty(tmp_path):
    """A Liberty whose cell lacks SET_B (a kit-like dfrbp) fails against the module."""
    text = FF_TT.read_text()
    a = text.index("    pin (SET_B) {")
    b = text.index("    pin (RESET_B) {")
    lib = tmp_path / "noset.lib"
    lib.write_text(text[:a] + text[b:])
    err = _cli_fault(tmp_path, "jx_dfdiceff_1", "--lib", str(lib), "--src",
                     _src(tmp_path, "jx_dfdiceff_1"), "--out", str(tmp_path / "o.v"))
    assert "not in Liberty: SET_B" in err


KIT_FF = """`timescale 1ns/1ps
module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
\toutput Q, Q_N;
\tinput CLK, D, RESET_B;
\treg notifier;
\twire delayed_D, delayed_RESET_B, delayed_CLK;
\treg IQ;
\talways @(posedge delayed_CLK or negedge delayed_RESET_B) IQ = !delayed_RESET_B ? 1'b0 : delayed_D;
\tbuf (Q, IQ);
\tnot (Q_N, IQ);
\t// specify: generated by juxel.views.verilog from kit; do not edit by hand (make views).
\t// end of the generated specify block
endmodule
"""


def test_kit_ff_forms(tmp_path):
    """sg13g2_dfrbp_1 from the kit's Liberty against the kit's own model: the same forms but the
    kit's negedge CLK paths (no Liberty arc) and its Q_N reset path, which the kit writes
    (Q_N : 1'b0) and Liberty gives as a preset of Q_N (so 1'b1 here)."""
    ours = V.generate(KIT_FF, KIT_TT, "sg13g2_dfrbp_1", "kit")
    m = re.search(r"module sg13g2_dfrbp_1 \(.*?\bspecify\n(.*?)\bendspecify", KIT_V.read_text(), re.S)

    def norm(forms):
        return {s.replace(", ", ",").replace(",", ", ") for s in forms}
    kit_forms, our_forms = norm(_forms(m.group(1))), norm(_forms(_specify(ours)))
    assert our_forms - kit_forms == {"(negedge RESET_B => (Q_N : 1'b1)) = (N, N);"}
    assert kit_forms - our_forms == {"(negedge CLK => (Q : D)) = (N, N);",
                                     "(negedge CLK => (Q_N : D)) = (N, N);",
                                     "(negedge RESET_B => (Q_N : 1'b0)) = (N, N);"}
    (tmp_path / "dfrbp.v").write_text(ours)
    r = subprocess.run([iverilog(), "-g2012", "-Wall", "-o", os.devnull, str(tmp_path / "dfrbp.v")],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0 and r.stderr == "", r.stderr


FF_BENCH = r"""`timescale 1ns/1ps
module tb;
	reg D, CLK, SET_B, RESET_B;
	wire Q;
	integer errors;
	jx_dfdiceff_1 dut (.D(D), .CLK(CLK), .SET_B(SET_B), .RESET_B(RESET_B), .Q(Q));
	task want(input v, input [8*44-1:0] what);
		if (Q !== v) begin
			errors = errors + 1;
			$display("FAIL %0s: Q = %b, want %b", what, Q, v);
		end else
			$display("ok %0s", what);
	endtask
	initial begin
		errors = 0;
		SET_B = 1; RESET_B = 1; CLK = 0; D = 0;
		#5 want(1'bx, "power-up: no edge yet, Q unknown");
		CLK = 1; #5 want(0, "CLK rises, D 0");
		D = 1; #5 want(0, "CLK high: holds 0, D 1");
		CLK = 0; #5 want(0, "CLK falls: holds 0");
		CLK = 1;
		if ($test$plusargs("timed")) begin
			#1.6 want(0, "CLK to Q not yet at 1.6 ns");
			#0.2 want(1, "CLK to Q by 1.8 ns");
		end
		#5 want(1, "CLK rises, D 1");
		D = 0; #5 CLK = 0; #5 want(1, "CLK low, D 0: holds 1");
		D = 1; #1 D = 0; #5 want(1, "a D pulse with CLK low does not pass");
		RESET_B = 0; #5 want(0, "clear with CLK low");
		RESET_B = 1; #5 want(0, "clear released: holds 0");
		D = 1; CLK = 1; #5 want(1, "CLK rises after the release, D 1");
		SET_B = 0; #5 want(1, "preset, Q was 1");
		CLK = 0; D = 0; #5 CLK = 1; #5 want(1, "preset wins over a CLK edge with D 0");
		SET_B = 1; #5 want(1, "preset released with CLK high: holds 1");
		RESET_B = 0; SET_B = 0; #5 want(0, "both low: clear wins");
		RESET_B = 1; #5 want(1, "clear released, preset still low");
		SET_B = 1; #5 want(1, "both released: holds 1");
		CLK = 0; #5 CLK = 1'bx; #5 want(1'bx, "CLK 0 to x with D 0, Q 1: unknown");
		CLK = 0; #5 SET_B = 0; #5 SET_B = 1; #5 want(1, "preset again");
		D = 1; CLK = 1'bx; #5 want(1, "CLK 0 to x with D equal to Q: holds");
		CLK = 0; #5 RESET_B = 1'bx; #5 want(1'bx, "RESET_B x over Q 1: unknown");
		RESET_B = 1; SET_B = 0; #5 SET_B = 1; D = 0; CLK = 1; #5 want(0, "CLK rises, D 0");
		RESET_B = 1'bx; #5 want(0, "RESET_B x over Q 0: stays 0");
		if (errors == 0) $display("BENCH PASS"); else $display("BENCH FAIL %0d", errors);
		$finish;
	end
endmodule
"""


def _ff_bench(tmp_path, model_text, timed):
    model = tmp_path / "jx_dfdiceff_1.v"
    model.write_text(model_text)
    tb = tmp_path / "tb.v"
    tb.write_text(FF_BENCH)
    flags = ["-g2012", "-gspecify"] if timed else ["-g2012"]
    r = subprocess.run([iverilog(), *flags, "-o", str(tmp_path / "sim"), str(tb), str(model)],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    other = [s for s in r.stderr.splitlines() if "Timing checks are not supported" not in s]
    assert other == [], other
    vvp = shutil.which("vvp") or pytest.fail("vvp (iverilog's runtime) is not on PATH")
    r = subprocess.run([vvp, "-n", str(tmp_path / "sim")] + (["+timed"] if timed else []),
                       capture_output=True, text=True, timeout=120)
    return r.stdout.splitlines()


@pytest.mark.parametrize("timed", [False, True])
def test_ff_bench(tmp_path, timed):
    """The behavioural model: the rising edge takes D, preset and clear whatever CLK does (clear
    wins), releases keep Q, x on CLK or RESET_B; timed: the CLK-to-Q path of 1.7041 ns holds Q
    at 1.6 ns and has moved it by 1.8 ns."""
    lines = _ff_bench(tmp_path, _generate("jx_dfdiceff_1", FF_TT), timed)
    assert "BENCH PASS" in lines, "\n".join(lines)
    assert sum(s.startswith("ok ") for s in lines) == (24 if timed else 22)


def test_ff_bench_catches_a_falling_edge_model(tmp_path):
    """The bench fails a model that takes D on the falling edge of CLK."""
    text = _generate("jx_dfdiceff_1", FF_TT).replace(
        "if (clk_was === 1'b0 && delayed_CLK === 1'b1)", "if (clk_was === 1'b1 && delayed_CLK === 1'b0)")
    lines = _ff_bench(tmp_path, text, False)
    assert "BENCH PASS" not in lines and any(s.startswith("FAIL CLK rises, D 0") for s in lines)


def test_datasheet_ff_figures():
    s = ds.sheet("jx_dfdiceff_1", FFFIX, FF_LEF, os.environ["PDK_ROOT"])
    md = ds.markdown(s)
    assert ("Q takes D when CLK rises; Q = 1 while SET_B is low (preset); Q = 0 while RESET_B is "
            "low (clear); with both, Q = 0 (clear wins).") in md
    assert "Kit reference: sg13g2_dfrbp_1 from the kit's" in md
    rows = {r.split(" | ")[0][2:]: r.split(" | ") for r in md.splitlines() if r.startswith("| ")}
    kit = L.read(KIT_TT)
    kp = L.pins(L.cell(kit, "sg13g2_dfrbp_1"))
    (clk_q,) = L.timings(kp["Q"], "CLK", "rising_edge")
    assert rows["CLK (rise) -> Q, delay rise"][2:4] == [
        "1704.1", f"{L.table(clk_q, 'cell_rise').at(0.3294, 0.0234) * 1000:.1f}"]
    (clr,) = L.timings(kp["Q"], "RESET_B", "clear")
    assert rows["RESET_B (clear) -> Q, delay fall"][2:4] == [
        "1504.1", f"{L.table(clr, 'cell_fall').at(0.3294, 0.0234) * 1000:.1f}"]
    (setup,) = L.timings(kp["D"], "CLK", "setup_rising")
    assert rows["setup, D rising before CLK rises"][2:4] == [
        "210.0", f"{L.table(setup, 'rise_constraint').at(0.0186, 0.0186) * 1000:.1f}"]
    assert rows["hold, D falling after CLK rises"][2:8:2] == ["-90.0", "-144.0", "-58.5"]
    assert rows["SET_B (preset) -> Q, delay rise"][3] == "-"      # dfrbp_1 has no SET_B
    assert rows["RESET_B (preset) -> Q, delay rise"][3] == "-"    # nor this release arc
    assert rows["capacitance SET_B"][3] == "-" and rows["capacitance CLK"][2] == "6.10"
    assert rows["cell leakage"][2] == "1500.0"
    assert "Liberty area 228.6144 um2; LEF SIZE 60.480 x 3.780 um = 228.6144 um2 (they agree)." in md
    assert "Figures marked * lie off their table's grid" not in md


def test_datasheet_ff_pdf(tmp_path):
    r, md, pdf = _ds_cli(tmp_path, "jx_dfdiceff_1", "--lib-dir", str(FFFIX), "--lef", str(FF_LEF))
    assert r.returncode == 0, f"datasheet failed: {r.stderr}"
    _one_page(pdf)
    assert "| CLK (rise) -> Q, delay fall | ps | 1604.1 |" in md.read_text()


def test_datasheet_ff_corner_lacks_setup(tmp_path):
    for c in ("tt", "ss"):
        shutil.copy(FFFIX / f"juxel_{c}.lib", tmp_path)
    ff = (FFFIX / "juxel_ff.lib").read_text()
    a = ff.index("      timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_rising")
    b = ff.index("      timing () {\n        related_pin : \"CLK\";\n        timing_type : hold_rising")
    (tmp_path / "juxel_ff.lib").write_text(ff[:a] + ff[b:])
    with pytest.raises(ds.DatasheetError, match="juxel_ff.lib: jx_dfdiceff_1 has no figure for "
                                                "'setup, D rising before CLK rises'"):
        ds.sheet("jx_dfdiceff_1", tmp_path, FF_LEF, os.environ["PDK_ROOT"])
