# ------------------------------------------------------------------------
# test_model.py   known-answer tests of the model fit and comparison
# ------------------------------------------------------------------------

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import model  # noqa: E402
import test_deck_measures as ideal  # noqa: E402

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


# ---------------------------------------------------------------- model parameters
# Near those fitted at the typical corner, with a zero in the right half-plane
TYPICAL = {
    "vref_ratio": 0.5, "n_beta": 1e-3, "n_vt": 0.22, "n_slope": 0.06, "n_theta": 0.0,
    "p_beta": 1.2e-3, "p_vt": 0.32, "p_slope": 0.055, "p_theta": 0.0,
    "servo_ratio": 1.0, "servo_limit": 1.0, "servo_knee": 2.0,
    "r1": 1e4, "r1_prime": 2e4, "r2_prime": 2e4, "r_load": 1e4,
    "c_ff": 0.4e-12, "c_tap": 85e-15, "c_channel": 0.36e-12, "g_channel": 1e-4,
    "r_vref": 20.0, "l_vref": 2.4e-6, "r_vref_shunt": 1.7e3,
    "a0_open": 500.0, "r_out": 7e3, "f_unity": 8e7, "t_zero": -5e-10,
    "f_input": 1e8, "f_highpass": 3e4,
    "detector_scale": 1.18, "detector_rep": 0.7, "detector_decay_ns": 2e4,
}
GRID = numpy.logspace(6, 9, 61)


def element_g(values, vb, vdd=1.2):
    g_n = float(model.conductance(vb - values["vref_ratio"] * vdd, values["n_beta"], values["n_vt"],
                                  values["n_slope"], values["n_theta"]))
    return g_n + float(model.servo(g_n, values["servo_ratio"], values["servo_limit"], values["servo_knee"]))


def nodal_feedback(values, g, frequency, gain2=False):
    """tap1, or the gain-2 tap, with out at 1 V, from the node equations of tap1 and vref."""
    answers = []
    for f in numpy.atleast_1d(frequency):
        s = 2j * math.pi * f
        series = values["r_vref"] + s * values["l_vref"]
        follower = values["r_vref_shunt"] * series / (values["r_vref_shunt"] + series)
        to_tap = 1 / values["r1"] + s * values["c_ff"]
        to_ground = s * (values["c_tap"] + values["c_channel"] * g / (g + values["g_channel"]))
        divider = 1 / (values["r1_prime"] + values["r2_prime"])
        tap, vref = numpy.linalg.solve([[to_tap + g + to_ground, -g], [-g, 1 / follower + g + divider]],
                                       [to_tap, divider])
        rho = values["r2_prime"] / (values["r1_prime"] + values["r2_prime"])
        answers.append(vref + rho * (1 - vref) if gain2 else tap)
    return numpy.array(answers)


def expected(values, g, frequency, gain2=False):
    """out over in: coupling, input pole, and the amplifier around the nodal feedback."""
    s = 2j * math.pi * numpy.atleast_1d(frequency)
    follower_dc = values["r_vref_shunt"] * values["r_vref"] / (values["r_vref_shunt"] + values["r_vref"])
    g_return = g / (1 + g * follower_dc)
    load = 1 / (1 / values["r_load"] + 1 / (values["r1_prime"] + values["r2_prime"])
                + g_return / (1 + values["r1"] * g_return))
    a0 = values["a0_open"] * load / (load + values["r_out"])
    amplifier = a0 * (1 + s * values["t_zero"]) / (1 + s * a0 / (2 * math.pi * values["f_unity"]))
    ahead = s / (s + 2 * math.pi * values["f_highpass"]) / (1 + s / (2 * math.pi * values["f_input"]))
    return ahead * amplifier / (1 + nodal_feedback(values, g, frequency, gain2) * amplifier)


