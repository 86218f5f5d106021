# ------------------------------------------------------------------------
# test_measure.py   known-answer tests of the bench measurements
# ------------------------------------------------------------------------

import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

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


class LevelAndGain(unittest.TestCase):

    def measured(self, out, tin, vout_pp):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "thd.dat", self.time, out, tin)
            return measure.thd(Path(folder), vout_pp)

    def setUp(self):
        self.time = uneven_time(9.5e-6, 1e-9)
        self.phase = 2 * math.pi * 1e6 * self.time

    def test_fundamental_with_third_harmonic(self):
        out = 0.54 + 0.25 * numpy.sin(self.phase + 0.2) + 0.005 * numpy.sin(3 * self.phase)
        tin = 0.06 * numpy.sin(self.phase)
        figures = self.measured(out, tin, 0.5)
        self.assertAlmostEqual(figures["vout_pp"], 0.5, delta=1e-3)
        self.assertAlmostEqual(figures["gain"], 0.25 / 0.06, delta=5e-3)
        self.assertAlmostEqual(figures["thd_dbc"], 20 * math.log10(0.005 / 0.25), delta=0.1)

    def test_clipped_sine(self):
        """A sine of 0.3 V peak clipped at 0.2 V, against an FFT of the same shape on an even grid."""
        out = 0.54 + numpy.clip(0.3 * numpy.sin(self.phase), -0.2, 0.2)
        grid = numpy.arange(4096) / 4096
        spectrum = numpy.abs(numpy.fft.rfft(numpy.clip(0.3 * numpy.sin(2 * math.pi * grid), -0.2, 0.2))) * 2 / 4096
        expected = 10 * math.log10(numpy.sum(spectrum[2:10] ** 2)) - 20 * math.log10(spectrum[1])
        figures = self.measured(out, 0.1 * numpy.sin(self.phase), 2 * spectrum[1])
        self.assertAlmostEqual(figures["thd_dbc"], expected, delta=0.1)
        self.assertAlmostEqual(figures["gain"], spectrum[1] / 0.1, delta=2e-3)
        self.assertLess(figures["thd_dbc"], -15)
        self.assertGreater(figures["thd_dbc"], -25)

    def test_level_off_by_more_than_5_percent_fails(self):
        out = 0.54 + 0.1 * numpy.sin(self.phase)
        tin = 0.05 * numpy.sin(self.phase)
        self.assertAlmostEqual(self.measured(out, tin, 0.2 * 1.04)["vout_pp"], 0.2, delta=1e-3)
        with self.assertRaises(measure.MeasureError):
            self.measured(out, tin, 0.2 * 1.06)
        with self.assertRaises(measure.MeasureError):
            self.measured(out, tin, 0.5)

    def test_requested_level_from_signoff(self):
        out = 0.54 + 0.25 * numpy.sin(self.phase)
        tin = 0.125 * numpy.sin(self.phase)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "thd.dat", self.time, out, tin)
            with mock.patch.dict(os.environ, {"SIGNOFF_VOUT_PP": "0.5"}):
                self.assertEqual(measure.main(["thd", "--folder", folder]), 0)
            with mock.patch.dict(os.environ, {"SIGNOFF_VOUT_PP": "0.2"}):
                self.assertEqual(measure.main(["thd", "--folder", folder]), 1)
            with mock.patch.dict(os.environ):
                os.environ.pop("SIGNOFF_VOUT_PP", None)
                self.assertEqual(measure.main(["thd", "--folder", folder]), 1)

    def test_output_only_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "thd.dat", self.time, 0.54 + 0.1 * numpy.sin(self.phase))
            self.assertEqual(measure.main(["thd", "--folder", folder, "--vout-pp", "0.2"]), 1)

    def test_truncated_last_row_fails(self):
        out = 0.54 + 0.1 * numpy.sin(self.phase)
        tin = 0.05 * numpy.sin(self.phase)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "thd.dat", self.time, out, tin)
            path = Path(folder) / "thd.dat"
            text = path.read_text()
            path.write_text(text[:len(text) - 40])
            self.assertEqual(measure.main(["thd", "--folder", folder, "--vout-pp", "0.2"]), 1)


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


