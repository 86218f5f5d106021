# ------------------------------------------------------------------------
# test_logic_bench.py   serial port benches against broken RTL
# ------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
BENCH  = ROOT / "scripts" / "logic_bench.py"
RESET  = ROOT / "scripts" / "logic_reset.py"
BROKEN = ROOT / "tests" / "cases" / "broken_rtl"
FAULTS = ROOT / "tests" / "faults"
TYPICAL = ROOT / "model" / "forvel_typical.par"

# Broken copies that the reset test must catch as well
RESET_CAUGHT = {"reset_at_csn_rise"}

# Broken copies that leave a wrong register at an analog check
ANALOG_CAUGHT = {"key_bit_off", "reset_at_csn_rise", "start_flags_unknown"}

ANALOG_LINE = re.compile(r"^FAIL .*: (out carries|atb |detector reads)", re.MULTILINE)
GAIN2_LINE  = re.compile(r"^FAIL .*: out carries .* expected 2 within", re.MULTILINE)


def run(script, *arguments, env=None):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600, env=env)


def figure(result, name):
    """The figure that a runner printed, or None when it failed."""
    if result.returncode != 0:
        return None
    name_part, _, value = result.stdout.strip().partition(" = ")
    return int(value) if name_part == name else None


class BrokenCopy:
    """rtl/ copied to a temporary folder and patched."""

    def __init__(self, patch):
        self.folder = tempfile.TemporaryDirectory(prefix="broken_rtl_")
        shutil.copytree(ROOT / "rtl", Path(self.folder.name) / "rtl")
        applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=self.folder.name,
                                 capture_output=True, text=True)
        if applied.returncode != 0:
            raise RuntimeError(f"{patch.name} does not apply\n{applied.stdout}{applied.stderr}")
        self.rtl = Path(self.folder.name) / "rtl" / "forvel_ctl.sv"

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.folder.cleanup()


# ---------------------------------------------------------------- the RTL itself
class Clean(unittest.TestCase):

    def test_logic_bench_passes(self):
        result = run(BENCH)
        self.assertEqual(figure(result, "failures"), 0, result.stderr)

    def test_reset_test_passes(self):
        result = run(RESET)
        self.assertEqual(figure(result, "unknown_outputs"), 0, result.stderr)


# ---------------------------------------------------------------- broken copies
class Broken(unittest.TestCase):

    def caught(self, patch):
        with BrokenCopy(patch) as copy:
            result = run(BENCH, "--rtl", copy.rtl)
            failures = figure(result, "failures")
            self.assertIsNotNone(failures, result.stderr)
            self.assertGreater(failures, 0, f"{patch.name} passes the logic bench")
            if patch.stem in ANALOG_CAUGHT:
                self.assertRegex(result.stderr, ANALOG_LINE, f"{patch.name} passes the analog checks")
            if patch.stem in RESET_CAUGHT:
                result = run(RESET, "--rtl", copy.rtl)
                unknown = figure(result, "unknown_outputs")
                self.assertIsNotNone(unknown, result.stderr)
                self.assertGreater(unknown, 0, f"{patch.name} passes the reset test")

    def test_every_patch_is_a_deliberate_bug(self):
        patches = sorted(BROKEN.glob("*.patch")) + sorted(FAULTS.glob("ctl_*.patch"))
        self.assertGreaterEqual(len(patches), 4)
        for patch in patches:
            with self.subTest(patch=patch.name):
                self.assertTrue(patch.read_text().startswith("Deliberate test bug"))

    def test_key_bit_off(self):
        self.caught(BROKEN / "key_bit_off.patch")

    def test_counter_wraps(self):
        self.caught(BROKEN / "counter_wraps.patch")

    def test_cut_frame_loads(self):
        self.caught(BROKEN / "cut_frame_loads.patch")

    def test_count_at_least_eight(self):
        self.caught(BROKEN / "count_at_least_eight.patch")

    def test_reset_at_csn_rise(self):
        self.caught(BROKEN / "reset_at_csn_rise.patch")

    def test_start_flags_unknown(self):
        self.caught(BROKEN / "start_flags_unknown.patch")

    def test_planted_fault(self):
        self.caught(FAULTS / "ctl_load_on_eighth_edge.patch")

    def test_every_broken_copy_has_a_test(self):
        tested = {name[len("test_"):] for name in dir(self) if name.startswith("test_")}
        for patch in BROKEN.glob("*.patch"):
            self.assertIn(patch.stem, tested)


