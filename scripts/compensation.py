#!/usr/bin/env python3
# ------------------------------------------------------------------------
# compensation.py   Rm-Cm choice from the second-order pole expressions
# ------------------------------------------------------------------------
"""Closed-loop pole pair, Q and peaking of forvel_amp at one corner and gain.

The small-signal values come from an ngspice operating point of the
amplifier in its gain-1 loop at the corner, with the resistors and Cm
measured at the same corner. The pole pair follows Sotner et al.,
section 5: equations (6) and (7) without compensation, (14) and (15) with
the Rm-Cm network, (19) for the zero. The transconductors are degenerated,
so gm in those equations is gm/(1 + (gm + gmb) Rs). The poles that the
paper leaves out (the M3/M4 mirror, the tap and TG1 with the M2 gate) are
added as phase lag at the loop crossover, and the closed-loop zeros of the
input path are not modelled at all. Nor are Cff and the input pole in
(8), whose pair at fast_cold (near 600 MHz, Q 1.2) the benches do not show.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "typical":   ("tt", 1.20, 27,  "typ", "typ"),
    "slow_cold": ("ss", 1.08, -40, "wcs", "wcs"),
    "slow_hot":  ("ss", 1.08, 125, "bcs", "wcs"),
    "fast_hot":  ("ff", 1.32, 125, "bcs", "bcs"),
    "fast_cold": ("ff", 1.32, -40, "wcs", "wcs"),
}

# The two ends that the compensation is held to: the gain-4 bandwidth where
# the core is weakest, and gain-1 stability where it is strongest.
CASES = (("slow_hot", 4.0), ("fast_cold", 1.0))

# ---------------------------------------------------------------- circuit values
R1       = 10e3       # attenuator resistor
R_LOAD   = 10e3       # specified load
C_LOAD   = 2e-12
C_WIRE   = 30e-15     # estimated wire load on out
C_FF     = 0.4e-12    # forvel_atten
RM_LENGTH = "10u"     # forvel_amp, rppd 1 um wide
RS_LENGTH = "6u"
CM_SIDE   = "16.5u"   # forvel_amp, cap_cmim

DEVICES = {"xm1": "n", "xm2": "n", "xm3": "p", "xm4": "p", "xm5": "n", "xm6": "p"}
QUANTITIES = ("gm", "gmb", "gds", "cgg", "ids")


def deck(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    lines = [
        f"* forvel_amp operating point, {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".include {ROOT}/circuits/forvel_amp.spice",
        f".include {ROOT}/circuits/forvel_tgate.spice",
        f"vdd vdd 0 {vdd}",
        f"vref vref 0 {vdd / 2}",
        "xamp vdd 0 vref tap out forvel_amp",
        "rload out vref 10k",
        "xr1 out tap 0 rppd w=1u l=38.2u b=0",
        "vrm rm 0 0.1",
        f"xrm rm 0 0 rppd w=1u l={RM_LENGTH} b=0",
        "vrs rs 0 0.1",
        f"xrs rs 0 0 rppd w=1u l={RS_LENGTH} b=0",
        "vcm cm 0 dc 0 ac 1",
        f"xcm cm 0 cap_cmim w={CM_SIDE} l={CM_SIDE}",
        f"vta ta 0 {vdd / 2}",
        f"vtb tb 0 {vdd / 2 - 1e-3}",
        "xtg ta tb vdd vdd 0 forvel_tgate",
        ".control",
        "op",
        "let r_m = -0.1/i(vrm)",
        "let r_s = -0.1/i(vrs)",
        "let r_tg = 1e-3/i(vtb)",
        "print r_m r_s r_tg",
    ]
    for device, kind in DEVICES.items():
        for quantity in QUANTITIES:
            lines.append(f"let {device}_{quantity} = @n.xamp.{device}.nsg13_lv_{kind}mos[{quantity}]")
            lines.append(f"print {device}_{quantity}")
    lines += ["ac lin 1 1e6 1e6", "let c_m = abs(i(vcm))/(2*pi*1e6)", "print c_m", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(corner):
    init = "\n".join(f"osdi {path}" for path in sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi")))
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + init + "\n")
        Path(folder, "op.sp").write_text(deck(corner))
        run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                             env=os.environ | {"SPICE_USERINIT_DIR": folder})
    values = {name: float(value) for name, value in re.findall(r"(?m)^(xm\d_\w+|r_m|r_s|r_tg|c_m) = (\S+)", run.stdout)}
    expected = len(DEVICES) * len(QUANTITIES) + 4
    if run.returncode or len(values) != expected:
        sys.exit(f"ngspice gave {len(values)} of {expected} values:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return values


def degeneration(op, device):
    """Factor 1 + (gm + gmb) Rs by which Rs divides a device's gm and gds."""
    return 1 + (op[f"{device}_gm"] + op[f"{device}_gmb"]) * op["r_s"]


