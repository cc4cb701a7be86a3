"""The three CDLs read into one ngspice netlist, as a block's schematic holds them: every device
keeps the width and length of its own cell, whatever the order of the includes.

Each CDL is copied with the files it includes into a folder of its own, as in cells/, and its
device lines become calls of stub subcircuits sg13_lv_nmos and sg13_lv_pmos that take w, l, m
and ng. Each stub holds two resistors of w and l ohms, and ngspice's expanded listing
(listing e) gives the values the simulator took. The reference is each cell alone, which must
also equal juxel.netlist.resolve_cdl's numbers."""
import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from juxel.netlist import resolve_cdl
from juxel.benches.spice import number

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["jx_setfilt_1", "jx_dicelat_1", "jx_dfdiceff_1"]
STUBS = "\n".join(f"""
.subckt {model} d g s b w=0 l=0 m=1 ng=1
rw w_node 0 {{w}}
rl l_node 0 {{l}}
.ends""" for model in ("sg13_lv_nmos", "sg13_lv_pmos"))
_LISTED = re.compile(r"^\s*\d+\s*:\s*r\.x(\d+)\.xm(\w+)\.r([wl])\s+\S+\s+0\s+(\S+)\s*$", re.I)


def copy_cell(cell, folder, root=ROOT):
    """cells/CELL/CELL.cdl and what it includes, into folder/CELL, device lines as stub calls."""
    src = root / "cells" / cell / f"{cell}.cdl"
    dst = folder / cell
    dst.mkdir(parents=True)
    text = src.read_text()
    for inc in re.findall(r"(?im)^\.include\s+(\S+)\s*$", text):
        shutil.copyfile(src.parent / inc.strip("'\""), dst / inc.strip("'\""))
    (dst / src.name).write_text(re.sub(r"(?m)^M", "XM", text))
    return dst / src.name


def ports(cell, root=ROOT):
    text = (root / "cells" / cell / f"{cell}.cdl").read_text()
    return re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text).group(1).split()


def sizes(cells, folder, root=ROOT):
    """{(cell, device): (w, l)} in metres that ngspice gives every device of cells, read into one
    netlist in that order."""
    lines = ["* the CDLs in one netlist", STUBS]
    lines += [f".include {copy_cell(c, folder, root)}" for c in cells]
    for i, c in enumerate(cells):
        lines.append(f"X{i} " + " ".join(f"n{i}_{p}" for p in ports(c, root)) + f" {c}")
    # every pin floats but for rshunt: one operating point, so that batch mode exits 0
    lines += [".option rshunt=1e12", ".control", "listing e", "op", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    text = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"(?im)^\s*error|undefined parameter", text), text[-3000:]
    out = {}
    for ln in text.splitlines():
        if m := _LISTED.match(ln):
            key = (cells[int(m.group(1))], m.group(2).upper())
            out.setdefault(key, {})[m.group(3).lower()] = number(m.group(4))
    assert out, text[-3000:]
    return {k: (v["w"], v["l"]) for k, v in out.items()}


def own_sizes(cell, root=ROOT):
    """{(cell, device): (w, l)} from resolve_cdl on the cell's own CDL."""
    out = {}
    for ln in resolve_cdl(root / "cells" / cell / f"{cell}.cdl").splitlines():
        if ln[:1] == "M":
            kv = dict(re.findall(r"\b([wl])=(\S+)", ln))
            out[(cell, ln.split()[0][1:].upper())] = (number(kv["w"]), number(kv["l"]))
    return out


def same(a, b):
    return all(abs(x - y) <= 1e-9 * abs(y) for x, y in zip(a, b))


@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    out = {}
    for c in CELLS:
        got = sizes([c], tmp_path_factory.mktemp(c))
        own = own_sizes(c)
        assert set(got) == set(own) and all(same(got[k], own[k]) for k in own), (got, own)
        assert all(w > 0 and l > 0 for w, l in got.values())
        out.update(got)
    return out


@pytest.mark.parametrize("order", list(itertools.permutations(CELLS)), ids="-".join)
def test_each_device_keeps_its_own_size(alone, tmp_path, order):
    got = sizes(list(order), tmp_path)
    assert set(got) == set(alone)
    wrong = [f"{c} {d}: w {got[c, d][0]:.3g} l {got[c, d][1]:.3g}, alone w {w:.3g} l {l:.3g}"
             for (c, d), (w, l) in sorted(alone.items()) if not same(got[c, d], (w, l))]
    assert not wrong, "\n".join(wrong)


def test_shared_names_are_seen(tmp_path):
    """Two made-up cells whose sizing files share a file name and a parameter name with other
    values, the fault of the CDLs before each cell's sizes carried its name: read alone each
    device has its own width, read together the second takes the first one's, and the check
    sees it in both orders."""
    root = tmp_path / "src"
    for cell, w in (("cell_a", "0.3u"), ("cell_b", "0.5u")):
        d = root / "cells" / cell
        d.mkdir(parents=True)
        (d / "sizing.param").write_text(f".param wn={w}\n")
        (d / f"{cell}.cdl").write_text(f".include sizing.param\n.SUBCKT {cell} A VSS\n"
                                       "MN1 A A VSS VSS sg13_lv_nmos m=1 w=wn l=0.13u ng=1\n.ENDS\n")
    for first, second in (("cell_a", "cell_b"), ("cell_b", "cell_a")):
        alone = sizes([second], tmp_path / f"alone_{second}", root)
        assert alone == {(second, "N1"): own_sizes(second, root)[second, "N1"]}
        both = sizes([first, second], tmp_path / f"{first}_{second}", root)
        assert both[second, "N1"] == both[first, "N1"] != alone[second, "N1"]


def test_missing_sizing_file_fails(tmp_path):
    root = tmp_path / "src"
    d = root / "cells" / "cell_a"
    d.mkdir(parents=True)
    (d / "cell_a.cdl").write_text(".include sizing.param\n.SUBCKT cell_a A VSS\n"
                                  "MN1 A A VSS VSS sg13_lv_nmos m=1 w=wn l=0.13u ng=1\n.ENDS\n")
    with pytest.raises((AssertionError, FileNotFoundError)):
        sizes(["cell_a"], tmp_path / "run", root)
