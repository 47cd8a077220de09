import importlib.util
import os
import pathlib
import tempfile
import unittest

# loaded by path, since bench/ on sys.path would hide the model package behind bench/model.py
SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "bench" / "run_times.py"
SPEC = importlib.util.spec_from_file_location("run_times", SCRIPT)
run_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_times)
RunTimeError, bench_seconds, run_seconds = run_times.RunTimeError, run_times.bench_seconds, run_times.run_seconds


def make_run(folder, start, end, start_name="run.sp", end_name="run.log"):
    folder.mkdir(parents=True)
    first = folder / start_name
    last = folder / end_name
    first.write_text("deck\n")
    last.write_text("log\n")
    os.utime(first, (start, start))
    os.utime(last, (end, end))


class RunSeconds(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_deck_run(self):
        make_run(self.root / "tt", 1000.0, 1090.0)
        self.assertAlmostEqual(run_seconds(self.root / "tt"), 90.0, places=3)

    def test_command_run(self):
        make_run(self.root / "tt", 1000.0, 1300.0, "header.spice", "command.log")
        self.assertAlmostEqual(run_seconds(self.root / "tt"), 300.0, places=3)

    def test_later_file_counts(self):
        make_run(self.root / "tt", 1000.0, 1010.0)
        extra = self.root / "tt" / "loop.dat"
        extra.write_text("0 0\n")
        os.utime(extra, (1040.0, 1040.0))
        self.assertAlmostEqual(run_seconds(self.root / "tt"), 40.0, places=3)

    def test_benches_summed_apart(self):
        make_run(self.root / "osc" / "tt", 0.0, 60.0)
        make_run(self.root / "osc" / "ss_hot", 100.0, 220.0)
        make_run(self.root / "div" / "tt", 0.0, 30.0)
        table = bench_seconds(self.root)
        self.assertEqual(table["osc"][0], 2)
        self.assertAlmostEqual(table["osc"][1], 180.0, places=3)
        self.assertAlmostEqual(table["div"][1], 30.0, places=3)

    def test_unfinished_run_fails(self):
        folder = self.root / "tt"
        folder.mkdir()
        (folder / "run.sp").write_text("deck\n")
        with self.assertRaises(RunTimeError):
            run_seconds(folder)

    def test_missing_folder_fails(self):
        with self.assertRaises(RunTimeError):
            run_seconds(self.root / "nothing")
        with self.assertRaises(RunTimeError):
            bench_seconds(self.root / "nothing")

    def test_bench_without_runs_fails(self):
        (self.root / "osc").mkdir()
        with self.assertRaises(RunTimeError):
            bench_seconds(self.root)


if __name__ == "__main__":
    unittest.main()
