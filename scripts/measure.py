#!/usr/bin/env python3
# ------------------------------------------------------------------------
# measure.py   tone, distortion and step figures from bench waveforms
# ------------------------------------------------------------------------
"""Figures that the benches take from their transient waveforms.

Each bench writes its waveforms with ngspice's wrdata (a time column before
each vector) into its run folder, and this script prints the figures as
'name = value' lines. A missing, short or garbled file, or a window that
the run doesn't cover, stops it with an error.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- input
def read_wrdata(path, names):
    """The vectors of a wrdata file, as a time array and one array a name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a wrdata table: {error}") from None
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns, not {2 * len(names)} for {', '.join(names)}")
    if table.shape[0] < 16 or not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} has too few rows or a value that is not a number")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def window(time, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 16:
        raise MeasureError(f"window {start:g} to {stop:g} s holds only {inside.sum()} samples")
    return inside


def clipped(time, value, start, stop):
    """The samples of a window, with its two ends interpolated in."""
    inside = window(time, start, stop)
    t = numpy.concatenate([[start], time[inside], [stop]])
    return t, numpy.interp(t, time, value)


# ---------------------------------------------------------------- figures
def harmonic(time, value, frequency, start, stop, order=1):
    """Peak amplitude of one harmonic, by a single-bin DFT over a whole number of periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s is not a whole number of periods at {frequency:g} Hz")
    t, v = clipped(time, value, start, stop)
    v = v - numpy.trapezoid(v, t) / (stop - start)
    omega = 2 * math.pi * frequency * order
    real = numpy.trapezoid(v * numpy.cos(omega * t), t)
    imaginary = numpy.trapezoid(v * numpy.sin(omega * t), t)
    return 2 * math.hypot(real, imaginary) / (stop - start)


def thd_dbc(time, value, frequency, start, stop, orders=9):
    fundamental = harmonic(time, value, frequency, start, stop)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    rest = [harmonic(time, value, frequency, start, stop, order) for order in range(2, orders + 1)]
    return 10 * math.log10(sum(part ** 2 for part in rest)) - 20 * math.log10(fundamental)


def average(time, value, start, stop):
    t, v = clipped(time, value, start, stop)
    return numpy.trapezoid(v, t) / (stop - start)


def settled_line(time, value, settle, at):
    """Settled level at the times `at`, from a straight line through the two
    halves of the settle window, which removes a slow droop."""
    middle = (settle[0] + settle[1]) / 2
    early = average(time, value, settle[0], middle)
    late = average(time, value, middle, settle[1])
    slope = (late - early) / (middle - settle[0])
    return early + slope * (numpy.asarray(at) - (settle[0] + middle) / 2)


def overshoot_pct(time, value, before, edge, settle):
    """Overshoot of a step at edge, against the level in the window before
    and the settled line at the peak."""
    level = average(time, value, *before)
    after = window(time, edge, settle[0])
    rising = value[after].mean() >= level
    index = numpy.argmax(value[after]) if rising else numpy.argmin(value[after])
    peak_time, peak = time[after][index], value[after][index]
    settled = settled_line(time, value, settle, peak_time)
    if abs(settled - level) < 1e-6:
        raise MeasureError("the output did not step")
    return 100 * (peak - settled) / (settled - level)


# ---------------------------------------------------------------- benches
def top_test(folder, scale=1.18):
    time, wave = read_wrdata(folder / "top_test.dat", ["out", "tin", "atb"])
    gain = harmonic(time, wave["out"], 1e6, 100e-6, 110e-6) / harmonic(time, wave["tin"], 1e6, 100e-6, 110e-6)
    amplitude = harmonic(time, wave["out"], 1e6, 189e-6, 199e-6)
    replica = average(time, wave["atb"], 80e-6, 88e-6)
    detector = average(time, wave["atb"], 190e-6, 199e-6)
    reading = scale * (replica - detector)
    return {"gain_error_pct": 100 * (gain / 2 - 1),
            "amplitude": amplitude,
            "reading": reading,
            "reading_error_pct": 100 * (reading / amplitude - 1),
            "wrong_key_out_mv": 1e3 * harmonic(time, wave["out"], 1e6, 1.95e-6, 2.95e-6)}


def thd(folder, vout_pp=0.2, tolerance=0.05):
    time, wave = read_wrdata(folder / "thd.dat", ["out", "in"])
    level = 2 * harmonic(time, wave["out"], 1e6, 4e-6, 9e-6)
    if abs(level / vout_pp - 1) > tolerance:
        raise MeasureError(f"output level {level:.4g} Vpp is more than {100 * tolerance:g}% off the requested {vout_pp:g} Vpp")
    return {"vout_pp": level,
            "gain": level / (2 * harmonic(time, wave["in"], 1e6, 4e-6, 9e-6)),
            "thd_dbc": thd_dbc(time, wave["out"], 1e6, 4e-6, 9e-6)}


def period_gain(time, wave, start, stop):
    return harmonic(time, wave["out"], 1e6, start, stop) / harmonic(time, wave["tin"], 1e6, start, stop)


def powerup_record(folder):
    """The start-up waveforms and the end of their last whole microsecond."""
    time, wave = read_wrdata(folder / "powerup.dat", ["out", "tin"])
    return time, wave, math.floor(time[-1] * 1e6 + 1e-6) * 1e-6


def final_gain(time, wave, stop):
    """Gain-2 setting over the last 5 us of the run."""
    gain = period_gain(time, wave, stop - 5e-6, stop)
    return {"gain": gain, "gain_error_pct": 100 * (gain / 2 - 1)}


def powerup(folder):
    return final_gain(*powerup_record(folder))


# The start-up time is the end of the last 1 us period whose gain lies more
# than 1 % off the final gain, counted from the start of the supply ramp. The
# run must hold the gain inside that band for its last 10 us, and the final
# gain must not drift by more than 0.2 % from the 5 us before it.
STARTUP = {"band": 0.01, "held": 10e-6, "drift": 0.002}


def startup(folder):
    time, wave, stop = powerup_record(folder)
    figures = final_gain(time, wave, stop)
    before = period_gain(time, wave, stop - 10e-6, stop - 5e-6)
    if not abs(figures["gain"] / before - 1) <= STARTUP["drift"]:
        raise MeasureError(f"the gain still drifts at the end of the run ({before:.5g} then {figures['gain']:.5g})")
    # ngspice's first point after a start with uic can lie a little past 0, so
    # the periods start at the first whole microsecond, and the time before
    # it counts as unsettled.
    first = math.ceil(time[0] * 1e6 - 1e-6)
    periods = round(stop * 1e6)
    settled = first * 1e-6
    for index in range(first, periods):
        start = index * 1e-6
        gain = period_gain(time, wave, start, start + 1e-6)
        if not abs(gain / figures["gain"] - 1) <= STARTUP["band"]:
            settled = start + 1e-6
    if settled > stop - STARTUP["held"]:
        raise MeasureError(f"the gain left the 1 % band until {settled * 1e6:.0f} us, within "
                           f"{STARTUP['held'] * 1e6:.0f} us of the end of the run")
    return {**figures, "startup_us": settled * 1e6}


# windows of the gain-1 step: level before, edge, settled line
GAIN1_STEP = {"before": (50e-9, 95e-9), "edge": 100e-9, "settle": (340e-9, 460e-9)}


def gain1_step(folder):
    time, wave = read_wrdata(folder / "gain1_step.dat", ["out"])
    return {"overshoot_pct": overshoot_pct(time, wave["out"], **GAIN1_STEP)}


# times of the gain-1 swing: the three edges and a window late in each
# level, as in benches/gain1_swing.sp
GAIN1_SWING = {"edges": (100e-9, 1.1e-6, 3.1e-6),
               "settle": ((0.6e-6, 1.09e-6), (2.6e-6, 3.09e-6), (4.6e-6, 5.09e-6))}


def flat_level(time, value, settle, limit, name):
    """Mean over a window, in which the value must keep within limit of it."""
    level = average(time, value, *settle)
    _, v = clipped(time, value, *settle)
    if numpy.abs(v - level).max() > limit:
        raise MeasureError(f"{name} still moves from {settle[0]:g} to {settle[1]:g} s")
    return level


def settling_ns(time, out, node, edge, before, after, band=0.01):
    """Time from an edge until the output stays within band of the step
    around its final level, and the step's height. The output and the
    input node must hold still in both windows to a twentieth of that."""
    rough = average(time, out, *after) - average(time, out, *before)
    if abs(rough) < 1e-3:
        raise MeasureError(f"the output did not step at {edge:g} s")
    limit = band * abs(rough)
    start, final = (flat_level(time, out, settle, limit / 20, "the output") for settle in (before, after))
    for settle in (before, after):
        flat_level(time, node, settle, limit / 20, "the input node")
    span = window(time, edge, after[1])
    t = time[span]
    deviation = out[span] - final
    outside = numpy.nonzero(numpy.abs(deviation) > limit)[0]
    if len(outside) == 0:
        raise MeasureError(f"the output was already at its final level at the edge at {edge:g} s")
    last = outside[-1]
    side = math.copysign(limit, deviation[last])
    fraction = (deviation[last] - side) / (deviation[last] - deviation[last + 1])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return 1e9 * (crossing - edge), final - start


def gain1_swing(folder, vout_step=0.6, tolerance=0.1):
    time, wave = read_wrdata(folder / "gain1_swing.dat", ["out", "node"])
    edges, settle = GAIN1_SWING["edges"], GAIN1_SWING["settle"]
    down, down_height = settling_ns(time, wave["out"], wave["node"], edges[1], settle[0], settle[1])
    up, up_height = settling_ns(time, wave["out"], wave["node"], edges[2], settle[1], settle[2])
    for name, height in (("downward", -down_height), ("upward", up_height)):
        if abs(height / vout_step - 1) > tolerance:
            raise MeasureError(f"the {name} step is {height:.4g} V, more than {100 * tolerance:g}% off "
                               f"the requested {vout_step:g} V")
    return {"settle_down_ns": down, "settle_up_ns": up, "settle_ns": max(down, up),
            "step_down_mv": -1e3 * down_height, "step_up_mv": 1e3 * up_height}


def peaking_db(frequency, gain, reference=1e6):
    """Largest gain over the gain at the reference frequency, in dB."""
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {reference:g} Hz")
    at_reference = numpy.interp(math.log(reference), numpy.log(frequency), gain)
    if at_reference <= 0:
        raise MeasureError("no gain at the reference frequency")
    return 20 * math.log10(gain.max() / at_reference)


def stability_sweep(folder):
    """Worst peaking and step overshoot over the settings of the sweep."""
    settings = sorted(int(path.stem.rsplit("_", 1)[1]) for path in folder.glob("stability_ac_*.dat"))
    if len(settings) < 2 or settings != list(range(len(settings))):
        raise MeasureError(f"{folder} holds AC files for settings {settings}, not 0 to N")
    peaking, overshoot = [], []
    for index in settings:
        frequency, wave = read_wrdata(folder / f"stability_ac_{index}.dat", ["gain"])
        peaking.append(peaking_db(frequency, wave["gain"]))
        time, wave = read_wrdata(folder / f"stability_step_{index}.dat", ["out"])
        overshoot.append(overshoot_pct(time, wave["out"], (50e-9, 95e-9), 100e-9, (250e-9, 390e-9)))
        print(f"setting {index}: peaking {peaking[-1]:.2f} dB, overshoot {overshoot[-1]:.1f} %")
    return {"settings": len(settings),
            "worst_peaking_db": max(peaking), "worst_peaking_setting": int(numpy.argmax(peaking)),
            "worst_overshoot_pct": max(overshoot), "worst_overshoot_setting": int(numpy.argmax(overshoot))}


BENCHES = {"top_test": top_test, "thd": thd, "powerup": powerup, "startup": startup, "gain1_step": gain1_step,
           "gain1_swing": gain1_swing, "stability_sweep": stability_sweep}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--scale", type=float, default=1.18, help="detector reading scale of the datasheet")
    parser.add_argument("--vout-pp", type=float, default=float(os.environ.get("SIGNOFF_VOUT_PP", 0.2)),
                        help="requested output level of the thd bench in Vpp, its deck's default unless signoff sets it")
    parser.add_argument("--vout-step", type=float, default=float(os.environ.get("SIGNOFF_VOUT_STEP", 0.6)),
                        help="requested output step of the gain1_swing bench in V, its deck's default unless signoff sets it")
    args = parser.parse_args(arguments)
    try:
        options = {"top_test": {"scale": args.scale}, "thd": {"vout_pp": args.vout_pp},
                   "gain1_swing": {"vout_step": args.vout_step}}.get(args.bench, {})
        figures = BENCHES[args.bench](args.folder, **options)
    except MeasureError as error:
        print(f"measure.py {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.py {args.bench}: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
