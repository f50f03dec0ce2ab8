# ----------------------------------------------------------------------
# offset.py  comparator offset by device, from slow input ramps
# ----------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

# Threshold matching of one device (mV um), sw_mm_vth0 of the kit's combined
# models. Their delvto draw is the only MOS mismatch term there, because the
# oxide and mobility terms are commented out.
MATCHING = {
    "sky130_fd_pr__pfet_g5v0d10v5": 12.0,
    "sky130_fd_pr__nfet_g5v0d10v5": 8.2,
}

RAMP_LIMIT = 24e-3
RAMP_TIME = 48e-6
PROBE_SHIFT = 2e-3

# The input ramps up and back down once at 1 mV/us, straight from a source. A
# DC sweep through the hysteresis latch ran for over ten minutes at tt.
DECK = """{parameters}
{netlist}
VDD    vdd    0      {{vdd}}
VSS    vss    0      0
VEN    en     0      {{vdd}}
VIN    inp    0      pwl(0 {low} 2u {low} {top} {high} {end} {low})
XCMP   inp    vss    en     out    vdd    vss    comparator
.control
set num_threads=1
save v(inp) v(out)
tran 10n {end}
meas tran trip_up find v(inp) when v(out)={half} rise=1
meas tran trip_dn find v(inp) when v(out)={half} fall=1
echo "trip_up = $&trip_up"
echo "trip_dn = $&trip_dn"
.endc
"""


def devices(netlist):
    """Name, gate, model, width and length of every kit MOS in the netlist."""
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] in MATCHING:
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            found.append((fields[0], fields[2], fields[5], float(sizes["w"]), float(sizes["l"])))
    return found


def gate_sources(netlist):
    """Netlist with a source in series with every MOS gate, set by d_NAME."""
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] in MATCHING:
            name, gate = fields[0], fields[2]
            line = re.sub(rf"^(\S+\s+\S+\s+){re.escape(gate)}(\s)", rf"\1g_{name}\2", line, count=1)
            lines.append(f"V{name}_G g_{name} {gate} {{d_{name.lower()}}}")
        lines.append(line)
    return "\n".join(lines)


def split_run(run_folder):
    """Lines of a bench run ahead of its cells and after its control block."""
    text = (run_folder / "run.sp").read_text()
    ahead, rest = text.split(".include cells.spice\n", 1)
    behind = rest.split(".endc\n", 1)[1]
    vdd = float(re.search(r"^\.param vdd=(\S+)", text, re.M).group(1))
    return ahead.split("\n", 1)[1], behind, vdd


def spiceinit(run_folder):
    """The run's .spiceinit, which sets the parameter rules that the mismatch draws follow."""
    for folder in run_folder.resolve().parents:
        found = folder / "spice" / ".spiceinit"
        if found.exists():
            return found.read_text()
    raise FileNotFoundError(f"no spice/.spiceinit above {run_folder}")


def with_seed(text, seed):
    text = re.sub(r"^\.param MC_MM_SWITCH=\S+", f".param MC_MM_SWITCH={1 if seed else 0}", text, flags=re.M)
    return re.sub(r"^\.option seed=\S+", f".option seed={seed or 1}", text, flags=re.M)


def simulate(folder, init, name, text):
    """Trip points (V) of one deck, run in its own folder."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "probe.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "probe.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RuntimeError(f"{name}: ngspice exit {result.returncode}, see {folder / 'probe.log'}")
    figures = dict(re.findall(r"^(trip_up|trip_dn) = (\S+)$", result.stdout, re.M))
    try:
        return float(figures["trip_up"]), float(figures["trip_dn"])
    except (KeyError, ValueError):
        raise RuntimeError(f"{name}: no trip point, see {folder / 'probe.log'}") from None


def deck(run, netlist, shifts, seed=0):
    ahead, behind, vdd = run
    parameters = "\n".join(f".param d_{name.lower()}={shifts.get(name, 0)}" for name, *_ in devices(netlist))
    probe = DECK.format(parameters=parameters, netlist=gate_sources(netlist), low=-RAMP_LIMIT,
                        high=RAMP_LIMIT, top=2e-6 + RAMP_TIME, end=2e-6 + 2 * RAMP_TIME, half=vdd / 2)
    return "* comparator offset probe\n" + with_seed(ahead + probe + behind, seed)


def breakdown(found, trips, nominal):
    """Share of each device in the offset sigma (mV), largest first, and their root-sum-square."""
    rows = []
    for name, gate, model, width, length in found:
        sensitivity = (sum(trips[name]) / 2 - nominal) / PROBE_SHIFT
        sigma_vth = MATCHING[model] / math.sqrt(width * length)
        rows.append((name, width, length, sensitivity, sigma_vth, abs(sensitivity) * sigma_vth))
    total = math.sqrt(sum(row[5] ** 2 for row in rows))
    if not rows or total == 0:
        raise ValueError("no device moves the trip point")
    rows.sort(key=lambda row: -row[5])
    return [row + (row[5] ** 2 / total ** 2,) for row in rows], total


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator offset by device")
    parser.add_argument("run", type=pathlib.Path, help="folder of a nominal comparator bench run")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--seeds", type=int, default=0, help="also sweep this many mismatch seeds")
    parser.add_argument("--seeds-only", action="store_true", help="skip the sensitivity of each device")
    parser.add_argument("--only", default="", help="probe only the devices whose names match this pattern")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args(argv)

    netlist = args.netlist.read_text()
    found = devices(netlist)
    run = split_run(args.run)
    init = spiceinit(args.run)
    jobs = {"nominal": deck(run, netlist, {})}
    if not args.seeds_only:
        for name, *_ in found:
            if re.search(args.only, name):
                jobs[name] = deck(run, netlist, {name: PROBE_SHIFT})
    for seed in range(1, args.seeds + 1):
        jobs[f"seed_{seed}"] = deck(run, netlist, {}, seed)

    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        trips = dict(zip(jobs, pool.map(lambda item: simulate(args.out, init, *item), jobs.items())))

    up, down = trips["nominal"]
    nominal = (up + down) / 2
    print(f"nominal offset {nominal * 1e3:.3f} mV, window {(up - down) * 1e3:.3f} mV")

    if not args.seeds_only:
        probed = [device for device in found if device[0] in trips]
        rows, total = breakdown(probed, trips, nominal)
        print("| Device | W/L (um) | Sensitivity | sigma Vth (mV) | Share (mV) | Share of variance |")
        print("|---|---|---|---|---|---|")
        for name, width, length, sensitivity, sigma_vth, share, fraction in rows:
            if share >= 0.01:
                print(f"| {name} | {width:g}/{length:g} | {sensitivity:+.3f} | {sigma_vth:.2f} | {share:.2f} "
                      f"| {100 * fraction:.1f} % |")
        print(f"root-sum-square of the shares {total:.2f} mV over {len(rows)} devices")

    if args.seeds:
        offsets = [sum(trips[f"seed_{seed}"]) / 2 * 1e3 for seed in range(1, args.seeds + 1)]
        mean = sum(offsets) / len(offsets)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
        print("seed offsets (mV): " + " ".join(f"{value:.2f}" for value in offsets))
        print(f"sigma over seeds 1 to {args.seeds}: {sigma:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
