"""juxel.pexcompare: reading both netlist forms, the per-net and total figures of a toy cell,
failures, and klayout-pex against Magic on the built cells."""
import shutil
import subprocess
from pathlib import Path

import pytest

from juxel.pexcompare import CELLS, CompareError, compare, main, read, value

ROOT = Path(__file__).resolve().parent.parent

# total ratio klayout-pex / Magic on the built cells
TOTAL_LOW, TOTAL_HIGH = 0.55, 0.95

PEX_HEAD = "*** NGSPICE file created by KLayout-PEX 0.6.12\n"
MAGIC_HEAD = "* toy, extracted by Magic\n"

# signal nets A (a port) and B (internal: Magic spells it b), the supplies; klayout-pex in fF with
# its suffix, Magic in farads
PEX_TOY = PEX_HEAD + """\
.SUBCKT toy A VDD VSS
X$1 B A VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 as=8e-14 ad=8e-14
+ ps=9e-07 pd=9e-07
Cext_1 A VSS 1f
Cext_2 A B 0.5f
Cext_3 B VDD 2f
Cext_4 B 0 0.25f
.ENDS toy
"""
MAGIC_TOY = MAGIC_HEAD + """\
.subckt toy A VDD VSS
X0 b A VSS VSS sg13_lv_nmos ad=80f pd=0.9u as=80f ps=0.9u w=0.3u l=0.13u
Cw0 A VSS 2e-15
Cw1 A b 1e-15
Cw2 b VDD 2.5e-15
.ends toy
"""


def _write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


def _toy(tmp_path, pex=PEX_TOY, magic=MAGIC_TOY):
    return compare("toy", _write(tmp_path, "pex.spice", pex), _write(tmp_path, "magic.spice", magic))


# ---- numbers ----------------------------------------------------------------------------------

@pytest.mark.parametrize("text, farads", [
    ("0.10157f", 0.10157e-15), ("4.225e-16", 4.225e-16), ("3", 3.0), (".5f", 0.5e-15),
    ("2p", 2e-12), ("7a", 7e-18), ("5n", 5e-9), ("1u", 1e-6), ("2m", 2e-3), ("2M", 2e-3),
    ("1meg", 1e6), ("1MEG", 1e6), ("1.5F", 1.5e-15), ("1e-3f", 1e-18), ("+2.5e+1p", 25e-12),
])
def test_value_forms_and_suffixes(text, farads):
    assert value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1ff", "1fF", "1x", "1e", "1.2.3f", "abc", "1 f"])
def test_value_garbled_fails(text):
    with pytest.raises(ValueError):
        value(text)


# ---- reading ----------------------------------------------------------------------------------

def test_read_klayout_pex_form(tmp_path):
    got = read(_write(tmp_path, "p.spice", PEX_TOY), "toy", "klayout-pex")
    assert got.nets == {"a": "A", "vdd": "VDD", "vss": "VSS", "b": "B"}
    assert [c[:2] for c in got.capacitors] == [("a", "vss"), ("a", "b"), ("b", "vdd"), ("b", "0")]
    assert got.total_farads() == pytest.approx(3.75e-15)


def test_read_magic_form_and_c_equals(tmp_path):
    text = MAGIC_TOY.replace("Cw2 b VDD 2.5e-15", "Cw2 b VDD c=2.5f\nCw3 A VDD C=0.5e-15")
    got = read(_write(tmp_path, "m.spice", text), "toy", "Magic")
    assert got.capacitors[2] == ("b", "vdd", pytest.approx(2.5e-15))
    assert got.capacitors[3] == ("a", "vdd", pytest.approx(0.5e-15))


def test_read_continued_capacitor_and_m_device(tmp_path):
    text = PEX_HEAD + ".SUBCKT toy A\n+ B VDD VSS\nM1 B A VSS VSS nmos w=1u\nC1 A\n+ B 2f\n.ENDS\n"
    got = read(_write(tmp_path, "p.spice", text), "toy", "klayout-pex")
    assert got.capacitors == [("a", "b", pytest.approx(2e-15))]
    assert set(got.nets) == {"a", "b", "vdd", "vss"}


@pytest.mark.parametrize("line", [
    "Cext_1 A VSS", "Cext_1 A VSS 1f m=2", "Cext_1 A VSS 1ff", "Cext_1 A VSS c=", "Cext_1 A VSS -1f",
    "C", "Cext_1 A VSS one",
])
def test_read_garbled_capacitor_fails(tmp_path, line):
    text = PEX_TOY.replace("Cext_1 A VSS 1f", line)
    with pytest.raises(CompareError, match=r"p\.spice:\d+: (unparsed|negative) capacitor"):
        read(_write(tmp_path, "p.spice", text), "toy", "klayout-pex")


