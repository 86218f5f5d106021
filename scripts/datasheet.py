#!/usr/bin/env python3
# ------------------------------------------------------------------------
# datasheet.py   datasheet from the sign-off runs and the plots
# ------------------------------------------------------------------------

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

LOCKED  = tomllib.loads((ROOT / "signoff" / "forvel.limits.toml").read_text())
CORNERS = [corner["name"] for corner in LOCKED["corner"]]
SUPPLY  = {corner["name"]: corner["vdd"] for corner in LOCKED["corner"]}
CORE    = ["gain_max", "bw_gain4", "peaking_gain1", "overshoot_gain1", "gain_max_stretch", "bw_gain1_stretch"]
LEVELS  = ["0.2", "0.3", "0.4", "0.5"]


class DatasheetError(RuntimeError):
    pass


# ---------------------------------------------------------------- sign-off results
def values(path):
    """{(row, where): (value, unit, netlist)} from a values.csv that signoff leaves."""
    if not path.exists():
        raise DatasheetError(f"missing {path}: run the sign-off first")
    table = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            table[(line["row"], line["where"])] = (float(line["value"]), line["unit"], line["netlist"])
    if not table:
        raise DatasheetError(f"{path} holds no value")
    return table


def report(path):
    if not path.exists():
        raise DatasheetError(f"missing {path}")
    return json.loads(path.read_text())


def limits():
    """Rows of the locked and own limits of forvel.toml and the files it includes, in the order written."""
    top = tomllib.loads((ROOT / "signoff" / "forvel.toml").read_text())
    rows = []
    for name in [*top.get("include", []), "signoff/forvel.toml"]:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def benches():
    """{bench: its [[bench]] table} over the project's configuration files."""
    found = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        for bench in tomllib.loads(path.read_text()).get("bench", []):
            found[bench["name"]] = bench
    return found


# Command benches simulate no netlist of their own that names the core.
COMMAND_KIND = {"model": "model against extracted core", "logic_bench": "RTL", "logic_reset": "RTL",
                "logic_flow": "routed gates"}


def simulated(runs, config, bench, table):
    """What a bench simulated, read from the netlists of its run: the drawn
    core as extracted (its devices carry pre_layout=0) or schematics only."""
    if "command" in table.get(bench, {}):
        if bench not in COMMAND_KIND:
            raise DatasheetError(f"no label for the command bench {bench}")
        return COMMAND_KIND[bench]
    folders = sorted((runs / config / "spec" / bench).glob("*"))
    netlists = [folder / "cells.spice" for folder in folders if (folder / "cells.spice").exists()]
    if not netlists:
        raise DatasheetError(f"no netlist of the {bench} runs in {runs / config}")
    texts = [path.read_text() for path in netlists]
    if all("pre_layout=0" in text for text in texts):
        return "extracted core"
    if not any("pre_layout=0" in text for text in texts):
        return "schematic"
    raise DatasheetError(f"the {bench} runs in {runs / config} mix extracted and schematic cores")


def bound(row):
    parts = [f"{row[key]} {key}" for key in ("min", "max") if key in row]
    if row.get("stretch") and not parts:
        return "reported"
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def cell(table, row, corner):
    matches = [value for (name, where), value in table.items() if name == row and where.startswith(corner)]
    if not matches:
        return None
    numbers = [value[0] for value in matches]
    return numbers[0] if len(numbers) == 1 else (min(numbers), max(numbers))


def text(value):
    if value is None:
        return "--"
    if isinstance(value, tuple):
        return f"{value[0]:.3g} to {value[1]:.3g}"
    return f"{value:.3g}"


def grid(header, rows):
    widths = [max(len(str(line[index])) for line in [header] + rows) for index in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule, "| " + " | ".join(str(item).ljust(width) for item, width in zip(header, widths)) + " |",
             rule.replace("-", "=")]
    for line in rows:
        lines += ["| " + " | ".join(str(item).ljust(width) for item, width in zip(line, widths)) + " |", rule]
    return "\n".join(lines)


