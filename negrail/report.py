# ----------------------------------------------------------------------
# report.py  command line of the bench measurements
# ----------------------------------------------------------------------
import os
import sys

from negrail.rawfile import RawFileError, read_raw
from negrail.waveform import MeasurementError


def run(label, raw_name, measure, argv=None):
    """Measure one raw file and print its figures as 'name = value'.

    measure returns (figures, notes). A figure given as a list is printed
    once for each value. Notes go to stderr, so that signoff reads only the
    figures. Any fault in the file or the signals exits 1.
    """
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), raw_name)
    try:
        figures, notes = measure(read_raw(path))
    except (RawFileError, MeasurementError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    for note in notes:
        print(note, file=sys.stderr)
    return 0