@pytest.mark.parametrize("text, match", [
    (PEX_TOY.replace(".SUBCKT toy", ".SUBCKT toy2").replace(".ENDS toy", ".ENDS"),
     "only a flat netlist"),
    (PEX_HEAD + "* nothing\n", "no .subckt toy"),
    (PEX_TOY.replace(".ENDS toy\n", ""), "no .ends"),
    (PEX_TOY + ".SUBCKT sub A\n.ENDS\n", "only a flat netlist"),
    (PEX_TOY + ".SUBCKT toy A\n.ENDS\n", "a second .subckt toy"),
    (PEX_TOY.replace("Cext_4 B 0 0.25f", "R1 B VDD 10"), "element not compared"),
    (PEX_TOY + "Cext_9 A B 1f\n", "outside .subckt"),
    (PEX_TOY.replace("X$1 B A", "X$1 B a"), "differ only in case"),
    (PEX_TOY.replace(PEX_HEAD, ""), "does not say 'created by KLayout-PEX'"),
    (PEX_TOY.replace("Cext_1 A VSS 1f\nCext_2 A B 0.5f\nCext_3 B VDD 2f\nCext_4 B 0 0.25f\n", ""),
     "no capacitor"),
])
def test_read_unusable_netlist_fails(tmp_path, text, match):
    with pytest.raises(CompareError, match=match):
        read(_write(tmp_path, "p.spice", text), "toy", "klayout-pex")


def test_read_one_tools_netlist_as_the_others_fails(tmp_path):
    with pytest.raises(CompareError, match="does not say 'extracted by Magic'"):
        read(_write(tmp_path, "m.spice", PEX_TOY), "toy", "Magic")


@pytest.mark.parametrize("side", ["pex", "magic"])
def test_missing_file_fails(tmp_path, side):
    pex = _write(tmp_path, "pex.spice", PEX_TOY)
    magic = _write(tmp_path, "magic.spice", MAGIC_TOY)
    (pex if side == "pex" else magic).unlink()
    tool = "klayout-pex" if side == "pex" else "Magic"
    with pytest.raises(CompareError, match=f"toy: no {tool} netlist"):
        compare("toy", pex, magic)


# ---- the toy cell, by hand ----------------------------------------------------------------------

def test_toy_figures_by_hand(tmp_path):
    """klayout-pex: A = 1 + 0.5 = 1.5 fF, B = 0.5 + 2 + 0.25 (to ground) = 2.75 fF, VDD 2 fF,
    VSS 1 fF, total 3.75 fF. Magic: A = 2 + 1 = 3 fF, B = 1 + 2.5 = 3.5 fF, VDD 2.5 fF, VSS 2 fF,
    total 5.5 fF. Ratios A 0.5, B 2.75 / 3.5, total 3.75 / 5.5."""
    c = _toy(tmp_path)
    got = {r.net: (r.pex_farads * 1e15, r.magic_farads * 1e15, r.supply) for r in c.rows}
    assert got == {"A": (pytest.approx(1.5), pytest.approx(3.0), False),
                   "B": (pytest.approx(2.75), pytest.approx(3.5), False),
                   "VDD": (pytest.approx(2.0), pytest.approx(2.5), True),
                   "VSS": (pytest.approx(1.0), pytest.approx(2.0), True)}
    assert [r.net for r in c.rows] == ["A", "B", "VDD", "VSS"]
    assert c.pex.total_farads() == pytest.approx(3.75e-15)
    assert c.magic.total_farads() == pytest.approx(5.5e-15)
    assert c.total_ratio == pytest.approx(3.75 / 5.5)
    least, greatest = c.extremes()
    assert (least.net, greatest.net) == ("A", "B")
    assert greatest.ratio == pytest.approx(2.75 / 3.5)


def test_toy_extremes_other_order(tmp_path):
    """Magic's B raised to 7 fF (ratio 2.75 / 7 = 0.39) against A 0.5: now B is the least."""
    c = _toy(tmp_path, magic=MAGIC_TOY.replace("Cw2 b VDD 2.5e-15", "Cw2 b VDD 6e-15"))
    least, greatest = c.extremes()
    assert (least.net, least.ratio) == ("B", pytest.approx(2.75 / 7))
    assert (greatest.net, greatest.ratio) == ("A", pytest.approx(0.5))


def test_self_and_ground_capacitors(tmp_path):
    """A capacitor from B to B counts once for B and once in the total; one to 0 only for B."""
    c = _toy(tmp_path, pex=PEX_TOY.replace("Cext_4 B 0 0.25f", "Cext_4 B B 0.25f"))
    assert {r.net: r.pex_farads for r in c.rows}["B"] == pytest.approx(2.75e-15)
    assert c.pex.total_farads() == pytest.approx(3.75e-15)


