# ------------------------------------------------------------------------
# test_measure.py   known-answer tests of the bench measurements
# ------------------------------------------------------------------------

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(folder, name, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    numpy.savetxt(Path(folder) / name, numpy.column_stack(columns))


def uneven_time(stop, step):
    """Time points with uneven steps, as ngspice leaves them."""
    rng = numpy.random.default_rng(7)
    steps = step * (0.5 + rng.random(int(1.5 * stop / step)))
    time = numpy.concatenate([[0], numpy.cumsum(steps)])
    return time[time <= stop]


class Tone(unittest.TestCase):

    def test_amplitude_and_gain(self):
        time = uneven_time(12.5e-6, 2e-9)
        out = 0.6 + 0.25 * numpy.sin(2 * math.pi * 1e6 * time + 0.3)
        tin = 0.125 * numpy.sin(2 * math.pi * 1e6 * time)
        self.assertAlmostEqual(measure.harmonic(time, out, 1e6, 2e-6, 12e-6), 0.25, delta=1e-4)
        ratio = measure.harmonic(time, out, 1e6, 2e-6, 12e-6) / measure.harmonic(time, tin, 1e6, 2e-6, 12e-6)
        self.assertAlmostEqual(ratio, 2.0, delta=2e-3)

    def test_window_of_broken_periods_fails(self):
        time = uneven_time(12.5e-6, 2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.harmonic(time, numpy.sin(2 * math.pi * 1e6 * time), 1e6, 2e-6, 2.5e-6)

    def test_window_outside_run_fails(self):
        time = uneven_time(5e-6, 2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.harmonic(time, numpy.sin(2 * math.pi * 1e6 * time), 1e6, 4e-6, 9e-6)


class Distortion(unittest.TestCase):

    def test_known_harmonics(self):
        time = uneven_time(10.5e-6, 1e-9)
        wave = 0.1 * numpy.sin(2 * math.pi * 1e6 * time) + 0.002 * numpy.sin(4 * math.pi * 1e6 * time) \
            + 0.001 * numpy.cos(6 * math.pi * 1e6 * time)
        expected = 20 * math.log10(math.hypot(0.002, 0.001) / 0.1)
        self.assertAlmostEqual(measure.thd_dbc(time, wave, 1e6, 4e-6, 9e-6), expected, delta=0.1)

    def test_doubled_distortion_reads_6_db_higher(self):
        time = uneven_time(10.5e-6, 1e-9)
        base = 0.1 * numpy.sin(2 * math.pi * 1e6 * time)
        small = measure.thd_dbc(time, base + 0.001 * numpy.sin(6 * math.pi * 1e6 * time), 1e6, 4e-6, 9e-6)
        large = measure.thd_dbc(time, base + 0.002 * numpy.sin(6 * math.pi * 1e6 * time), 1e6, 4e-6, 9e-6)
        self.assertAlmostEqual(large - small, 20 * math.log10(2), delta=0.05)


class Step(unittest.TestCase):

    def response(self, height, overshoot, droop):
        """A step at 100 ns that rings down, on a level that droops linearly."""
        time = uneven_time(500e-9, 0.2e-9)
        after = numpy.clip(time - 100e-9, 0, None)
        ring = 1 + overshoot * numpy.exp(-after / 20e-9) * numpy.sin(2 * math.pi * after / 40e-9) / 0.62
        wave = 0.5 + height * (time >= 100e-9) * ring * (1 - droop * after / 1e-6)
        return time, wave

    def measured(self, time, wave):
        return measure.overshoot_pct(time, wave, (50e-9, 95e-9), 100e-9, (340e-9, 460e-9))

    def test_rising_and_falling_steps(self):
        time, up = self.response(0.05, 0.10, 0.0)
        time, down = self.response(-0.05, 0.10, 0.0)
        self.assertAlmostEqual(self.measured(time, up), self.measured(time, down), delta=0.5)
        self.assertGreater(self.measured(time, up), 5)

    def test_droop_is_removed(self):
        time, flat = self.response(0.05, 0.10, 0.0)
        time, drooping = self.response(0.05, 0.10, 0.05)
        self.assertAlmostEqual(self.measured(time, flat), self.measured(time, drooping), delta=0.6)

    def test_larger_ringing_reads_larger(self):
        time, small = self.response(0.05, 0.05, 0.02)
        time, large = self.response(0.05, 0.15, 0.02)
        self.assertGreater(self.measured(time, large), 2 * self.measured(time, small))

    def test_no_step_fails(self):
        time = uneven_time(500e-9, 0.2e-9)
        with self.assertRaises(measure.MeasureError):
            self.measured(time, numpy.full_like(time, 0.6))


class Files(unittest.TestCase):

    def test_top_test_figures(self):
        time = uneven_time(201e-6, 5e-9)
        out = 0.6 + 0.175 * numpy.sin(2 * math.pi * 1e6 * time) * (time > 3e-6)
        tin = 0.0875 * numpy.sin(2 * math.pi * 1e6 * time)
        atb = numpy.where(time < 89e-6, 0.70, 0.70 - 0.175 / 1.18)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "top_test.dat", time, out, tin, atb)
            figures = measure.top_test(Path(folder), 1.18)
        self.assertAlmostEqual(figures["gain_error_pct"], 0, delta=0.1)
        self.assertAlmostEqual(figures["reading_error_pct"], 0, delta=0.2)
        self.assertLess(figures["wrong_key_out_mv"], 0.1)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(measure.main(["thd", "--folder", folder]), 1)

    def test_garbled_file_fails(self):
        self.assertEqual(measure.main(["thd", "--folder", str(CASES / "garbled")]), 1)

    def test_wrong_columns_fail(self):
        time = uneven_time(50e-6, 25e-9)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "powerup.dat", time, 0.6 + 0.1 * numpy.sin(2 * math.pi * 1e6 * time))
            self.assertEqual(measure.main(["powerup", "--folder", folder]), 1)


if __name__ == "__main__":
    unittest.main()
