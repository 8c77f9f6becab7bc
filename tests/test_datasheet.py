import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
import results_table  # noqa: E402
import run_figures  # noqa: E402

VALUES = ROOT / "doc" / "values.csv"
LIMITS = ROOT / "signoff" / "tonebiquad.limits.toml"
CONFIG = ROOT / "signoff" / "tonebiquad.toml"
PENDING = ROOT / "signoff" / "pending"


class DatasheetTest(unittest.TestCase):
    def test_table_follows_its_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "characteristics.rst"
            datasheet.main(VALUES, LIMITS, CONFIG, out)
            self.assertEqual(out.read_text(), (ROOT / "doc" / "characteristics.rst").read_text(), "run make datasheet")

    def test_readme_table_follows_its_figures(self):
        text = results_table.block(VALUES, LIMITS, CONFIG, PENDING)
        self.assertIn(text, (ROOT / "README.md").read_text(), "run make datasheet")

    def test_every_row_has_a_line(self):
        specs, _ = results_table.specifications(LIMITS, CONFIG)
        text = (ROOT / "doc" / "characteristics.rst").read_text()
        for name, spec in specs.items():
            if name != "function_tt":
                self.assertIn(f"   * - {name}\n     - {spec['about']}\n", text)

    def test_range_figures_follow_their_csv(self):
        text = run_figures.render_range(ROOT / "doc" / "dynamic_range.csv", ROOT / "doc" / "figures.csv")
        self.assertEqual(text, (ROOT / "doc" / "range_figures.rst").read_text(), "run make dynamic-range")

    def test_run_figures_follow_their_csv(self):
        text = run_figures.render(ROOT / "doc" / "figures.csv")
        self.assertEqual(text, (ROOT / "doc" / "run_figures.rst").read_text(), "run make datasheet")
        self.assertIn(results_table.identity(VALUES), text)

    def test_run_figure_missing_at_a_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = Path(folder) / "figures.csv"
            lines = (ROOT / "doc" / "figures.csv").read_text().splitlines()
            figures.write_text("\n".join(line for line in lines if not line.startswith("model,vn_bp_uv,ff_hot,")) + "\n")
            with self.assertRaises(SystemExit):
                run_figures.render(figures)

    def test_run_is_named(self):
        name = results_table.identity(VALUES)
        self.assertRegex(name, r"commit [0-9a-f]{7,}")
        self.assertIn(name, (ROOT / "doc" / "characteristics.rst").read_text())

    def test_unnamed_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            values = Path(folder) / "values.csv"
            values.write_text("".join(VALUES.read_text().splitlines(True)[1:]))
            with self.assertRaises(SystemExit):
                datasheet.main(values, LIMITS, CONFIG, Path(folder) / "out.rst")

    def test_missing_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            values = Path(folder) / "values.csv"
            lines = VALUES.read_text().splitlines()
            values.write_text("\n".join(line for line in lines if not line.startswith("q,")) + "\n")
            with self.assertRaises(SystemExit):
                datasheet.main(values, LIMITS, CONFIG, Path(folder) / "out.rst")
            with self.assertRaises(SystemExit):
                results_table.block(values, LIMITS, CONFIG, PENDING)

    def test_pending_row_is_said_to_be_not_run(self):
        with tempfile.TemporaryDirectory() as folder:
            pending = Path(folder) / "pending"
            pending.write_text(PENDING.read_text() + "tonebiquad:spec:q                    a reason for the test\n")
            values = Path(folder) / "values.csv"
            lines = VALUES.read_text().splitlines()
            values.write_text("\n".join(line for line in lines if not line.startswith("q,")) + "\n")
            self.assertIn("| q | >= 9 and <= 11 | not run: a reason for the test |", results_table.block(values, LIMITS, CONFIG, pending))


if __name__ == "__main__":
    unittest.main()
