# ------------------------------------------------------------------------
# test_model.py   known-answer tests of the model fit and comparison
# ------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

R1 = 10e3


def sweep(vdd=1.2, steps=64):
    return numpy.linspace(0, vdd, steps + 1)


class ConductanceLaw(unittest.TestCase):

    def test_strong_and_weak_limits(self):
        beta, vt, slope = 1e-3, 0.3, 0.06
        self.assertAlmostEqual(model.conductance(0.8, beta, vt, slope, 0.0) / (beta * 0.5), 1, places=3)
        weak = model.conductance(numpy.array([-0.3, -0.27]), beta, vt, slope, 0.0)
        self.assertAlmostEqual(weak[1] / weak[0] / math.exp(0.03 / (slope / 2)), 1, delta=0.001)

    def test_known_parameters_come_back(self):
        for truth in ((1.0e-3, 0.22, 0.060, -0.40), (6.5e-4, 0.16, 0.075, 0.3), (1.8e-3, 0.32, 0.045, 0.0)):
            v = sweep() - 0.6
            g = model.conductance(v, *truth)
            found, rms = model.fit_conductance(v, g, R1)
            fitted = model.conductance(v, *found)
            on = 1 + R1 * g > 1.01
            self.assertLess(numpy.max(numpy.abs(fitted[on] / g[on] - 1)), 0.01, f"{truth} -> {found}")
            for index in range(3):
                self.assertAlmostEqual(found[index] / truth[index], 1, delta=0.01, msg=f"{truth} -> {found}")

    def test_too_few_or_bad_points_fail(self):
        with self.assertRaises(model.ModelError):
            model.fit_conductance([0.1, 0.2, 0.3], [1e-6, 2e-6, 3e-6], R1)
        v = sweep() - 0.6
        g = model.conductance(v, 1e-3, 0.2, 0.06, 0.0)
        g[10] = numpy.nan
        with self.assertRaises(model.ModelError):
            model.fit_conductance(v, g, R1)


class Servo(unittest.TestCase):

    def test_known_servo_comes_back(self):
        g_n = model.conductance(sweep() - 0.6, 1e-3, 0.22, 0.06, -0.4)
        truth = (1.04, 5.5e-4, 1.8)
        g_p = model.servo(g_n, *truth)
        on = g_n > 1e-7
        found, rms = model.fit_servo(g_n[on], g_p[on], R1)
        for index in range(3):
            self.assertAlmostEqual(found[index] / truth[index], 1, delta=0.01, msg=f"{found}")

    def test_copy_below_the_limit(self):
        self.assertAlmostEqual(float(model.servo(1e-6, 1.0, 1e-3, 2.0)), 1e-6, places=9)
        self.assertLess(float(model.servo(1.0, 1.0, 1e-3, 2.0)), 1e-3)


class Amplifier(unittest.TestCase):

    def test_output_resistance(self):
        a0_open, r_out = 480.0, 7e3
        light, heavy = 8e3, 4.5e3
        found = model.output_resistance(a0_open * light / (light + r_out), light,
                                        a0_open * heavy / (heavy + r_out), heavy)
        self.assertAlmostEqual(found[0] / a0_open, 1, places=6)
        self.assertAlmostEqual(found[1] / r_out, 1, places=6)

    def test_loads_in_the_wrong_order_fail(self):
        with self.assertRaises(model.ModelError):
            model.output_resistance(170.0, 8e3, 250.0, 4.5e3)

    def test_two_poles_from_unity_gain(self):
        a0, p1, p2 = 300.0, 3e5, 1.5e8
        f = numpy.logspace(5, 9, 400001)
        magnitude = a0 / numpy.abs((1 + 1j * f / p1) * (1 + 1j * f / p2))
        unity = f[numpy.argmin(numpy.abs(magnitude - 1))]
        phase = -math.degrees(math.atan(unity / p1) + math.atan(unity / p2))
        found = model.second_pole(a0, unity, phase)
        self.assertAlmostEqual(found[0] / p1, 1, delta=0.01)
        self.assertAlmostEqual(found[1] / p2, 1, delta=0.01)

    def test_phase_out_of_range_fails(self):
        for phase in (-60.0, -190.0, float("nan")):
            with self.assertRaises(model.ModelError):
                model.second_pole(300.0, 8e7, phase)


class Comparison(unittest.TestCase):

    def test_worst_keeps_sign_in_both_orders(self):
        self.assertEqual(model.worst([0.1, -0.3, 0.2]), -0.3)
        self.assertEqual(model.worst([0.2, -0.3, 0.1][::-1]), -0.3)
        self.assertEqual(model.worst([-0.1, 0.4]), 0.4)
        self.assertEqual(model.worst([0.4, -0.1]), 0.4)

    def test_worst_of_nothing_fails(self):
        for errors in ([], [0.1, float("nan")]):
            with self.assertRaises(model.ModelError):
                model.worst(errors)

    def element(self, g_both, vdd=1.2):
        vb = sweep(vdd)
        return {"vb": vb, "vdd": numpy.full_like(vb, vdd), "g_both": g_both}

    def test_points_are_off_the_grid(self):
        # A linear element: gain 1 + R1 k (vb - 0.6) above 0.6 V, so each
        # target has a closed-form Vb.
        vdd, k = 1.2, 6e-4
        vb = sweep(vdd)
        element = self.element(numpy.maximum(k * (vb - 0.6), 0) + 1e-12 * vb, vdd)
        points = model.comparison_points(element, R1, targets=(1.25, 2.0, 3.0, 4.0))
        grid = vdd * model.SWEEP_STEP
        for target, point in zip((1.25, 2.0, 3.0, 4.0), points):
            exact = 0.6 + (target - 1) / (R1 * k)
            self.assertLessEqual(abs(point - exact), 0.25 * grid + 1e-9)
            distance = abs(point / grid - round(point / grid)) * grid
            self.assertGreaterEqual(distance, 0.25 * grid - 1e-9)

    def test_unreached_gain_fails(self):
        vb = sweep()
        with self.assertRaises(model.ModelError):
            model.comparison_points(self.element(1e-4 * vb), R1, targets=(4.0,))


