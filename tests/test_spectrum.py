import unittest

import numpy as np

from measure import MeasureError
from measure.spectrum import spur_dbc

F_REF, F_OUT = 50e6, 250e6
TIME = np.arange(0, 1e-6, 5e-12)


def tones(upper_dbc, lower_dbc):
    wave = np.sin(2 * np.pi * F_OUT * TIME)
    wave += 10 ** (upper_dbc / 20) * np.sin(2 * np.pi * (F_OUT + F_REF) * TIME + 0.3)
    wave += 10 ** (lower_dbc / 20) * np.sin(2 * np.pi * (F_OUT - F_REF) * TIME + 1.1)
    return wave


class Spur(unittest.TestCase):
    def test_phase_modulation(self):
        # narrow-band PM with index beta has sidebands at beta/2
        beta = 0.02
        wave = np.sin(2 * np.pi * F_OUT * TIME + beta * np.sin(2 * np.pi * F_REF * TIME))
        self.assertAlmostEqual(spur_dbc(TIME, wave, F_OUT, F_REF, 0.9e-6), 20 * np.log10(beta / 2), delta=0.1)

    def test_larger_sideband_either_side(self):
        self.assertAlmostEqual(spur_dbc(TIME, tones(-30, -40), F_OUT, F_REF, 0.98e-6), -30, delta=0.05)
        self.assertAlmostEqual(spur_dbc(TIME, tones(-40, -30), F_OUT, F_REF, 0.98e-6), -30, delta=0.05)

    def test_square_wave_carrier(self):
        # the fundamental of a phase-modulated square wave keeps the modulation index; edges of about 70 ps
        beta = 0.036
        square = np.tanh(8 * np.sin(2 * np.pi * F_OUT * TIME + beta * np.sin(2 * np.pi * F_REF * TIME)))
        self.assertAlmostEqual(spur_dbc(TIME, square, F_OUT, F_REF, 0.98e-6), 20 * np.log10(beta / 2), delta=0.5)

    def test_clean_tone(self):
        self.assertLess(spur_dbc(TIME, tones(-200, -200), F_OUT, F_REF, 0.98e-6), -100)

    def test_bad_input(self):
        with self.assertRaises(MeasureError):
            spur_dbc(TIME, tones(-30, -30), 251e6, F_REF, 0.98e-6)
        with self.assertRaises(MeasureError):
            spur_dbc(TIME, tones(-30, -30), F_OUT, F_REF, 2e-6)


if __name__ == "__main__":
    unittest.main()