class FeedbackNetwork(unittest.TestCase):

    def test_against_the_node_equations(self):
        for vb in (0.0, 0.85, 1.1):
            g = element_g(TYPICAL, vb)
            for gain2 in (False, True):
                found = model.feedback(TYPICAL, g, GRID, gain2)
                answer = nodal_feedback(TYPICAL, g, GRID, gain2)
                self.assertLess(numpy.max(numpy.abs(found / answer - 1)), 1e-9, f"vb {vb}, gain2 {gain2}")

    def test_closed_loop_against_the_node_equations(self):
        for vb in (0.0, 1.1):
            g = element_g(TYPICAL, vb)
            found = model.closed_loop(TYPICAL, g, GRID)
            self.assertLess(numpy.max(numpy.abs(found / expected(TYPICAL, g, GRID) - 1)), 1e-9)


# ---------------------------------------------------------------- follower and tap capacitance
class Follower(unittest.TestCase):

    frequency = numpy.logspace(2, 9, 281)

    def test_known_impedance_comes_back(self):
        for truth in ((20.6, 2.4e-6, 1.73e3), (40.4, 9.1e-6, 2.5e3), (11.9, 0.78e-6, 0.93e3)):
            found, rms = model.fit_follower(self.frequency, model.follower(self.frequency, *truth))
            for value, answer in zip(found, truth):
                self.assertAlmostEqual(value / answer, 1, delta=0.01, msg=f"{truth} -> {found}")

    def test_garbled_or_short_record_fails(self):
        impedance = model.follower(self.frequency, 20.0, 2e-6, 1.7e3)
        broken = impedance.copy()
        broken[100] = numpy.nan
        for frequency, values in ((self.frequency, broken), (self.frequency[:200], impedance[:200]),
                                  (self.frequency, impedance[:-1]), (self.frequency, -impedance)):
            with self.assertRaises(model.ModelError):
                model.fit_follower(frequency, values)


class Channel(unittest.TestCase):

    def test_known_law_comes_back(self):
        g = numpy.concatenate([numpy.geomspace(1e-8, 1e-6, 6), numpy.linspace(4e-6, 4.2e-4, 11)])
        truth = (27e-15, 345e-15, 96e-6)
        found, rms = model.fit_channel(g, model.tap_capacitance(g, *truth))
        for value, answer in zip(found, truth):
            self.assertAlmostEqual(value / answer, 1, delta=0.01, msg=f"{found}")

    def test_flat_or_garbled_record_fails(self):
        g = numpy.linspace(1e-8, 4e-4, 17)
        for c in (numpy.full(17, 30e-15), numpy.where(g > 1e-4, numpy.nan, 30e-15), numpy.full(17, -30e-15)):
            with self.assertRaises(model.ModelError):
                model.fit_channel(g, c)

    def test_echoed_lines(self):
        lines = "".join(f"tap {4 * index} {1e-5 * index:g} {30e-15 + 1e-15 * index:g}\n" for index in range(17))
        g, c = model.read_tap("noise\n" + lines)
        self.assertEqual(len(g), 17)
        self.assertAlmostEqual(c[3], 33e-15)
        for log in (lines.replace("tap 64", "tap64"), lines.replace(" 4e-05", " 4e-0x"), lines + "tap 68 1 1\n"):
            with self.assertRaises(model.ModelError):
                model.read_tap(log)


