"""The planted faults (tests/faults/*.patch) still apply to the product exactly, and each says in its
first lines that it is a deliberate test bug; signoff's faults check plants them in a copy."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
LISTED = ["dice_broken_interlock", "dice_nodes_too_close", "ff_clock_filter_bypassed",
          "filter_bypass", "filter_input_unbuffered", "filter_keeper_from_output",
          "filter_short_chain", "liberty_edges_swapped", "template_nwell_shift"]


def test_the_listed_faults_exist():
    assert [p.stem for p in PATCHES] == LISTED
    toml = (ROOT / "signoff" / "juxel.toml").read_text()
    for name in LISTED:
        assert f'patch = "tests/faults/{name}.patch"' in toml


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_exactly(patch):
    head = "".join(patch.read_text().splitlines(keepends=True)[:3]).lower()
    assert "deliberate test bug" in head
    r = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "offset" not in r.stdout and "fuzz" not in r.stdout, r.stdout