# ---------------------------------------------------------------- plots
def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


SWEEP = r"vb (\S+) V: gain at 1 MHz (\S+), bandwidth (\S+) Hz"
NOISE = r"vb (\S+) V: output noise (\S+) uV rms, input-referred (\S+) uV rms"


def summary(folder, pattern):
    """Columns of the summary lines that a Vb sweep deck echoes."""
    found = re.findall(pattern, (folder / "run.log").read_text())
    if not found:
        raise DatasheetError(f"{folder} holds no Vb sweep")
    return numpy.array(found, dtype=float)


def plot_corners(sims, output):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        table = summary(sims / "gain_sweep" / "spec" / "gain_sweep" / corner, SWEEP)
        table = table[table[:, 0] <= SUPPLY[corner] + 1e-6]
        axis.plot(table[:, 0], table[:, 1], "o-", markersize=3, label=corner)
    axis.axhline(4, color="gray", linewidth=0.6, linestyle="--")
    axis.set_xlabel("Vb (V), up to the corner's supply")
    axis.set_ylabel("gain at 1 MHz")
    axis.set_ylim(0.8, 10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, output)


def plot_step(runs, output):
    """Step at gain 1 against the settled line that the overshoot figure uses."""
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        time, wave = measure.read_wrdata(runs / "forvel" / "spec" / "gain1_step" / corner / "gain1_step.dat", ["out"])
        out = wave["out"]
        level = measure.average(time, out, *measure.GAIN1_STEP["before"])
        settled = measure.settled_line(time, out, measure.GAIN1_STEP["settle"], time)
        axis.plot(time * 1e9, (out - level) / (settled - level), linewidth=1, label=corner)
    axis.set_xlim(80, 300)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("output step over its settled line")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, output)


def run_folder(folder, corner, level, name):
    found = sorted(folder.glob(f"{corner}_*vout_pp_{level}*/{name}"))
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} runs of {corner} at {level} Vpp in {folder}")
    return found[0].read_text()


def plot_levels(sims, output):
    figure, (distortion, detector) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in ("typical", "slow_cold"):
        levels, thd = [], []
        for level in LEVELS:
            log = run_folder(sims / "thd" / "spec" / "thd", corner, level, "post.log")
            found = re.findall(r"^thd_dbc = (\S+)", log, re.M)
            if not found:
                raise DatasheetError(f"the THD run of {corner} at {level} Vpp printed no thd_dbc")
            levels.append(float(level))
            thd.append(float(found[-1]))
        distortion.plot(levels, thd, "o-", markersize=3, label=corner)
    distortion.axhline(-30, color="gray", linewidth=0.6, linestyle="--")
    distortion.set_xlabel("output (Vpp)")
    distortion.set_ylabel("THD at gain 2, 1.08 V (dBc)")
    distortion.grid(True, linewidth=0.3)
    distortion.legend(fontsize=7)

    levels, error = [], []
    for level in LEVELS:
        log = run_folder(sims / "detector" / "spec" / "detector", "typical", level, "run.log")
        found = re.findall(r"^reading_error_pct = (\S+)", log, re.M)
        if not found:
            raise DatasheetError(f"the detector run at {level} Vpp printed no reading_error_pct")
        levels.append(float(level))
        error.append(float(found[-1]))
    detector.plot(levels, error, "o-", markersize=3, label="typical")
    for limit in (-10, 10):
        detector.axhline(limit, color="gray", linewidth=0.6, linestyle="--")
    detector.set_xlabel("output (Vpp)")
    detector.set_ylabel("detector reading error (%)")
    detector.grid(True, linewidth=0.3)
    save(figure, output)


