#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model.py   model parameters from block runs, model against transistors
# ------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT   = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
MODEL  = ROOT / "model"

# Levels above the leaf blocks, which the sign-off netlist does not hold.
LEVELS = ["forvel_analog", "forvel_vref", "forvel_balance"]

# Gains at which the model is compared with the transistors. None of them is
# a point of the conductance sweep.
TARGET_GAINS = (1.25, 2.0, 3.0, 4.0)
SWEEP_STEP   = 1 / 64               # of VDD, the grid of element.cir
FREQUENCY    = 1e6


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- conductance law
# Small-signal channel conductance of a MOS in triode at zero drain-source
# voltage, from the EKV charge expressions, with mobility reduction. The
# strong-inversion limit is beta (V - vt) / (1 + theta (V - vt)) and the weak
# one beta slope exp((V - vt)/(slope/2)).

def softplus(x):
    return numpy.where(x > 30, x, numpy.log1p(numpy.exp(numpy.minimum(x, 30))))


def sigmoid(x):
    return 1 / (1 + numpy.exp(-numpy.clip(x, -60, 60)))


def conductance(v, beta, vt, slope, theta):
    x = (numpy.asarray(v, dtype=float) - vt) / slope
    overdrive = slope * softplus(x)
    return beta * overdrive * sigmoid(x) / (1 + theta * overdrive)


def levenberg_marquardt(residual, guess, lower, upper, iterations=300):
    parameters = numpy.clip(numpy.array(guess, dtype=float), lower, upper)
    error = residual(parameters)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = numpy.empty((error.size, parameters.size))
        for k in range(parameters.size):
            delta = 1e-6 * max(abs(parameters[k]), 1e-3)
            shifted = parameters.copy()
            shifted[k] += delta
            jacobian[:, k] = (residual(shifted) - error) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            step = numpy.linalg.lstsq(normal + damping * numpy.diag(numpy.diag(normal) + 1e-30),
                                      -gradient, rcond=None)[0]
            trial = numpy.clip(parameters + step, lower, upper)
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if trial_cost < cost:
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved:
            break
        gain = cost - trial_cost
        parameters, error, cost = trial, trial_error, trial_cost
        if gain < 1e-12 * cost:
            break
    return parameters, math.sqrt(cost / error.size)


def checked(name, *arrays, least=6):
    arrays = [numpy.asarray(array, dtype=float) for array in arrays]
    if any(array.shape != arrays[0].shape for array in arrays) or arrays[0].size < least:
        raise ModelError(f"{name} needs at least {least} points of equal length")
    if not all(numpy.all(numpy.isfinite(array)) for array in arrays):
        raise ModelError(f"{name} data holds a value that is not a number")
    return arrays


def fit_conductance(v, g, scale):
    """Fit (beta, vt, slope, theta) of the conductance law.

    The residual is the gain error that a conductance error causes behind a
    resistor `scale`: scale (g_fit - g) / (1 + scale g). theta may come out
    negative, where the kit's devices rise faster than linearly with overdrive
    over the fitted range.
    """
    v, g = checked("conductance fit", v, g)
    weight = scale / (1 + scale * g)
    top = numpy.argmax(v)
    knee = v[numpy.argmin(numpy.abs(g - 0.05 * g[top]))]
    guess = (g[top] / max(v[top] - knee, 0.05), knee, 0.08, 0.0)
    parameters, rms = levenberg_marquardt(lambda p: weight * (conductance(v, *p) - g), guess,
                                          lower=[1e-9, -1.0, 0.01, -2.0], upper=[1.0, 2.0, 0.5, 10.0])
    return tuple(parameters), rms


# ---------------------------------------------------------------- balance servo
# The servo copies the NMOS conductance to the PMOS (ratio near 1) until vbp
# nears its rail, where the PMOS conductance levels off at `limit`.

def servo(g_n, ratio, limit, knee):
    copy = ratio * numpy.asarray(g_n, dtype=float)
    return copy / (1 + (copy / limit) ** knee) ** (1 / knee)


