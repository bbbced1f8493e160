"""Bias fixture of the benches"""

from pathlib import Path

FIXTURE = Path(__file__).resolve().parents[2] / "benches" / "fixture.sp"
SUBCIRCUIT = "BIAS_FIXTURE"

# fixture devices and the CML_BUF_X1 CDL device each one copies
REPLICA = {
    "Xdiode": "MN3",
    "Xreplica_tail": "MN3",
    "Xreplica_pair": "MN1",
    "Xreplica_resistor1": "XR1",
    "Xreplica_resistor2": "XR2",
    "Xreplica_load": "MP1",
    "Xreference_pair": "MN1",
    "Xreference_tail": "MN3",
}

# The fixture hangs on a supply of its own, so that the cell supply that a
# bench measures carries the cells alone.
INSTANCE = f"Xbias vbn vbp vbpt bias_vdd 0 {SUBCIRCUIT}"


def supply_lines(parameter):
    return [
        "* supplies",
        f"Vsupply vdd 0 {{{parameter}}}",
        f"Vbias_supply bias_vdd 0 {{{parameter}}}",
        "",
        "* ideal CML_BIAS on its own supply",
        INSTANCE,
    ]
