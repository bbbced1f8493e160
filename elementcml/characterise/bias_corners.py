"""CML_BIAS schematic at the bias corners"""

import sys
from concurrent.futures import ThreadPoolExecutor

from elementcml.characterise import bias_bench, library, schematic
from elementcml.characterise.schematic import Corner

REPOSITORY = schematic.REPOSITORY
CDL = REPOSITORY / "cells" / "CML_BIAS.cdl"
REPORT = REPOSITORY / "doc" / "reports" / "CML_BIAS_schematic.rst"
RUNS = REPOSITORY / "build" / "bias_corners"
COMMAND = "python -m elementcml.characterise.bias_corners"


# The first four are those that CML_BIAS must be run at before it is drawn. rhigh's temperature
# coefficient cancels its corner shift at tt and ss, so the trim works hardest at ss cold and least
# at res_bcs hot.
CORNERS = (
    (Corner("tt", "mos_tt", "res_typ", 1.2, 25), "signed-off typical corner"),
    (Corner("ss", "mos_ss", "res_wcs", 1.08, 125), "signed-off slow corner"),
    (Corner("ss 25 C", "mos_ss", "res_wcs", 1.08, 25), "slow corner cooled"),
    (Corner("ss -40 C", "mos_ss", "res_wcs", 1.08, -40), "trim carries the most"),
    (Corner("res_bcs 125 C", "mos_tt", "res_bcs", 1.2, 125), "trim carries the least"),
)


def folder_name(corner):
    return corner.name.replace(" ", "_").replace("-", "m")


def run_corner(corner, netlist_text):
    folder = RUNS / folder_name(corner)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(library.corner_include(corner))
    netlist = folder / "CML_BIAS.spice"
    netlist.write_text(netlist_text)
    return bias_bench.replica(folder, header, netlist_text, netlist)


def table_rows(results):
    rows = []
    for (corner, _), figures in results:
        rows.append([
            corner.name,
            f"{corner.vdd:g}",
            f"{figures['vbp_v']:.3f}",
            f"{figures['replica_error_mv']:+.2f}",
            f"{figures['low_margin_mv']:.0f}",
            f"{figures['high_margin_mv']:.0f}",
            f"{figures['trim_current_ua']:.2f}",
            f"{figures['vbn_v']:.3f}",
            f"{figures['vbpt_v']:.3f}",
            f"{figures['current_ua']:.1f}",
        ])
    return rows


HEADER = ["Corner", "VDD (V)", "VBP (V)", "Replica error (mV)", "NMOS margin (mV)", "PMOS margin (mV)",
          "Trim (uA)", "VBN (V)", "VBPT (V)", "Current (uA)"]


def render_report(results):
    title = "CML_BIAS schematic at the bias corners"
    corner_rows = [[corner.name, corner.models, corner.resistors, f"{corner.vdd:g}", f"{corner.temperature:g}",
                    why] for (corner, why), _ in results]
    lines = [
        title,
        "=" * len(title),
        "",
        f"This report is written by ``{COMMAND}`` from its ngspice runs of ``cells/CML_BIAS.cdl``",
        "in ``build/bias_corners``. Run the command again after you change the cell.",
        "",
        "Each run feeds IREF = 25 uA into CML_BIAS alone and takes its operating point. The replica error",
        "is the replica output ROUT less the reference REF. The NMOS and PMOS margins are the V_DS of the",
        "OTA's output devices (MN10 pulling VBP down, MP5 pulling it up) less the model's V_DSsat, so they",
        "give how far VBP sits inside the OTA's output range. Trim is the current of the replica's PMOS",
        "trim MP1, and Current is what CML_BIAS draws from VDD besides IREF.",
        "",
        "Corners",
        "-------",
        "",
        schematic.rst_table(["Corner", "MOS", "Resistors", "VDD (V)", "Temperature (C)", "Why"], corner_rows),
        "",
        "Operating points",
        "----------------",
        "",
        schematic.rst_table(HEADER, table_rows(results)),
        "",
    ]
    return "\n".join(lines)


def main():
    netlist_text = schematic.cdl_to_ngspice(CDL.read_text())
    print(f"running {len(CORNERS)} corners in {RUNS.relative_to(REPOSITORY)}", flush=True)
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        figures = list(pool.map(lambda item: run_corner(item[0], netlist_text), CORNERS))
    results = list(zip(CORNERS, figures))
    print(schematic.text_table(HEADER, table_rows(results)))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(render_report(results))
    print(f"wrote {REPORT.relative_to(REPOSITORY)}")
    return 0


if __name__ == "__main__":
    sys.exit(schematic.run_command(main))
