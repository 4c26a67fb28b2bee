"""Flow bench: route violations, worst slacks, output delays and pin holds of the routed sequencer."""
import json
import math
import re
import sys
from pathlib import Path

from .waves import MeasurementError

# reports that flow/run_flow.sh leaves in its work folder
ROUTE_METRICS = "logs/ihp-sg13g2/sram_seq/base/5_2_route.json"
FINAL_METRICS = "logs/ihp-sg13g2/sram_seq/base/6_report.json"
SLACKS = "slacks.rpt"
HOLDS = "holds.rpt"
OUTPUTS = "outputs.rpt"

# the corners that the rows judge; the typical one is printed beside them
JUDGED = ("slow", "fast")

SLACK_NAMES = ("setup_slack_ns", "hold_slack_ns")
# pin to latched output through the open latch, latch opening to latched output, clock
# rise to write data
OUTPUT_NAMES = ("pin_ns", "open_ns", "din_ns")
# hold that each group of pins needs at the sequencer, the worst pin of the group (for
# RST_N the latest of its hold and the removal of the access latch's reset)
HOLD_NAMES = ("a_ns", "we_ns", "d_ns", "rst_n_ns")

# The CLK pin and every other pin each pass one inbuf, and the clock's, which drives the
# clock gates in ctrl and the sequencer's root buffer, is the slower. The architecture's
# whole delay of the clock's buffer at ss, 0.12 ns from the CLK pin to CLK_I, is taken as
# that lag and added to the hold a pin needs at the sequencer, at both Liberty corners.
# flow/constraint.sdc takes the same 0.12 ns from the stated hold.
INBUF_LAG_NS = 0.12

# OpenSTA gives a corner without a timed path a slack of about 1e30, so a slack this large
# means nothing was timed.
UNTIMED_NS = 1e3


def read_metrics(path, keys):
    """The named numbers of one of the flow's metrics files."""
    if not path.is_file():
        raise MeasurementError(f"no report {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from error
    values = {}
    for key in keys:
        if key not in metrics:
            raise MeasurementError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
        values[key] = value
    return values


def route_violations(folder):
    """Detailed-route DRC errors plus nets that break the antenna rule."""
    metrics = read_metrics(folder / ROUTE_METRICS, ("detailedroute__route__drc_errors",
                                                    "detailedroute__antenna__violating__nets"))
    return int(sum(metrics.values()))


def read_corners(path, names):
    """The named figures of each corner in one of run_flow.sh's reports, in ns."""
    if not path.is_file():
        raise MeasurementError(f"no report {path}")
    pattern = re.compile("corner (\\w+) " + " ".join(f"{name} (\\S+)" for name in names))
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}")
        corner, *texts = match.groups()
        try:
            values = tuple(float(text) for text in texts)
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) and abs(value) < UNTIMED_NS for value in values):
            raise MeasurementError(f"{path}:{number}: the {corner} corner has no timed path")
        if corner in figures:
            raise MeasurementError(f"{path}:{number}: the {corner} corner comes twice")
        figures[corner] = values
    for corner in JUDGED:
        if corner not in figures:
            raise MeasurementError(f"{path} has no figures for the {corner} corner")
    return figures


def read_slacks(path):
    """Worst setup and hold slack of each corner in slacks.rpt, in ns."""
    return read_corners(path, SLACK_NAMES)


def worst(slacks):
    """Worst setup and worst hold slack over the judged corners, each with its corner."""
    setup = min(JUDGED, key=lambda corner: slacks[corner][0])
    hold = min(JUDGED, key=lambda corner: slacks[corner][1])
    return (slacks[setup][0], setup), (slacks[hold][1], hold)


# the Liberty corner of each branch of the macro's .if on the supply
BRANCHES = {".if": "slow", ".elseif": "fast", ".else": "typ"}

# the deck's delays may differ from the flow's by rounding to 10 ps
DECK_TOLERANCE_NS = 0.005

DELAY = re.compile(r"\bdelay=([0-9.]+)n\b")
RISE_FALL = re.compile(r"\brise_delay=([0-9.]+)n fall_delay=([0-9.]+)n\b")