def plot_noise(runs, output):
    figure, (total, density) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        table = summary(runs / "forvel" / "spec" / "noise" / corner, NOISE)
        total.plot(table[:, 0], table[:, 2], "o-", markersize=3, label=corner)
    total.set_xlabel("Vb (V)")
    total.set_ylabel("input noise, 0.1-10 MHz (uV rms)")
    total.grid(True, linewidth=0.3)
    total.legend(fontsize=7)
    folder = runs / "forvel" / "spec" / "noise" / "typical"
    for index, label in ((0, "gain 1"), (10, "Vb at the supply")):
        table = numpy.loadtxt(folder / f"noise_{index}.dat", ndmin=2)
        density.loglog(table[:, 0], table[:, 3] * 1e9, linewidth=1, label=f"input, {label}")
        density.loglog(table[:, 0], table[:, 1] * 1e9, linewidth=1, linestyle="--", label=f"output, {label}")
    density.set_xlabel("frequency (Hz)")
    density.set_ylabel("noise density (nV/rtHz), typical")
    density.grid(True, which="both", linewidth=0.3)
    density.legend(fontsize=6)
    save(figure, output)


def plot_psrr(runs, output):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in ("typical", "slow_cold"):
        for gain in ("1", "4"):
            table = numpy.loadtxt(runs / "forvel" / "spec" / "psrr" / corner / f"psrr_gain{gain}.dat", ndmin=2)
            axis.semilogx(table[:, 0], 20 * numpy.log10(table[:, 1]), linewidth=1,
                          label=f"gain {gain}, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply to output (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, output)


# ---------------------------------------------------------------- document
def main():
    parser = argparse.ArgumentParser(description="Build the datasheet from sign-off runs.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--sims", type=Path, default=ROOT / "build" / "sim" / "datasheet")
    parser.add_argument("--template", type=Path, default=ROOT / "doc" / "datasheet.in.rst")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "datasheet")
    args = parser.parse_args()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    whole = values(args.runs / "forvel" / "spec" / "values.csv")
    core = values(args.runs / "forvel_core" / "spec" / "values.csv")
    schematic = {}
    for bench in ("gain_max", "bw_gain4", "gain1_ac", "gain1_step"):
        schematic.update(values(args.sims / "schematic" / bench / "spec" / "values.csv"))

    # electrical characteristics, each row with what its bench simulated and the run
    table = benches()
    rows = []
    for row in limits():
        name = row["name"]
        bench = row["figure"].split(".")[0]
        if name in CORE:
            line = [f"{text(cell(schematic, name, corner))} / {text(cell(core, name, corner))}" for corner in CORNERS]
        else:
            line = [text(cell(whole, name, corner)) for corner in CORNERS]
        if all(item in ("--", "-- / --") for item in line):
            continue
        if name in CORE:
            source = f"schematic / {simulated(args.runs, 'forvel_core', bench, table)}"
            run = f"datasheet forvel_core {bench} --schematic / CI forvel_core {bench}"
        else:
            source = simulated(args.runs, "forvel", bench, table)
            run = f"CI forvel {bench}"
        rows.append([row.get("about", name).replace("|", "/"), bound(row), row.get("unit", ""), source, run] + line)
    electrical = grid(["Parameter", "Limit", "Unit", "Simulated", "Run"] + CORNERS, rows)

    model_rows, bandwidth_rows = [], []
    for corner in CORNERS:
        log = (args.runs / "forvel" / "spec" / "model" / corner / "command.log").read_text()
        found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
        points = [f"{float(found[f'model_gain_{index}']):.3f} / {float(found[f'path_gain_{index}']):.3f}"
                  for index in range(1, 5)]
        model_rows.append([corner] + points + [text(cell(whole, "model_agreement", corner))])
        widths = [f"{float(found[f'model_bw_gain{gain}_mhz']):.1f} / {float(found[f'path_bw_gain{gain}_mhz']):.1f}"
                  for gain in (1, 4)]
        fitted = [f"{float(found['parameter_detector_scale']):.3f}",
                  f"{float(found['parameter_detector_decay_ns']) / 1e3:.1f}"]
        bandwidth_rows.append([corner] + widths + [text(cell(whole, "model_bandwidth", corner))] + fitted)
    model_table = grid(["Corner", "Near 1.25", "Near 2", "Near 3", "Near 4", "Worst (dB)"], model_rows)
    bandwidth_table = grid(["Corner", "Gain 1 (MHz)", "Gain 4 (MHz)", "Worst (%)", "Detector scale",
                            "Detector decay (us)"], bandwidth_rows)

    logic_rows = [[about, text(cell(whole, name, "typical")), limit]
                  for name, about, limit in (("logic_bench", "testbench failures", "0"),
                                             ("logic_reset", "unknown outputs after reset", "0"),
                                             ("logic_slack", "worst slack, slow and fast, 5 % derate (ns)", "0 min"),
                                             ("logic_routing", "routing and antenna violations", "0"))]
    logic_table = grid(["Figure", "Value", "Limit"], logic_rows)

    reports = {name: report(args.runs / name / "report.json") for name in ("forvel", "forvel_core", "forvel_crossings")}
    verdicts = [[f"signoff/{name}.toml", result["verdict"].replace("SIGNOFF ", "")] for name, result in reports.items()]
    area = reports["forvel_core"]["figures"].get("forvel_core.area_um2")
    pending = [line.split(None, 1) for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    if pending:
        open_table = ("The items below stand in signoff/pending. A row that three recorded attempts show "
                      "out of reach is printed as unmet with its best figure.\n\n"
                      + grid(["Item", "State"], [[key, reason] for key, reason in pending]))
    else:
        open_table = ("signoff/pending is empty: every row of the specification and of the project "
                      "was met in this run.")

    # start-up time from the recorded make startup runs
    startup_rows = []
    for corner in ("slow_cold", "fast_cold"):
        record = ROOT / "records" / f"startup_{corner}.txt"
        if not record.exists():
            raise DatasheetError(f"missing {record}: run make startup CORNER={corner}")
        found = dict(re.findall(r"t_ramp=(\S+): .*?startup_us=(\S+)", record.read_text()))
        ramps = ("1e-06", "0.0001", "0.001")
        if set(found) != set(ramps):
            raise DatasheetError(f"{record} does not hold the start-up time of the three ramps")
        startup_rows.append([corner] + [f"{float(found[ramp]):.0f}" for ramp in ramps])
    startup_table = grid(["Corner", "1 us ramp (us)", "100 us ramp (us)", "1 ms ramp (us)"], startup_rows)

    # plots
    args.plots.mkdir(parents=True, exist_ok=True)
    plot_corners(args.sims, args.plots / "gain_corners.png")
    plot_step(args.runs, args.plots / "step_gain1.png")
    plot_levels(args.sims, args.plots / "thd_detector.png")
    plot_noise(args.runs, args.plots / "noise.png")
    plot_psrr(args.runs, args.plots / "psrr.png")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_gain.py"),
                             str(args.sims / "gain_sweep" / "spec" / "gain_sweep" / "typical"),
                             "--model", str(args.runs / "forvel" / "spec" / "model" / "typical" / "forvel_model.par"),
                             "--output", str(args.plots / "gain_typical.png"),
                             "--title", "extracted core and model, typical"])
    if result.returncode != 0:
        raise DatasheetError("plot_gain.py failed")

    lines = args.template.read_text().splitlines(keepends=True)
    while lines and lines[0].startswith(".. "):
        lines.pop(0)
    document = (".. Generated by make datasheet (scripts/datasheet.py from doc/datasheet.in.rst). Do not edit.\n"
                + "".join(lines))
    fills = {
        "COMMIT": commit,
        "ELECTRICAL": electrical,
        "MODEL": model_table,
        "BANDWIDTH": bandwidth_table,
        "STARTUP": startup_table,
        "LOGIC": logic_table,
        "VERDICTS": grid(["Configuration", "Verdict"], verdicts),
        "AREA": f"{area:.0f}" if area else "--",
        "OPEN": open_table,
    }
    for key, value in fills.items():
        document = document.replace(f"@{key}@", value)
    leftover = re.findall(r"@[A-Z]+@", document)
    if leftover:
        raise DatasheetError(f"unfilled fields in the template: {leftover}")
    args.output.write_text(document)
    print(f"wrote {args.output} from the runs in {args.runs} at commit {commit}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