def fit_servo(g_n, g_p, scale):
    g_n, g_p = checked("servo fit", g_n, g_p)
    weight = scale / (1 + scale * (g_n + g_p))
    guess = (1.0, 1.2 * g_p.max(), 2.0)
    parameters, rms = levenberg_marquardt(lambda p: weight * (servo(g_n, *p) - g_p), guess,
                                          lower=[0.5, 1e-6, 1.0], upper=[2.0, 1.0, 8.0])
    return tuple(parameters), rms


# ---------------------------------------------------------------- amplifier
def output_resistance(a0_light, load_light, a0_heavy, load_heavy):
    """Open-circuit gain and output resistance from the DC gain at two loads."""
    if not (a0_light > a0_heavy > 0 and load_light > load_heavy > 0):
        raise ModelError(f"the lighter load must give the higher gain: {a0_light} at {load_light} Ohm, "
                         f"{a0_heavy} at {load_heavy} Ohm")
    r_out = load_light * load_heavy * (a0_light - a0_heavy) / (a0_heavy * load_light - a0_light * load_heavy)
    if r_out <= 0:
        raise ModelError(f"the two loads give no positive output resistance ({r_out:.4g} Ohm)")
    return a0_light * (load_light + r_out) / load_light, r_out


# ---------------------------------------------------------------- follower and tap
# The follower's output impedance rises with frequency as its loop gain
# falls, r_vref + s l_vref, until the shunt resistance takes over.

def follower(frequency, r_vref, l_vref, r_shunt):
    series = r_vref + 2j * math.pi * numpy.asarray(frequency, dtype=float) * l_vref
    return r_shunt * series / (r_shunt + series)


def fit_follower(frequency, impedance):
    """r_vref, l_vref and the shunt resistance from the follower's impedance, 100 kHz to 200 MHz."""
    frequency = checked("follower fit", frequency, least=10)[0]
    impedance = numpy.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not numpy.all(numpy.isfinite(impedance)):
        raise ModelError("the follower record is garbled")
    band = (frequency >= 1e5) & (frequency <= 2e8)
    if band.sum() < 10 or frequency[0] > 2e5 or frequency[-1] < 2e8:
        raise ModelError("the follower record does not cover 100 kHz to 200 MHz")
    at_1mhz = numpy.argmin(numpy.abs(frequency - 1e6))
    guess = (abs(impedance[band][0].real), impedance[at_1mhz].imag / (2 * math.pi * frequency[at_1mhz]),
             numpy.abs(impedance[band]).max())
    if min(guess) <= 0:
        raise ModelError(f"the follower record is not a rising impedance: {guess}")
    scale = numpy.array(guess)

    def error(p):
        misfit = follower(frequency[band], *(p * scale)) / impedance[band] - 1
        return numpy.concatenate([misfit.real, misfit.imag])

    found, rms = levenberg_marquardt(error, [1.0, 1.0, 1.0], lower=[1e-3] * 3, upper=[1e3] * 3)
    return tuple(found * scale), rms


def tap_capacitance(g, c_off, c_channel, g_channel):
    """The element's channel adds capacitance at the tap as it turns on."""
    g = numpy.asarray(g, dtype=float)
    return c_off + c_channel * g / (g + g_channel)


def fit_channel(g, c):
    """c_off, c_channel and g_channel from the element's tap capacitance against its conductance."""
    g, c = checked("tap capacitance fit", g, c)
    if g.max() <= 0 or c.min() <= 0:
        raise ModelError("the tap capacitance record holds no conductance or a capacitance below zero")
    scale = numpy.array([c.min(), c.max() - c.min(), 0.25 * g.max()])
    if scale[1] <= 0:
        raise ModelError("the tap capacitance does not rise as the element turns on")
    found, rms = levenberg_marquardt(lambda p: tap_capacitance(g, *(p * scale)) / c - 1, [1.0, 1.0, 1.0],
                                     lower=[0.0, 0.0, 1e-3], upper=[10.0, 10.0, 1e3])
    return tuple(found * scale), rms


# ---------------------------------------------------------------- closed loop
# The same equations as forvel_model.sv, in the frequency domain: the
# coupling high-pass and the input pole ahead of the loop, the amplifier
# a0 (1 + s t_zero) / (1 + s/w1) with its DC gain under its load, and the
# feedback network from out to the M2 gate. The network holds R1 with Cff
# to the tap, the tap capacitance, the element to vref, and the follower's
# impedance, which carries the element and gain-2 divider currents.

