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
    # extra supplies, each drawn as a vertical Metal2 pin
    supplies: tuple = ()
    clock: str = ""
    # groups placed apart by nimbleswing.placement: (name, device names)
    parts: tuple = ()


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

# level converter of the SSDLC pair: the review's converter without its
# feedback pair P1, N1 and the pass devices N3, P3 that served it, so the
# wire drives P2 and N2 directly and the output inverter restores the
# polarity (X follows A)
SLC = Topology(
    ports=("A", "X", "VDD", "VSS"),
    inputs=("A",),
    outputs=("X",),
    devices=(
        _p("MP2", "xb", "A", "VDD"),
        _n("MN2", "xb", "A", "VSS"),
        _n("MNX", "X", "xb", "VSS"),
        _p("MPX", "X", "xb", "VDD"),
    ),
)

# push-pull driver on a low supply: the NMOS-only stage of the review's
# section IV.B (MNU, MND) with the PMOS pull-up MPU from VDDL beside MNU,
# because MNU alone stops near VDD - Vtn, below 0.80 V at ss, and MPU alone
# is off at 0.30 V
LV = Topology(
    ports=("A", "Y", "VDDL", "VDD", "VSS"),
    inputs=("A",),
    outputs=("Y",),
    supplies=("VDDL",),
    devices=(
        _n("MN1", "ab", "A", "VSS"),
        _p("MP1", "ab", "A", "VDD"),
        _n("MN2", "at", "ab", "VSS"),
        _p("MP2", "at", "ab", "VDD"),
        _n("MNU", "VDDL", "at", "Y"),
        _p("MPU", "Y", "ab", "VDDL"),
        _n("MND", "Y", "ab", "VSS"),
    ),
)

# pseudodifferential receiver (review section IV.B.4): a PMOS-input sense
# amplifier that weighs 2 I(D) on side a against I(REF) + I(0) on side b,
# its outputs oa and ob held low while CLK is low, then a NOR SR latch. D
# low makes oa rise and resets the latch, D high makes ob rise and sets it.
PDIFF = Topology(
    ports=("CLK", "D", "Q", "REF", "VDD", "VSS"),
    inputs=("CLK", "D"),
    outputs=("Q",),
    supplies=("REF",),
    clock="CLK",
    devices=(
        # clock inverter and tail
        _n("MNC", "clkb", "CLK", "VSS"),
        _p("MPC", "clkb", "CLK", "VDD"),
        _p("MPT", "tail", "clkb", "VDD"),
        # double input pairs
        _p("MP1", "sa", "D", "tail"),
        _p("MP3", "sa", "D", "tail"),
        _p("MP2", "sb", "REF", "tail"),
        _p("MP4", "sb", "VSS", "tail"),
        # cross-coupled inverters
        _p("MP6", "oa", "ob", "sa"),
        _p("MP7", "ob", "oa", "sb"),
        _n("MN1", "oa", "ob", "VSS"),
        _n("MN2", "ob", "oa", "VSS"),
        # precharge low
        _n("MNR1", "oa", "clkb", "VSS"),
        _n("MNR2", "ob", "clkb", "VSS"),
        _n("MNR3", "sa", "clkb", "VSS"),
        _n("MNR4", "sb", "clkb", "VSS"),
        # NOR SR latch: lq = NOR(oa, lqb), lqb = NOR(ob, lq)
        _p("MPL1", "l1", "oa", "VDD"),
        _p("MPL2", "lq", "lqb", "l1"),
        _n("MNL1", "lq", "oa", "VSS"),
        _n("MNL2", "lq", "lqb", "VSS"),
        _p("MPL3", "l2", "ob", "VDD"),
        _p("MPL4", "lqb", "lq", "l2"),
        _n("MNL3", "lqb", "ob", "VSS"),
        _n("MNL4", "lqb", "lq", "VSS"),
        # output inverter
        _n("MNQ", "Q", "lqb", "VSS"),
        _p("MPQ", "Q", "lqb", "VDD"),
    ),
    # lclayout did not place and route all 26 fingers at once, so the
    # amplifier and the latch are placed apart
    parts=(
        ("sa", ("MNC", "MPC", "MPT", "MP1", "MP3", "MP2", "MP4", "MP6", "MP7", "MN1", "MN2",
                "MNR1", "MNR2", "MNR3", "MNR4")),
        ("latch", ("MPL1", "MPL2", "MNL1", "MNL2", "MPL3", "MPL4", "MNL3", "MNL4", "MNQ", "MPQ")),
    ),
)

TOPOLOGIES = {
    "lsdrv_ssd_2": SSD,
    "lsrx_slc_1": SLC,
    "lsdrv_lv_2": LV,
    "lsrx_pdiff_1": PDIFF,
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
