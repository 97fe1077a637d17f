"""Known answers and bad inputs for the flow's report parser."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.orfs import ReportError, main, route, timing

RULE = "=" * 74
DASHES = "-" * 74


def report_section(title, body):
    return f"\n{RULE}\n{title}\n{DASHES}\n{body}\n"


def path_body(kind, corner, slack):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: rst (input port clocked by clk)\nEndpoint: integ2[21] (rising edge-triggered flip-flop)\n"
            f"Path Group: clk\nPath Type: {kind}\nCorner: {corner}\n\n"
            f"{'':32}0.41   data required time\n{'':32}{slack:.2f}   slack ({verdict})\n")


def finish_report(setup=426.0, hold=0.14, corners=("slow", "fast"), worst=None):
    power = "".join(f"Corner: {corner}\nTotal   1.67e-05   1.41e-05   9.42e-10   3.08e-05 100.0%\n"
                    for corner in corners)
    return "".join([
        report_section("finish report_tns", "tns max 0.00"),
        report_section("finish report_worst_slack", f"worst slack max {setup if worst is None else worst:.2f}"),
        report_section("finish report_checks -path_delay min", path_body("min", "fast", hold)),
        report_section("finish report_checks -path_delay max", path_body("max", "slow", setup)),
        report_section("finish report_power", power),
    ])


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 61.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_ENTRY = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


class Folder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path


class Timing(Folder):
    def test_known_slacks(self):
        path = self.write("6_finish.rpt", finish_report())
        self.assertEqual(timing(path, ["slow", "fast"]), ((426.0, "slow"), (0.14, "fast")))

    def test_violated_hold(self):
        path = self.write("6_finish.rpt", finish_report(hold=-0.52))
        self.assertEqual(timing(path, ["slow", "fast"])[1], (-0.52, "fast"))

    def test_one_corner_loaded(self):
        path = self.write("6_finish.rpt", finish_report(corners=("slow",)))
        with self.assertRaises(ReportError):
            timing(path, ["slow", "fast"])

    def test_worst_slack_disagrees(self):
        path = self.write("6_finish.rpt", finish_report(worst=12.0))
        with self.assertRaises(ReportError):
            timing(path, ["slow", "fast"])

    def test_missing_section(self):
        text = finish_report().replace("finish report_checks -path_delay min", "finish report_checks -other")
        with self.assertRaises(ReportError):
            timing(self.write("6_finish.rpt", text), ["slow", "fast"])

    def test_garbled_slack(self):
        text = finish_report().replace("0.14   slack (MET)", "n/a   slack (MET)")
        with self.assertRaises(ReportError):
            timing(self.write("6_finish.rpt", text), ["slow", "fast"])

    def test_missing_file(self):
        with self.assertRaises(ReportError):
            timing(os.path.join(self.folder, "6_finish.rpt"), ["slow", "fast"])


class Route(Folder):
    def test_clean(self):
        log = self.write("5_2_route.log", ROUTE_LOG.format(drc=0, antenna=0))
        self.assertEqual(route(log, self.write("5_route_drc.rpt", "")), (0, 0))

    def test_violations(self):
        log = self.write("5_2_route.log", ROUTE_LOG.format(drc=2, antenna=3))
        self.assertEqual(route(log, self.write("5_route_drc.rpt", DRC_ENTRY * 2)), (2, 3))

    def test_report_disagrees(self):
        log = self.write("5_2_route.log", ROUTE_LOG.format(drc=2, antenna=0))
        with self.assertRaises(ReportError):
            route(log, self.write("5_route_drc.rpt", DRC_ENTRY))

    def test_missing_report(self):
        log = self.write("5_2_route.log", ROUTE_LOG.format(drc=0, antenna=0))
        with self.assertRaises(ReportError):
            route(log, os.path.join(self.folder, "5_route_drc.rpt"))

    def test_no_count(self):
        log = self.write("5_2_route.log", "[INFO DRT-0195] Start 2nd optimization iteration.\n")
        with self.assertRaises(ReportError):
            route(log, self.write("5_route_drc.rpt", ""))

    def test_no_antenna_check(self):
        log = self.write("5_2_route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
        with self.assertRaises(ReportError):
            route(log, self.write("5_route_drc.rpt", ""))


class Figures(Folder):
    def test_printed(self):
        self.write("6_finish.rpt", finish_report())
        self.write("5_2_route.log", ROUTE_LOG.format(drc=1, antenna=2))
        self.write("5_route_drc.rpt", DRC_ENTRY)
        out = io.StringIO()
        with redirect_stdout(out):
            main(["--reports", self.folder, "--logs", self.folder])
        lines = out.getvalue().splitlines()
        for expected in ("setup_slack_ns = 426.00", "hold_slack_ns = 0.14", "violations = 3"):
            self.assertIn(expected, lines)


if __name__ == "__main__":
    unittest.main()