def element_conductance(values, vb, vdd):
    """Both devices of the element, the PMOS through the servo."""
    vref = values["vref_ratio"] * vdd
    g_n = conductance(vb - vref, values["n_beta"], values["n_vt"], values["n_slope"], values["n_theta"])
    return float(g_n + servo(g_n, values["servo_ratio"], values["servo_limit"], values["servo_knee"]))


def feedback(values, g, frequency, gain2=False):
    """The M2 gate over out."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    impedance_top = values["r_vref_shunt"] * (values["r_vref"] + s * values["l_vref"])
    impedance_bottom = values["r_vref_shunt"] + values["r_vref"] + s * values["l_vref"]
    divider = 1 / (values["r1_prime"] + values["r2_prime"])
    c_t = tap_capacitance(g, values["c_tap"], values["c_channel"], values["g_channel"])
    forward = 1 / values["r1"] + s * values["c_ff"]
    tap = forward + g + s * c_t
    node = impedance_bottom + impedance_top * (g + divider)
    common = node * tap - g * g * impedance_top
    if gain2:
        rho = values["r2_prime"] / (values["r1_prime"] + values["r2_prime"])
        return rho + (1 - rho) * impedance_top * (g * forward + divider * tap) / common
    return (forward * node + g * divider * impedance_top) / common


def amplifier(values, g, frequency):
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return_dc = values["r_vref_shunt"] * values["r_vref"] / (values["r_vref_shunt"] + values["r_vref"])
    g_return = g / (1 + g * return_dc)
    load = 1 / (1 / values["r_load"] + 1 / (values["r1_prime"] + values["r2_prime"])
                + g_return / (1 + values["r1"] * g_return))
    a0 = values["a0_open"] * load / (load + values["r_out"])
    return a0 * (1 + s * values["t_zero"]) / (1 + s * a0 / (2 * math.pi * values["f_unity"]))


def closed_loop(values, g, frequency, gain2=False):
    """out over in of the model at element conductance g."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    ahead = s / (s + 2 * math.pi * values["f_highpass"]) / (1 + s / (2 * math.pi * values["f_input"]))
    gain = amplifier(values, g, frequency)
    return ahead * gain / (1 + feedback(values, g, frequency, gain2) * gain)


def bandwidth(frequency, gain):
    """The last frequency where |gain| falls through 3 dB below its first point, interpolated in log f."""
    frequency = checked("bandwidth", frequency, least=3)[0]
    gain = numpy.abs(numpy.asarray(gain))
    if gain.shape != frequency.shape or not numpy.all(numpy.isfinite(gain)) or gain[0] <= 0:
        raise ModelError("the response for the bandwidth is garbled")
    if not numpy.all(numpy.diff(frequency) > 0):
        raise ModelError("the response's frequencies do not rise")
    level = 20 * numpy.log10(gain / gain[0]) + 3
    above = numpy.nonzero(level > 0)[0]
    if above[-1] == frequency.size - 1:
        raise ModelError(f"the response has not fallen 3 dB by {frequency[-1]:.4g} Hz")
    index = above[-1]
    fraction = level[index] / (level[index] - level[index + 1])
    return float(frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction)


# ---------------------------------------------------------------- loop fit
# The loop is fitted from the whole path with the extracted core at gain 1
# and near gain 3. With the M2 gate over out (b) read at both gains, the
# path ahead of the loop (P) follows at every frequency from
# 1/H = 1/(P A) + b/P, whatever the amplifier A. The tap capacitance comes
# from b at gain 1 and the input pole from P. A single pole and a zero do
# not follow the amplifier over the whole band, so its unity-gain frequency
# and zero are fitted to the two closed-loop magnitudes up to 1.3 times
# their bandwidths. A negative t_zero is a zero in the right half-plane.

