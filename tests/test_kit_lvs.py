"""Kit LVS deck runner tests"""

import stat

import pytest

from elementcml import kit_lvs
from elementcml.build import write_gds
from elementcml.kit_lvs import KitLvsError

PREFIX = "2026-12-20 18:27:31 +0000: Memory Usage (406196K) : "
BEFORE = [
    "Starting SG13G2 LVS Comparison in strict port mode.",
    "flag_missing_ports enabled: missing/mislabeled top-level ports are treated as errors.",
    "==========================================",
]
AFTER = ["==========================================", "LVS Total Run time 2.186435 seconds"]
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


def log(*lines):
    return "".join(f"{PREFIX}{line}\n" for line in BEFORE + list(lines) + AFTER)


# outcome parser

def test_match_log():
    assert kit_lvs.outcome(log(MATCH)) == "match"


def test_mismatch_log():
    assert kit_lvs.outcome(log(MISMATCH)) == "mismatch"


def test_log_with_neither_line_raises():
    with pytest.raises(KitLvsError, match="no outcome"):
        kit_lvs.outcome(log())
    with pytest.raises(KitLvsError, match="no outcome"):
        kit_lvs.outcome("")


def test_log_with_both_lines_raises():
    with pytest.raises(KitLvsError, match="both"):
        kit_lvs.outcome(log(MISMATCH, MATCH))


def test_missing_log_file_raises(tmp_path):
    with pytest.raises(KitLvsError, match="no log"):
        kit_lvs.read_outcome(tmp_path / "CML_BUF_X1.log")


def test_log_file_is_read(tmp_path):
    path = tmp_path / "CML_BUF_X1.log"
    path.write_text(log(MISMATCH))
    assert kit_lvs.read_outcome(path) == "mismatch"


# cell selection

def test_cells_with_devices():
    chosen, left_out = kit_lvs.select(["CML_BUF_X1", "CML_TAPFILL"])
    assert chosen == ["CML_BUF_X1"]
    assert [name for name, _ in left_out] == ["CML_TAPFILL"]
    assert "no M line" in left_out[0][1]


def test_device_lines():
    assert kit_lvs.has_devices(".SUBCKT A X Y\nMN1 X Y VSS VSS sg13_lv_nmos w=1u l=130n\n.ENDS\n")
    assert kit_lvs.has_devices("mp1 X Y VDD VDD sg13_lv_pmos w=1u l=130n\n")
    assert not kit_lvs.has_devices("* MN1 in a comment\n.SUBCKT A VDD VSS\n*.PININFO VDD:B VSS:B\n.ENDS\n")


# environment

@pytest.mark.parametrize("variable", ["PYTHON_EXE", "PDK_ROOT"])
def test_unset_variable_fails(monkeypatch, tmp_path, variable):
    monkeypatch.delenv(variable, raising=False)
    with pytest.raises(KitLvsError, match=f"{variable} is not set"):
        kit_lvs.deck_command()
    assert kit_lvs.main(["--gds", str(tmp_path), "--out", str(tmp_path / "runs")]) != 0


@pytest.mark.parametrize("variable", ["PYTHON_EXE", "PDK_ROOT"])
def test_missing_path_fails(monkeypatch, tmp_path, variable):
    monkeypatch.setenv(variable, str(tmp_path / "absent"))
    with pytest.raises(KitLvsError, match=variable):
        kit_lvs.deck_command()


def test_missing_gds_fails(tmp_path, capsys):
    assert kit_lvs.main(["--gds", str(tmp_path / "empty"), "--out", str(tmp_path / "runs"), "CML_BUF_X1"]) == 1
    assert "missing" in capsys.readouterr().out


def test_named_cell_without_devices_fails(tmp_path, capsys):
    assert kit_lvs.main(["--gds", str(tmp_path), "--out", str(tmp_path / "runs"), "CML_TAPFILL"]) == 1
    assert "left out CML_TAPFILL" in capsys.readouterr().out


# stand-in deck

def fake_deck(tmp_path, monkeypatch, body):
    """A PYTHON_EXE that runs the given shell body instead of the kit's script."""
    script = tmp_path / "pdk" / kit_lvs.DECK
    script.parent.mkdir(parents=True)
    script.write_text("")
    python = tmp_path / "python"
    python.write_text(f"#!/bin/sh\n{body}")
    python.chmod(python.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PYTHON_EXE", str(python))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / "CML_BUF_X1.gds").write_bytes(b"")
    return gds


def test_deck_exit_status_fails(tmp_path, monkeypatch):
    gds = fake_deck(tmp_path, monkeypatch, "exit 3\n")
    with pytest.raises(KitLvsError, match="exited with 3"):
        kit_lvs.run_cell("CML_BUF_X1", gds, tmp_path / "runs")


def test_deck_without_log_fails(tmp_path, monkeypatch, capsys):
    gds = fake_deck(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(KitLvsError, match="no log"):
        kit_lvs.run_cell("CML_BUF_X1", gds, tmp_path / "runs")
    assert kit_lvs.main(["--gds", str(gds), "--out", str(tmp_path / "runs"), "CML_BUF_X1"]) == 1


def test_run_folder_is_made_afresh(tmp_path, monkeypatch):
    gds = fake_deck(tmp_path, monkeypatch, f"echo '{MATCH}' > CML_BUF_X1.log\n")
    stale = tmp_path / "runs" / "CML_BUF_X1" / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("")
    run = kit_lvs.run_cell("CML_BUF_X1", gds, tmp_path / "runs")
    assert run.outcome == "match"
    assert not stale.exists()


# real deck run

def test_buffer_matches(tmp_path):
    gds = tmp_path / "gds"
    write_gds("CML_BUF_X1", gds)
    print("running the kit's LVS deck on CML_BUF_X1")
    run = kit_lvs.run_cell("CML_BUF_X1", gds, tmp_path / "runs")
    print(f"CML_BUF_X1: {run.outcome} in {run.seconds:.1f} s")
    assert run.outcome == "match"
    assert run.folder == (tmp_path / "runs" / "CML_BUF_X1").resolve()
    assert any("PASS (netlists match)" in path.read_text() for path in run.folder.glob("lvs_run_*.log"))
