# ----------------------------------------------------------------------
# pump.py  well junction bias of the pump bench
# ----------------------------------------------------------------------
import sys

from negrail.junctions import PUMP, SHIFTER, junction_bias
from negrail.report import run


def measure(record):
    """Largest forward bias of the pump's wells and of the shifter's n-well, and the junctions that set them."""
    bias, (anode, cathode) = junction_bias(record, PUMP)
    shifter, (shifter_anode, shifter_cathode) = junction_bias(record, SHIFTER)
    figures = {"junction_fwd_v": bias, "shifter_well_fwd_v": shifter}
    return figures, [f"worst junction: {anode} over {cathode}",
                     f"worst shifter junction: {shifter_anode} over {shifter_cathode}"]


def main(argv=None):
    return run("pump", "pump.raw", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