def fit_tap(frequency, measured, values):
    """Tap capacitance from the gain-1 feedback, 1 to 100 MHz."""
    band = (frequency >= 1e6) & (frequency <= 1e8)
    if band.sum() < 6:
        raise ModelError("the gain-1 feedback record does not cover 1 to 100 MHz")

    def error(p):
        misfit = feedback(dict(values, c_tap=p[0] * 1e-15), 0.0, frequency[band]) / measured[band] - 1
        return numpy.concatenate([misfit.real, misfit.imag])

    (c_tap,), rms = levenberg_marquardt(error, [50.0], lower=[0.0], upper=[1e4])
    return c_tap * 1e-15, rms


def ahead_of_loop(gain_a, feedback_a, gain_b, feedback_b):
    """The path ahead of the loop, P, from two closed loops with their feedback."""
    if numpy.any(numpy.abs(feedback_a - feedback_b) < 0.05 * numpy.abs(feedback_a)):
        raise ModelError("the two gains' feedback is too close to tell the path ahead of the loop")
    return (feedback_a - feedback_b) / (1 / gain_a - 1 / gain_b)


def fit_input_pole(frequency, ahead, top):
    """One pole for |P| against its first point, up to top."""
    band = frequency <= top
    if band.sum() < 6:
        raise ModelError("too few points ahead of the loop for the input pole")
    shape = numpy.abs(ahead[band]) / abs(ahead[0])
    (pole,), rms = levenberg_marquardt(lambda p: numpy.log(shape * numpy.abs(1 + 1j * frequency[band] / (p[0] * top))),
                                       [1.0], lower=[0.01], upper=[100.0])
    return pole * top, rms


def fit_amplifier(values, frequency, responses, guess):
    """f_unity and t_zero from closed-loop magnitudes [(gain, g, bandwidth)], each up to 1.3 times its bandwidth."""

    def error(p):
        trial = dict(values, f_unity=p[0] * guess, t_zero=p[1] / (2 * math.pi * guess))
        misfit = []
        for gain, g, top in responses:
            band = frequency <= 1.3 * top
            ratio = numpy.abs(closed_loop(trial, g, frequency[band]) / gain[band])
            misfit.append(numpy.log(ratio / ratio[0]))
        return numpy.concatenate(misfit)

    (unity, zero), rms = levenberg_marquardt(error, [1.0, 0.0], lower=[0.2, -3.0], upper=[5.0, 3.0])
    return unity * guess, zero / (2 * math.pi * guess), rms


def fit_loop(frequency, gain_1, feedback_1, gain_2, feedback_2, g_2, values):
    """c_tap, f_input, f_unity and t_zero from the path at gain 1 and at element conductance g_2."""
    frequency = checked("loop fit", frequency, least=20)[0]
    columns = [numpy.asarray(column, dtype=complex) for column in (gain_1, feedback_1, gain_2, feedback_2)]
    if any(column.shape != frequency.shape or not numpy.all(numpy.isfinite(column)) for column in columns):
        raise ModelError("the path's response record is garbled")
    if frequency[0] > 1.01e6:
        raise ModelError("the path's response record starts above 1 MHz")
    gain_1, feedback_1, gain_2, feedback_2 = columns
    top_1, top_2 = bandwidth(frequency, gain_1), bandwidth(frequency, gain_2)

    c_tap, tap_rms = fit_tap(frequency, feedback_1, values)
    ahead = ahead_of_loop(gain_1, feedback_1, gain_2, feedback_2)
    f_input, input_rms = fit_input_pole(frequency, ahead, 1.5 * top_1)
    fitted = dict(values, c_tap=c_tap, f_input=f_input)
    f_unity, t_zero, rms = fit_amplifier(fitted, frequency, [(gain_1, 0.0, top_1), (gain_2, g_2, top_2)], top_1)
    found = {"c_tap": c_tap, "f_input": f_input, "f_unity": f_unity, "t_zero": t_zero}
    return found, {"fit_rms_tap_node": tap_rms, "fit_rms_input": input_rms, "fit_rms_loop": rms}


# ---------------------------------------------------------------- detector
# The detector is read as s (rep - det). Its scale comes from the settled
# reading at two amplitudes and its decay from the hold node's release
# toward its idle level once the tone stops.

