# ----------------------------------------------------------------------
# junctions.py  well junctions of the pump and the divider
# ----------------------------------------------------------------------
import numpy as np

from negrail.rawfile import signal

# Wells as (type, well node, nodes of the diffusions placed in it)
# Every isolated p-well and clamp n-well is listed with each diffusion that
# the netlist puts in it, and so is the pump's n-well on VDD that holds the
# precharge switches and the ties of the clamp n-wells to the other node.
# "0" is VSS, which also biases the deep n-wells and the substrate, so it
# stands for the p-well to deep n-well and n-well to substrate junctions.
PUMP_WELLS = (
    ("p", "pwa", ("fa", "vout", "0")),
    ("p", "pwb", ("fb", "vout", "0")),
    ("p", "vout", ("hi", "hib", "dis", "0")),
    ("n", "nwa", ("fa", "0")),
    ("n", "nwb", ("fb", "0")),
    ("n", "vdd", ("nwa", "nwb", "fa", "fb")),
)
DIVIDER_WELLS = (
    ("p", "vout", ("shift", "shiftb", "0")),
)

# The disable level shifter's PMOS sit in an n-well on VDD of their own,
# which is neither isolated nor a clamp well, so its figure stands apart.
SHIFTER_WELLS = (
    ("n", "vdd", ("hi", "hib", "dis", "enb")),
)


def junctions(wells):
    """(anode, cathode) of every junction of the wells, each once."""
    found = []
    for kind, well, diffusions in wells:
        for node in diffusions:
            pair = (well, node) if kind == "p" else (node, well)
            if pair not in found:
                found.append(pair)
    return tuple(found)


PUMP = junctions(PUMP_WELLS)
RAIL = junctions(PUMP_WELLS + DIVIDER_WELLS)
SHIFTER = junctions(SHIFTER_WELLS)


def node(record, name):
    """A node's voltage in the record, VSS ("0") as zeros."""
    if name == "0":
        return np.zeros_like(signal(record, "time"))
    return signal(record, f"v({name})")


def junction_bias(record, pairs):
    """Largest forward bias over every junction and instant, and the junction that set it."""
    worst, where = -np.inf, None
    for anode, cathode in pairs:
        bias = np.max(node(record, anode) - node(record, cathode))
        if bias > worst:
            worst, where = bias, (anode, cathode)
    return worst, where
