import importlib.util
import pathlib
import re
import sys
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure.refloss import fewest_edges, lowest_frequency, read_log, reference_gap, refloss_figures

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"

VDD = 1.8
PERIOD = 20e-9
STEP = 0.1e-9

LOG = """locked 0 at 0.0000
trim x x at 0.0000
trim 0 7 at 2000.0000
locked 1 at 3000.0000
reference stop at 4000.0000
lost 1 at 4400.0000
locked 0 at 4400.0000
reference return at 6000.0000
trim 0 0 at 7500.0000
trim 0 7 at 9000.0000
locked 1 at 9500.0000
finish at 9600.0000
"""


def log_file(text):
    folder = tempfile.mkdtemp()
    path = pathlib.Path(folder) / "refloss.log"
    path.write_text(text)
    return path


def level(time, rises, falls):
    """A logic level that rises and falls at the given times, with 0.2 ns edges."""
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave += np.clip((time - rise) / 0.2e-9, 0, 1) - np.clip((time - fall) / 0.2e-9, 0, 1)
    return VDD * wave


def clock(time, period, delay=0.0):
    return np.where(((time - delay) / period) % 1 < 0.5, VDD, 0.0)


def run(gap_period=8e-9):
    """A run with the reference's last edge at 3990 ns and its return at 6000 ns, locked falling 410 ns
    after the last edge and back 3.5 us after the return, and outputs slowing to gap_period in the gap."""
    time = np.arange(0, 9.7e-6, STEP)
    edges = np.concatenate((np.arange(10e-9, 4.0e-6, PERIOD), np.arange(6.0e-6, 9.7e-6, PERIOD)))
    ref = level(time, edges, edges + PERIOD / 2)
    in_gap = (time > 3.98e-6) & (time < 6.0e-6)
    output = np.where(in_gap, clock(time, gap_period), clock(time, 4e-9))
    return {"time": time, "ref": ref, "locked": level(time, [3.0e-6, 9.5e-6], [4.4e-6, 9.7e-6 + 1]),
            "hold": level(time, [0, 4.4e-6], [0.13e-6, 6.13e-6]), "vctrl": np.where(in_gap, 0.45, 0.9),
            "i_p": output, "q_p": output, "i_n": output, "q_n": output}


class Log(unittest.TestCase):
    def test_events(self):
        events = read_log(log_file(LOG))
        self.assertAlmostEqual(events["trim"][1][0], 2e-6)
        self.assertEqual(events["trim"][1][1], (0, 7))
        self.assertEqual(events["trim"][0][1], ("x", "x"))
        self.assertAlmostEqual(events["finish"][0][0], 9.6e-6)
        self.assertEqual(events["reference"][0][1], ("stop",))

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            read_log(log_file("locked 1 at 3000.0\nlocked one 3000\n"))

    def test_missing_fails(self):
        with self.assertRaises(MeasureError):
            read_log("/nonexistent/refloss.log")


class Gap(unittest.TestCase):
    def test_one_gap(self):
        edges = np.concatenate((np.arange(0, 1e-6, PERIOD), np.arange(3e-6, 4e-6, PERIOD)))
        last, back = reference_gap(edges, PERIOD)
        self.assertAlmostEqual(last, 0.98e-6)
        self.assertAlmostEqual(back, 3e-6)

    def test_no_gap_or_two_fail(self):
        with self.assertRaises(MeasureError):
            reference_gap(np.arange(0, 1e-6, PERIOD), PERIOD)
        edges = np.concatenate((np.arange(0, 1e-6, PERIOD), np.arange(2e-6, 3e-6, PERIOD), np.arange(4e-6, 5e-6, PERIOD)))
        with self.assertRaises(MeasureError):
            reference_gap(edges, PERIOD)

    def test_fewest_edges(self):
        # one edge each 30 ns: a 100 ns window holds 3 at the least, 4 at the most
        edges = np.arange(5e-9, 1e-6, 30e-9)
        self.assertEqual(fewest_edges(edges, 0, 1e-6, 100e-9), 3)
        # a 150 ns pause leaves a window with none
        edges = np.concatenate((edges[edges < 0.4e-6], edges[edges > 0.55e-6]))
        self.assertEqual(fewest_edges(edges, 0, 1e-6, 100e-9), 0)

    def test_short_span_fails(self):
        with self.assertRaises(MeasureError):
            fewest_edges(np.arange(0, 50e-9, 5e-9), 0, 50e-9, 100e-9)

    def test_lowest_frequency(self):
        rises = np.arange(1e-9, 1e-6, 10e-9)
        self.assertAlmostEqual(lowest_frequency(rises, 0, 1e-6) / 1e8, 1, delta=1e-6)
        with self.assertRaises(MeasureError):
            lowest_frequency(np.array([0.5e-6]), 0, 1e-6)