def average(time, value, start, stop):
    """Time average of a record over [start, stop], for uneven steps."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise ModelError(f"too few points of the record between {start:.4g} and {stop:.4g} s")
    return float(numpy.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def fit_detector(time, records, release):
    """Scale, decay and replica level from (out, det, rep) records of one run.

    The scale is the least-squares one for a reading s (rep - det) of the
    output amplitude, over the last four tone periods before release, and
    the reading must have moved less than 1 % in the 20 us before them.
    The decay is fitted to the smallest amplitude's release, where rep - det
    lies between 50 and 10 % of its excess over the idle level at time zero.
    """
    time = checked("detector record", time, least=100)[0]
    if not numpy.all(numpy.diff(time) > 0):
        raise ModelError("the detector record's time does not rise")
    if time[0] > 0 or release < 30e-6 or time[-1] < release + 60e-6:
        raise ModelError("the detector record does not span 30 us of tone and 60 us of release")
    window = (time >= release - 4e-6) & (time < release)
    ratios, amplitudes, releases = [], [], []
    for out, det, rep in records:
        out, det, rep = checked("detector record", out, det, rep, least=time.size)
        reading = rep - det
        amplitude = (out[window].max() - out[window].min()) / 2
        settled = average(time, reading, release - 4e-6, release)
        earlier = average(time, reading, release - 24e-6, release - 20e-6)
        excess = settled - reading[0]
        if amplitude <= 0.01 or excess <= 0:
            raise ModelError(f"the detector did not read the tone: amplitude {amplitude:.4g} V, "
                             f"reading {excess:.4g} V above idle")
        if abs(settled / earlier - 1) > 0.01:
            raise ModelError(f"the detector reading still moved {100 * (settled / earlier - 1):+.2f} % "
                             f"in the last 20 us of the {1e3 * amplitude:.0f} mV tone")
        ratios.append(settled / amplitude)
        amplitudes.append(amplitude)
        releases.append((reading - reading[0], excess))
    ratios = numpy.array(ratios)
    scale = float(ratios.sum() / (ratios ** 2).sum())

    held, excess = releases[int(numpy.argmin(amplitudes))]
    after = time >= release
    fraction = held[after] / excess
    inside = (fraction < 0.5) & (fraction > 0.1)
    if inside.sum() < 10 or numpy.any(numpy.diff(fraction[inside]) > 0.01):
        raise ModelError("the detector's release does not fall steadily from 50 to 10 % of its reading")
    slope = numpy.polyfit(time[after][inside], numpy.log(fraction[inside]), 1)[0]
    if slope >= 0:
        raise ModelError("the detector's release does not decay")
    return scale, -1 / slope, float(records[0][2][0])


# ---------------------------------------------------------------- block runs
def spiceinit(folder):
    """Start-up file with the kit's compiled device models, one thread."""
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_block(name, folder, header, netlist, extra="", levels=LEVELS):
    """Run benches/model/NAME.cir with the corner's header and netlist."""
    deck = folder / f"{name}.sp"
    levels = "".join(f".include {ROOT / 'circuits' / level}.spice\n" for level in levels)
    deck.write_text(f"Forvel model block run: {name}\n.include {header}\n.include {netlist}\n{levels}{extra}"
                    + (BLOCKS / f"{name}.cir").read_text())
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|no simulations run", log,
                                           re.IGNORECASE | re.MULTILINE):
        told = "".join(f"\n{line}" for line in log.splitlines() if line.startswith(f"{name}:"))
        raise ModelError(f"block run {name} failed, see {folder / (name + '.log')}{told}")
    return log


def printed(log, names):
    """Values that a deck printed as 'name = value'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not found:
            raise ModelError(f"the block run printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise ModelError(f"{name} = {found[-1]} is not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{name} = {found[-1]} is not finite")
    return values


def read_table(path, columns, least):
    """A wrdata file of ngspice, one (scale, value) pair of columns per vector."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * columns or table.shape[0] < least:
        raise ModelError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, "
                         f"expected {2 * columns} columns and at least {least} rows")
    if not numpy.all(numpy.isfinite(table)):
        raise ModelError(f"{path} holds a value that is not a number")
    return table[:, 0], table[:, 1::2]


def read_element(path):
    """Columns of element.dat: vb, vref, vbp, g_both, g_n, g_p, vdd."""
    _, columns = read_table(path, 7, 16)
    return dict(zip(("vb", "vref", "vbp", "g_both", "g_n", "g_p", "vdd"), columns.T))


