import importlib.util
import pathlib
import tempfile
import unittest

# loaded by path, since bench/ on sys.path would hide the model package behind bench/model.py
SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "bench" / "run_times.py"
SPEC = importlib.util.spec_from_file_location("run_times", SCRIPT)
run_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_times)
RunTimeError, bench_seconds, run_seconds = run_times.RunTimeError, run_times.bench_seconds, run_times.run_seconds


def deck_run(folder, *seconds):
    folder.mkdir(parents=True)
    lines = ["Circuit: bench", "iup = 5.4e-05"] + [f"Total elapsed time (seconds) = {value} " for value in seconds]
    (folder / "run.log").write_text("\n".join(lines) + "\nNote: Simulation executed from .control section\n")


def command_run(folder, minutes):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"band = 3\nhold_error_ps = 6.1\ncpu_minutes = {minutes}\n")


class RunSeconds(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_deck_run(self):
        deck_run(self.root / "tt", "90.5")
        self.assertAlmostEqual(run_seconds(self.root / "tt"), 90.5)

    def test_deck_run_takes_the_last_time(self):
        # ngspice's figure counts from its start, so a later print covers an earlier one
        deck_run(self.root / "tt", "12.0", "47.0")
        self.assertAlmostEqual(run_seconds(self.root / "tt"), 47.0)

    def test_command_run_in_minutes(self):
        command_run(self.root / "tt", "7.42")
        self.assertAlmostEqual(run_seconds(self.root / "tt"), 445.2)

    def test_benches_summed_apart(self):
        deck_run(self.root / "osc" / "tt", "60")
        deck_run(self.root / "osc" / "ss_hot", "120")
        command_run(self.root / "loop" / "tt", "2")
        table = bench_seconds(self.root)
        self.assertEqual(table["osc"][0], 2)
        self.assertAlmostEqual(table["osc"][1], 180.0)
        self.assertAlmostEqual(table["loop"][1], 120.0)

    def test_run_without_its_time_fails(self):
        folder = self.root / "tt"
        folder.mkdir()
        (folder / "run.log").write_text("iup = 5.4e-05\n")
        with self.assertRaises(RunTimeError):
            run_seconds(folder)

    def test_garbled_time_fails(self):
        command_run(self.root / "tt", "7.4.2")
        with self.assertRaises(RunTimeError):
            run_seconds(self.root / "tt")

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