# ---------------------------------------------------------------- model parameters
class Parameters(unittest.TestCase):

    def test_gain2_divider_off(self):
        lines = []
        for line in TYPICAL.read_text().splitlines():
            name, _, value = line.partition(" ")
            lines.append(f"r1_prime {1.3 * float(value):.9e}" if name == "r1_prime" else line)
        with tempfile.TemporaryDirectory() as folder:
            parameters = Path(folder) / "divider_off.par"
            parameters.write_text("\n".join(lines) + "\n")
            result = run(BENCH, "--parameters", parameters)
        failures = figure(result, "failures")
        self.assertIsNotNone(failures, result.stderr)
        self.assertGreater(failures, 0, "a gain-2 divider 30 % off passes the logic bench")
        failed = [line for line in result.stderr.splitlines() if line.startswith("FAIL")]
        self.assertEqual(len(failed), failures)
        for line in failed:
            self.assertRegex(line, GAIN2_LINE)


# ---------------------------------------------------------------- runner
class Runner(unittest.TestCase):
    """A bench that can't run or prints no readable figure must fail the runner."""

    def bench(self, folder, name, body):
        path = Path(folder) / f"{name}.sv"
        path.write_text(f"module {name};\n    initial begin\n{body}\n    end\nendmodule\n")
        return path

    def expect_error(self, *arguments, env=None):
        result = run(BENCH, *arguments, env=env)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("failures", result.stdout)
        return result

    def test_garbled_figures(self):
        outputs = {
            "no_figure_tb":     '$display("all checks passed");',
            "words_tb":         '$display("failures = none");',
            "negative_tb":      '$display("failures = -1");',
            "two_figures_tb":   '$display("failures = 0"); $display("failures = 0");',
            "no_spaces_tb":     '$display("failures=0");',
            "cut_tb":           '$write("failures = ");',
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, body in outputs.items():
                with self.subTest(bench=name):
                    self.expect_error("--bench", self.bench(folder, name, body + " $finish(0);"))

    def test_no_output(self):
        with tempfile.TemporaryDirectory() as folder:
            self.expect_error("--bench", self.bench(folder, "silent_tb", "$finish(0);"))

    def test_crash(self):
        with tempfile.TemporaryDirectory() as folder:
            body = '$display("failures = 0"); $fatal(1, "stopped");'
            self.expect_error("--bench", self.bench(folder, "fatal_tb", body))

    def test_error_reported_with_exit_code_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            body = '$error("check failed"); $display("failures = 0"); $finish(0);'
            self.expect_error("--bench", self.bench(folder, "error_tb", body))

    def test_timeout(self):
        with tempfile.TemporaryDirectory() as folder:
            body = "forever #1;"
            self.expect_error("--bench", self.bench(folder, "endless_tb", body), "--timeout", 2)

    def test_compile_error(self):
        with tempfile.TemporaryDirectory() as folder:
            rtl = Path(folder) / "forvel_ctl.sv"
            rtl.write_text((ROOT / "rtl" / "forvel_ctl.sv").read_text().replace("endmodule", ""))
            self.expect_error("--rtl", rtl)

    def test_missing_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            self.expect_error("--bench", Path(folder) / "absent_tb.sv")

    def test_missing_model(self):
        with tempfile.TemporaryDirectory() as folder:
            self.expect_error("--model", Path(folder) / "forvel_model.sv")

    def test_missing_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            self.expect_error("--parameters", Path(folder) / "forvel_typical.par")

    def test_model_stops(self):
        with tempfile.TemporaryDirectory() as folder:
            parameters = Path(folder) / "short.par"
            parameters.write_text("".join(TYPICAL.read_text().splitlines(keepends=True)[:-1]))
            result = self.expect_error("--parameters", parameters)
            self.assertIn("31 of the 32 parameters", result.stderr)

    def test_missing_simulator(self):
        with tempfile.TemporaryDirectory() as folder:
            self.expect_error(env={**os.environ, "PATH": folder})


if __name__ == "__main__":
    unittest.main()