def second_order(after, tau, zeta=1.0):
    """Unit step response with a pole pair of natural period 2 pi tau, or one pole where zeta is None."""
    if zeta is None:
        return 1 - numpy.exp(-after / tau)
    root = math.sqrt(1 - zeta * zeta)
    decay = numpy.exp(-zeta * after / tau)
    return 1 - decay * (numpy.cos(root * after / tau) + zeta / root * numpy.sin(root * after / tau))


def settling_of(response, band=0.01):
    """First entry into the band and settling time of a unit step response, in ns, from a 1 ps grid."""
    after = numpy.arange(0, 1e-6, 1e-12)
    outside = numpy.abs(response(after) - 1) > band
    return 1e9 * after[numpy.argmin(outside)], 1e9 * after[numpy.nonzero(outside)[0][-1]]


class Swing(unittest.TestCase):
    """The gain-1 swing: half a step up at 100 ns, 600 mV down at 1.1 us and up at 3.1 us."""

    EDGES = (100e-9, 1.1e-6, 3.1e-6)

    def waveform(self, down, up, gain=1.0, droop=None, step=0.6):
        time = uneven_time(5.1e-6, 0.2e-9)
        node = numpy.full_like(time, 0.541)
        out = numpy.full_like(time, 0.5396)
        for edge, height, response in zip(self.EDGES, (step / 2, -step, step), (up, down, up)):
            after = numpy.clip(time - edge, 0, None)
            node += (time >= edge) * height
            out += gain * height * (time >= edge) * response(after)
        if droop:
            node -= (node - 0.541) * (1 - numpy.exp(-time / droop))
        return time, out, node

    def measured(self, *waves):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain1_swing.dat", *waves)
            return measure.gain1_swing(Path(folder))

    def test_one_pole_in_both_orders(self):
        slow = lambda after: second_order(after, 40e-9, None)
        fast = lambda after: second_order(after, 8e-9, None)
        for down, up, expected in ((slow, fast, (184.2, 36.8)), (fast, slow, (36.8, 184.2))):
            figures = self.measured(*self.waveform(down, up))
            self.assertAlmostEqual(figures["settle_down_ns"], expected[0], delta=0.5)
            self.assertAlmostEqual(figures["settle_up_ns"], expected[1], delta=0.5)
            self.assertAlmostEqual(figures["settle_ns"], max(expected), delta=0.5)
            self.assertAlmostEqual(figures["step_down_mv"], 600, delta=0.1)
            self.assertAlmostEqual(figures["step_up_mv"], 600, delta=0.1)

    def test_ringing_counts_its_last_exit(self):
        """At zeta 0.3 the response leaves the 1 % band on several peaks; the last one counts."""
        ringing = lambda after: second_order(after, 5e-9, 0.3)
        entry, expected = settling_of(ringing)
        self.assertGreater(expected, entry + 20)
        figures = self.measured(*self.waveform(ringing, ringing))
        self.assertAlmostEqual(figures["settle_down_ns"], expected, delta=0.3)
        self.assertAlmostEqual(figures["settle_up_ns"], expected, delta=0.3)

    def test_gain_scales_the_band(self):
        """A gain of 1.05 moves the step to 630 mV and its band with it, so the settling time holds."""
        slow = lambda after: second_order(after, 40e-9, None)
        figures = self.measured(*self.waveform(slow, slow, gain=1.05))
        self.assertAlmostEqual(figures["settle_down_ns"], 184.2, delta=0.5)
        self.assertAlmostEqual(figures["step_down_mv"], 630, delta=0.1)

    def test_tail_still_moving_fails(self):
        slow = lambda after: second_order(after, 300e-9, None)
        fast = lambda after: second_order(after, 8e-9, None)
        with self.assertRaisesRegex(measure.MeasureError, "the output still moves"):
            self.measured(*self.waveform(slow, fast))

    def test_drooping_input_fails(self):
        fast = lambda after: second_order(after, 8e-9, None)
        with self.assertRaisesRegex(measure.MeasureError, "the input node still moves"):
            self.measured(*self.waveform(fast, fast, droop=6e-6))

    def test_inverted_or_small_step_fails(self):
        fast = lambda after: second_order(after, 8e-9, None)
        for gain, step in ((-1.0, 0.6), (1.0, 0.3)):
            with self.assertRaisesRegex(measure.MeasureError, "step is"):
                self.measured(*self.waveform(fast, fast, gain=gain, step=step))

    def test_requested_step_from_signoff(self):
        fast = lambda after: second_order(after, 8e-9, None)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "gain1_swing.dat", *self.waveform(fast, fast, step=0.3))
            with mock.patch.dict(os.environ, {"SIGNOFF_VOUT_STEP": "0.3"}):
                self.assertEqual(measure.main(["gain1_swing", "--folder", folder]), 0)
            with mock.patch.dict(os.environ):
                os.environ.pop("SIGNOFF_VOUT_STEP", None)
                self.assertEqual(measure.main(["gain1_swing", "--folder", folder]), 1)

    def test_missing_or_short_file_fails(self):
        fast = lambda after: second_order(after, 8e-9, None)
        time, out, node = self.waveform(fast, fast)
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(measure.main(["gain1_swing", "--folder", folder]), 1)
            write(folder, "gain1_swing.dat", time, out)
            self.assertEqual(measure.main(["gain1_swing", "--folder", folder]), 1)
            write(folder, "gain1_swing.dat", time[time < 3e-6], out[time < 3e-6], node[time < 3e-6])
            self.assertEqual(measure.main(["gain1_swing", "--folder", folder]), 1)
            path = Path(folder, "gain1_swing.dat")
            write(folder, "gain1_swing.dat", time, out, node)
            self.assertEqual(measure.main(["gain1_swing", "--folder", folder]), 0)
            path.write_text(path.read_text().replace("e-07", "e-0?", 1))
            self.assertEqual(measure.main(["gain1_swing", "--folder", folder]), 1)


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



