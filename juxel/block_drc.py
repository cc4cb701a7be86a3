from __future__ import annotations

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT_DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")   # under $PDK_ROOT
# run_drc.py logs a table that crashed and merges the others' reports as if it had run
CRASH_MARKS = ("generated an exception", "Traceback")


class DrcError(RuntimeError):
    pass


# REPORT
def read_report(path: Path, top: str | None = None) -> dict[str, int]:
    """Markers per rule of a KLayout report database; every rule the report declares is listed."""
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"{path}: no DRC report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"{path}: no KLayout report ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise DrcError(f"{path}: no KLayout report (no categories or no items)")
    if top is not None and root.findtext("top-cell") != top:
        raise DrcError(f"{path}: a report on {root.findtext('top-cell')!r}, not on {top}")
    counts: dict[str, int] = {}
    for category in root.iterfind("categories/category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise DrcError(f"{path}: a rule with no name")
        counts[name] = 0
    if not counts:
        raise DrcError(f"{path}: the report declares no rule, so no deck ran")
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip().strip("'\"")
        if rule not in counts:
            raise DrcError(f"{path}: a marker of rule {rule!r}, which the report does not declare")
        counts[rule] += 1
    return counts


def broken_rules(counts: dict[str, int]) -> list[tuple[str, int]]:
    """The rules with markers, most markers first, then by name."""
    return sorted(((rule, count) for rule, count in counts.items() if count), key=lambda pair: (-pair[1], pair[0]))


# RUN
def run(gds: Path, top: str, folder: Path, jobs: int = 2) -> dict[str, int]:
    """The kit's deck (run_drc.py, no density) on gds, in folder: markers per rule."""
    gds, folder = Path(gds), Path(folder)
    if not gds.is_file():
        raise DrcError(f"{gds}: no GDS")
    if not os.environ.get("PDK_ROOT"):
        raise DrcError("PDK_ROOT is not set")
    script = Path(os.environ["PDK_ROOT"]) / KIT_DRC
    if not script.is_file():
        raise DrcError(f"{script}: no kit DRC")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    log = folder / "run_drc.log"
    command = [sys.executable, str(script), f"--path={gds.resolve()}", f"--topcell={top}",
               f"--run_dir={folder.resolve()}", f"--mp={jobs}", "--no_density"]
    with log.open("w") as out:
        code = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if code not in (0, 1):
        raise DrcError(f"run_drc.py exited with {code}; see {log}")
    if crash := next((mark for mark in CRASH_MARKS if mark in text), None):
        raise DrcError(f"run_drc.py logged {crash!r}; see {log}")
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise DrcError(f"{folder}: {len(reports)} reports, one expected; see {log}")
    counts = read_report(reports[0], top)
    if (code == 1) != bool(broken_rules(counts)):
        raise DrcError(f"run_drc.py exited with {code} on {reports[0]}, which holds "
                       f"{sum(counts.values())} markers")
    return counts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m juxel.block_drc",
                                     description="the kit's KLayout DRC on a block's GDS; exit 0 when clean")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--dir", type=Path, required=True, help="run folder (reports, log)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        counts = run(args.gds, args.top, args.dir, args.jobs)
    except DrcError as error:
        print(f"block drc: {error}", file=sys.stderr)
        return 1
    broken = broken_rules(counts)
    for rule, count in broken:
        print(f"{rule}: {count}")
    print(f"block drc: {sum(count for _, count in broken)} markers in {len(broken)} of {len(counts)} rules "
          f"({args.gds})")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