# ---------------------------------------------------------------- bandwidth
class Bandwidth(unittest.TestCase):

    def test_one_pole(self):
        frequency = numpy.logspace(6, 9, 31)
        for pole in (1.2e7, 8.3e7):
            found = model.bandwidth(frequency, 1 / (1 + 1j * frequency / pole))
            self.assertAlmostEqual(found / pole, 1, delta=0.01)

    def test_last_crossing_after_a_dip_and_a_peak(self):
        frequency = numpy.logspace(6, 9, 301)
        notch = 1 - 0.5 * numpy.exp(-numpy.log(frequency / 2e7) ** 2 / 0.01)
        response = notch / (1 + 1j * frequency / 6e7)
        self.assertAlmostEqual(model.bandwidth(frequency, response) / 6e7, 1, delta=0.02)
        s = 1j * frequency / 5e7
        peaked = 1 / (1 + s / 0.9 + s * s)
        answer = 5e7 * math.sqrt((2 - 1 / 0.81) / 2 + math.sqrt(((2 - 1 / 0.81) / 2) ** 2 + 1))
        self.assertAlmostEqual(model.bandwidth(frequency, peaked) / answer, 1, delta=0.005)

    def test_response_that_never_falls_or_is_garbled_fails(self):
        frequency = numpy.logspace(6, 8, 21)
        for f, response in ((frequency, 1 / (1 + 1j * frequency / 1e9)), (frequency[::-1], 1 / (1 + 1j * frequency / 1e7)),
                            (frequency, numpy.where(frequency > 5e6, numpy.nan, 1.0)), (frequency, numpy.ones(20))):
            with self.assertRaises(model.ModelError):
                model.bandwidth(f, response)


# ---------------------------------------------------------------- loop fit
class LoopFit(unittest.TestCase):

    def record(self, values, vb):
        g = element_g(values, vb)
        return [expected(values, 0.0, GRID), nodal_feedback(values, 0.0, GRID),
                expected(values, g, GRID), nodal_feedback(values, g, GRID)], g

    def test_known_loop_comes_back(self):
        for changes in ({}, {"t_zero": 6e-10, "f_unity": 6e7, "f_input": 7e7, "c_tap": 1e-13}):
            truth = dict(TYPICAL, **changes)
            columns, g = self.record(truth, 0.95)
            start = dict(truth, c_tap=None, f_input=None, f_unity=None, t_zero=None)
            found, quality = model.fit_loop(GRID, *columns, g, start)
            for name in ("c_tap", "f_input", "f_unity"):
                self.assertAlmostEqual(found[name] / truth[name], 1, delta=0.01, msg=f"{name}: {found}")
            self.assertAlmostEqual(found["t_zero"] * 2 * math.pi * truth["f_unity"],
                                   truth["t_zero"] * 2 * math.pi * truth["f_unity"], delta=0.01)

    def test_second_gain_too_close_fails(self):
        columns, g = self.record(TYPICAL, 0.0)
        with self.assertRaises(model.ModelError):
            model.fit_loop(GRID, *columns, g, TYPICAL)

    def test_garbled_record_fails(self):
        columns, g = self.record(TYPICAL, 0.95)
        broken = [column.copy() for column in columns]
        broken[2][30] = numpy.nan
        for frequency, record in ((GRID, broken), (GRID[:-1], columns), (GRID * 3, columns)):
            with self.assertRaises(model.ModelError):
                model.fit_loop(frequency, *record, g, TYPICAL)


# ---------------------------------------------------------------- detector
def detector_record(scale, decays, amplitudes=(0.1, 0.25), release=100e-6, idle=0.044, rep=0.62, rise=8e-6):
    """A detector run: 1 MHz tones that stop at release, rep - det settling on amplitude/scale and then
    falling back to idle with its own decay."""
    time = numpy.concatenate([numpy.arange(0, release, 5e-9), numpy.arange(release, release + 90e-6, 20e-9)])
    records = []
    for amplitude, decay in zip(amplitudes, decays):
        tone = numpy.where(time < release, amplitude * numpy.sin(2 * math.pi * 1e6 * time), 0.0)
        settled = amplitude / scale
        reading = numpy.where(time < release, idle + (settled - idle) * (1 - numpy.exp(-time / rise)),
                              idle + (settled - idle) * (1 - math.exp(-release / rise))
                              * numpy.exp(-(time - release) / decay))
        records.append([0.6 + tone, rep - reading, numpy.full_like(time, rep)])
    return time, records


