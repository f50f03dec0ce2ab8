# ----------------------------------------------------------------------
# modelbench.py  loop model against the transistor rail
# ----------------------------------------------------------------------
import json
import os
import pathlib
import re
import subprocess
import sys

from negrail import model, rail
from negrail.rawfile import RawFileError, read_raw
from negrail.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Block benches and the figures that the model takes from each
BLOCK_BENCHES = (
    ("divider", "benches/divider.sp", model.DIVIDER_FIGURES),
    ("comparator", "benches/comparator.sp", model.COMPARATOR_BENCH_FIGURES),
    ("pump", "benches/pump.sp", model.PUMP_FIGURES),
)

# Comparator delay 10 mV beyond each trip point, the model's second overdrive
# The input network, load and step limit are those of the comparator bench,
# and each step starts 10 mV on the other side of the trip point that the
# bench printed.
OVERDRIVE_DECK = """\
comparator delay at 10 mV overdrive, for the loop model
.param vstart={up_start} vend={up_end}

VDD    vdd    0      {{vdd}}
VSS    vss    0      0
VENS   ens    0      {{vdd}}
REN    ens    en     1k

VSTEP  source 0      pwl(0 {{vstart}} 2u {{vstart}} 2.002u {{vend}})
RDIV   source inp    600k
CDIV   source inp    2p
CLATCH out    vss    10f

XCMP   inp    vss    en     out    vdd    vss    comparator

.control
set num_threads=1
save v(inp) v(source) v(out) v(vdd)

tran 0.5n 3u
let mid = ({up_start} + {up_end})/2
let half = v(vdd)[0]/2
meas tran delay_rise trig v(source) val=$&mid rise=1 targ v(out) val=$&half rise=1
set rise_ns = $&delay_rise

alterparam vstart={down_start}
alterparam vend={down_end}
reset
tran 0.5n 3u
let mid = ({down_start} + {down_end})/2
let half = v(vdd)[0]/2
meas tran delay_fall trig v(source) val=$&mid fall=1 targ v(out) val=$&half fall=1

let rise_10mv_ns = $rise_ns*1e9
let fall_10mv_ns = delay_fall*1e9
echo "rise_10mv_ns = $&rise_10mv_ns"
echo "fall_10mv_ns = $&fall_10mv_ns"
.endc
.end
"""

# Output capacitance of the rail bench: the tank and the row gate held at the rail
CAPACITANCE_DECK = """\
output capacitance of the tank and the row gate
.include "{root}/benches/rowgate.spice"

* Each load follows a ramp of 0.1 V/us around the setpoint.
VTANK  tank    0  pwl(0 -1.25 1u -1.15)
XTANK  tank    0  tank
VROWS  rowsup  0  {{vdd}}
VROW   rowout  0  pwl(0 -1.25 1u -1.15)
XROW   rowsup  row  rowout  rowsup  0  rowgate

.control
set num_threads=1
tran 1n 1u
meas tran itank avg i(vtank) from=0.3u to=0.9u
meas tran irow  avg i(vrow)  from=0.3u to=0.9u
let tank_pf = -itank/1e5*1e12
let row_pf = -irow/1e5*1e12
echo "tank_pf = $&tank_pf"
echo "row_pf = $&row_pf"
.endc
.end
"""

# Lines of an ngspice log that void its figures
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|failed!?\s*$|unable to open", re.I)
INCLUDE = re.compile(r"(?im)^(\.include\s+)(['\"]?)([^'\"\s]+)\2")


class SimulationError(Exception):
    pass


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def compose(text, header, netlist):
    """A bench deck with the corner's header and cells put in after its title.

    Includes of project files are made absolute, because each deck runs in
    the run folder.
    """
    lines = text.splitlines()
    if not lines:
        raise SimulationError("empty deck")
    title, body = lines[0], "\n".join(lines[1:])
    body = re.sub(r"(?im)^\.end\s*\Z", "", body.rstrip())

    def absolute(match):
        path = pathlib.Path(match[3])
        if not path.is_absolute():
            path = ROOT / path
        return f'{match[1]}"{path}"'

    body = INCLUDE.sub(absolute, body)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}\n.end\n'


def simulate(name, deck, folder):
    """Run one deck in ngspice in the folder, and return its log."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exits with {done.returncode} on {name}, see {log}")
    check_log(text, name)
    return text


def check_log(text, name):
    failed = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failed:
        raise SimulationError(f"{name}: {failed[0]}")


# ----------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------
def block_figures(folder, header, netlist):
    """Figures of every block bench and of the capacitance deck, by bench name."""
    figures = {}
    for name, deck, names in BLOCK_BENCHES:
        text = compose((ROOT / deck).read_text(), header, netlist)
        figures[name] = model.read_figures(simulate(name, text, folder), names, f"{name} bench")

    comparator = figures["comparator"]
    trip_up = (comparator["offset_mv"] + comparator["hyst_mv"] / 2) * 1e-3
    trip_down = (comparator["offset_mv"] - comparator["hyst_mv"] / 2) * 1e-3
    text = compose(OVERDRIVE_DECK.format(up_start=f"{trip_up - 10e-3:.6g}", up_end=f"{trip_up + 10e-3:.6g}",
                                         down_start=f"{trip_down + 10e-3:.6g}",
                                         down_end=f"{trip_down - 10e-3:.6g}"), header, netlist)
    comparator.update(model.read_figures(simulate("overdrive", text, folder), model.OVERDRIVE_FIGURES,
                                         "overdrive deck"))

    text = compose(CAPACITANCE_DECK.format(root=ROOT), header, netlist)
    figures["capacitance"] = model.read_figures(simulate("capacitance", text, folder),
                                                model.CAPACITANCE_FIGURES, "capacitance deck")
    return figures


def rail_figures(folder, header, netlist):
    text = compose((ROOT / "benches/rail.sp").read_text(), header, netlist)
    simulate("rail", text, folder)
    return rail.measure(read_raw(folder / "rail.raw"))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        load = float(environment("SIGNOFF_ILOAD"))

        figures = block_figures(folder, header, netlist)
        blocks = model.Blocks.from_figures(figures["divider"], figures["comparator"],
                                           figures["pump"], figures["capacitance"])
        predicted = model.predict(blocks, load)
        measured = rail_figures(folder, header, netlist)
    except (SimulationError, model.ModelError, RawFileError, MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # parameters and figures for the sweeps
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp": os.environ.get("SIGNOFF_TEMP", ""),
        "vdd": os.environ.get("SIGNOFF_VDD", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "iload": load,
        "figures": figures,
        "vout_model": predicted.vout_mean,
        "vout_rail": measured["vout_mean"],
        "ripple_model_mv": predicted.ripple * 1e3,
        "ripple_rail_mv": measured["ripple_mv"],
    }
    (folder / "model.json").write_text(json.dumps(record, indent=2) + "\n")

    error = predicted.vout_mean - measured["vout_mean"]
    results = {
        "error_mv": abs(error) * 1e3,
        "error_signed_mv": error * 1e3,
        "vout_model_v": predicted.vout_mean,
        "vout_rail_v": measured["vout_mean"],
        "ripple_model_mv": predicted.ripple * 1e3,
        "ripple_rail_mv": measured["ripple_mv"],
        "setpoint_v": model.setpoint(blocks),
        "long_bursts_model": predicted.long_bursts,
        "long_bursts_rail": measured["long_bursts"],
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
