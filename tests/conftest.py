"""Fixtures shared by the bench tests."""
import pytest


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder whose .spiceinit loads no kit models; not under signoff."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path
