import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402


class DatasheetTest(unittest.TestCase):
    def test_table_follows_its_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "characteristics.rst"
            datasheet.main(ROOT / "doc" / "values.csv", ROOT / "signoff" / "tonebiquad.limits.toml", ROOT / "signoff" / "tonebiquad.toml", out)
            self.assertEqual(out.read_text(), (ROOT / "doc" / "characteristics.rst").read_text(), "run make datasheet")

    def test_every_row_has_a_line(self):
        with open(ROOT / "signoff" / "tonebiquad.limits.toml", "rb") as stream:
            specs = tomllib.load(stream)["spec"]
        text = (ROOT / "doc" / "characteristics.rst").read_text()
        for spec in specs:
            if spec["name"] != "function_tt":
                self.assertIn(f"   * - {spec['name']}\n     - {spec['about']}\n", text)

    def test_missing_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            values = Path(folder) / "values.csv"
            lines = (ROOT / "doc" / "values.csv").read_text().splitlines()
            values.write_text("\n".join(line for line in lines if not line.startswith("q,")) + "\n")
            with self.assertRaises(SystemExit):
                datasheet.main(values, ROOT / "signoff" / "tonebiquad.limits.toml", ROOT / "signoff" / "tonebiquad.toml",
                               Path(folder) / "out.rst")


if __name__ == "__main__":
    unittest.main()
