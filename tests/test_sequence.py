import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sequence  # noqa: E402

CONFIG = """kind = "models"
[[cell]]
name = "tbq_integrator"
layout = "build/layout/tbq_integrator.gds"
"""


class DrawnCellTest(unittest.TestCase):
    def test_schematic_of_a_drawn_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            config, netlist = Path(folder) / "config.toml", Path(folder) / "cells.spice"
            config.write_text(CONFIG)
            netlist.write_text(".subckt tbq_czarnul V1 V2 X Y VTUNE VB VSSA\n.ends\n")
            with self.assertRaisesRegex(sequence.BenchError, "tbq_integrator is drawn"):
                sequence.given(netlist, config)
            netlist.write_text(".subckt tbq_czarnul V1 V2 X Y VTUNE VB VSSA\n.ends\n.subckt tbq_integrator A B\n.ends\n")
            self.assertEqual(sequence.given(netlist, config), {"tbq_czarnul", "tbq_integrator"})

    def test_deck_drops_the_cells_that_the_netlist_gives(self):
        deck = ROOT / "benches" / "func.sp"
        lines = "\n".join(sequence.inline(deck, {"tbq_integrator"}))
        self.assertNotIn(".subckt tbq_integrator", lines.lower())
        self.assertIn(".subckt tbq_summer", lines.lower())
        lines = "\n".join(sequence.inline(deck))
        self.assertIn(".subckt tbq_integrator", lines.lower())


class SearchTest(unittest.TestCase):
    def test_converged_search_gives_its_vtune(self):
        text = "tune pass 1 vtune 2.56936 V\ntuned_converged = 1\ntuned_vtune = 2.56936\n"
        self.assertEqual(sequence.tuned(text), 2.56936)

    def test_search_that_did_not_converge_fails(self):
        text = "tuned_converged = 0\ntuned_vtune = 2.95\n"
        with self.assertRaisesRegex(sequence.BenchError, "did not converge"):
            sequence.tuned(text)

    def test_missing_or_garbled_convergence_fails(self):
        for text in ("tuned_vtune = 2.56936\n", "tuned_converged = 1\ntuned_converged = 1\ntuned_vtune = 2.56936\n",
                     "tuned_converged = yes\ntuned_vtune = 2.56936\n", "tuned_converged = 1\n"):
            with self.assertRaises(sequence.BenchError):
                sequence.tuned(text)


if __name__ == "__main__":
    unittest.main()
