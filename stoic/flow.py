import argparse
import json
import math
import re
import sys
from pathlib import Path

# figure, the flow's metrics file and its key
FIGURES = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]

# OpenSTA reports 1e30 or more for a check with no constrained path
UNCONSTRAINED = 1e20


def read_figures(log_dir):
    """Worst setup and hold slack of the finished design and the router's final violation count.

    The slacks are the final report's worst over every corner of the run, in ns.
    Raises ValueError for a missing or unreadable file, a missing key, a value
    that is not a finite number, a slack with no constrained path, or a
    violation count that is not a whole number.
    """
    figures = {}
    for name, file_name, key in FIGURES:
        path = Path(log_dir) / file_name
        try:
            metrics = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ValueError(f"{path}: {error}") from None
        if not isinstance(metrics, dict) or key not in metrics:
            raise ValueError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} is {value!r}, not a number")
        if name == "violations":
            if value != int(value) or value < 0:
                raise ValueError(f"{path}: {key} is {value!r}, not a count")
            value = int(value)
        elif abs(value) >= UNCONSTRAINED:
            raise ValueError(f"{path}: {key} is {value!r}, so no path was constrained")
        figures[name] = value
    return figures


# one line of OpenSTA's end format: endpoint, required, actual delay, slack
ENDPOINT = re.compile(r"^(\S+) \(output\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
SECTION = re.compile(r"^outputs at (\S+)$")


def read_output_delay(path):
    """Worst arrival at an output port after the clock edge, in ns, over every corner of the report.

    The report holds an 'outputs at CORNER' heading for each corner, each
    followed by OpenSTA's end-format line for the worst output. Raises
    ValueError for a missing file, a corner with no endpoint line, or no corner.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    arrivals = {}
    corner = None
    for line in lines:
        heading = SECTION.match(line.strip())
        if heading:
            corner = heading.group(1)
            if corner in arrivals:
                raise ValueError(f"{path}: corner {corner} twice")
            arrivals[corner] = None
            continue
        endpoint = ENDPOINT.match(line.strip())
        if endpoint and corner is not None and arrivals[corner] is None:
            arrivals[corner] = float(endpoint.group(3))
    if not arrivals:
        raise ValueError(f"{path}: no corner")
    for corner, arrival in arrivals.items():
        if arrival is None:
            raise ValueError(f"{path}: no output endpoint at {corner}")
    return max(arrivals.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stoic.flow",
                                     description="Print the flow's final slack and routing figures.")
    parser.add_argument("log_dir", help="the flow's log folder, which holds 5_2_route.json and 6_report.json")
    parser.add_argument("--arrivals", help="the output arrival report that flow/corner_slack.tcl writes")
    args = parser.parse_args(argv)
    try:
        figures = read_figures(args.log_dir)
        if args.arrivals:
            figures["output_delay_ns"] = read_output_delay(args.arrivals)
    except ValueError as error:
        sys.exit(f"stoic.flow: {error}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    if "output_delay_ns" in figures:
        print(f"output_delay_ns = {figures['output_delay_ns']:.4f}")


if __name__ == "__main__":
    main()