class Detector(unittest.TestCase):

    def test_known_scale_and_decay_come_back(self):
        for scale, decays in ((1.18, (24e-6, 35e-6)), (1.25, (14e-6, 9e-6))):
            time, records = detector_record(scale, decays)
            for order in (records, records[::-1]):
                found = model.fit_detector(time, order, 100e-6)
                self.assertAlmostEqual(found[0] / scale, 1, delta=0.005)
                self.assertAlmostEqual(found[1] / decays[0], 1, delta=0.01)
                self.assertAlmostEqual(found[2], 0.62)

    def test_wrong_or_garbled_record_fails(self):
        time, records = detector_record(1.18, (24e-6, 35e-6))
        silent = [[numpy.full_like(time, 0.6), det, rep] for _, det, rep in records]
        slow = detector_record(1.18, (24e-6, 35e-6), rise=30e-6)
        held = detector_record(1.18, (1.0, 1.0))
        short = [[column[:-2000] for column in record] for record in records]
        broken = [[column.copy() for column in record] for record in records]
        broken[0][1][5000] = numpy.nan
        for case_time, case in ((time, silent), slow, held, (time[:-2000], short), (time, broken),
                                (time[::-1], records)):
            with self.assertRaises(model.ModelError):
                model.fit_detector(case_time, case, 100e-6)


# ---------------------------------------------------------------- settling of the model's points
def record_log(*points):
    return "".join(f"model_gain_{index} = {gain:.6e}\nmodel_early_{index} = {early:.6e}\n"
                   f"model_offset_{index} = {offset:.6e}\n"
                   for index, (gain, early, offset) in enumerate(points, 1))


class Settling(unittest.TestCase):

    def test_settled_points_pass(self):
        self.assertEqual(model.settled_gains(record_log((1.25, 1.2501, 1e-4), (3.9, 3.9, -2e-4)), 2), [1.25, 3.9])

    def test_first_point_with_a_decaying_step_fails(self):
        # The figures of a first point that began with a 60 mV step at 1.32 V
        for first in ((1.2525, 1.2739, 0.004), (1.2525, 1.2525, 0.6), (1.2525, 1.2550, 0.0)):
            with self.assertRaises(model.ModelError) as caught:
                model.settled_gains(record_log(first, (3.9, 3.9, 0.0)), 2)
            self.assertIn("point 1 has not settled", str(caught.exception))

    def test_missing_or_garbled_point_fails(self):
        for log in (record_log((1.25, 1.25, 0.0)), record_log((1.25, 1.25, 0.0), (-1.0, -1.0, 0.0)),
                    record_log((1.25, 1.25, 0.0), (3.9, 3.9, 0.0)).replace("3.900000e+00\nmodel_early_2", "x\nmodel_early_2")):
            with self.assertRaises(model.ModelError):
                model.settled_gains(log, 2)