def read_tap(log, rows=17):
    """Lines 'tap point g c' that element.cir echoes, one for every fourth sweep point."""
    found = re.findall(r"^tap\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    try:
        table = numpy.array(found, dtype=float)
    except ValueError:
        raise ModelError("a tap capacitance line of the element run is not a number") from None
    if table.shape != (rows, 3) or not numpy.all(numpy.isfinite(table)):
        raise ModelError(f"the element run echoed {len(found)} tap capacitance lines, expected {rows}")
    return table[:, 1], table[:, 2]


# ---------------------------------------------------------------- parameters
LOAD         = 10e3         # specified load to mid-rail
LIGHT, HEAVY = 8e3, 4.5e3
RELEASE      = 100e-6       # end of the detector run's tone
FIT_POINT    = 2            # the comparison point whose gain, near 3, serves the loop fit


def fit(folder, header, netlist):
    """Every parameter of the model from the block runs at one corner, and the comparison points."""
    log = run_block("passives", folder, header, netlist)
    passives = printed(log, ["r1", "r1_prime", "r2_prime", "f_highpass", "c_ff"])
    frequency, columns = read_table(folder / "follower.dat", 2, 40)
    follower_law, follower_rms = fit_follower(frequency, columns[:, 0] + 1j * columns[:, 1])

    log = run_block("amp", folder, header, netlist)
    amp = printed(log, ["a0_light", "a0_heavy"])

    log = run_block("element", folder, header, netlist)
    element = read_element(folder / "element.dat")
    channel, channel_rms = fit_channel(*read_tap(log))

    run_block("detector", folder, header, netlist, f".param release={RELEASE:.6g}\n")
    time, columns = read_table(folder / "detector.dat", 6, 1000)
    detector = fit_detector(time, [columns[:, 0:3].T, columns[:, 3:6].T], RELEASE)

    values, quality = parameters(element, passives, follower_law, amp, channel, detector)
    vdd = float(numpy.median(element["vdd"]))
    vbs = comparison_points(element, values["r1"])

    run_block("response", folder, header, netlist, f".param vb_fit={vbs[FIT_POINT]:.9g}\n")
    frequency, columns = read_table(folder / "response.dat", 8, 40)
    response = [columns[:, index] + 1j * columns[:, index + 1] for index in range(0, 8, 2)]
    loop, loop_quality = fit_loop(frequency, *response, element_conductance(values, vbs[FIT_POINT], vdd), values)
    values.update(loop)
    quality.update(loop_quality, fit_rms_follower=follower_rms, fit_rms_channel=channel_rms)
    return values, quality, vdd, vbs


def parameters(element, passives, follower_law, amp, channel, detector):
    """Parameters in the order of the model's file; the loop's four are filled in by the loop fit."""
    r1 = passives["r1"]
    vb, vref, vbp = element["vb"], element["vref"], element["vbp"]
    g_n, g_p = element["g_n"], element["g_p"]
    on = g_n > 1e-3 / r1
    if on.sum() < 6:
        raise ModelError("the element conducts at fewer than 6 sweep points")
    n_law, n_rms = fit_conductance(vb - vref, g_n, r1)
    p_law, p_rms = fit_conductance((vref - vbp)[g_p > 1e-3 / r1], g_p[g_p > 1e-3 / r1], r1)
    servo_law, servo_rms = fit_servo(conductance(vb - vref, *n_law)[on], g_p[on], r1)

    a0_open, r_out = output_resistance(amp["a0_light"], LIGHT, amp["a0_heavy"], HEAVY)
    scale, decay, rep = detector

    values = {
        "vref_ratio": float(numpy.median(vref / element["vdd"])),
        "n_beta": n_law[0], "n_vt": n_law[1], "n_slope": n_law[2], "n_theta": n_law[3],
        "p_beta": p_law[0], "p_vt": p_law[1], "p_slope": p_law[2], "p_theta": p_law[3],
        "servo_ratio": servo_law[0], "servo_limit": servo_law[1], "servo_knee": servo_law[2],
        "r1": r1, "r1_prime": passives["r1_prime"], "r2_prime": passives["r2_prime"], "r_load": LOAD,
        "c_ff": passives["c_ff"], "c_tap": None, "c_channel": channel[1], "g_channel": channel[2],
        "r_vref": follower_law[0], "l_vref": follower_law[1], "r_vref_shunt": follower_law[2],
        "a0_open": a0_open, "r_out": r_out, "f_unity": None, "t_zero": None,
        "f_input": None, "f_highpass": passives["f_highpass"],
        "detector_scale": scale, "detector_rep": rep, "detector_decay_ns": decay * 1e9,
    }
    quality = {"fit_rms_n": n_rms, "fit_rms_p": p_rms, "fit_rms_servo": servo_rms}
    return values, quality


def write_parameters(path, values):
    missing = [name for name, value in values.items() if value is None or not math.isfinite(value)]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()))