def effective_gm(op, device):
    """Transconductance of a degenerated device, seen from its gate."""
    return op[f"{device}_gm"] / degeneration(op, device)


def peaking_db(q):
    """Peaking of a two-pole low-pass response with the given Q."""
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))) if q > 1 / math.sqrt(2) else 0.0


def poles(op, gain=1.0):
    eg = 1 / gain
    R_M, C_M = op["r_m"], op["c_m"]
    gm2 = effective_gm(op, "xm2")
    r_k = 1 / (op["xm1_gds"] / degeneration(op, "xm1") + op["xm3_gds"])
    c_k = op["xm5_cgg"] + op["xm6_cgg"] + 10e-15
    r_o = 1 / (op["xm5_gds"] + op["xm6_gds"])
    a = (op["xm5_gm"] + op["xm6_gm"]) * r_o
    r_l = 1 / (1 / R_LOAD + (1 - eg) / R1)
    c_l = C_LOAD + C_WIRE + C_FF

    # (6), (7): no compensation
    b0 = gm2 * a * eg * r_l * r_k + r_l + r_o
    plain_w = math.sqrt(b0 / (r_l * r_o * r_k * c_l * c_k))
    plain_q = math.sqrt(b0 * r_l * r_o * r_k * c_l * c_k) / (r_l * r_k * c_k + r_o * r_k * c_k + r_l * r_o * c_l)

    # (14), (15): with Rm and Cm
    sum_c = c_l * c_k + c_l * C_M + c_k * C_M
    comp_w = math.sqrt(gm2 * eg * a / (r_o * sum_c))
    # The printed (15) lacks one R_l in the numerator; this is the form that
    # follows from (13).
    comp_q = math.sqrt(gm2 * eg * a * r_l * r_l * r_o * sum_c) / (
        r_l * C_M + r_o * c_k + r_o * C_M + r_l * c_k + a * r_l * C_M + gm2 * eg * r_l * r_o * C_M)

    # (8) to (12): the full third-order model, whose roots are taken as they are
    b0 = gm2 * eg * a * r_k * r_l + r_l + r_o
    b1 = (gm2 * eg * r_k * r_l * C_M * (a * R_M + r_o) + r_k * r_l * (c_k + C_M + a * C_M)
          + r_o * (r_l * C_M + r_l * c_l + R_M * C_M + r_k * C_M + r_k * c_k) + r_l * R_M * C_M)
    b2 = (r_k * r_l * C_M * (r_o * c_l + R_M * c_k + r_o * c_k) + r_o * R_M * C_M * (r_l * c_l + r_k * c_k)
          + r_k * r_l * r_o * c_l * c_k)
    b3 = r_k * r_l * r_o * R_M * c_l * c_k * C_M
    roots = numpy.roots([b3, b2, b1, b0])
    pair = [root for root in roots if root.imag > 0]
    if pair:
        full_w, full_q = abs(pair[0]), abs(pair[0]) / (-2 * pair[0].real)
    else:
        full_w, full_q = min(abs(root) for root in roots), 0.0

    # (19): zero, left half-plane when A Rm > Ro
    zero_w = a / (C_M * (a * R_M - r_o))
    return {"A": a, "Ro": r_o, "Rk": r_k, "Ck": c_k, "Cl": c_l, "roots": sorted(roots, key=abs),
            "f_plain": plain_w / 2 / math.pi, "q_plain": plain_q,
            "f_comp": comp_w / 2 / math.pi, "q_comp": comp_q,
            "f_full": full_w / 2 / math.pi, "q_full": full_q, "f_zero": zero_w / 2 / math.pi}