def deck_delays(text):
    """The sequencer's delays in each branch of the macro netlist, in ns.

    Returns {corner: (data, latched)}: the write data leave d_cosim after its delay, and
    the latched levels after that and the digital buffer's further delay.
    """
    models = {}
    corner = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in BRANCHES:
            corner = BRANCHES[words[0]]
        elif words and words[0] == ".endif":
            corner = None
        elif line.startswith(".model sram_seq d_cosim"):
            match = DELAY.search(line)
            if corner is None or not match:
                raise MeasurementError(f"unparsed sequencer model {line!r}")
            models.setdefault(corner, {})["data"] = float(match.group(1))
        elif line.startswith(".model seq_latched d_buffer"):
            match = RISE_FALL.search(line)
            if corner is None or not match or match.group(1) != match.group(2):
                raise MeasurementError(f"unparsed latched-level buffer {line!r}")
            models.setdefault(corner, {})["buffer"] = float(match.group(1))
    if sorted(models) != sorted(BRANCHES.values()):
        raise MeasurementError(f"the netlist gives the sequencer delays for {sorted(models)}, "
                               f"not for {sorted(BRANCHES.values())}")
    delays = {}
    for corner, model in models.items():
        if sorted(model) != ["buffer", "data"]:
            raise MeasurementError(f"the netlist's {corner} branch lacks the d_cosim delay or the latched-level buffer")
        delays[corner] = (model["data"], model["data"] + model["buffer"])
    return delays


def role_delays(outputs):
    """A corner's delays by role: the write data's, and the latest of the latched levels'."""
    pin, opening, data = outputs
    return data, max(pin, opening)


def check_deck(netlist, folder):
    """Fail unless the netlist's sequencer delays are the flow's latest delays of each role."""
    delays = deck_delays(Path(netlist).read_text())
    flow = read_corners(Path(folder) / OUTPUTS, OUTPUT_NAMES)
    for corner, deck in delays.items():
        if corner not in flow:
            raise MeasurementError(f"the flow has no output delays at {corner}")
        for role, given, wanted in zip(("write data", "latched levels"), deck, role_delays(flow[corner])):
            if abs(given - wanted) > DECK_TOLERANCE_NS:
                raise MeasurementError(f"{netlist} delays the {role} by {given:.2f} ns at {corner}, "
                                       f"the flow by {wanted:.4f} ns: update the netlist")
            print(f"{role} delay at {corner}: {given:.2f} ns in {netlist}, {wanted:.4f} ns from the flow",
                  file=sys.stderr)


def pin_holds(holds):
    """Hold each group of pins needs at the macro's pins at each judged corner, in ns."""
    return {(group.removesuffix("_ns"), corner): holds[corner][index] + INBUF_LAG_NS
            for corner in JUDGED for index, group in enumerate(HOLD_NAMES)}


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--check":
        check_deck(sys.argv[2], sys.argv[3])
        return
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m sram_meas.flow FLOW_WORK_FOLDER, or --check NETLIST FLOW_WORK_FOLDER")
    folder = Path(sys.argv[1])
    print(f"reading the flow's reports in {folder}", file=sys.stderr)

    # read the reports
    violations = route_violations(folder)
    slacks = read_slacks(folder / SLACKS)
    (setup, setup_corner), (hold, hold_corner) = worst(slacks)
    outputs = read_corners(folder / OUTPUTS, OUTPUT_NAMES)
    holds = pin_holds(read_corners(folder / HOLDS, HOLD_NAMES))
    final = read_metrics(folder / FINAL_METRICS, ("finish__design__instance__area__stdcell",
                                                  "finish__design__instance__count__stdcell"))

    # print the figures
    print(f"worst setup slack at {setup_corner}, worst hold slack at {hold_corner}", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    for corner, (pin, opening, data) in outputs.items():
        print(f"pin_to_output_{corner}_ns = {pin:.4f}")
        print(f"open_to_output_{corner}_ns = {opening:.4f}")
        print(f"clock_to_din_{corner}_ns = {data:.4f}")
        print(f"latched_delay_{corner}_ns = {role_delays((pin, opening, data))[1]:.4f}")

    # pin holds at the macro's pins, and the worst of them
    for (group, corner), value in holds.items():
        print(f"pin_hold_{group}_{corner}_ns = {value:.4f}")
    worst_group, worst_corner = max(holds, key=holds.get)
    print(f"worst pin hold: {worst_group} at {worst_corner}", file=sys.stderr)
    print(f"pin_hold_ns = {holds[worst_group, worst_corner]:.4f}")
    print(f"cell_area_um2 = {final['finish__design__instance__area__stdcell']:.1f}")
    print(f"cells = {final['finish__design__instance__count__stdcell']}", flush=True)


if __name__ == "__main__":
    main()