class Startup(unittest.TestCase):
    """Gain 2 that rises to its final value after the supply ramp."""

    @staticmethod
    def record(folder, gain, stop=80e-6):
        time = numpy.append(uneven_time(stop - 20e-9, 10e-9), stop)
        tin = 0.05 * numpy.sin(2 * math.pi * 1e6 * time)
        write(folder, "powerup.dat", time, 0.6 + gain(time) * tin, tin)

    def test_exponential_rise(self):
        # 2 (1 - 0.5 exp(-t / 10 us)) enters 1 % of 2 at 10 us ln 50 = 39.1 us
        for tau, answer in ((10e-6, 40), (5e-6, 20)):
            with tempfile.TemporaryDirectory() as folder:
                self.record(folder, lambda t: 2 * (1 - 0.5 * numpy.exp(-t / tau)))
                figures = measure.startup(Path(folder))
                self.assertAlmostEqual(figures["startup_us"], answer, delta=1.01)
                self.assertAlmostEqual(figures["gain"], 2, delta=1e-3)

    def test_first_point_after_zero(self):
        # ngspice starts a uic run a little after 0; the first period is then unsettled
        with tempfile.TemporaryDirectory() as folder:
            time = numpy.append(uneven_time(80e-6 - 20e-9, 10e-9)[1:] + 2e-11, 80e-6)
            tin = 0.05 * numpy.sin(2 * math.pi * 1e6 * time)
            write(folder, "powerup.dat", time, 0.6 + 2 * tin, tin)
            self.assertAlmostEqual(measure.startup(Path(folder))["startup_us"], 1, delta=1e-9)

    def test_overshoot_from_above(self):
        # 2 (1 + 0.2 exp(-t / 4 us)) leaves the band at 4 us ln 20 = 12.0 us
        with tempfile.TemporaryDirectory() as folder:
            self.record(folder, lambda t: 2 * (1 + 0.2 * numpy.exp(-t / 4e-6)))
            self.assertAlmostEqual(measure.startup(Path(folder))["startup_us"], 12, delta=1.01)

    def test_late_step_is_counted(self):
        # a 5 % step at 50 us is the last departure, not the early rise
        with tempfile.TemporaryDirectory() as folder:
            self.record(folder, lambda t: 2 * (1 - 0.5 * numpy.exp(-t / 2e-6)) * (1 + 0.05 * (t < 50e-6)))
            self.assertAlmostEqual(measure.startup(Path(folder))["startup_us"], 50, delta=1.01)

    def test_unsettled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.record(folder, lambda t: 2 * (1 - 0.5 * numpy.exp(-t / 20e-6)))
            with self.assertRaises(measure.MeasureError):
                measure.startup(Path(folder))

    def test_powerup_reads_the_last_5_us(self):
        with tempfile.TemporaryDirectory() as folder:
            self.record(folder, lambda t: 2 * (1 + 0.02 * (t >= 75e-6)))
            self.assertAlmostEqual(measure.powerup(Path(folder))["gain_error_pct"], 2, delta=0.01)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(measure.main(["startup", "--folder", folder]), 1)