def extra_poles(op, crossover):
    """Phase lag at the crossover of the poles that the second-order model leaves out."""
    mirror = op["xm4_gm"] / (2 * math.pi * (op["xm3_cgg"] + op["xm4_cgg"] + 20e-15))
    c_gate = op["xm2_cgg"] + 15e-15
    tap = 1 / (2 * math.pi * R1 * (C_FF + 60e-15 + c_gate))
    switch = 1 / (2 * math.pi * op["r_tg"] * c_gate)
    lag = sum(math.degrees(math.atan(crossover / pole)) for pole in (mirror, switch))
    # Cff makes the tap pole a doublet: its lag is the pole's less the zero's.
    lag += math.degrees(math.atan(crossover / tap) - math.atan(crossover * 2 * math.pi * R1 * C_FF))
    return {"f_mirror": mirror, "f_tap": tap, "f_switch": switch, "lag_deg": lag}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=CORNERS, help="one corner instead of the two design ends")
    parser.add_argument("--gain", type=float, default=1.0, help="closed-loop gain with --corner")
    args = parser.parse_args()

    for corner, gain in ((args.corner, args.gain),) if args.corner else CASES:
        op = operating_point(corner)
        pair = poles(op, gain)
        gm1 = effective_gm(op, "xm1")
        crossover = gm1 / (2 * math.pi * op["c_m"]) / gain
        extra = extra_poles(op, crossover)
        print(f"corner {corner}, gain {gain:g}, Rm {op['r_m'] / 1e3:.2f} kOhm, Rs {op['r_s'] / 1e3:.2f} kOhm, Cm {op['c_m'] * 1e12:.3f} pF")
        print(f"  gm1 {op['xm1_gm'] * 1e3:.3f} mS, degenerated {gm1 * 1e3:.3f} mS, gm_eff Rm {gm1 * op['r_m']:.2f}")
        print(f"  inverter gain A {pair['A']:.1f}, Ro {pair['Ro'] / 1e3:.2f} kOhm, A Rm / Ro {pair['A'] * op['r_m'] / pair['Ro']:.1f}")
        print(f"  without Rm-Cm: pole pair {pair['f_plain'] / 1e6:.0f} MHz, Q {pair['q_plain']:.2f}")
        print(f"  with Rm-Cm, (14) and (15): pole pair {pair['f_comp'] / 1e6:.0f} MHz, Q {pair['q_comp']:.2f}, "
              f"peaking {peaking_db(pair['q_comp']):.2f} dB")
        print(f"  with Rm-Cm, roots of (8):  " + ", ".join(f"{abs(root) / 2e6 / math.pi:.0f} MHz" + (f" (Q {abs(root) / -2 / root.real:.2f})" if root.imag > 0 else "")
              for root in pair["roots"] if root.imag >= 0) + f", zero {pair['f_zero'] / 1e6:.0f} MHz, "
              f"peaking {peaking_db(pair['q_full']):.2f} dB")
        print(f"  left out: mirror {extra['f_mirror'] / 1e6:.0f} MHz, tap {extra['f_tap'] / 1e6:.0f} MHz, "
              f"TG1 {extra['f_switch'] / 1e6:.0f} MHz, lag at the {crossover / 1e6:.0f} MHz crossover {extra['lag_deg']:.0f} deg")


if __name__ == "__main__":
    main()