class Figures(unittest.TestCase):
    def test_known_run(self):
        figures = refloss_figures(run(), read_log(log_file(LOG)), VDD, PERIOD, ("i_p", "q_n"), 100e-9)
        self.assertAlmostEqual(figures["locked_fall_ns"], 410, delta=0.5)
        self.assertAlmostEqual(figures["hold_rise_ns"], 410, delta=0.5)
        self.assertAlmostEqual(figures["relock_us"], 3.5, delta=1e-3)
        self.assertEqual(figures["locked_rises_in_gap"], 0)
        # an 8 ns period gives 25 edges in 100 ns, one fewer where a window opens on an edge
        self.assertIn(figures["gap_edges_min"], (24, 25))
        self.assertAlmostEqual(figures["gap_output_mhz_min"], 125, delta=2)
        self.assertAlmostEqual(figures["vctrl_gap_min_v"], 0.45)
        self.assertEqual(figures["trim_unchanged"], 1)
        self.assertEqual((figures["trim_i_after"], figures["trim_q_after"]), (0, 7))

    def test_changed_trim(self):
        figures = refloss_figures(run(), read_log(log_file(LOG.replace("trim 0 7 at 9000", "trim 1 0 at 9000"))),
                                  VDD, PERIOD, ("i_p",), 100e-9)
        self.assertEqual(figures["trim_unchanged"], 0)

    def test_stopped_outputs_fail(self):
        waves = run()
        waves["i_p"] = np.where((waves["time"] > 4.5e-6) & (waves["time"] < 6e-6), 0.0, waves["i_p"])
        figures = refloss_figures(waves, read_log(log_file(LOG)), VDD, PERIOD, ("i_p",), 100e-9)
        self.assertEqual(figures["gap_edges_min"], 0)
        waves["i_p"] = np.where(waves["time"] > 3.99e-6, 0.0, waves["i_p"])
        with self.assertRaises(MeasureError):
            refloss_figures(waves, read_log(log_file(LOG)), VDD, PERIOD, ("i_p",), 100e-9)

    def test_no_relock_fails(self):
        waves = run()
        waves["locked"] = level(waves["time"], [3.0e-6], [4.4e-6])
        with self.assertRaises(MeasureError):
            refloss_figures(waves, read_log(log_file(LOG)), VDD, PERIOD, ("i_p",), 100e-9)

    def test_unlocked_at_stop_fails(self):
        waves = run()
        waves["locked"] = level(waves["time"], [9.5e-6], [9.7e-6 + 1])
        with self.assertRaises(MeasureError):
            refloss_figures(waves, read_log(log_file(LOG)), VDD, PERIOD, ("i_p",), 100e-9)

    def test_run_cut_short_fails(self):
        with self.assertRaises(MeasureError):
            refloss_figures(run(), read_log(log_file(LOG.replace("finish at 9600.0000\n", ""))),
                            VDD, PERIOD, ("i_p",), 100e-9)
        with self.assertRaises(MeasureError):
            refloss_figures(run(), read_log(log_file(LOG + "no relock in 800 cycles at 9600.0000\n")),
                            VDD, PERIOD, ("i_p",), 100e-9)

    def test_missing_probe_fails(self):
        waves = run()
        del waves["hold"]
        with self.assertRaises(MeasureError):
            refloss_figures(waves, read_log(log_file(LOG)), VDD, PERIOD, ("i_p",), 100e-9)


def load(name):
    """A bench script by path, since bench/ on sys.path would hide the model package behind bench/model.py."""
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, BENCH / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


class Wrapper(unittest.TestCase):
    def ports(self, direction):
        """Bits of the wrapper's ports of one direction, in order, vectors most significant bit first."""
        text = (BENCH / "refloss_logic.sv").read_text()
        header = text[text.index("module refloss_logic ("):text.index(");")]
        bits = []
        for match in re.finditer(rf"{direction}\s+logic\s*(\[(\d+):0\])?\s*(\w+)", header):
            width = int(match[2]) + 1 if match[2] else 1
            bits += [match[3]] * width
        return bits

    def test_bridges_match_the_ports(self):
        for name in ("loop", "quad"):
            load(name)
        refloss = load("refloss")
        self.assertEqual(len(refloss.INPUTS), len(self.ports("input")))
        outputs = self.ports("output")
        self.assertEqual(len(refloss.OUTPUT_PINS), len(outputs))
        pins = {"ref_source": "refsrc", "div_rst_n": "rst_n", "n": "n", "band": "b", "trim_i": "ti", "trim_q": "tq",
                "dtrim_i": "di", "dtrim_q": "dq", "mode": "md"}
        for pin, port in zip(refloss.OUTPUT_PINS, outputs):
            self.assertTrue(pin.startswith(pins.get(port, port)), f"{pin} on port {port}")


if __name__ == "__main__":
    unittest.main()
