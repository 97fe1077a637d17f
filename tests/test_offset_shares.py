"""Known answers and bad inputs for the OTA1 offset shares."""

import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import offset_shares
from measure.bitstream import MeasureError
from measure.offset_shares import read_constants, read_netlist, read_point, shares

CASES = os.path.join(ROOT, "tests", "cases")
TWO_GROUPS = (
    ("pair", "pair", ("XM1", "XM2")),
    ("sinks", "source", ("XMS1", "XMS2")),
)


def case(name):
    return os.path.join(CASES, name)


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.devices = read_netlist(case("offset_ota.spice"))
        self.constants = read_constants(case("offset_models.spice"))
        self.point = read_point(case("offset_point.txt"))

    def test_two_groups(self):
        # pair: 5 mV um over 25 um2 is 1 mV per device
        # sinks: 4 mV um over 16 um2 (m=4) is 1 mV, times 200/100 uS is 2 mV per device
        pair_gm, table, total = shares(self.devices, self.constants, self.point, TWO_GROUPS)
        self.assertAlmostEqual(pair_gm, 100e-6)
        (_, _, pair_rows, pair_share), (_, _, sink_rows, sink_share) = table
        self.assertAlmostEqual(pair_rows[0]["sigma"], 1e-3, places=9)
        self.assertAlmostEqual(sink_rows[0]["sigma"], 1e-3, places=9)
        self.assertAlmostEqual(sink_rows[1]["share"], 2e-3, places=9)
        self.assertAlmostEqual(pair_share, math.sqrt(2) * 1e-3, places=9)
        self.assertAlmostEqual(sink_share, math.sqrt(2) * 2e-3, places=9)
        self.assertAlmostEqual(total, math.sqrt(10) * 1e-3, places=9)

    def test_cascode(self):
        # foldp holds XM2 (1 uS) and XMS1 (3 uS): 200 * 4 / (4 + 200 + 40 + 2) uS
        groups = TWO_GROUPS[:1] + (("cascodes", "cascode", ("XMC1", "XMC2")),)
        _, table, _ = shares(self.devices, self.constants, self.point, groups)
        row = table[1][2][0]
        self.assertAlmostEqual(row["effective"], 800e-6 / 246, places=12)
        self.assertAlmostEqual(row["share"], 4e-3 / math.sqrt(10) * (800 / 246) / 100, places=12)

    def test_own_netlist(self):
        devices = read_netlist(os.path.join(ROOT, "spice", "bm_ota1.spice"))
        for _, _, names in offset_shares.GROUPS:
            for name in names:
                self.assertIn(name, devices)
        self.assertEqual((devices["XMS1"]["w"], devices["XMS1"]["l"]), (90, 4))
        self.assertEqual(devices["XMC1"]["source"], "foldp")


class BadInput(unittest.TestCase):
    def test_missing_value(self):
        devices = read_netlist(case("offset_ota.spice"))
        constants = read_constants(case("offset_models.spice"))
        with self.assertRaisesRegex(MeasureError, "no gm for XMS2"):
            shares(devices, constants, read_point(case("offset_point_missing.txt")), TWO_GROUPS)

    def test_garbled_value(self):
        with self.assertRaisesRegex(MeasureError, "not a number"):
            offset_shares.main(["--netlist", case("offset_ota.spice"), "--models", case("offset_models.spice"),
                                case("offset_point_garbled.txt")])

    def test_device_not_in_netlist(self):
        with self.assertRaisesRegex(MeasureError, "XMS3 is not in the netlist"):
            offset_shares.main(["--netlist", case("offset_ota.spice"), "--models", case("offset_models.spice"),
                                case("offset_point.txt")])

    def test_no_constants(self):
        with self.assertRaisesRegex(MeasureError, "no sw_mm_vth0_ constant"):
            read_constants(case("offset_ota.spice"))


if __name__ == "__main__":
    unittest.main()
