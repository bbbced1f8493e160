"""Shared test fixtures"""

import os
import stat

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put an ngspice on PATH that prints OUTPUT and exits with CODE."""

    def install(output, code):
        folder = tmp_path / "bin"
        folder.mkdir()
        printed = tmp_path / "output.txt"
        printed.write_text(output)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat {printed}\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    return install
