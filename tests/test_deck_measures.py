# ------------------------------------------------------------------------
# test_deck_measures.py   known-answer tests of the measurements in the decks
# ------------------------------------------------------------------------

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CIRCUITS = ROOT / "circuits"
IDEAL = ROOT / "tests" / "cases" / "decks"

sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

with open(ROOT / "signoff" / "forvel_blocks.toml", "rb") as file:
    OPTIONS = tomllib.load(file)["spice"]["options"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROBLEM = re.compile(r"(?i)^\s*(error\b|fatal\b|warning from checkvalid)|failed!|simulation\(s\) aborted|"
                     r"timestep too small|undefined parameter|unable to open|no such vector")

# ---------------------------------------------------------------- ideal cells
# The values of ideal_cells.inc and ideal_kit.inc that the answers rest on
VDD         = 1.2
AMP         = {"gain": 1000, "pole1": 100e3, "pole2": 60e6}
ATTEN_OHM   = 10e3
TGATE_OHM   = 100
SLOPE       = 250e-6
SLOPE_P     = 200e-6
RATIO       = 1.25
KNEE        = 0.05
TRAP_HENRY  = 80e-6
RPPD_SHEET  = 260
RHIGH_SHEET = 1620
CMIM_AREA   = 1.5e-3

# Wiring loads that gain1_loop.sp hangs on tap1 and g2
TAP1_WIRE = 12e-15
G2_WIRE   = 6e-15


# ---------------------------------------------------------------- running a deck

def setUpModule():
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH, so no deck can be tested")


class Run:

    def __init__(self, code, log, files):
        self.code, self.log, self.files = code, log, files
        self.values = {}
        for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?![\w(])", log):
            self.values.setdefault(name.lower(), []).append(float(value))
        self.problems = [line.strip() for line in log.split("\n") if PROBLEM.search(line)]

    def value(self, name):
        if name not in self.values:
            raise AssertionError(f"{name} was not printed:\n{self.tail()}")
        return self.values[name][-1]

    def echoed(self, pattern):
        """The numbers of the last echo line that matches."""
        found = re.findall(pattern, self.log)
        if not found:
            raise AssertionError(f"no line matches {pattern!r}:\n{self.tail()}")
        last = found[-1]
        return tuple(map(float, last)) if isinstance(last, tuple) else float(last)

    def tail(self):
        return "\n".join(self.log.strip().split("\n")[-25:])


def place(text, source, target, folder):
    """Copy the files a deck includes. Cell files are left empty, as the sign-off tool drops them."""
    for name in re.findall(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", text):
        origin = (source / name).resolve()
        copy = (target / name).resolve()
        copy.parent.mkdir(parents=True, exist_ok=True)
        if origin.is_relative_to(CIRCUITS):
            copy.write_text(f"* {origin.name}: the ideal cells of the test stand in\n")
        elif copy.is_relative_to(folder) and not copy.exists():
            copy.write_text(origin.read_text())
            place(copy.read_text(), origin.parent, copy.parent, folder)


def simulate(deck, cells=(), cards=(), read=(), **params):
    """Run a bench deck on ideal cells with the sign-off options, and .param lines after its own, so that they win."""
    lines = (BENCHES / deck).read_text().split("\n")
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    includes = [f'.include "{IDEAL / name}"' for name in (*cells, "ideal_cells.inc", "ideal_kit.inc")]
    header = [f".option {OPTIONS}", *includes]
    settings = [f".param vdd={VDD}", *(f".param {name}={value}" for name, value in params.items()), *cards]
    # ngspice can lose a parameter defined twice when it stands last, so spares follow, as in sign-off.
    settings.append(".param " + " ".join(f"spare{index}=0" for index in range(100)))
    text = "\n".join([lines[0], *header, *lines[1:end], *settings, *lines[end:]])

    with tempfile.TemporaryDirectory() as temporary:
        folder = Path(temporary)
        (folder / "benches").mkdir()
        (folder / "benches" / deck).write_text(text)
        place(text, BENCHES, folder / "benches", folder)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder / "benches", env=environment,
                              capture_output=True, text=True, timeout=120)
        written = [folder / "benches" / name for name in read]
        files = {output.name: output.read_text() for output in written if output.exists()}
    return Run(done.returncode, done.stdout + done.stderr, files)


class DeckTest(unittest.TestCase):

    def assertClean(self, run):
        if run.code != 0 or run.problems:
            self.fail(f"exit {run.code}, {run.problems[:3]}\n{run.tail()}")

    def assertFails(self, run, message=None, figures=()):
        """The run must end in an error, and print none of the figures as a stale number."""
        if run.code == 0 and not run.problems:
            self.fail(f"the deck ran to its end without an error\n{run.tail()}")
        if message:
            self.assertIn(message, run.log)
        for name in figures:
            self.assertNotIn(name, run.values, f"{name} printed after the failure")


# ---------------------------------------------------------------- known answers

def amplifier(frequency, gain=AMP["gain"], pole1=AMP["pole1"], pole2=AMP["pole2"]):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def poles(f0, q, gain=AMP["gain"]):
    """Amplifier poles that give a unity-feedback loop its f0 and Q."""
    total, product = f0 / q, f0 * f0 / (1 + gain)
    root = math.sqrt(total * total - 4 * product)
    return {"gain": gain, "pole1": (total - root) / 2, "pole2": (total + root) / 2}


def peaking_db(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def element(vb, slope=SLOPE, slope_p=SLOPE_P, leak=0.0):
    """Conductance of the ideal gain element with vbp set by the ideal servo."""
    goal = VDD - RATIO * vb
    vbp = goal if goal > KNEE else KNEE + 0.1 * (goal - KNEE)
    return slope * vb + slope_p * max(VDD - vbp, 0) + leak


def path(frequency, vb, **amp):
    """out/in of the ideal analog path, a non-inverting stage around the two-pole amplifier."""
    gain = amplifier(frequency, **amp)
    return gain / (1 + gain / (1 + ATTEN_OHM * element(vb)))


def trap(frequency, ohm, centre=10e6):
    """The input's LC trap behind 1 kOhm, a dip of ohm/(1k + ohm) at its centre."""
    omega = 2 * math.pi * frequency
    capacitance = 1 / ((2 * math.pi * centre) ** 2 * TRAP_HENRY)
    branch = ohm + 1j * omega * TRAP_HENRY + 1 / (1j * omega * capacitance)
    return branch / (1e3 + branch)


def coupling(frequency, corner):
    return 1j * frequency / corner / (1 + 1j * frequency / corner)


def solve(function, low, high):
    """The root of a function that changes sign once between low and high."""
    sign = function(low) > 0
    for _ in range(200):
        middle = (low + high) / 2
        if (function(middle) > 0) == sign:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bandwidth(response):
    """The last frequency where |response| falls through 3 dB below its value at 1 MHz."""
    level = abs(response(1e6)) * 10 ** (-3 / 20)
    grid = [10 ** (6 + index / 400) for index in range(1601)]
    above = [frequency for frequency in grid if abs(response(frequency)) > level]
    return solve(lambda frequency: abs(response(frequency)) - level, above[-1], above[-1] * 10 ** (1 / 400))


def overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def loop_gain(frequency, **amp):
    """The loop of gain1_loop.sp at Vb = 0: amplifier, R1 to tap1, TG1 to g2, with the wiring loads."""
    omega = 2 * math.pi * frequency
    gate = 1 / (1j * omega * G2_WIRE)
    branch = TGATE_OHM + gate
    tap = 1 / (1j * omega * TAP1_WIRE + 1 / branch)
    return amplifier(frequency, **amp) * tap / (ATTEN_OHM + tap) * gate / branch


def crossover(**amp):
    """Unity-gain frequency of the loop and its phase margin in degrees."""
    frequency = solve(lambda f: abs(loop_gain(f, **amp)) - 1, 1e5, 2e9)
    return frequency, 180 + math.degrees(cmath.phase(loop_gain(frequency, **amp)))


def amplifier_params(amp):
    return {"amp_gain": amp["gain"], "amp_pole1": amp["pole1"], "amp_pole2": amp["pole2"]}


# ---------------------------------------------------------------- gain1_ac.sp

class Peaking(DeckTest):

    def test_two_pole_peaking_and_bandwidth(self):
        """The input couples through a 28 kHz high-pass, so the gain at 100 kHz is 0.3 dB below that at 1 MHz."""
        for q in (0.9, 2.0):
            amp = poles(100e6, q)
            run = simulate("gain1_ac.sp", input_corner="28k", **amplifier_params(amp))
            self.assertClean(run)
            expected = bandwidth(lambda frequency: path(frequency, 0, **amp) * coupling(frequency, 28e3))
            self.assertAlmostEqual(run.value("peaking_db"), peaking_db(q), delta=0.02 * peaking_db(q))
            self.assertAlmostEqual(run.value("bw_mhz"), expected / 1e6, delta=0.01 * expected / 1e6)

    def test_dip_below_3_db_is_passed_over(self):
        """A 20 dB dip at 10 MHz crosses -3 dB twice on its own; the bandwidth is the last fall."""
        amp = poles(100e6, 0.9)
        run = simulate("gain1_ac.sp", input_trap_ohm=100, **amplifier_params(amp))
        self.assertClean(run)
        expected = bandwidth(lambda frequency: path(frequency, 0, **amp) * trap(frequency, 100))
        self.assertGreater(expected, 50e6)
        self.assertAlmostEqual(run.value("bw_mhz"), expected / 1e6, delta=0.01 * expected / 1e6)

    def test_bandwidth_beyond_sweep_fails(self):
        run = simulate("gain1_ac.sp", amp_pole1="10meg", amp_pole2="1e12")
        self.assertFails(run, figures=["bw_mhz"])


# ---------------------------------------------------------------- gain1_loop.sp

class LoopGain(DeckTest):

    def test_phase_margin_and_crossover(self):
        for amp in ({"gain": 1000, "pole1": 50e3, "pole2": 120e6}, {"gain": 300, "pole1": 200e3, "pole2": 40e6}):
            run = simulate("gain1_loop.sp", **amplifier_params(amp))
            self.assertClean(run)
            frequency, margin = crossover(**amp)
            self.assertAlmostEqual(run.value("phase_margin_deg"), margin, delta=0.5)
            self.assertAlmostEqual(run.value("crossover_mhz"), frequency / 1e6, delta=0.01 * frequency / 1e6)
            self.assertAlmostEqual(run.value("loop_dc_db"), 20 * math.log10(abs(loop_gain(1e5, **amp))), delta=0.05)

    def test_loop_below_0_db_fails(self):
        run = simulate("gain1_loop.sp", amp_gain=0.5)
        self.assertFails(run, figures=["phase_margin_deg", "crossover_mhz"])


# ---------------------------------------------------------------- bw_gain4.sp, offset.sp, thd.sp

BRACKET = rf"vb for gain \S+: ({NUMBER}) to ({NUMBER}) V"
RESOLUTION = 1.32 / 2 ** 16


def vb_for(target, **amp):
    return solve(lambda vb: abs(path(1e6, vb, **amp)) - target, 0, 0.9)


class BisectionTest(DeckTest):

    def assertBracket(self, run, vb):
        """The last step of the search must hold the known Vb, and be one 16-step resolution wide."""
        low, high = run.echoed(BRACKET)
        self.assertAlmostEqual(high - low, RESOLUTION, delta=0.05 * RESOLUTION)
        self.assertGreaterEqual(vb, low - 1e-6)
        self.assertLessEqual(vb, high + 1e-6)
        return (low + high) / 2


class Bisection(BisectionTest):

    def test_vb_and_bandwidth_at_gain_4(self):
        for amp in (AMP, {"gain": 3000, "pole1": 20e3, "pole2": 150e6}):
            run = simulate("bw_gain4.sp", **amplifier_params(amp))
            self.assertClean(run)
            vb = self.assertBracket(run, vb_for(4, **amp))
            expected = bandwidth(lambda frequency: path(frequency, vb, **amp))
            self.assertAlmostEqual(run.value("bw_mhz"), expected / 1e6, delta=0.01 * expected / 1e6)

    def test_gain_4_out_of_reach_fails(self):
        run = simulate("bw_gain4.sp", element_slope="50u", element_slope_p="40u")
        self.assertFails(run, "gain 4 not reached", ["bw_mhz"])

    def test_gain_above_4_at_every_vb_fails(self):
        run = simulate("bw_gain4.sp", element_leak="400u")
        self.assertFails(run, "gain 4 not reached", ["bw_mhz"])


class Offset(BisectionTest):

    def test_offset_at_the_found_vb(self):
        for target, offset in ((4, 2e-3), (2.5, -3e-3)):
            run = simulate("offset.sp", gain_target=target, amp_offset=offset)
            self.assertClean(run)
            vb = self.assertBracket(run, vb_for(target))
            beta = 1 / (1 + ATTEN_OHM * element(vb))
            expected = 1000 * offset * AMP["gain"] / (1 + AMP["gain"] * beta)
            self.assertAlmostEqual(run.value("offset_mv"), expected, delta=0.005 * abs(expected))
            beta = 1 / (1 + ATTEN_OHM * element(VDD))
            expected = 1000 * offset * AMP["gain"] / (1 + AMP["gain"] * beta)
            self.assertAlmostEqual(run.value("offset_max_gain_mv"), expected, delta=0.005 * abs(expected))

    def test_gain_out_of_reach_fails(self):
        run = simulate("offset.sp", gain_target=8, amp_offset="2m")
        self.assertFails(run, "gain 8 not reached", ["offset_mv", "offset_max_gain_mv"])

    def test_missing_vref_node_fails(self):
        run = simulate("offset.sp", cells=["unnamed_vref.inc"], amp_offset="2m")
        self.assertFails(run, figures=["offset_mv"])


PASS = rf"pass (\d+) to \S+: input ({NUMBER}) V, output ({NUMBER}) Vpp"


def fundamental(amplitude, cubic=0.0):
    return amplitude + 0.75 * cubic * amplitude ** 3


class LevelAndGain(BisectionTest):

    def written(self, run):
        """End time of thd.dat and the peak of v(in) over its last microsecond."""
        rows = [list(map(float, line.split())) for line in run.files["thd.dat"].strip().split("\n")]
        stop = rows[-1][0]
        return stop, max(abs(row[3]) for row in rows if row[2] > stop - 1e-6)

    def test_gain_2_at_200_mvpp(self):
        run = simulate("thd.sp", read=["thd.dat"])
        self.assertClean(run)
        self.assertBracket(run, vb_for(2))
        index, amplitude, output = run.echoed(PASS)
        stop, written = self.written(run)
        self.assertGreaterEqual(index, 1)
        self.assertAlmostEqual(stop, 9e-6, delta=1e-9)
        self.assertAlmostEqual(output, 0.2, delta=0.002)
        self.assertAlmostEqual(output, 4 * amplitude, delta=0.002 * output)
        self.assertAlmostEqual(written, amplitude, delta=0.002 * amplitude)

    def test_level_rescaled_for_a_gain_that_rises_with_level(self):
        """A cubic term lifts the first pass 5 % high; the second lands inside 1 %."""
        cubic, level, target = 0.05 / (0.75 * 0.125 ** 2), 0.5, 2
        run = simulate("thd.sp", read=["thd.dat"], vout_pp=level, gain_target=target, input_cubic=cubic)
        self.assertClean(run)
        gain = abs(path(1e6, self.assertBracket(run, vb_for(target))))
        first = level / (2 * gain)
        second = first * level / (2 * gain * fundamental(first, cubic))
        index, amplitude, output = run.echoed(PASS)
        self.assertEqual(index, 1)
        self.assertAlmostEqual(amplitude, second, delta=0.002 * second)
        self.assertAlmostEqual(output, 2 * gain * fundamental(amplitude, cubic), delta=0.002 * output)
        self.assertAlmostEqual(self.written(run)[1], amplitude, delta=0.005 * amplitude)

    def test_gain_1_holds_vb_at_0(self):
        run = simulate("thd.sp", gain_target=1)
        self.assertClean(run)
        low, high, gain = run.echoed(rf"vb for gain 1: ({NUMBER}) to ({NUMBER}) V, gain ({NUMBER})")
        self.assertEqual((low, high), (0, 0))
        self.assertAlmostEqual(gain, abs(path(1e6, 0)), delta=1e-4)

    def test_gain_below_1_fails(self):
        self.assertFails(simulate("thd.sp", gain_target=0.5), "is below 1")

    def test_gain_out_of_reach_fails(self):
        self.assertFails(simulate("thd.sp", gain_target=8), "gain 8 not reached")

    def test_level_out_of_reach_fails(self):
        run = simulate("thd.sp", vout_pp=0.5, input_limit=0.05)
        self.assertFails(run, "output level 0.5 Vpp not reached")


# ---------------------------------------------------------------- gain1_swing.sp

def follower_settling_ns(amp, band=0.01):
    """1 % settling time of the ideal amplifier at unity feedback, from its closed-loop pole pair."""
    total = 2 * math.pi * (amp["pole1"] + amp["pole2"])
    natural = 2 * math.pi * math.sqrt(amp["pole1"] * amp["pole2"] * (1 + amp["gain"]))
    zeta = total / (2 * natural)
    root = math.sqrt(1 - zeta * zeta)
    last = 0.0
    for index in range(200000):
        after = index * 1e-12
        decay = math.exp(-zeta * natural * after)
        error = decay * (math.cos(root * natural * after) + zeta / root * math.sin(root * natural * after))
        if abs(error) > band:
            last = after
    return 1e9 * last


class Swing(DeckTest):

    def measured(self, run, step):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "gain1_swing.dat").write_text(run.files["gain1_swing.dat"])
            return measure.gain1_swing(Path(folder), step)

    def test_settling_of_a_pole_pair(self):
        """A 30 kHz input high-pass, held flat by the ramps, and an offset that the check lets through."""
        for f0, q, offset, step in ((20e6, 0.7, "30m", 0.6), (40e6, 0.55, "-30m", 0.3)):
            amp = poles(f0, q)
            run = simulate("gain1_swing.sp", read=["gain1_swing.dat"], input_corner="30k", amp_offset=offset,
                           vout_step=step, **amplifier_params(amp))
            self.assertClean(run)
            tau = run.echoed(rf"input time constant ({NUMBER}) s")
            self.assertAlmostEqual(tau, 1 / (2 * math.pi * 30e3), delta=1e-3 * tau)
            figures = self.measured(run, step)
            expected = follower_settling_ns(amp)
            self.assertAlmostEqual(figures["settle_down_ns"], expected, delta=0.3)
            self.assertAlmostEqual(figures["settle_up_ns"], expected, delta=0.3)
            self.assertAlmostEqual(figures["step_down_mv"], 1000 * step, delta=step * 2)

    def test_pair_off_mid_rail_fails(self):
        for offset in ("80m", "-80m"):
            run = simulate("gain1_swing.sp", read=["gain1_swing.dat"], amp_offset=offset)
            self.assertFails(run, "false operating point")
            self.assertNotIn("gain1_swing.dat", run.files)

    def test_gain_above_1_fails(self):
        run = simulate("gain1_swing.sp", read=["gain1_swing.dat"], element_leak="200u")
        self.assertFails(run, "is not a gain-1 setting")
        self.assertNotIn("gain1_swing.dat", run.files)


# ---------------------------------------------------------------- vref_step.sp

def follower_loads(frequency):
    """Admittance of what vref_step.sp hangs on vref: element fully on behind R1, gain-2 divider, input biases."""
    omega = 2 * math.pi * frequency
    element_branch = RPPD_SHEET * 38.7 + 1 / ((SLOPE + SLOPE_P) * VDD)
    divider = 2 * RPPD_SHEET * 77.6
    bias = RHIGH_SHEET * 216 / 0.5 + 1 / (1j * omega * CMIM_AREA * 73e-6 * 73e-6) + 50 if omega else math.inf
    return 1 / element_branch + 1 / divider + 2 / bias + 1j * omega * 20e-15


class FollowerStep(DeckTest):

    def test_overshoot_impedance_and_offset(self):
        for zeta, ohm, henry, offset in ((0.35, 50, 8e-6, 5e-3), (0.6, 20, 1e-12, -8e-3)):
            run = simulate("vref_step.sp", follower_zeta=zeta, follower_ohm=ohm, follower_henry=henry,
                           follower_offset=offset)
            self.assertClean(run)
            output = ohm + 2j * math.pi * 1e6 * henry
            zout = abs(1 / (1 / output + follower_loads(1e6)))
            self.assertAlmostEqual(run.value("overshoot_pct"), overshoot_pct(zeta), delta=0.3)
            self.assertAlmostEqual(run.value("zout_ohm"), zout, delta=0.002 * zout)
            divided = offset / (1 + ohm * follower_loads(0).real)
            self.assertAlmostEqual(run.value("offset_mv"), 1000 * divided, delta=0.01)

    def test_offset_beyond_50_mv_fails(self):
        run = simulate("vref_step.sp", follower_offset="80m")
        self.assertFails(run, "operating point failed", ["overshoot_pct", "zout_ohm", "offset_mv"])

    def test_inverted_step_fails(self):
        run = simulate("vref_step.sp", follower_gain=-1)
        self.assertFails(run, "step not measured", ["overshoot_pct", "zout_ohm", "offset_mv"])

    def test_slow_follower_reads_true_or_fails(self):
        """A 300 kHz follower is still rising at 1.3 us, where its true overshoot is 20.5 %."""
        run = simulate("vref_step.sp", follower_freq="300k", follower_zeta=0.45)
        if run.code == 0 and not run.problems:
            self.assertAlmostEqual(run.value("overshoot_pct"), overshoot_pct(0.45), delta=0.3)


# ---------------------------------------------------------------- balance_step.sp

R1_SAMPLE = RPPD_SHEET * 38.7
TARGETS = (1.003, 1.01, 1.03, 1.1, 2, 3)
SETTING = rf"gain ({NUMBER}) at vb ({NUMBER}) V: vbp"


class BalanceStep(DeckTest):

    def settings(self, slope):
        return [(target - 1) / (R1_SAMPLE * slope) for target in TARGETS]

    def test_vb_at_each_gain(self):
        run = simulate("balance_step.sp", balance_offset="1m")
        self.assertClean(run)
        found = dict(re.findall(SETTING, run.log))
        for target, vb in zip(TARGETS, self.settings(SLOPE + SLOPE_P * RATIO)):
            self.assertAlmostEqual(float(found[str(target)]), vb, delta=1e-4 * vb)
        mid, imbalance = run.echoed(rf"gain 3 at vb {NUMBER} V: vbp {NUMBER} V, midpoint minus vref ({NUMBER}) mV, "
                                    rf"replica PMOS/NMOS conductance ({NUMBER}) % off")
        self.assertAlmostEqual(mid, 1.0, delta=1e-3)
        self.assertAlmostEqual(imbalance, 100 * (29 / 31 - 1), delta=0.01)

    def test_worst_overshoot_in_both_orders(self):
        """Damping rising and then falling with Vb. In the second case the setting at the rail
        rings most, but it moves vbp too little to count."""
        for zeta, slope in ((0.3, 0.5), (0.5, -0.35)):
            run = simulate("balance_step.sp", balance_zeta=zeta, balance_zeta_slope=slope)
            self.assertClean(run)
            counted = [overshoot_pct(zeta + slope * vb) for vb in self.settings(SLOPE + SLOPE_P * RATIO)]
            self.assertAlmostEqual(run.value("overshoot_pct"), max(counted), delta=0.3)
            self.assertIn("held near the rail", run.log)

    def test_falling_vbp(self):
        """vbp rises with Vb here, so every step falls, the one at the rail included."""
        run = simulate("balance_step.sp", balance_top=0.1, balance_ratio=-0.5, element_slope="500u",
                       element_slope_p=0, balance_zeta=0.45, balance_zeta_slope=-0.25)
        self.assertClean(run)
        counted = [overshoot_pct(0.45 - 0.25 * vb) for vb in (*self.settings(500e-6), VDD)]
        self.assertAlmostEqual(run.value("overshoot_pct"), max(counted), delta=0.5)
        self.assertNotIn("held near the rail", run.log)

    def test_element_on_at_vb_0_fails(self):
        run = simulate("balance_step.sp", element_leak="1u")
        self.assertFails(run, "the gain element is not off", ["overshoot_pct"])

    def test_gain_3_out_of_reach_fails(self):
        run = simulate("balance_step.sp", element_slope="50u", element_slope_p="40u")
        self.assertFails(run, "gain 3 not reached", ["overshoot_pct"])

    def test_ringing_servo_fails(self):
        run = simulate("balance_step.sp", balance_zeta=0.02, balance_freq="170k")
        self.assertFails(run, "vbp has not settled", ["overshoot_pct"])

    def test_ringing_servo_at_200_khz_fails(self):
        run = simulate("balance_step.sp", balance_zeta=0.02, balance_freq="200k")
        self.assertFails(run, "vbp has not settled", ["overshoot_pct"])

    def test_servo_that_never_moves_fails(self):
        """vbp moves 0.1 mV for every 10 mV step of Vb, so no setting is counted."""
        run = simulate("balance_step.sp", balance_ratio=0.01, element_slope="500u")
        self.assertFails(run, figures=["overshoot_pct"])


# ---------------------------------------------------------------- detector.sp

SCALE = 1.18


class Detector(DeckTest):

    def test_reading_error_at_two_amplitudes(self):
        for vout_pp in (0.2, 0.5):
            for slope, offset, tau in ((1 / SCALE, 3e-3, 30e-6), (0.8, -2e-3, 20e-6)):
                run = simulate("detector.sp", vout_pp=vout_pp, detector_slope=slope, detector_offset=offset,
                               detector_tau=tau)
                self.assertClean(run)
                amplitude = vout_pp / 2
                expected = 100 * (SCALE * (slope * amplitude + offset) / amplitude - 1)
                self.assertAlmostEqual(run.value("amplitude_mv"), 1000 * amplitude, delta=1e-3 * 1000 * amplitude)
                self.assertAlmostEqual(run.value("reading_error_pct"), expected, delta=0.05)
                self.assertAlmostEqual(run.value("hold_tau_us"), tau * 1e6, delta=0.01 * tau * 1e6)

    def test_no_signal_fails(self):
        run = simulate("detector.sp", vout_pp=0)
        self.assertFails(run, "no signal", ["reading_error_pct"])

    def test_unsettled_hold_fails(self):
        run = simulate("detector.sp", detector_tau="60u")
        self.assertFails(run, "det still moving", ["reading_error_pct"])

    def test_undriven_rep_fails(self):
        run = simulate("detector.sp", detector_rep=0)
        self.assertFails(run, "a reading was not measured", ["reading_error_pct"])

    def test_window_outside_run_fails(self):
        """ngspice gives 0, not a failed measure, for the 140-144 us window of a 120 us run."""
        run = simulate("detector.sp", cards=[".csparam tstop = 120u"])
        self.assertFails(run, "the settling windows were not measured", ["reading_error_pct"])


# ---------------------------------------------------------------- operating point guard
# Every deck that reads a gain fails when g1 or g2 of the core lies more than
# 50 mV from vref. top_test carries the same guard but needs the serial
# port's cosimulation, which these ideal runs leave out, so it is not run here.
GUARDED = {"gain_max.sp": "gain", "gain1_ac.sp": "peaking_db", "gain1_step.sp": None,
           "bw_gain4.sp": "bw_mhz", "gain2_mc.sp": "error_pct", "thd.sp": None, "offset.sp": "offset_mv",
           "gain_sweep.sp": None, "stability_sweep.sp": None, "noise.sp": "out_noise_gain1_uv",
           "psrr.sp": "psrr_gain1_100k_db", "powerup.sp": None, "gain1_loop.sp": "phase_margin_deg",
           "gain1_swing.sp": None}


class OperatingPoint(DeckTest):

    def test_false_bias_on_g1_fails(self):
        for deck, figure in GUARDED.items():
            with self.subTest(deck=deck):
                run = simulate(deck, cells=["false_bias.inc"])
                self.assertFails(run, "false operating point", [figure] if figure else [])

    def test_offset_on_g2_at_the_limit(self):
        for offset, fails in ((0.04, False), (0.06, True), (-0.06, True)):
            with self.subTest(offset=offset):
                run = simulate("gain_max.sp", amp_offset=offset)
                if fails:
                    self.assertFails(run, "false operating point", ["gain"])
                else:
                    self.assertClean(run)
                    self.assertIn("gain", run.values)


if __name__ == "__main__":
    unittest.main()
