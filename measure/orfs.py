"""Slack and route violations of a finished OpenROAD-flow-scripts run, from its reports and logs."""

import argparse
import os
import re
import sys


class ReportError(Exception):
    """A report or log is missing, or lacks a section or a number that the figures need."""


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error}") from None


def section(text, title, path):
    """The lines of the report section headed `title`, up to the next section."""
    parts = re.split(r"^=+\n", text, flags=re.MULTILINE)
    found = [part for part in parts if part.split("\n", 1)[0].strip() == title]
    if len(found) != 1:
        raise ReportError(f"{path} holds {len(found)} sections '{title}', not one")
    return found[0]


def worst_path(text, delay, path):
    """Slack and corner of the one path that report_checks -path_delay `delay` printed."""
    body = section(text, f"finish report_checks -path_delay {delay}", path)
    slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", body, flags=re.MULTILINE)
    corners = re.findall(r"^Corner: (\S+)\s*$", body, flags=re.MULTILINE)
    if len(slacks) != 1 or len(corners) != 1:
        raise ReportError(f"{path}: the {delay} path section holds {len(slacks)} slacks and {len(corners)} corners, "
                          f"not one each")
    return float(slacks[0]), corners[0]


def timing(path, corners):
    """Worst setup and hold slack over the corners that the run loaded, in ns, with their corners."""
    text = read(path)
    setup = worst_path(text, "max", path)
    hold = worst_path(text, "min", path)
    worst = re.findall(r"^worst slack max (-?\d+\.\d+)\s*$", section(text, "finish report_worst_slack", path),
                       flags=re.MULTILINE)
    if len(worst) != 1:
        raise ReportError(f"{path}: no single 'worst slack max' line")
    if abs(float(worst[0]) - setup[0]) > 0.011:
        raise ReportError(f"{path}: worst slack {worst[0]} against {setup[0]} on the setup path")

    # report_checks picks the worst path over every loaded corner, so every corner must be loaded
    power = section(text, "finish report_power", path)
    loaded = re.findall(r"^Corner: (\S+)\s*$", power, flags=re.MULTILINE)
    if sorted(loaded) != sorted(corners):
        raise ReportError(f"{path}: the run loaded the corners {loaded}, not {corners}")
    for name, (_, corner) in (("setup", setup), ("hold", hold)):
        if corner not in corners:
            raise ReportError(f"{path}: the {name} path is at the corner {corner}, outside {corners}")
    return setup, hold


def route(log_path, drc_path):
    """Routing DRC violations after the last detailed-route iteration, and antenna net violations after it."""
    log = read(log_path)
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError(f"{log_path} holds no count of routing violations")
    drc = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", read(drc_path), flags=re.MULTILINE))
    if listed != drc:
        raise ReportError(f"{drc_path} lists {listed} violations, the route log counts {drc}")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not antenna:
        raise ReportError(f"{log_path} holds no antenna check")
    return drc, int(antenna[-1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the run's reports folder (6_finish.rpt, 5_route_drc.rpt)")
    parser.add_argument("--logs", required=True, help="the run's logs folder (5_2_route.log)")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    options = parser.parse_args(arguments)

    (setup, setup_corner), (hold, hold_corner) = timing(os.path.join(options.reports, "6_finish.rpt"),
                                                        options.corners)
    drc, antenna = route(os.path.join(options.logs, "5_2_route.log"),
                         os.path.join(options.reports, "5_route_drc.rpt"))
    print(f"worst setup path at the {setup_corner} corner, worst hold path at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"orfs: {error}", file=sys.stderr)
        sys.exit(1)
