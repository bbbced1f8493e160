"""Block netlist in Icarus and Yosys"""

import os
import re
import subprocess
from pathlib import Path

from elementcml.views.liberty import REPOSITORY

NETLIST = REPOSITORY / "block" / "cml_block.v"
PASS_LINE = re.compile(r"^cml_block_tb: (\d+) passed, (\d+) failed$", re.M)


def simulate(netlist, folder):
    print(f"make block-sim on {netlist.name} into {folder}")
    return subprocess.run(["make", "--no-print-directory", "block-sim", f"BLOCK_NETLIST={netlist}", f"BLOCK_SIM={folder}"],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=300)


def test_block_follows_its_inputs(tmp_path):
    run = simulate(NETLIST, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    counts = PASS_LINE.findall(run.stdout)
    print(f"passed {counts[0][0]}, failed {counts[0][1]}" if counts else "no pass line")
    assert counts == [("40", "0")]


def test_swapped_outputs_fail(tmp_path):
    text = NETLIST.read_text()
    swapped = text.replace(".Y_P(YA_P), .Y_N(YA_N)", ".Y_P(YA_N), .Y_N(YA_P)")
    assert swapped != text
    broken = tmp_path / "cml_block_swapped.v"
    broken.write_text(swapped)

    run = simulate(broken, tmp_path)
    counts = PASS_LINE.findall(run.stdout)
    print(f"return code {run.returncode}, counts {counts}")
    assert run.returncode != 0
    assert counts == [("24", "16")]


def yosys_link(netlist):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    models = " ".join(f"read_verilog {path};" for path in sorted((REPOSITORY / "verilog").glob("*.v")))
    script = f"{models} read_liberty -lib {kit}; read_verilog {netlist}; hierarchy -check -top cml_block; stat"
    print(f"yosys on {netlist.name}")
    return subprocess.run(["yosys", "-q", "-p", script], cwd=REPOSITORY, capture_output=True, text=True, timeout=120)


def test_yosys_links_the_netlist_with_the_models():
    run = yosys_link(NETLIST)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "does not have a port" not in run.stdout + run.stderr


def test_yosys_refuses_a_port_the_models_lack(tmp_path):
    broken = tmp_path / "cml_block_extra_port.v"
    broken.write_text(NETLIST.read_text().replace(".VBPT(VBPT));", ".VBPT(VBPT), .VREF(VBPT));", 1))
    run = yosys_link(broken)
    print(run.stderr[-300:])
    assert run.returncode != 0
    assert "VREF" in run.stdout + run.stderr