@pytest.mark.parametrize("pex, magic, match", [
    (PEX_TOY.replace("X$1 B A VSS", "X$1 B A Z"), MAGIC_TOY, r"net Z of .*pex\.spice missing in"),
    (PEX_TOY, MAGIC_TOY.replace("X0 b A VSS", "X0 b A z"), r"net z of .*magic\.spice missing in"),
    (PEX_TOY.replace("Cext_1 A VSS 1f\nCext_2 A B 0.5f\n", ""), MAGIC_TOY,
     "net A has no capacitor in klayout-pex's netlist"),
    (PEX_TOY, MAGIC_TOY.replace("Cw0 A VSS 2e-15\nCw1 A b 1e-15\n", ""),
     "net A has no capacitor in Magic's netlist"),
])
def test_net_missing_on_one_side_fails(tmp_path, pex, magic, match):
    with pytest.raises(CompareError, match=match):
        _toy(tmp_path, pex, magic)


def test_zero_capacitor_is_read(tmp_path):
    """Magic's B to VDD written as 0: B keeps its 1 fF to A, VDD has none and fails."""
    magic = MAGIC_TOY.replace("Cw2 b VDD 2.5e-15", "Cw2 b VDD 0")
    got = read(_write(tmp_path, "m.spice", magic), "toy", "Magic")
    assert got.net_farads()["b"] == pytest.approx(1e-15)
    with pytest.raises(CompareError, match="net VDD has no capacitor in Magic's netlist"):
        _toy(tmp_path, magic=magic)


def test_names_match_case_insensitively(tmp_path):
    c = _toy(tmp_path)
    assert "b" in c.magic.nets and c.magic.nets["b"] == "b" and c.rows[1].net == "B"


# ---- command line -------------------------------------------------------------------------------

def test_main_prints_table(tmp_path, capsys):
    (tmp_path / "pex").mkdir()
    (tmp_path / "magic").mkdir()
    _write(tmp_path / "pex", "toy.spice", PEX_TOY)
    _write(tmp_path / "magic", "toy.spice", MAGIC_TOY)
    assert main(["toy", "--pex-dir", str(tmp_path / "pex"),
                 "--magic-dir", str(tmp_path / "magic")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split() == ["net", "klayout-pex", "fF", "Magic", "fF", "ratio"]
    assert out[2].split() == ["A", "1.5000", "3.0000", "0.500"]
    assert out[6].split() == ["total", "3.7500", "5.5000", "0.682"]
    assert out[7] == "signal nets: least ratio 0.500 (A), greatest 0.786 (B)"


def test_main_missing_file_fails_in_one_line(tmp_path, capsys):
    (tmp_path / "pex").mkdir()
    _write(tmp_path / "pex", "toy.spice", PEX_TOY)
    assert main(["toy", "--pex-dir", str(tmp_path / "pex"),
                 "--magic-dir", str(tmp_path / "none")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and captured.err.startswith("pexcompare: FAIL: toy: no Magic")


# ---- the built cells ----------------------------------------------------------------------------

def _total_within(ratio: float) -> bool:
    return TOTAL_LOW <= ratio <= TOTAL_HIGH


@pytest.mark.parametrize("ratio, ok", [(0.549, False), (0.55, True), (0.95, True), (0.951, False)])
def test_total_bound_edges(ratio, ok):
    assert _total_within(ratio) == ok


def test_built_cells_against_magic(tmp_path):
    """The bound 0.55 to 0.95 holds the totals measured on 2026-12-23 (0.70 to 0.81, "Liberty,
    Verilog models and datasheets", "klayout-pex against Magic") with 0.14 of drift either side,
    yet fails a netlist whose capacitance halves or doubles."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH: Magic's netlists cannot be built"
    magic_dir = tmp_path / "magic"
    run = subprocess.run([signoff, "extract", "signoff/juxel.toml", *CELLS, "--to", str(magic_dir),
                          "--out", str(tmp_path / "log"), "-j", "2"],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    outside = []
    for cell in CELLS:
        c = compare(cell, ROOT / "build" / "pex" / f"{cell}.spice", magic_dir / f"{cell}.spice")
        for r in c.rows:
            print(f"{cell} {r.net} {r.ratio:.3f}")
        print(f"{cell} total {c.total_ratio:.3f}")
        if not _total_within(c.total_ratio):
            outside.append(f"{cell} {c.total_ratio:.3f}")
    assert not outside, f"total ratio outside {TOTAL_LOW} to {TOTAL_HIGH}: {outside}"
