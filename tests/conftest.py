"""Shared test fixtures"""

import os
import stat

import pytest


def install_fake_tool(folder, monkeypatch, name, output, code):
    """Put a NAME on PATH, from FOLDER, that prints OUTPUT and exits with CODE."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    printed = folder / f"{name}_output.txt"
    printed.write_text(output)
    script = bin_folder / name
    script.write_text(f"#!/bin/sh\ncat {printed}\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put an ngspice on PATH that prints OUTPUT and exits with CODE."""
    return lambda output, code: install_fake_tool(tmp_path, monkeypatch, "ngspice", output, code)


@pytest.fixture
def fake_sta(tmp_path, monkeypatch):
    """Put an sta on PATH that prints OUTPUT and exits with CODE."""
    return lambda output, code: install_fake_tool(tmp_path, monkeypatch, "sta", output, code)
