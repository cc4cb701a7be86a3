"""Build one cell from a sizing: GDS, sizing parameters, extracted netlist, LEF."""
import importlib
import shutil
from pathlib import Path

from juxel import extract, sizing as sz
from juxel.layout import row
from juxel.views import lef

ROOT = Path(__file__).resolve().parent.parent


def generator(cell):
    return importlib.import_module(f"juxel.cells.{cell}")


def build(cell, sizing, out, src="start.yaml"):
    out = Path(out)
    # remove earlier outputs first: a failed build must leave nothing stale to judge
    stale = [out / "gds" / f"{cell}.gds", out / "pex" / f"{cell}.spice", out / "lef" / f"{cell}.lef"]
    stale += list((out / "extract" / cell).glob("kpex/*/*.lvsdb*"))
    for p in stale:
        p.unlink(missing_ok=True)
    gen = generator(cell)
    cdl_src = ROOT / "cells" / cell / f"{cell}.cdl"
    cdir = out / "cells" / cell
    cdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(cdl_src, cdir / f"{cell}.cdl")
    sz.write_param(sizing, cdir / sz.param_file(cell), cell, src)
    gds = out / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    row.write(gen.build(sizing), gds)
    pex = out / "pex" / f"{cell}.spice"
    extract.extract(gds, cell, cdir / f"{cell}.cdl", pex, out / "extract" / cell)
    lef_path = out / "lef" / f"{cell}.lef"
    lef.write(gds, cell, cdir / f"{cell}.cdl", lef_path)
    return {"gds": gds, "pex": pex, "lef": lef_path, "cdl": cdir / f"{cell}.cdl"}
