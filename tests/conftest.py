"""Fixtures shared by the bench tests."""
import os
from pathlib import Path

import pytest

ABORTS = Path(__file__).parent / "cases" / "ngspice_aborts.txt"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder whose .spiceinit loads no kit models; not under signoff."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


def pytest_generate_tests(metafunc):
    """A test that takes abort_line runs once for every line of tests/cases/ngspice_aborts.txt."""
    if "abort_line" in metafunc.fixturenames:
        lines = [ln for ln in ABORTS.read_text().splitlines() if ln and not ln.startswith("#")]
        assert lines, ABORTS
        metafunc.parametrize("abort_line", lines)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """fake_ngspice(text, status=0): an ngspice first on PATH that prints text and exits with
    status, whatever its deck."""
    where = tmp_path / "fake_bin"
    where.mkdir()

    def make(text, status=0):
        (where / "log.txt").write_text(text)
        exe = where / "ngspice"
        exe.write_text(f"#!/bin/sh\ncat '{where / 'log.txt'}'\nexit {status}\n")
        exe.chmod(0o755)
        monkeypatch.setenv("PATH", f"{where}{os.pathsep}{os.environ['PATH']}")
    return make