class BlockOutputs(unittest.TestCase):

    def test_printed_values(self):
        log = "r1 = 9.88e+03\nr1_prime = 1.98e+04\n"
        self.assertEqual(model.printed(log, ["r1", "r1_prime"]), {"r1": 9880.0, "r1_prime": 19800.0})

    def test_missing_or_garbled_value_fails(self):
        for log in ("r1_prime = 1.98e+04\n", "r1 = 9.88e+0x\n", "r1 = nan\n"):
            with self.assertRaises(model.ModelError):
                model.printed(log, ["r1"])

    def test_garbled_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "element.dat"
            for text in ("", "1 2 3\n", "\n".join(" ".join(["1"] * 14) for _ in range(8)),
                         "\n".join(" ".join(["1"] * 13 + ["x"]) for _ in range(20))):
                path.write_text(text)
                with self.assertRaises(model.ModelError):
                    model.read_element(path)
            with self.assertRaises(model.ModelError):
                model.read_element(Path(folder) / "missing.dat")


class SystemVerilogModel(unittest.TestCase):
    """The model's own filter against the closed-form two-pole response."""

    def parameters(self, **changes):
        values = {
            "vref_ratio": 0.5, "n_beta": 1e-3, "n_vt": 0.22, "n_slope": 0.06, "n_theta": 0.0,
            "p_beta": 1.2e-3, "p_vt": 0.32, "p_slope": 0.055, "p_theta": 0.0,
            "servo_ratio": 1.0, "servo_limit": 1.0, "servo_knee": 2.0,
            "r1": 1e4, "r1_prime": 2e4, "r2_prime": 2e4, "r_load": 1e4,
            "a0_open": 500.0, "r_out": 7e3, "f_unity": 8e7, "f_second": 1.6e8,
            "f_highpass": 3e4, "r_vref": 25.0,
            "detector_scale": 1.18, "detector_rep": 0.7, "detector_decay_ns": 2e4,
        }
        values.update(changes)
        return values

    def expected(self, values, g_element, frequency, gain2=False):
        g_return = g_element / (1 + g_element * values["r_vref"])
        if gain2:
            beta = (values["r2_prime"] + values["r_vref"]) / (values["r1_prime"] + values["r2_prime"] + values["r_vref"])
        else:
            beta = 1 / (1 + values["r1"] * g_return)
        load = 1 / (1 / values["r_load"] + 1 / (values["r1_prime"] + values["r2_prime"])
                    + g_return / (1 + values["r1"] * g_return))
        a0 = values["a0_open"] * load / (load + values["r_out"])
        p1 = values["f_unity"] / a0
        s = 1j * frequency
        amplifier = a0 / ((1 + s / p1) * (1 + s / values["f_second"]))
        coupling = s / (s + values["f_highpass"])
        return abs(coupling * amplifier / (1 + beta * amplifier))

    def run_points(self, values, points):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            self.fail("iverilog and vvp are needed")
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            model.write_parameters(folder / "model.par", values)
            gains, _ = model.run_model(folder, folder / "model.par", points)
        return gains

    def test_gain_against_closed_form(self):
        values = self.parameters()
        vb_off, vb_on = 0.0, 1.1
        g_on = 2 * model.conductance(vb_on - 0.6, 1e-3, 0.22, 0.06, 0.0)
        points = [(1.2, vb_off, 0, 0, 1e6), (1.2, vb_on, 0, 0, 1e6), (1.2, vb_on, 0, 0, 2e7),
                  (1.2, vb_off, 1, 1, 1e6)]
        gains = self.run_points(values, points)
        answers = [self.expected(values, 1e-12, 1e6), self.expected(values, float(g_on), 1e6),
                   self.expected(values, float(g_on), 2e7), self.expected(values, 1e-12, 1e6, gain2=True)]
        for gain, answer in zip(gains, answers):
            self.assertAlmostEqual(gain / answer, 1, delta=0.003, msg=f"{gains} against {answers}")

    def test_missing_parameter_fails(self):
        values = self.parameters()
        del values["r1"]
        with self.assertRaises(model.ModelError):
            self.run_points(values, [(1.2, 0.0, 0, 0, 1e6)])

    def test_unknown_parameter_fails(self):
        values = self.parameters(r_unknown=1.0)
        del values["r1"]
        with self.assertRaises(model.ModelError):
            self.run_points(values, [(1.2, 0.0, 0, 0, 1e6)])


if __name__ == "__main__":
    unittest.main()
