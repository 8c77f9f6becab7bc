import os
import sys
import tempfile
import unittest
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import make_nodeset  # noqa: E402

# a nodeset further than this from the operating point of today's netlist is stale
STALE_V = 0.01


def problems(top, path):
    """What is wrong with a nodeset file against the netlist that the sign-off simulates."""
    written = make_nodeset.read(path)
    if len(written) < 100:
        return [f"{path.name} holds only {len(written)} entries"]
    values, log = make_nodeset.solve(top, nodeset=path)
    found = []
    unknown = sorted(set(written) - set(values))
    if unknown or "non-existent node" in log:
        found.append(f"{path.name} names {len(unknown)} nets that the netlist does not have, such as {unknown[:1]}")
    missing = sorted(set(values) - set(written))
    if missing:
        found.append(f"{path.name} lacks {len(missing)} nets of the netlist, such as {missing[:1]}")
    shared = set(written) & set(values)
    worst = max(shared, key=lambda name: abs(written[name] - values[name]))
    if abs(written[worst] - values[worst]) >= STALE_V:
        found.append(f"{path.name} holds {worst} at {written[worst]} V where the netlist solves to {values[worst]:.4f} V")
    return found


class NodesetTest(unittest.TestCase):
    def test_filter(self):
        self.assertEqual(problems("filter", make_nodeset.FILES["filter"]), [], "run make nodeset")

    def test_core(self):
        self.assertEqual(problems("core", make_nodeset.FILES["core"]), [], "run make nodeset")

    def test_stale_files_fail(self):
        text = make_nodeset.FILES["core"].read_text()
        with tempfile.TemporaryDirectory() as folder:
            renamed = Path(folder) / "renamed.spice"
            renamed.write_text(text.replace("v(xdut.vcm)=", "v(xdut.xsummer.xg4.a1_1)=0.59 v(xdut.vcm)="))
            self.assertTrue(any("does not have" in line for line in problems("core", renamed)))
            moved = Path(folder) / "moved.spice"
            moved.write_text(text.replace("v(xdut.vcm)=0.", "v(xdut.vcm)=1."))
            self.assertTrue(any("solves to" in line for line in problems("core", moved)))


if __name__ == "__main__":
    unittest.main()
