# Forvel

Forvel is a continuously variable-gain amplifier for the amplitude-control
loop of a sensor excitation oscillator, built on IHP SG13G2 sg13_lv devices.
One control voltage, Vb, sets the gain from 1.0 to above 4. The amplifier is
the bias-free positive-feedback structure of Sotner et al. ("Study of
Small-signal Model of Simple CMOS Amplifier with Instability Compensation of
Positive Feedback Loop"): two NMOS transconductors, a PMOS mirror, a CMOS
inverter as output stage and a series Rm-Cm network from the high-impedance
node to the output. The gain is 1 + R1/R2, where R2 is a balanced NMOS-PMOS
triode pair driven from Vb. A three-wire serial port puts the block into a
production test mode, in which a tester drives a tone on tin and reads the
gain as DC levels on the test bus atb.

This is the first cut: every analog block is transistors on the kit, the
serial port runs in the whole-circuit testbench, and no block is drawn yet.

## 1. Key parameters

The figures below come from the sign-off run of commit fbd302a
(`signoff run signoff/forvel.toml` in `.ci/run`, 2026-12-24), on the
schematic with estimated wire loads. No figure here is from an extracted
layout or from a model.

| Parameter | Figure | Where |
|---|---|---|
| Supply | 1.08 to 1.32 V | |
| Temperature | -40 to 125 C | |
| Gain at Vb = VDD, 1 MHz | 4.61 or more | slow_hot |
| -3 dB bandwidth at gain 4 | 8.7 MHz or more | slow_hot |
| Gain-1 peaking, step overshoot | 0.74 dB, 8.7 % at most | fast_hot, slow_cold |
| THD at 200 mVpp, gain 2, 1.08 V | -34.0 dBc or better | slow_cold |
| Supply current | 0.66 mA | typical |
| Test-mode gain 2 | within -1.25 % and +0.02 % | every corner |

## 2. Block diagram

```
 in  --Cc--+--rhigh-- vref               vb --------+------> gain element (NMOS gate)
           +--TG--+                                 v
 tin --Cc--+--TG--+--> M1 --+       balance servo (replicas, aux core) --> vbp (PMOS gate)
           +--rhigh-- vref  |  PMOS mirror
                            +--> node Z --+--> inverter --+--------------------------> out
                      M2 <--+   Rm--Cm ---+  (M5, M6)     +-- R1 || Cff --> tap1 -- NMOS || PMOS triode -- vref
                      ^                                   +-- R1' --> tap2 -- R2' -- vref
                      +-- TG1 <- tap1, TG2 <- tap2        +-- Cc --> PMOS peak detector --+
 vdd -- rppd string -- vhi, vmid, vlo, vdet --> mid-rail follower --> vref                +--TG--> atb
 sclk sdi csn rst_n --> serial port --> tin_sel, gain2, atb_sel      replica -------------+  (and vref)
```

## 3. Signal interface

The top level (`forvel`) has the pins listed below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in | input | signal input, AC-coupled through 8 pF, 50 Ohm source |
| tin | input | test tone input, AC-coupled like in |
| vb | input | gain control, 0 V for gain 1, VDD for the maximum gain |
| out | output | amplifier output, mid-rail, for 2 pF with 10 kOhm to mid-rail |
| atb | output | analog test bus, for a DC meter of 1 GOhm or more and 10 pF or less |
| sclk, sdi, csn | input | serial port, sdi sampled on the rising edge of sclk (up to 10 MHz) while csn is low |
| rst_n | input | clears the control register at once |

A frame has eight bits, MSB first. The upper four bits are the key 1010.
The control register takes the lower four bits on the rising edge of csn,
only when exactly eight bits were clocked and the key matched.

| Bit | Name | 0 | 1 |
|---|---|---|---|
| 0 | tin_sel | input from in | input from tin |
| 1 | gain2 | gain set by Vb | fixed gain 2 (rppd R1'/R2') |
| 3:2 | atb_sel | 00 open, 01 detector | 10 replica, 11 vref |

The detector reading is s (rep - det), with rep read first and det after
the detector is selected. It estimates the peak amplitude of the output.
The scale is s = 1.18, with the replica at k = 8/3 times the detector's
current density.

## 4. Results

The table below lists every row of the specification at the four sign-off
corners (typical: tt, 1.20 V, 27 C; slow_cold: ss, 1.08 V, -40 C; slow_hot:
ss, 1.08 V, 125 C, low resistors; fast_hot: ff, 1.32 V, 125 C). All figures
are from the schematic, in the sign-off run of commit fbd302a. Four rows are
specified on the extracted layout; they are met on the schematic only, and
the layout is not drawn yet.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Whole circuit, test-mode gain-2 error (%) | +/-5 | -0.03 | +0.02 | -0.95 | -1.24 |
| Gain at Vb = VDD, 1 MHz (extracted) | >= 4.0 | 8.48 | 7.58 | 4.61 | 7.05 |
| Bandwidth at gain 4, MHz (extracted) | >= 8 | 17.4 | 11.8 | 8.7 | 19.1 |
| Peaking at gain 1, dB (extracted) | <= 1.2 | 0.63 | 0.51 | 0.30 | 0.74 |
| Step overshoot at gain 1, % (extracted) | <= 16 | 7.3 | 8.7 | 6.2 | 8.0 |
| Loop phase margin at gain 1, deg | reported | 81 | 75 | 72 | 81 |
| Gain-2 setting, 40 mismatch samples, % | +/-5 | | -0.63 to +0.94 | | |
| THD at 200 mVpp, gain 2, 1.08 V, dBc | <= -30 | -37.7 | -34.0 | -37.5 | -37.4 |
| Detector reading, 0.2 / 0.35 / 0.5 Vpp, % | +/-10 | -1.7 / -1.6 / +0.2 | -1.9 / +0.1 / +2.1 | +1.5 / -2.7 / -1.9 | +1.1 / -3.5 / -2.7 |
| Supply current, mA | <= 0.9 | 0.66 | | | |
| Mid-rail follower overshoot, % | <= 16 | 3.5 | 4.1 | 1.3 | 5.1 |
| Balance servo overshoot, worst Vb, % | <= 16 | 0.7 | 0.8 | 0.0 | 0.1 |
| Gain-2 error after a supply ramp, % | +/-5 | +0.31 | +0.03 | -0.12 | -0.76 |
| Model against transistors, dB | +/-0.5 | not built | | | |
| Serial port bench, reset test, slack, routing | | not built | | | |
| Maximum gain, stretch | >= 4.7 | 8.48 | 7.58 | 4.61 (missed) | 7.05 |
| Bandwidth at gain 1, stretch, MHz | >= 50 | 380 | 164 | 81 | 380 |

The project adds two rows of its own. The mid-rail follower's output
impedance at 1 MHz is held under 75 Ohm (25, 39, 68 and 26 Ohm), so that
the gain element's return through vref costs the gain-2 setting no more
than 0.3 % with Vb at the supply. A frame with a wrong key must leave the
output quiet (at most 0.05 mV of tone against 400 mV or more when the same
payload is loaded).

The supply current was also run at the other corners with `make bench
BENCH=supply CORNER=...` on the same circuits: 0.25 mA at slow_cold, 0.36 mA at
slow_hot and 1.11 mA at fast_hot, since the bias-free cores draw more as the
devices get faster. The specification sets the limit at typical only.

The gain against frequency and Vb at typical is plotted below. The figure
was made by `make sweep CORNER=typical` (the gain_sweep bench and
`scripts/plot_gain.py`, which needs matplotlib) on the circuits of commit
fbd302a, from the schematic; Vb runs past the 1.2 V supply to 1.32 V.

![Gain against frequency and Vb, schematic, typical](doc/gain_typical.png)

Each block's shortest benches were also run once outside CI, on the same
circuits, at the crossings ff 1.08 V 125 C, ff 1.32 V -40 C, sf and fs at
1.08 V -40 C, ss with low passives at -40 C and ff with high passives at
125 C. Every row held there except gain-1 stability at two crossings, which
stay open in signoff/pending: at ff, 1.32 V, -40 C the gain-1 response
peaks by 7.6 dB near 560 MHz, and at ss, 1.08 V, -40 C with low passives
the peaking is 1.37 dB and the overshoot 21.6 %.

The CI run of commit dcc845c (`.ci/run` on a fresh clone, 8 cores, eight
ngspice runs at a time) gave the same figures and the times below. The
whole of `.ci/run` took 2 min 50 s, of which the spec check was 168 s.

| Bench | Runs | Longest run | Sum of run times |
|---|---|---|---|
| top_test | 16 | 77 s | 1145 s |
| powerup | 4 | 16 s | 64 s |
| thd | 4 | 11 s | 41 s |
| gain2_mc | 40 | 1 s | 14 s |
| balance_step | 4 | 4 s | 13 s |
| gain1_step | 4 | 2 s | 8 s |
| every other bench | 1 to 4 | 1 s | 4 s or less |

The whole-circuit run (top_test, 200 us of transient with the serial port
in Icarus) took 69 to 77 s at typical, 70 to 73 s at slow_cold, 64 to 76 s
at slow_hot and 60 to 75 s at fast_hot, over its four runs at each corner.

## 5. Use

The project needs the sign-off command `signoff`, ngspice 45, Icarus Verilog
13 and the IHP SG13G2 kit under `$PDK_ROOT`, all on the machine. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list, `signoff/pending`.

Run the whole circuit in test mode at the typical corner:

    make top

Run the tests (the known-answer tests of `scripts/measure.py`, every
sign-off configuration, then the pending list):

    make test

`make bench BENCH=thd CORNER=slow_cold` runs one bench at one corner, and
`make mc` runs the gain-2 setting over the 40 mismatch samples, and
`make sweep CORNER=slow_hot` plots gain and bandwidth against Vb at one
corner into build/sweep. The
benches top_test, thd, powerup and gain1_step write their waveforms into
their run folders, and `scripts/measure.py` takes the figures from them.
`scripts/compensation.py --corner slow_cold` prints the closed-loop pole
pair of the amplifier at gain 1 from the expressions of Sotner et al.,
section 5.

## 6. Compensation

Rm and Cm (2.1 kOhm, 0.73 pF) were chosen at gain 1, where the loop is
least stable, and at slow_cold first. From the operating point at
slow_cold, `scripts/compensation.py` gives a pole pair at 303 MHz with Q
6.1 without compensation (equations 6 and 7). With Rm and Cm, the roots of
the third-order model (equations 8 to 12) are a real pole at 48 MHz and a
pair at 440 MHz with Q 0.53, with the zero at 127 MHz in the left
half-plane (A Rm / Ro = 5). The second-order approximation of equations 14
and 15 gives Q 0.01 in this regime, where the load term A Rl Cm dominates,
so the roots of the full model are used. The poles that the model leaves
out (mirror 425 MHz, tap with Cff, TG1 at 2.6 GHz) cost 17 degrees at the
87 MHz crossover that gm1/Cm predicts. The benches measured at slow_cold:
62 MHz loop crossover with 75 degrees of margin (gain1_loop), 0.51 dB of
peaking (gain1_ac) and 8.7 % overshoot (gain1_step).

## 7. Documents

- `doc/design_review.rst`: faults found in the plan, with their fixes and
  the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `signoff/pending`: every unmet row and every part not built yet.