# ---------------------------------------------------------------- comparison points
def comparison_points(element, r1, targets=TARGET_GAINS, step=SWEEP_STEP):
    """Vb where the swept element gives each target gain, kept off the sweep grid."""
    vb, vdd = element["vb"], float(numpy.median(element["vdd"]))
    gain = 1 + r1 * element["g_both"]
    if numpy.any(numpy.diff(gain[gain > 1.01]) <= 0):
        raise ModelError("the swept gain does not rise with Vb")
    points = []
    for target in targets:
        if not gain.min() < target < gain.max():
            raise ModelError(f"the swept gain does not reach {target}")
        point = float(numpy.interp(target, gain, vb))
        grid = round(point / (step * vdd)) * step * vdd
        if abs(point - grid) < 0.25 * step * vdd:
            point = grid + 0.25 * step * vdd * (1 if point >= grid else -1)
        points.append(point)
    return points


def worst(errors):
    """The error of largest size, with its sign."""
    errors = list(errors)
    if not errors or not all(math.isfinite(error) for error in errors):
        raise ModelError(f"no comparison to judge: {errors}")
    return max(errors, key=abs)


# ---------------------------------------------------------------- SystemVerilog model
# A point has settled when the gain of its earlier window agrees with the
# later one and the later window's mean is near zero. A step at the input,
# such as a change of supply between points, leaves a decaying tail through
# the coupling high-pass that fails both.
SETTLED_GAIN   = 1e-3       # early window against late, relative
SETTLED_OFFSET = 0.02       # late window's mean against the tone amplitude

COARSE = (1e6, 5e6, 1e7, 2e7, 4e7, 8e7, 1.6e8, 3.2e8)
FINE   = 6                  # points inside the coarse step that holds the -3 dB point


def settled_gains(log, count):
    """The late-window gains of the model's points, each checked for settling."""
    values = printed(log, [f"model_{kind}_{index}" for index in range(1, count + 1)
                           for kind in ("gain", "early", "offset")])
    gains = []
    for index in range(1, count + 1):
        gain, early, offset = (values[f"model_{kind}_{index}"] for kind in ("gain", "early", "offset"))
        if gain <= 0:
            raise ModelError(f"model point {index} gives no gain")
        if abs(early / gain - 1) > SETTLED_GAIN or abs(offset) > SETTLED_OFFSET:
            raise ModelError(f"model point {index} has not settled: gain {early:.5g} then {gain:.5g}, "
                             f"mean {100 * offset:+.2f} % of the tone")
        gains.append(gain)
    return gains


