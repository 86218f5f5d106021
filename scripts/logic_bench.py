#!/usr/bin/env python3
# ------------------------------------------------------------------------
# logic_bench.py   serial port testbench in Icarus with the model, failure count
# ------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

RTL        = Path("rtl/forvel_ctl.sv")
BENCH      = Path("benches/logic/forvel_ctl_tb.sv")
MODEL      = Path("model/forvel_model.sv")
PARAMETERS = Path("model/forvel_typical.par")
FIGURE     = "failures"
TIMEOUT    = 300     # s, wall clock of each tool


class BenchError(Exception):
    pass


def tool(name, arguments, folder, timeout):
    try:
        return subprocess.run([name, *arguments], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} timed out after {timeout} s")


def simulate(rtl, bench, folder, timeout, model=None, parameters=None):
    """Compile and run the bench, whose top module is named as its file, and return its output.
    The model, if given, is compiled with it and reads the parameter file."""
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            raise BenchError(f"{name} not found")
    sources = [rtl, bench] if model is None else [rtl, model, bench]
    for path in sources if parameters is None else [*sources, parameters]:
        if not path.is_file():
            raise BenchError(f"{path} not found")

    folder = folder.resolve()
    program = folder / f"{bench.stem}.vvp"
    program.unlink(missing_ok=True)
    built = tool("iverilog", ["-g2012", "-Wall", "-s", bench.stem, "-o", str(program),
                              *(str(source.resolve()) for source in sources)], folder, timeout)
    if built.returncode != 0 or not program.is_file():
        raise BenchError(f"compilation failed\n{built.stdout}{built.stderr}")

    plusargs = [] if parameters is None else [f"+forvel_parameters={parameters.resolve()}"]
    run = tool("vvp", ["-n", str(program), *plusargs], folder, timeout)
    (folder / f"{bench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"simulation failed with exit code {run.returncode}\n{run.stdout}{run.stderr}")

    # vvp reports its own run-time errors, and $error, with exit code 0.
    if run.stderr.strip() or re.search(r"^(ERROR|FATAL):", run.stdout, re.MULTILINE):
        raise BenchError(f"simulation reported errors\n{run.stdout}{run.stderr}")
    return run.stdout


def figure(output, name):
    """The one line 'name = N' of the output, as an integer."""
    lines = [line for line in output.splitlines() if line.split("=")[0].strip() == name]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name} in the output, not one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
    if match is None:
        raise BenchError(f"unreadable figure line: {lines[0]!r}")
    return int(match.group(1))


def main(bench=BENCH, name=FIGURE, about="Run the serial port testbench and print its failure count.",
         model=None, parameters=None):
    parser = argparse.ArgumentParser(description=about)
    parser.add_argument("--rtl", type=Path, default=RTL, help="the forvel_ctl source")
    parser.add_argument("--bench", type=Path, default=bench, help="the testbench, top module named as the file")
    if model is not None:
        parser.add_argument("--model", type=Path, default=model, help="the real-number model of the analog path")
        parser.add_argument("--parameters", type=Path, default=parameters, help="the model's parameter file")
    parser.add_argument("--work", type=Path, help="build folder (default: a fresh temporary one)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds for each tool")
    args = parser.parse_args()
    analog = {} if model is None else {"model": args.model, "parameters": args.parameters}

    try:
        if args.work is None:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                output = simulate(args.rtl, args.bench, Path(folder), args.timeout, **analog)
        else:
            args.work.mkdir(parents=True, exist_ok=True)
            output = simulate(args.rtl, args.bench, args.work, args.timeout, **analog)
        value = figure(output, name)
    except (BenchError, OSError) as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        return 1

    # Lines of failed checks go to stderr, so that only the figure is read.
    for line in output.splitlines():
        if line.strip() and line.split("=")[0].strip() != name:
            print(line, file=sys.stderr)
    print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(model=MODEL, parameters=PARAMETERS))