# ---------------------------------------------------------------- SystemVerilog model
class SystemVerilogModel(unittest.TestCase):
    """The model's filters against the closed form of its equations."""

    def setUp(self):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            self.fail("iverilog and vvp are needed")

    def run_points(self, values, points):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            model.write_parameters(folder / "model.par", values)
            gains, _ = model.run_model(folder, folder / "model.par", points)
        return gains

    def test_gain_against_closed_form(self):
        for points in ([(1.2, 0.0, 0, 0, 1e6), (1.2, 1.1, 0, 0, 1e6), (1.2, 1.1, 0, 0, 2e7), (1.2, 0.0, 1, 1, 1e6),
                        (1.2, 0.9, 0, 0, 8e7)], [(1.32, 0.95, 0, 0, 1e6)]):
            gains = self.run_points(TYPICAL, points)
            for gain, (vdd, vb, gain2, _, frequency) in zip(gains, points):
                answer = abs(expected(TYPICAL, element_g(TYPICAL, vb, vdd), frequency, bool(gain2))[0])
                self.assertAlmostEqual(gain / answer, 1, delta=0.003,
                                       msg=f"{vdd} V, {vb} V, {frequency} Hz: {gain} against {answer}")

    def test_supply_step_between_points_is_unsettled(self):
        with self.assertRaises(model.ModelError) as caught:
            self.run_points(TYPICAL, [(1.2, 0.9, 0, 0, 1e6), (1.32, 0.9, 0, 0, 1e6)])
        self.assertIn("point 2 has not settled", str(caught.exception))

    def test_bandwidth_against_closed_form(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            model.write_parameters(folder / "model.par", TYPICAL)
            found = model.model_bandwidths(folder, folder / "model.par", 1.2, [0.0, 0.95])
        fine = numpy.logspace(6, 9, 3001)
        for bandwidth, vb in zip(found, (0.0, 0.95)):
            answer = model.bandwidth(fine, expected(TYPICAL, element_g(TYPICAL, vb), fine))
            self.assertAlmostEqual(bandwidth / answer, 1, delta=0.01)

    def test_missing_parameter_fails(self):
        values = dict(TYPICAL)
        del values["r1"]
        with self.assertRaises(model.ModelError):
            self.run_points(values, [(1.2, 0.0, 0, 0, 1e6)])

    def test_unknown_parameter_fails(self):
        values = dict(TYPICAL, r_unknown=1.0)
        del values["r1"]
        with self.assertRaises(model.ModelError):
            self.run_points(values, [(1.2, 0.0, 0, 0, 1e6)])


# ---------------------------------------------------------------- block decks on ideal cells
class IdealDecks(unittest.TestCase):
    """The model's block decks on the ideal cells of the deck tests, whose answers are known."""

    def setUp(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is needed")
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def block(self, name, extra="", cells=None):
        """Run a block deck; cells, if given, stand in for the ideal cells' text."""
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        (self.folder / "cells.inc").write_text(cells or (ideal.IDEAL / "ideal_cells.inc").read_text())
        header, netlist = self.folder / "header.spice", self.folder / "netlist.spice"
        header.write_text(f".option {ideal.OPTIONS}\n.param vdd={ideal.VDD}\n")
        netlist.write_text(f'.include "{self.folder / "cells.inc"}"\n.include "{ideal.IDEAL / "ideal_kit.inc"}"\n')
        return model.run_block(name, self.folder, header, netlist, extra, levels=())

    def test_path_gain_and_its_operating_point(self):
        vbs = (0.3, 0.5, 0.7, 0.9)
        log = self.block("path", "".join(f".param vb_{index}={vb}\n" for index, vb in enumerate(vbs, 1)))
        for index, vb in enumerate(vbs, 1):
            gain = model.printed(log, [f"path_gain_{index}"])[f"path_gain_{index}"]
            self.assertAlmostEqual(gain / abs(ideal.path(1e6, vb)), 1, delta=0.001)
        with self.assertRaises(model.ModelError) as caught:
            self.block("path", "".join(f".param vb_{index}={vb}\n" for index, vb in enumerate(vbs, 1))
                       + ".param amp_offset=0.1\n")
        self.assertIn("xdut.xcore.g2", str(caught.exception))

    def test_bandwidth_at_gains_1_and_4(self):
        log = self.block("bandwidth", f".param vb_guess={ideal.vb_for(3.9):.4f}\n")
        found = model.printed(log, ["vb_gain4", "bw_gain1", "bw_gain4"])
        vb = ideal.vb_for(4)
        self.assertAlmostEqual(found["vb_gain4"], vb, delta=1e-3)
        for key, answer in (("bw_gain1", ideal.bandwidth(lambda f: ideal.path(f, 0.0))),
                            ("bw_gain4", ideal.bandwidth(lambda f: ideal.path(f, vb)))):
            self.assertAlmostEqual(found[key] / answer, 1, delta=0.01, msg=key)

    def test_bandwidth_fails_off_its_operating_point_or_short_of_gain_4(self):
        guess = f".param vb_guess={ideal.vb_for(3.9):.4f}\n"
        for extra, message in ((".param amp_offset=-0.08\n", "xdut.xcore.g2"),
                               (".param element_slope=50u element_slope_p=40u\n", "gain 4 not reached")):
            with self.assertRaises(model.ModelError) as caught:
                self.block("bandwidth", guess + extra)
            self.assertIn(message, str(caught.exception))

    def test_response_and_feedback(self):
        self.block("response", ".param vb_fit=0.6\n")
        frequency, columns = model.read_table(self.folder / "response.dat", 8, 40)
        for offset, vb in ((0, 0.0), (4, 0.6)):
            gain = columns[:, offset] + 1j * columns[:, offset + 1]
            fed = columns[:, offset + 2] + 1j * columns[:, offset + 3]
            self.assertLess(numpy.max(numpy.abs(gain / ideal.path(frequency, vb) - 1)), 0.002)
            self.assertLess(numpy.max(numpy.abs(fed * (1 + ideal.ATTEN_OHM * ideal.element(vb)) - 1)), 0.002)
        with self.assertRaises(model.ModelError) as caught:
            self.block("response", ".param vb_fit=0.6 amp_offset=0.1\n")
        self.assertIn("xdut.xcore.g2", str(caught.exception))

    def test_amplifier_gain(self):
        found = model.printed(self.block("amp"), ["a0_light", "a0_heavy"])
        for value in found.values():
            self.assertAlmostEqual(value / abs(ideal.amplifier(1e3)), 1, delta=1e-4)
        with self.assertRaises(model.ModelError):
            self.block("amp", ".param amp_offset=0.1\n")

    def test_passives(self):
        log = self.block("passives", ".param input_corner=30k follower_ohm=20 follower_henry=2u\n")
        found = model.printed(log, ["r1", "r1_prime", "r2_prime", "f_highpass", "c_ff"])
        self.assertAlmostEqual(found["r1"], ideal.ATTEN_OHM, delta=1)
        self.assertAlmostEqual(found["r1_prime"], 20e3, delta=1)
        self.assertAlmostEqual(found["r2_prime"], 20e3, delta=1)
        self.assertAlmostEqual(found["f_highpass"] / 30e3, 1, delta=0.005)
        self.assertLess(abs(found["c_ff"]), 1e-18)
        frequency, columns = model.read_table(self.folder / "follower.dat", 2, 40)
        impedance = columns[:, 0] + 1j * columns[:, 1]
        s = 2j * math.pi * frequency
        answer = 1 / (1 / (20 + s * 2e-6) + s * 20e-15)          # with the deck's 20 fF of wiring on vref
        self.assertLess(numpy.max(numpy.abs(impedance / answer - 1)), 1e-3)

    def test_feed_forward_capacitor(self):
        cells = (ideal.IDEAL / "ideal_cells.inc").read_text()
        start = cells.index(".subckt forvel_atten")
        end = cells.index(".ends forvel_atten")
        cells = cells[:start] + ".subckt forvel_atten out tap vss\nr1 out tap {atten_ohm}\nc1 out tap 0.4p\n" + cells[end:]
        log = self.block("passives", ".param input_corner=30k\n", cells=cells)
        self.assertAlmostEqual(model.printed(log, ["c_ff"])["c_ff"] / 0.4e-12, 1, delta=0.001)

    def test_tap_lines(self):
        g, c = model.read_tap(self.block("element"))
        for point, value in zip(range(0, 65, 4), g):
            self.assertAlmostEqual(value, ideal.element(point / 64 * ideal.VDD), delta=1e-9)
        self.assertLess(numpy.max(numpy.abs(c)), 1e-18)

    def test_detector_scale_and_decay(self):
        self.block("detector", f".param release={model.RELEASE} detector_tau=10u\n")
        time, columns = model.read_table(self.folder / "detector.dat", 6, 1000)
        scale, decay, rep = model.fit_detector(time, [columns[:, 0:3].T, columns[:, 3:6].T], model.RELEASE)
        self.assertAlmostEqual(scale / 1.18, 1, delta=0.005)
        self.assertAlmostEqual(decay / 10e-6, 1, delta=0.01)
        self.assertAlmostEqual(rep, 0.35 * ideal.VDD + 0.3, delta=1e-6)

if __name__ == "__main__":
    unittest.main()
