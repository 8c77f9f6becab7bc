import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import capacitance  # noqa: E402

CASE = ROOT / "tests" / "cases" / "capacitance_integrator.spice"


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "capacitance.py"), str(path)],
                          capture_output=True, text=True)


class CapacitanceTest(unittest.TestCase):
    def test_known_answer(self):
        table = capacitance.rows(capacitance.couplings(CASE.read_text()))
        expected = [("vgn", 2900, "vgp", 2912), ("OUTP", 2350, "OUTN", 2360),
                    ("vgn-VSSA", 100, "vgp-VSSA", 102), ("vgn-OUTN", 300, "vgp-OUTP", 300)]
        self.assertEqual([(row[0], row[2]) for row in table], [(row[0], row[2]) for row in expected])
        for row, (_, left, _, right) in zip(table, expected):
            self.assertAlmostEqual(row[1], left, places=6)
            self.assertAlmostEqual(row[3], right, places=6)
        self.assertAlmostEqual(table[2][4], 200 * 2 / 202, places=6)
        done = run(CASE)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("vgn-VSSA", done.stdout)

    def test_pair_apart_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            apart = Path(folder) / "apart.spice"
            apart.write_text(CASE.read_text().replace("Cw1 VSSA vgp 1.02e-13", "Cw1 VSSA vgp 1.12e-13"))
            done = run(apart)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("vgn-VSSA and vgp-VSSA are 11.3% apart", done.stderr)

    def test_one_sided_coupling_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            one_sided = Path(folder) / "one_sided.spice"
            one_sided.write_text(CASE.read_text().replace("Cw6 vgp OUTP 300fF\n", ""))
            self.assertNotEqual(run(one_sided).returncode, 0)

    def test_missing_or_garbled_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run(Path(folder) / "absent.spice").returncode, 0)
            garbled = Path(folder) / "garbled.spice"
            garbled.write_text(CASE.read_text().replace("1.5p", "1.5q"))
            self.assertIn("unreadable capacitance", run(garbled).stderr)
            empty = Path(folder) / "empty.spice"
            empty.write_text(".subckt tbq_integrator OUTP OUTN\n.ends tbq_integrator\n")
            self.assertNotEqual(run(empty).returncode, 0)
            no_twin = Path(folder) / "no_twin.spice"
            no_twin.write_text("\n".join(line for line in CASE.read_text().splitlines() if "vgp" not in line))
            self.assertNotEqual(run(no_twin).returncode, 0)


if __name__ == "__main__":
    unittest.main()
