import textwrap
from pathlib import Path

import pytest

from juxel import block_drc
from juxel.block_drc import DrcError, broken_rules, read_report


def report(rules, items, top="juxel_block"):
    categories = "".join(f"<category><name>{rule}</name><description>{rule} rule</description>"
                         f"<categories/></category>" for rule in rules)
    markers = "".join(f"<item><tags/><category>'{rule}'</category><cell>{top}</cell><multiplicity>1</multiplicity>"
                      f"<values><value>edge-pair: (0,0;1,0)|(0,0.1;1,0.1)</value></values></item>" for rule in items)
    return (f"<?xml version='1.0' encoding='utf-8'?>\n<report-database><description>Main DRC Run Report</description>"
            f"<top-cell>{top}</top-cell><tags/><categories>{categories}</categories><cells/>"
            f"<items>{markers}</items></report-database>\n")


def write(folder, text, name="block.lyrdb"):
    path = Path(folder) / name
    path.write_text(text)
    return path


# READER
def test_counts_markers_per_rule(tmp_path):
    path = write(tmp_path, report(["M1.b", "M2.b", "M3.b"], ["M2.b", "M3.b", "M2.b"]))
    assert read_report(path, "juxel_block") == {"M1.b": 0, "M2.b": 2, "M3.b": 1}


def test_clean_report_lists_every_rule_at_zero(tmp_path):
    assert read_report(write(tmp_path, report(["M1.b", "M2.b"], []))) == {"M1.b": 0, "M2.b": 0}


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrcError, match="no DRC report"):
        read_report(tmp_path / "none.lyrdb")


@pytest.mark.parametrize("text", ["", "M2.b: 3\n", report(["M2.b"], ["M2.b"])[:-40]])
def test_garbled_report_fails(tmp_path, text):
    with pytest.raises(DrcError, match="no KLayout report"):
        read_report(write(tmp_path, text))


def test_report_without_items_fails(tmp_path):
    text = report(["M2.b"], []).replace("<items></items>", "")
    with pytest.raises(DrcError, match="no categories or no items"):
        read_report(write(tmp_path, text))


def test_report_that_declares_no_rule_fails(tmp_path):
    with pytest.raises(DrcError, match="declares no rule"):
        read_report(write(tmp_path, report([], [])))


def test_marker_of_undeclared_rule_fails(tmp_path):
    with pytest.raises(DrcError, match="'M9.z'"):
        read_report(write(tmp_path, report(["M2.b"], ["M2.b", "M9.z"])))


def test_report_on_another_cell_fails(tmp_path):
    with pytest.raises(DrcError, match="not on juxel_block"):
        read_report(write(tmp_path, report(["M2.b"], [], top="jx_dicelat_1")), "juxel_block")


@pytest.mark.parametrize("counts", [{"M2.b": 1, "M3.b": 6}, {"M3.b": 6, "M2.b": 1}])
def test_broken_rules_most_markers_first_either_order(counts):
    assert broken_rules(counts | {"M1.b": 0}) == [("M3.b", 6), ("M2.b", 1)]


def test_broken_rules_ties_by_name():
    assert broken_rules({"M3.b": 2, "M2.b": 2}) == [("M2.b", 2), ("M3.b", 2)]


# RUN, ON A STAND-IN FOR THE KIT'S run_drc.py
def kit(tmp_path, monkeypatch, code, lyrdb=None, say=""):
    """A PDK_ROOT whose run_drc.py writes lyrdb (when given) into --run_dir, prints say and exits with code."""
    script = tmp_path / "pdk" / block_drc.KIT_DRC
    script.parent.mkdir(parents=True)
    script.write_text(textwrap.dedent(f"""\
        import sys
        from pathlib import Path
        folder = Path(next(a for a in sys.argv if a.startswith("--run_dir=")).split("=", 1)[1])
        lyrdb = {lyrdb!r}
        if lyrdb is not None:
            (folder / "block_juxel_block_full.lyrdb").write_text(lyrdb)
        print({say!r})
        sys.exit({code})
        """))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"not read by the stand-in")
    return gds


def test_clean_run_passes(tmp_path, monkeypatch, capsys):
    gds = kit(tmp_path, monkeypatch, 0, report(["M2.b"], []))
    assert block_drc.main([str(gds), "--top", "juxel_block", "--dir", str(tmp_path / "drc")]) == 0
    assert "0 markers in 0 of 1 rules" in capsys.readouterr().out


def test_one_marker_fails(tmp_path, monkeypatch, capsys):
    gds = kit(tmp_path, monkeypatch, 1, report(["M2.b", "M3.b"], ["M2.b"]))
    assert block_drc.main([str(gds), "--top", "juxel_block", "--dir", str(tmp_path / "drc")]) == 1
    assert "M2.b: 1\n" in capsys.readouterr().out


def test_run_without_report_fails(tmp_path, monkeypatch):
    gds = kit(tmp_path, monkeypatch, 0)
    with pytest.raises(DrcError, match="0 reports"):
        block_drc.run(gds, "juxel_block", tmp_path / "drc")


def test_stale_report_is_not_read(tmp_path, monkeypatch):
    gds = kit(tmp_path, monkeypatch, 0)
    (tmp_path / "drc").mkdir()
    write(tmp_path / "drc", report(["M2.b"], []), "old.lyrdb")
    with pytest.raises(DrcError, match="0 reports"):
        block_drc.run(gds, "juxel_block", tmp_path / "drc")


def test_crashed_table_fails(tmp_path, monkeypatch):
    gds = kit(tmp_path, monkeypatch, 0, report(["M2.b"], []), say="metal1 generated an exception: boom")
    with pytest.raises(DrcError, match="generated an exception"):
        block_drc.run(gds, "juxel_block", tmp_path / "drc")


def test_exit_code_against_report_fails(tmp_path, monkeypatch):
    gds = kit(tmp_path, monkeypatch, 0, report(["M2.b"], ["M2.b"]))
    with pytest.raises(DrcError, match="holds 1 markers"):
        block_drc.run(gds, "juxel_block", tmp_path / "drc")


def test_deck_that_stops_fails(tmp_path, monkeypatch):
    gds = kit(tmp_path, monkeypatch, 2, report(["M2.b"], []))
    with pytest.raises(DrcError, match="exited with 2"):
        block_drc.run(gds, "juxel_block", tmp_path / "drc")


def test_missing_gds_fails(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch, 0, report(["M2.b"], []))
    with pytest.raises(DrcError, match="no GDS"):
        block_drc.run(tmp_path / "none.gds", "juxel_block", tmp_path / "drc")


def test_missing_kit_deck_fails(tmp_path, monkeypatch):
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DrcError, match="no kit DRC"):
        block_drc.run(gds, "juxel_block", tmp_path / "drc")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DrcError, match="PDK_ROOT"):
        block_drc.run(gds, "juxel_block", tmp_path / "drc")
