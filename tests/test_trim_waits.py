import io
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))

from icarus import BenchError, checks, compile_bench, run_bench  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "logic_first_wait_7bit.patch"


def slow_rule(folder):
    """The logic bench's slow_rule case on the RTL under folder, as {check: passed}."""
    log = io.StringIO()
    compiled = folder / "tb_units.vvp"
    compile_bench(sorted((folder / "rtl").glob("*.sv")) + [ROOT / "bench" / "logic" / "tb_units.sv"], compiled, log)
    text = run_bench(compiled, ["case=slow_rule"], log, 120)
    return {name: ok for name, ok, _ in checks(text, "slow_rule")}


class SlowDetector(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        shutil.copytree(ROOT / "rtl", self.folder / "rtl")

    def test_product_keeps_the_rule(self):
        self.assertEqual(slow_rule(self.folder), {"kept_code": True, "cal_fail_rule": True,
                                                  "far_side_start": True, "settle_waits": True})

    def test_first_wait_of_zero_keeps_wrong_codes(self):
        subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=self.folder, check=True)
        result = slow_rule(self.folder)
        self.assertFalse(result["far_side_start"])
        self.assertFalse(result["kept_code"])
        # the wrong codes are not flagged
        self.assertTrue(result["cal_fail_rule"])


class Widths(unittest.TestCase):
    def top(self, bits):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        top = folder / "top.sv"
        top.write_text(f"""module top (input logic clk, rst_n, start, dec);
  logic swap, strobe, busy, done, cal_fail;
  logic [{bits - 1}:0] code;
  hp_trim_sar #(.BITS({bits})) sar (.clk, .rst_n, .enable(1'b1), .start, .dec, .swap, .strobe, .code,
                                  .busy, .done, .cal_fail);
endmodule
""")
        return top

    def elaborate(self, bits):
        top = self.top(bits)
        log = io.StringIO()
        compile_bench([ROOT / "rtl" / "hp_trim_sar.sv", top], top.with_suffix(".vvp"), log)
        return log.getvalue()

    def synthesise(self, bits):
        """yosys read_slang and hierarchy on the width, as (exit code, output)."""
        yosys = shutil.which("yosys")
        self.assertIsNotNone(yosys, "yosys is not installed")
        top = self.top(bits)
        script = f"read_slang {ROOT / 'rtl' / 'hp_trim_sar.sv'} {top} --top top; hierarchy -top top"
        result = subprocess.run([yosys, "-p", script], capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    def test_tabled_widths_elaborate(self):
        for bits in (7, 8):
            with self.subTest(bits=bits):
                self.assertNotIn("wait table", self.elaborate(bits))
                code, text = self.synthesise(bits)
                self.assertEqual(code, 0, text[-2000:])
                self.assertNotIn("wait table", text)

    def test_other_widths_stop(self):
        for bits in (5, 6, 9):
            with self.subTest(bits=bits):
                with self.assertRaisesRegex(BenchError, "no wait table"):
                    self.elaborate(bits)
                code, text = self.synthesise(bits)
                self.assertNotEqual(code, 0)
                self.assertIn("BITS has no wait table", text)


if __name__ == "__main__":
    unittest.main()