def run_model(folder, parameter_file, points):
    """Gain of the model at each (vdd, vb, gain2, tin_sel, frequency)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on the path")
    binary = folder / "forvel_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "forvel_model_tb", "-o", str(binary),
                             str(MODEL / "forvel_model.sv"), str(MODEL / "forvel_model_tb.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model does not compile:\n{result.stdout}{result.stderr}")
    point_file = folder / "model_points.txt"
    point_file.write_text("".join(" ".join(f"{value:.9g}" for value in point) + "\n" for point in points))
    result = subprocess.run(["vvp", "-n", str(binary), f"+forvel_parameters={parameter_file}",
                             f"+points={point_file}"], capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / "model.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log.upper():
        raise ModelError(f"the model run failed:\n{log}")
    return settled_gains(log, len(points)), log


def model_bandwidths(folder, parameter_file, vdd, vbs):
    """-3 dB bandwidth of the model at each Vb, from tones on a coarse grid and then inside its crossing step."""
    coarse = run_model(folder, parameter_file, [(vdd, vb, 0, 0, frequency) for vb in vbs for frequency in COARSE])[0]
    grids, fine_points = [], []
    for index, vb in enumerate(vbs):
        gains = numpy.array(coarse[index * len(COARSE):(index + 1) * len(COARSE)])
        above = numpy.nonzero(gains > gains[0] * 10 ** (-3 / 20))[0][-1]
        if above == len(COARSE) - 1:
            raise ModelError(f"the model at Vb {vb:.4f} V has not fallen 3 dB by {COARSE[-1]:.4g} Hz")
        inside = numpy.geomspace(COARSE[above], COARSE[above + 1], FINE + 2)[1:-1]
        grids.append((gains, inside))
        fine_points += [(vdd, vb, 0, 0, frequency) for frequency in inside]
    fine = run_model(folder, parameter_file, fine_points)[0]
    found = []
    for index, (gains, inside) in enumerate(grids):
        frequency = numpy.concatenate([COARSE, inside])
        gain = numpy.concatenate([gains, fine[index * FINE:(index + 1) * FINE]])
        order = numpy.argsort(frequency)
        found.append(bandwidth(frequency[order], gain[order]))
    return found


def corner_supply(parameter_file):
    """Supply of the corner at which a model run fitted these parameters."""
    points = Path(parameter_file).with_name("model_points.txt")
    try:
        return float(points.read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise ModelError(f"no supply in {points}") from None


# ---------------------------------------------------------------- command bench
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args()
    if not (args.folder and args.header and args.netlist):
        parser.error("needs --folder, --header and --netlist, or the SIGNOFF_ variables")
    folder = Path(args.folder).resolve()
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    values, quality, vdd, vbs = fit(folder, header, netlist)
    parameter_file = folder / "forvel_model.par"
    write_parameters(parameter_file, values)

    # gain at 1 MHz
    extra = "".join(f".param vb_{index + 1}={vb:.9g}\n" for index, vb in enumerate(vbs))
    log = run_block("path", folder, header, netlist, extra)
    path_gains = printed(log, [f"path_gain_{index + 1}" for index in range(len(vbs))])
    model_gains, _ = run_model(folder, parameter_file, [(vdd, vb, 0, 0, FREQUENCY) for vb in vbs])
    errors = []
    for index, vb in enumerate(vbs):
        path_gain = path_gains[f"path_gain_{index + 1}"]
        error = 20 * math.log10(model_gains[index] / path_gain)
        errors.append(error)
        print(f"vb_{index + 1} = {vb:.5f}")
        print(f"path_gain_{index + 1} = {path_gain:.5f}")
        print(f"model_gain_{index + 1} = {model_gains[index]:.5f}")
        print(f"error_db_{index + 1} = {error:.4f}")

    # bandwidth at gains 1 and 4
    log = run_block("bandwidth", folder, header, netlist, f".param vb_guess={vbs[-1]:.9g}\n")
    path = printed(log, ["vb_gain4", "bw_gain1", "bw_gain4"])
    model = model_bandwidths(folder, parameter_file, vdd, [0.0, path["vb_gain4"]])
    misses = []
    for gain, path_bw, model_bw in zip((1, 4), (path["bw_gain1"], path["bw_gain4"]), model):
        misses.append(100 * (model_bw / path_bw - 1))
        print(f"path_bw_gain{gain}_mhz = {path_bw / 1e6:.3f}")
        print(f"model_bw_gain{gain}_mhz = {model_bw / 1e6:.3f}")
        print(f"bw_error_pct_gain{gain} = {misses[-1]:.2f}")
    print(f"vb_gain4 = {path['vb_gain4']:.5f}")

    for name, value in values.items():
        print(f"parameter_{name} = {value:.6g}")
    for name, value in quality.items():
        print(f"{name} = {value:.4g}")
    print(f"gain_error_db = {worst(errors):.4f}")
    print(f"bandwidth_error_pct = {worst(misses):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
