"""Transistor topologies of the library cells.

Each device names its drain, gate, source and bulk nets. Widths and lengths
come from the cell's sizes.toml, keyed by device name.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Topology:
    ports: tuple
    inputs: tuple
    outputs: tuple
    devices: tuple


def _n(name, d, g, s):
    return Device(name, "n", d, g, s, "VSS")


def _p(name, d, g, s):
    return Device(name, "p", d, g, s, "VDD")


# symmetric source-follower driver: a buffer drives both followers, so Y follows A
SSD = Topology(
    ports=("A", "Y", "VDD", "VSS"),
    inputs=("A",),
    outputs=("Y",),
    devices=(
        _n("MN1", "n1", "A", "VSS"),
        _p("MP1", "n1", "A", "VDD"),
        _n("MN2", "g", "n1", "VSS"),
        _p("MP2", "g", "n1", "VDD"),
        _n("MNF", "VDD", "g", "Y"),
        _p("MPF", "VSS", "g", "Y"),
    ),
)

# symmetric level converter: pass devices N3 and P3 copy the wire onto the
# gates of P2 and N2, the weak P1 and N1 finish the swing, and the output
# inverter restores the polarity so that X follows A
SLC = Topology(
    ports=("A", "X", "VDD", "VSS"),
    inputs=("A",),
    outputs=("X",),
    devices=(
        _n("MN3", "na", "VDD", "A"),
        _p("MP3", "nb", "VSS", "A"),
        _p("MP2", "xb", "na", "VDD"),
        _n("MN2", "xb", "nb", "VSS"),
        _p("MP1", "na", "xb", "VDD"),
        _n("MN1", "nb", "xb", "VSS"),
        _n("MNX", "X", "xb", "VSS"),
        _p("MPX", "X", "xb", "VDD"),
    ),
)

TOPOLOGIES = {
    "lsdrv_ssd_2": SSD,
    "lsrx_slc_1": SLC,
}

# Every cell of the plan, built or not, with the configurations that judge it
PLAN = {
    "lsdrv_ssd_1": ("lowswing",),
    "lsdrv_ssd_2": ("lowswing",),
    "lsdrv_ssd_4": ("lowswing",),
    "lsrx_slc_1": ("lowswing",),
    "lsdrv_asd_2": ("lowswing",),
    "lsrx_alc_1": ("lowswing",),
    "lsdrv_lv_2": ("lowswing", "lowswing_clc"),
    "lsdrv_lv_4": ("lowswing", "lowswing_clc"),
    "lsrx_clc_1": ("lowswing_clc",),
    "lsrx_pdiff_1": ("lowswing",),
    "lsrx_pdiff_2": ("lowswing",),
}
