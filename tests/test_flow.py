import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

REPORT = """corner slow
section constraints
section setup
Startpoint: pd (input port clocked by clk)
Endpoint: bias_en$_DFF_PN0_ (recovery check against rising-edge clock clk)
          1000.8109   data required time
          -203.1275   data arrival time
-------------------------------------------------------------
           797.6833   slack (MET)

           798.2591   slack (MET)
section hold
Startpoint: rst_n (input port clocked by clk)
             0.5995   slack (MET)

            -0.0125   slack (VIOLATED)
section power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.369846e-07 7.610989e-08 1.888680e-07 7.019625e-07  48.3%
------------------------------------------------------------------------
Total                8.257866e-07 2.542710e-07 3.736250e-07 1.453683e-06 100.0%
                            56.8%        17.5%        25.7%
section end
"""


class ReportTest(unittest.TestCase):
    def test_known_slack_and_leakage(self):
        slack, leakage = flow.timing(REPORT, "slow")
        self.assertAlmostEqual(slack, -0.0125)
        self.assertAlmostEqual(leakage * 1e9, 373.625)

    def test_missing_section_fails(self):
        start, end = REPORT.index("section hold"), REPORT.index("section power")
        with self.assertRaisesRegex(flow.FlowError, "no hold section"):
            flow.timing(REPORT[:start] + REPORT[end:], "slow")
        with self.assertRaisesRegex(flow.FlowError, "cut off"):
            flow.timing(REPORT[:REPORT.index("section end")], "slow")

    def test_constraint_gap_fails(self):
        gap = REPORT.replace("section setup", "Warning: There is 1 unconstrained endpoint.\nsection setup")
        with self.assertRaisesRegex(flow.FlowError, "gap in the constraints"):
            flow.timing(gap, "slow")
        with self.assertRaisesRegex(flow.FlowError, "no constraints section"):
            flow.timing(REPORT.replace("section constraints\n", ""), "slow")

    def test_garbled_lines_fail(self):
        with self.assertRaisesRegex(flow.FlowError, "unreadable slack"):
            flow.timing(REPORT.replace("0.5995   slack (MET)", "0.59#5   slack (MET)"), "slow")
        with self.assertRaisesRegex(flow.FlowError, "unreadable total"):
            flow.timing(REPORT.replace("3.736250e-07", "3.7362x0e-07"), "slow")
        with self.assertRaisesRegex(flow.FlowError, "no path"):
            flow.timing(REPORT.replace("0.5995   slack (MET)", "No paths found."), "slow")
        with self.assertRaisesRegex(flow.FlowError, "not of the fast corner"):
            flow.timing(REPORT, "fast")

    def test_violation_counts(self):
        drc = ("violation type: Metal Spacing\n\tsrcs: net:net9\n"
               "\tbbox = (27.6700, 44.4850) - (27.8750, 44.5800) on Layer met1\n")
        self.assertEqual(flow.drc_count(""), 0)
        self.assertEqual(flow.drc_count(drc * 2), 2)
        with self.assertRaisesRegex(flow.FlowError, "unreadable line"):
            flow.drc_count(drc + "Error: no design\n")
        log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
        self.assertEqual(flow.antenna_count(log), 3)
        with self.assertRaisesRegex(flow.FlowError, "no single antenna count"):
            flow.antenna_count(log.splitlines()[1])


class ConstraintTest(unittest.TestCase):
    def test_every_port_has_a_budget(self):
        rtl = (ROOT / "rtl" / "tonebiquad_ctrl.sv").read_text()
        ports = re.findall(r"^\s*(input|output)\s+logic\s+(\w+)\s*,?\s*$", rtl, re.M)
        inputs = sorted(name for kind, name in ports if kind == "input" and name != "clk")
        outputs = sorted(name for kind, name in ports if kind == "output")
        sdc = (ROOT / "flow" / "constraint.sdc").read_text()
        budgets = dict(re.findall(r"^set (inputs|outputs) \[get_ports \{([\w ]+)\}\]$", sdc, re.M))
        self.assertIn(("input", "clk"), ports)
        self.assertEqual(sorted(budgets.get("inputs", "").split()), inputs)
        self.assertEqual(sorted(budgets.get("outputs", "").split()), outputs)


if __name__ == "__main__":
    unittest.main()
