"""Tests of the reset bench on copies of the RTL with known unknown outputs."""

import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = Path(__file__).resolve().parent / "run_reset.py"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


class ResetBench(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="reset_test_"))
        self.rtl = self.folder / "rtl"
        shutil.copytree(ROOT / "rtl", self.rtl)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, name, old, new):
        path = self.rtl / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def run_bench(self, rtl=None):
        result = subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(rtl or self.rtl),
                                 "--work", str(self.folder / "work")],
                                capture_output=True, text=True, timeout=600)
        match = FIGURE.search(result.stdout)
        return result.returncode, int(match.group(1)) if match else None

    def test_clean_rtl_has_no_unknown_output(self):
        self.assertEqual(self.run_bench(), (0, 0))

    def test_undriven_output_counts_one(self):
        self.edit("ermin_logic.sv", "assign bias_en    = path_en;", "")
        self.assertEqual(self.run_bench(), (1, 1))

    def test_two_outputs_count_two(self):
        self.edit("ermin_logic.sv", "assign bias_en    = path_en;", "")
        self.edit("ermin_logic.sv", "assign clkrx_en   = path_en;", "assign clkrx_en   = 1'bx;")
        self.assertEqual(self.run_bench(), (1, 2))

    def test_flop_without_reset_counts_every_lane(self):
        self.edit("ermin_lane_fsm.sv", "      term_en         <= 1'b0;\n", "")
        self.assertEqual(self.run_bench(), (1, 4))

    def test_missing_rtl_fails(self):
        self.assertEqual(self.run_bench(self.folder / "nothing")[0], 1)

    def test_garbled_rtl_fails(self):
        with open(self.rtl / "ermin_logic.sv", "a") as handle:
            handle.write("module broken (\n")
        self.assertEqual(self.run_bench(), (1, None))

    def test_output_missing_from_bench_fails(self):
        self.edit("ermin_logic.sv", "  output logic [LANES-1:0]             lane_trained\n",
                  "  output logic [LANES-1:0]             lane_trained,\n  output logic spare\n")
        self.assertEqual(self.run_bench(), (1, None))


if __name__ == "__main__":
    unittest.main()