class Sweep(unittest.TestCase):

    @staticmethod
    def two_pole(q, f0=100e6):
        frequency = numpy.logspace(5, math.log10(2e9), 400)
        x = frequency / f0
        return frequency, 1 / numpy.sqrt((1 - x ** 2) ** 2 + (x / q) ** 2)

    def test_two_pole_peaking(self):
        for q in (0.9, 1.5, 3.0):
            expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
            self.assertAlmostEqual(measure.peaking_db(*self.two_pole(q)), expected, delta=0.02)
        self.assertAlmostEqual(measure.peaking_db(*self.two_pole(0.5)), 0, delta=0.01)

    def test_reference_outside_sweep_fails(self):
        frequency, gain = self.two_pole(1.0)
        with self.assertRaises(measure.MeasureError):
            measure.peaking_db(frequency[frequency > 2e6], gain[frequency > 2e6])

    def write_settings(self, folder, qs, overshoots):
        step = Step()
        for index, (q, overshoot) in enumerate(zip(qs, overshoots)):
            frequency, gain = self.two_pole(q)
            write(folder, f"stability_ac_{index}.dat", frequency, gain)
            time, wave = step.response(0.1, overshoot, 0.0)
            write(folder, f"stability_step_{index}.dat", time[time <= 400e-9], wave[time <= 400e-9])

    def test_worst_setting_in_both_orders(self):
        for qs, overshoots, worst in (((0.5, 2.0, 0.7), (0.02, 0.05, 0.2), (1, 2)),
                                      ((2.0, 0.7, 0.5), (0.2, 0.05, 0.02), (0, 0))):
            with tempfile.TemporaryDirectory() as folder:
                self.write_settings(folder, qs, overshoots)
                figures = measure.stability_sweep(Path(folder))
            self.assertEqual(figures["settings"], 3)
            self.assertEqual(figures["worst_peaking_setting"], worst[0])
            self.assertEqual(figures["worst_overshoot_setting"], worst[1])
            self.assertAlmostEqual(figures["worst_peaking_db"], measure.peaking_db(*self.two_pole(2.0)), delta=1e-9)

    def test_missing_step_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_settings(folder, (0.5, 1.0), (0.05, 0.05))
            Path(folder, "stability_step_1.dat").unlink()
            self.assertEqual(measure.main(["stability_sweep", "--folder", folder]), 1)

    def test_gap_in_settings_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_settings(folder, (0.5, 1.0, 1.2), (0.05, 0.05, 0.05))
            Path(folder, "stability_ac_1.dat").unlink()
            self.assertEqual(measure.main(["stability_sweep", "--folder", folder]), 1)


if __name__ == "__main__":
    unittest.main()
