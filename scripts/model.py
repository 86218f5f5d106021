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


def second_pole(a0, f_unity, phase_deg):
    """Second pole of A0/((1 + s/p1)(1 + s/p2)) with the phase at f_unity.

    p1 follows from |A(f_unity)| = 1; p2 is the root of the phase equation.
    """
    lag = -phase_deg
    if not (a0 > 1 and f_unity > 0 and 90 < lag < 180):
        raise ModelError(f"open loop needs a gain above 1 and a phase between -90 and -180 deg "
                         f"at unity gain: A0 {a0}, f_unity {f_unity}, phase {phase_deg}")

    def magnitude(p2):
        # |A(f_unity)| with p1 placed for the given p2; solved for p1 by bisection
        low, high = f_unity / a0 * 1e-3, f_unity
        for _ in range(200):
            p1 = math.sqrt(low * high)
            value = a0 / math.hypot(1, f_unity / p1) / math.hypot(1, f_unity / p2)
            low, high = (p1, high) if value < 1 else (low, p1)
        return math.sqrt(low * high)

    low, high = f_unity * 1e-3, f_unity * 1e4
    for _ in range(200):
        p2 = math.sqrt(low * high)
        p1 = magnitude(p2)
        phase = math.degrees(math.atan(f_unity / p1) + math.atan(f_unity / p2))
        low, high = (low, p2) if phase < lag else (p2, high)
    p2 = math.sqrt(low * high)
    return magnitude(p2), p2


# ---------------------------------------------------------------- block runs
def spiceinit(folder):
    """Start-up file with the kit's compiled device models, one thread."""
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_block(name, folder, header, netlist, extra=""):
    """Run benches/model/NAME.cir with the corner's header and netlist."""
    deck = folder / f"{name}.sp"
    levels = "".join(f".include {ROOT / 'circuits' / level}.spice\n" for level in LEVELS)
    deck.write_text(f"Forvel model block run: {name}\n.include {header}\n.include {netlist}\n{levels}{extra}"
                    + (BLOCKS / f"{name}.cir").read_text())
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|no simulations run", log,
                                           re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"block run {name} failed, see {folder / (name + '.log')}")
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


def read_element(path):
    """Columns of element.dat: vb, vref, vbp, g_both, g_n, g_p, vdd."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 14 or table.shape[0] < 16:
        raise ModelError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, expected 14 columns")
    columns = table[:, 1::2]
    if not numpy.all(numpy.isfinite(columns)):
        raise ModelError(f"{path} holds a value that is not a number")
    return dict(zip(("vb", "vref", "vbp", "g_both", "g_n", "g_p", "vdd"), columns.T))


# ---------------------------------------------------------------- parameters
DETECTOR_SCALE    = 1.18      # reading scale of the datasheet
DETECTOR_DECAY_NS = 20000     # hold capacitor with the meter and the bleed
LOAD              = 10e3      # specified load to mid-rail
LIGHT, HEAVY      = 8e3, 4.5e3


def fit(folder, header, netlist):
    log = run_block("passives", folder, header, netlist)
    passives = printed(log, ["r1", "r1_prime", "r2_prime", "f_highpass", "r_vref", "detector_rep"])
    log = run_block("amp", folder, header, netlist)
    amp = printed(log, ["a0_light", "a0_heavy", "fu_light", "fu_heavy", "phase_fu_light", "phase_fu_heavy"])
    run_block("element", folder, header, netlist)
    element = read_element(folder / "element.dat")
    values, quality = parameters(element, passives, amp)
    return values, quality, element


def parameters(element, passives, amp):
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
    light_load = 1 / (1 / LOAD + 1 / (passives["r1_prime"] + passives["r2_prime"]))
    a0_load = a0_open * light_load / (light_load + r_out)
    f_first, f_second = second_pole(amp["a0_light"], amp["fu_light"], amp["phase_fu_light"])

    values = {
        "vref_ratio": float(numpy.median(vref / element["vdd"])),
        "n_beta": n_law[0], "n_vt": n_law[1], "n_slope": n_law[2], "n_theta": n_law[3],
        "p_beta": p_law[0], "p_vt": p_law[1], "p_slope": p_law[2], "p_theta": p_law[3],
        "servo_ratio": servo_law[0], "servo_limit": servo_law[1], "servo_knee": servo_law[2],
        "r1": r1, "r1_prime": passives["r1_prime"], "r2_prime": passives["r2_prime"], "r_load": LOAD,
        "a0_open": a0_open, "r_out": r_out,
        "f_unity": f_first * amp["a0_light"], "f_second": f_second,
        "f_highpass": passives["f_highpass"], "r_vref": passives["r_vref"],
        "detector_scale": DETECTOR_SCALE, "detector_rep": passives["detector_rep"],
        "detector_decay_ns": DETECTOR_DECAY_NS,
    }
    quality = {"fit_rms_n": n_rms, "fit_rms_p": p_rms, "fit_rms_servo": servo_rms, "a0_load": a0_load}
    return values, quality


def write_parameters(path, values):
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
    gains = printed(log, [f"model_gain_{index + 1}" for index in range(len(points))])
    return [gains[f"model_gain_{index + 1}"] for index in range(len(points))], log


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

    values, quality, element = fit(folder, header, netlist)
    parameter_file = folder / "forvel_model.par"
    write_parameters(parameter_file, values)

    vdd = float(numpy.median(element["vdd"]))
    vbs = comparison_points(element, values["r1"])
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
    for name, value in values.items():
        print(f"parameter_{name} = {value:.6g}")
    for name, value in quality.items():
        print(f"{name} = {value:.4g}")
    print(f"gain_error_db = {worst(errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
