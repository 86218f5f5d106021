# Forvel

Forvel is a continuously variable-gain amplifier for the amplitude-control
loop of a sensor excitation oscillator, built on IHP SG13G2 sg13_lv devices.
One control voltage, Vb, sets the gain from 1.0 to above 4, stable at every
setting. The amplifier is the bias-free positive-feedback structure of
Sotner et al. ("Study of Small-signal Model of Simple CMOS Amplifier with
Instability Compensation of Positive Feedback Loop"): two NMOS
transconductors, a PMOS mirror, a CMOS inverter as output stage and a
series Rm-Cm network from the high-impedance node to the output. Here the
two transconductors carry rppd source degeneration, which holds the
compensation over the transconductance spread of the bias-free core, and a
small pole at the input. The gain is 1 + R1/R2, where R2 is a balanced
NMOS-PMOS triode pair driven from Vb. A three-wire serial port puts the
block into a production test mode, in which a tester drives a tone on tin
and reads the gain as DC levels on the test bus atb.

The core (amplifier, gain element, attenuator, gain-2 resistors and the
four transmission gates) is drawn, checked and extracted; every other
block is transistors on the kit as a schematic, and the serial port runs
as SystemVerilog in the whole-circuit testbench. A real-number
SystemVerilog model of the analog path (`model/forvel_model.sv`) takes its
parameters from block runs at each corner and is compared with the
transistors. The serial port has its own self-checking testbench, a reset
test and a run through the kit's OpenROAD flow. The datasheet,
`doc/datasheet.rst`, is built by `make datasheet` from the sign-off runs;
this README keeps the results and how they were obtained.

## 1. Key parameters

Worst figure over the five sign-off corners. *Extracted* is the drawn core
extracted in the analog path, from the CI run of commit 4baa634 (`.ci/run` on a clean clone, 2026-12-25);
*schematic* is `signoff sim signoff/forvel_core.toml BENCH --schematic`
on the same commit (no wire loads), run by `make datasheet`. The model's
figures are marked as such.

| Parameter | Schematic | Extracted | Worst at |
|---|---|---|---|
| Supply | 1.08 to 1.32 V | | |
| Temperature | -40 to 125 C | | |
| Gain at Vb = VDD, 1 MHz | 4.68 or more | 4.74 or more | slow_hot |
| -3 dB bandwidth at gain 4 | 9.70 MHz or more | 9.54 MHz or more | slow_hot |
| Gain-1 peaking | 0.22 dB at most | 0.25 dB at most | fast_hot |
| Gain-1 step overshoot (0.1 ns edge) | 4.8 % at most | 5.3 % at most | fast_hot |
| Worst peaking and overshoot over the whole Vb range | | 0.25 dB, 5.11 % | fast_hot |
| THD at 200 mVpp, gain 2, 1 MHz, 1.08 V | | -35.7 dBc or better | fast_cold |
| THD under mismatch, 60 samples at slow_cold | | -32.3 dBc or better | slow_cold only; at fast_cold, 1.08 V, single mismatch samples exceed -30 dBc |
| Settling of a 600 mV output step at gain 1 (row open) | | 589 ns (22 ns or less at the other corners) | slow_cold |
| Supply current at typical | | 0.650 mA | typical |
| Test-mode gain-2 error | | -0.82 % at worst | fast_cold |
| Model against transistors, four Vb points | | within 0.31 dB (model) | slow_hot |
| Model bandwidth at gains 1 and 4 | | within 2.4 % (model) | fast_cold |
| Core area | | 55.7 x 47.7 um (2654 um2) | |

## 2. Block diagram

```
 in  --Cc--+--rhigh-- vref               vb --------+------> gain element (NMOS gate)
           +--TG--+                                 v
 tin --Cc--+--TG--+--Rin/Cin--> M1 --+  balance servo (replicas, aux core) --> vbp (PMOS gate)
           +--rhigh-- vref     Rs1   |  PMOS mirror
                                     +--> node Z --+--> inverter --+--------------------------> out
                         Rs2 -- M2 <-+   Rm--Cm ---+  (M5, M6)     +-- R1 || Cff --> tap1 -- NMOS || PMOS triode -- vref
                                ^                                  +-- R1' --> tap2 -- R2' -- vref
                                +-- TG1 <- tap1, TG2 <- tap2       +-- Cc --> PMOS peak detector --+
 vdd -- rppd string -- vhi, vmid, vlo, vdet --> RC filter --> mid-rail follower --> vref           +--TG--> atb
 sclk sdi csn rst_n --> serial port --> tin_sel, gain2, atb_sel      replica ----------------------+  (and vref)
```

## 3. Signal interface

The top level (`forvel`) has the pins listed below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in | input | signal input, AC-coupled through 8 pF, 50 Ohm source |
| tin | input | test tone input, AC-coupled like in |
| vb | input | gain control, 0 V for gain 1, VDD for the maximum gain |
| out | output | amplifier output, mid-rail, for 2 pF with 10 kOhm to mid-rail; 200 mVpp for the specified THD (section 5) |
| atb | output | analog test bus, for a DC meter of 1 GOhm or more and 10 pF or less |
| sclk, sdi, csn | input | serial port, sdi sampled on the rising edge of sclk (up to 10 MHz) while csn is low |
| rst_n | input | clears the control register at once; must be held low while VDD ramps up |

A frame has eight bits, MSB first. The upper four bits are the key 1010.
The control register takes the lower four bits on the rising edge of csn,
only when exactly eight bits were clocked and the key matched.

| Bit | Name | 0 | 1 |
|---|---|---|---|
| 0 | tin_sel | input from in | input from tin |
| 1 | gain2 | gain set by Vb | fixed gain 2 (rppd R1'/R2') |
| 3:2 | atb_sel | 00 open, 01 detector | 10 replica, 11 vref |

The detector reading is s (rep - det), with rep read first and det after
the detector is selected. The figures of section 4 read rep from 76 us and
det from 99 us after the frame that selects each, with a 10 pF meter; det
read much sooner reads low and can miss the 10 % limit. The reading
estimates the peak amplitude of the output.
The scale is s = 1.18, with the replica at k = 8/3 times the detector's
current density.

## 4. Results at the five corners

Every row of the specification and the project's own rows are listed at
the five sign-off corners in the datasheet (`doc/datasheet.rst`, section
5). The main rows are given below from the CI run of commit 4baa634, with
the drawn core extracted in the analog path and the other blocks as
schematics (typical: tt, 1.20 V, 27 C; slow_cold: ss, 1.08 V, -40 C;
slow_hot: ss, 1.08 V, 125 C, low resistors; fast_hot: ff, 1.32 V, 125 C;
fast_cold: ff, 1.32 V, -40 C, high passives). `signoff run
signoff/forvel.toml` names these rows "met on the schematic", since most
of the path is schematic there; the core in those runs is the project's
extraction of the drawn core (section 7).

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| Test-mode gain-2 error, % (function_corners) | -5 to 5 | -0.24 | -0.23 | -0.02 | -0.63 | -0.82 |
| Gain at Vb = VDD (gain_max) | 4.0 or more | 8.58 | 7.23 | 4.74 | 7.62 | 15.03 |
| -3 dB bandwidth at gain 4, MHz (bw_gain4) | 8 or more | 14.53 | 10.85 | 9.54 | 16.70 | 14.58 |
| Gain-1 peaking, dB (peaking_gain1) | 1.2 at most | 0.15 | 0.06 | 0.12 | 0.25 | 0.08 |
| Gain-1 step overshoot, % (overshoot_gain1) | 16 at most | 4.06 | 3.05 | 4.68 | 5.30 | 3.04 |
| Gain-1 loop phase margin, deg, schematic (phase_margin_gain1) | reported | 80.5 | 74.0 | 70.6 | 77.9 | 97.3 |
| THD at 200 mVpp, gain 2, dBc (thd_gain2) | -30 at most | -39.2 | -36.3 | -38.5 | -36.7 | -35.7 |
| Detector reading error, %, 0.2 to 0.5 Vpp (detector) | -10 to 10 | -1.62 to 0.20 | -1.86 to 2.23 | -2.73 to 1.36 | -3.49 to 1.04 | -1.82 to 2.06 |
| Settling of a 600 mV step at gain 1, ns (gain1_swing_settling, open) | 100 at most | 22.1 | 589 | 21.2 | 16.9 | 21.5 |
| Supply current, mA (supply_current at typical, the others reported) | 0.9 at most | 0.650 | 0.248 | 0.373 | 1.12 | 1.26 |
| Mid-rail step overshoot, % (vref_stability) | 16 at most | 1.82 | 2.46 | 0.54 | 3.45 | 0.01 |
| Balance servo step overshoot, % (balance_stability) | 16 at most | 1.41 | 1.35 | 0.00 | 0.89 | 1.15 |
| Power-up gain-2 error, % (startup) | -5 to 5 | -0.36 | -1.86 | 0.75 | -0.12 | -3.31 |
| Model against transistors, dB, model (model_agreement) | -0.5 to 0.5 | -0.22 | -0.25 | -0.30 | -0.19 | -0.24 |
| Model bandwidth against transistors, %, model (model_bandwidth) | -10 to 10 | -1.29 | -1.17 | -0.60 | -1.08 | -2.38 |
| Output offset with Vb at the supply, mV, 20 samples (offset_max_gain) | reported | -99 to 46 | -61 to 46 | -43 to 33 | -117 to 35 | -244 to 41 |
| Supply rejection at gain 4, 100 kHz, dB (psrr_gain4) | reported | 5.9 | 9.7 | 3.6 | 1.9 | 9.0 |
| Input-referred noise at Vb = VDD, 0.1 to 10 MHz, uV rms (noise_max_gain) | reported | 176 | 156 | 228 | 221 | 148 |

The serial port's rows are met: logic_bench 0 failures, logic_reset 0
unknown outputs, slack 0.135 ns, 0 routing violations. The gain-1 swing
row is open (section 5 and signoff/pending), and `signoff run
signoff/forvel.toml` ends SIGNOFF OPEN on it alone. The supply rejection
at gain 4 and 100 kHz is 0.3 to 2.3 dB lower than in the CI run of
9c3c135. The balance servo now takes its reference from vref and the
element's PMOS is narrower; which of the two costs the rejection was not
traced.

### Mismatch

The mismatch rows run on the extracted core with fixed seeds, in the CI run
of commit 4baa634. Sample counts were chosen so that CI stays short:

| Row | Samples, corners | Result | Why the count is enough |
|---|---|---|---|
| Gain-2 setting (specification) | 40, slow_cold | worst -2.05 % (mean -0.24 %, sigma 0.70 %) | the specification's count; the limit sits 6.8 sigma from the mean |
| Detector reading at 200 and 500 mVpp | 10 a level, typical only | worst -2.18 % (mean -0.65 %, sigma 1.06 % over both levels) | the 10 % limit sits 8.8 sigma from the mean. The other four corners were not run under mismatch; their nominal readings lie between -3.49 and +2.23 % |
| THD at 200 mVpp, gain 2 | 60, slow_cold | worst -32.28 dBc (mean -35.41, sigma 0.95 dB) | slow_cold only. fast_cold, 1.08 V, has the wider spread, and single samples there exceed -30 dBc. The 60 seeds hold the three that failed before the repair (36, 46, 57), the limit sits 5.7 sigma from the mean, and 60 samples give the sigma to about 9 %, so a slip of the sigma by a third would still leave the limit 4 sigma away |
| Output offset at gain 4 | 20 a corner, five corners | worst -61.7 mV (fast_cold). Mean / sigma, mV: typical -11.6 / 16.0, slow_cold -4.4 / 15.2, slow_hot -2.2 / 15.5, fast_hot -18.1 / 17.7, fast_cold -26.9 / 17.4 | 20 samples give each corner's sigma to about 16 %. At fast_cold the 100 mV limit sits 4.2 sigma from the mean |
| Output offset with Vb at the supply (reported) | 20 a corner, five corners | worst -244 mV (fast_cold, mean -104, sigma 67 mV); -117 mV at fast_hot, -99 mV at typical | reported with no limit; the offset grows with the gain, which is near 15 at fast_cold |

The THD row ran 20 seeds until the review of the signed-off design found
three of seeds 21 to 60 above -30 dBc (worst -29.55 dBc). Its repair, the
balance servo referred to vref and the element's PMOS sized for the least
second harmonic, is in doc/failures.rst, entries 25 to 29. The remaining
spread comes mostly from the amplifier's own offset, which sits across the
element.

### Crossings

Each block's shortest benches were run at the crossings that the ranges
allow, and every crossing where stability once failed is a corner of
`signoff/forvel_crossings.toml`, which CI runs over gain1_ac, gain1_step
and stability_sweep. The figures below come from the CI run of commit
4baa634, extracted core. Limits: 1.2 dB and 16 %.

| Crossing | Process, VDD, T, passives | Gain-1 peaking, dB | Gain-1 overshoot, % | Sweep worst, dB / % |
|---|---|---|---|---|
| ss_cold_low_passives | ss, 1.08 V, -40 C, low | 0.34 | 7.0 | 0.34 / 7.3 |
| sf_cold_low_passives | sf, 1.08 V, -40 C, low | 0.29 | 5.8 | 0.29 / 5.7 |
| fs_cold_low_passives | fs, 1.08 V, -40 C, low | 0.31 | 5.8 | 0.31 / 5.6 |
| tt_cold | tt, 1.20 V, -40 C, typical | 0.14 | 3.9 | 0.14 / 3.9 |
| tt_cold_high_supply | tt, 1.32 V, -40 C, typical | 0.14 | 3.8 | 0.14 / 3.7 |
| ff_cold_typical_passives | ff, 1.32 V, -40 C, typical | 0.14 | 3.7 | 0.14 / 3.7 |
| ff_cold_low_passives | ff, 1.32 V, -40 C, low | 0.23 | 4.7 | 0.23 / 4.6 |
| ff_hot_low_supply | ff, 1.08 V, 125 C, low | 0.31 | 6.2 | 0.31 / 5.9 |
| ff_hot_high_passives | ff, 1.32 V, 125 C, high | 0.07 | 3.1 | 0.08 / 3.1 |

The first cut failed at three of these (9.4 dB of peaking at ff, 1.32 V,
-40 C; 18 to 25 % overshoot at ss, sf and fs with low passives at -40 C);
doc/failures.rst, entries 9, 10, 12 and 13, and doc/design_review.rst,
DR-15 to DR-18, tell how they were closed.

## 5. Distortion against output level

The specification's THD row is at 200 mVpp. The detector reads up to
500 mVpp, so the table below gives THD at 1 MHz and the large-signal gain
against output level, at gains 1, 2 and 4 set by Vb at 1.08 V. It comes
from `signoff sim signoff/forvel.toml thd --corner slow_cold,slow_hot --at
vout_pp=0.2,0.3,0.4,0.5 --at gain_target=1,2,4 --samples 0` on the
circuits of commit 022a4d6, extracted core.

| Corner, gain | 200 mVpp | 300 mVpp | 400 mVpp | 500 mVpp | Gain, 200 to 500 mVpp |
|---|---|---|---|---|---|
| slow_cold, 1 | -56.0 | -48.6 | -40.6 | -30.2 | 1.008 to 1.003 |
| slow_cold, 2 | -36.3 | -30.9 | -27.6 | -25.7 | 2.10 to 2.40 |
| slow_cold, 4 | -57.8 | -51.6 | -47.0 | -43.4 | 4.01 to 4.07 |
| slow_hot, 1 | -53.5 | -48.2 | -42.9 | -37.1 | 1.016 to 1.027 |
| slow_hot, 2 | -38.5 | -34.9 | -32.2 | -30.2 | 2.02 to 2.13 |
| slow_hot, 4 | -47.6 | -44.1 | -41.7 | -39.7 | 4.00 to 4.00 |

THD in dBc. What sets it:

- At gain 2 the gain element is near threshold, where its conductance
  rises with the swing across it. The gain grows with level (2.10 to 2.40
  at slow_cold) and THD rises fastest there. The element's PMOS is sized
  for the least second harmonic at this point (doc/failures.rst, entry
  28), which took the nominal THD at 200 mVpp from -34.9 to -36.3 dBc at
  slow_cold.
- At gain 4 both element devices are well on, and THD stays under
  -39 dBc to 500 mVpp.
- At gain 1 the element is off; at 500 mVpp and slow_cold the degenerated
  transconductors M1 and M2 reach cut-off on the negative peaks
  (-30.2 dBc).

Use: at gain 2 the specification's -30 dBc is kept to about 300 mVpp at
slow_cold (-30.9 dBc) and to 500 mVpp at slow_hot (-30.2 dBc). Gains 1 and
4 keep it to 500 mVpp (-30.2 dBc at gain 1 and slow_cold, just inside). An
amplitude loop that holds the output near 500 mVpp with the gain near 2
should expect about -26 dBc. Gains between the three points were not run.

## 6. Compensation

The bias-free core's transconductance spreads about ten times from
slow_hot to fast_cold, and above the Rm-Cm zero the loop gain flattens at
about gm Rm, so a single Rm-Cm pair can't hold both ends on its own. M1
and M2 are degenerated with 1.6 kOhm of rppd each, so that gm_eff = gm /
(1 + (gm + gmb) Rs) saturates near 1/Rs where the core is strong, and Rm
(2.6 kOhm, the same rppd) keeps gm_eff Rm between 0.52 (slow_hot) and 0.90
(fast_cold). Cm (0.41 pF, cap_cmim) sets the gain-4 bandwidth at slow_hot.
A pole at the M1 gate (12 kOhm with 80 fF) cancels the closed-loop zeros
of the mirror (16/0.5 um, weak inversion) and the tap. The reasons for
the structure are in doc/design_review.rst, section 5.

`scripts/compensation.py` evaluates the expressions of Sotner et al.,
section 5, at the two design ends from the operating point of each corner
(run on commit 843ce80):

| | slow_hot, gain 4 | fast_cold, gain 1 |
|---|---|---|
| gm1, degenerated | 0.336 mS, 0.215 mS | 0.814 mS, 0.314 mS |
| gm_eff Rm | 0.52 | 0.90 |
| Pole pair without Rm-Cm, (6) and (7) | 108 MHz, Q 3.02 | 414 MHz, Q 8.98 |
| Pole pair with Rm-Cm, (14) and (15) | 50 MHz, Q 0.33 | 207 MHz, Q 0.49 |
| Roots of the third-order model (8) | 16, 225, 461 MHz | 60 MHz, pair at 594 MHz with Q 1.24 |
| Lag of the poles left out at the crossover | 8 deg at 19 MHz | 12 deg at 111 MHz |

The pair at 594 MHz that equation 8 gives at fast_cold (2.7 dB of peaking
in that model) is not seen in any bench: gain1_ac peaks by 0.07 dB
(schematic) and 0.10 dB (extracted) there, and the loop margin is
97 degrees. The benches, not the model, judge the rows.

## 7. Layout

![Drawn core, forvel_core](doc/forvel_core_layout.png)

`make layout` draws `forvel_core` with `layout/forvel_core.tcl` in Magic,
from the kit's own device generators, and writes build/gds/forvel_core.gds
(never committed). The plot was made by `layout/plot_layout.py` from that
GDS. The core is 55.7 x 47.7 um (2654 um2).

- M1 and M2 common-centroid with dummies, M3 and M4 interdigitated with
  dummies;
- the element NMOS in an isolated p-well over nBuLay, with a p-tap ring on
  vref inside an n-well ring on VDD; LVS and the extracted netlist show
  its body on vref;
- R1 and the gain-2 string in one row of rppd bars with dummy ends; Rm and
  Cm beside node z; Cff's bottom plate on out;
- tap1, TG1 and the M2 gate drawn side by side.

`signoff run signoff/forvel_core.toml` checks DRC (0 errors) and LVS
(match), and simulates the project's own extraction of the core, which
`make layout` writes to build/pex (never committed): `layout/extract.tcl`
runs Magic's capacitance extraction on the GDS, and
`layout/merge_bodies.py` moves the coupling of each rppd body onto the two
ends of its bar. Magic 8.3 writes every rppd body as a node that only
capacitors reach, and such nodes made the operating point fail
(doc/failures.rst, entries 30 to 32). The body's capacitance to the
substrate is left to the kit's rppd model, which holds it on the bar's bn
terminal. The netlist holds no node that only capacitors reach, and the
script fails if one is left. Two rules that
the kit's deck leaves to the designer are measured by
`scripts/layout_rules.py` (KLayout) on the drawn GDS, as a command bench
with its own rows: N+ areas outside a well farther than 20 um from a
substrate tie (LU.b): 0, and gaps under the wide-line spacing on Metal1 to
Metal5 and TopMetal2: 0. `tests/test_layout_rules.py` tests the script on
small layouts that it writes.

Wiring capacitance of the extracted core (sum of the extracted wire
capacitors on each labelled net in build/pex/forvel_core.spice, commit
022a4d6), against the budget or the estimated wire load that the
schematic carried before the layout. z, mir and inf carry no label in the
drawn core and were last read at 11.8, 8.7 and 6.6 fF (signoff's
extraction of commit 843ce80).

| Net | Extracted, fF | Budget or estimate, fF |
|---|---|---|
| g2 (M2 gate) | 5.8 | budget 10 |
| tap1 | 11.4 | budget 8 (missed; the rows hold) |
| g1 | 4.8 | estimate 5 |
| out | 26.6 | estimate 50 |

The tap1 wiring comes mainly from the 21 um Metal3 column that runs from
R1 through TG1 to the element, and from the element's drain strips. The
budget would need the element placed beside R1, a floorplan change that
was not made.

The four rows that the specification sets on the extracted core (maximum
gain, gain-4 bandwidth, gain-1 peaking and overshoot) are the rows of
`signoff/forvel_core.toml`, whose only cell is the core: the other blocks
of the path are not drawn, and its benches include their schematics as
part of the fixture, as they do the source and the load.

## 8. Model and serial port

`model/forvel_model.sv` is a real-number SystemVerilog model of the analog
path that reads like its equations. The element's conductance follows the
EKV triode law of the NMOS against Vb, and the balance servo is a copy of
that conductance to the PMOS that levels off as vbp reaches its rail. The
input coupling and the input pole lie ahead of the loop. The loop is an
amplifier of one pole and a signed zero, closed through R1 with Cff, the
tap capacitance, the element's channel capacitance and the mid-rail
follower's output impedance, through which the element returns its
current. Each block is a rational function of s, turned into a
discrete-time filter by the bilinear transform, and the loop is closed
within each time step. The test mode selects tin, switches the gain-2
divider into the feedback, and routes det, rep or vref to atb, with the
detector read as s (rep - det) and its hold node decaying at the fitted
rate.

The command bench `model` (`scripts/model.py`) fits the parameters at each
corner from block runs through the sign-off netlist: the element with its
servo swept in Vb, the amplifier's DC gain at two loads, the passives and
the follower's impedance, the detector driven at 200 and 500 mVpp (its
scale and decay), and the whole path with the extracted core at gain 1 and
near gain 3 for the loop. It then runs the model in Icarus and compares it
with the whole analog path, extracted core, in two rows: the gain at 1 MHz
at the Vb points that give gains near 1.25, 2, 3 and 4 (model_agreement,
0.5 dB), none of them a point of the fitting sweep, and the -3 dB bandwidth
at gains 1 and 4 (model_bandwidth, 10 %), gain 4 being no fitted gain.
Every point starts its inputs at mid-rail and is read over two windows,
and a point whose windows disagree fails the bench. Results of the CI run of commit 4baa634,
as model / transistors:

| Corner | Gain near 1.25 | Gain near 2 | Gain near 3 | Gain near 4 | Worst, dB | Bandwidth at gain 1, MHz | Bandwidth at gain 4, MHz | Worst, % |
|---|---|---|---|---|---|---|---|---|
| typical | 1.247 / 1.258 | 1.912 / 1.961 | 2.898 / 2.955 | 3.916 / 3.982 | -0.22 | 81.8 / 82.8 | 14.4 / 14.5 | -1.29 |
| slow_cold | 1.235 / 1.250 | 1.949 / 2.005 | 3.046 / 3.109 | 4.035 / 4.098 | -0.25 | 59.5 / 60.2 | 10.8 / 10.8 | -1.17 |
| slow_hot | 1.239 / 1.267 | 1.927 / 1.986 | 2.908 / 2.997 | 3.769 / 3.904 | -0.30 | 67.6 / 68.0 | 9.6 / 9.5 | -0.60 |
| fast_hot | 1.242 / 1.252 | 1.953 / 1.996 | 2.935 / 2.978 | 3.882 / 3.943 | -0.19 | 100.8 / 101.9 | 16.7 / 16.7 | -1.08 |
| fast_cold | 1.247 / 1.239 | 1.863 / 1.915 | 2.900 / 2.978 | 3.934 / 3.984 | -0.24 | 70.2 / 70.7 | 14.2 / 14.6 | -2.38 |

The model reads 1 to 3.5 % low at gains 2 to 4 at every corner. Its element
comes from the schematic block, while the comparison path holds the
extracted core. The detector's scale, fitted from the detector block,
lies between 1.177 and 1.188 over the corners, against the datasheet's
s = 1.18, and its decay between 14 and 29 us.

The serial port (`rtl/forvel_ctl.sv`) needs rst_n low through power-up.
Its bit counter is cleared while csn is high, and the load on the rising
edge of csn is enabled by a flag that the falling edge of csn sets and
rst_n clears, so a frame cut by rst_n never loads and every state leaves
its unknowns on the next good frame. `benches/logic/forvel_ctl_tb.sv` is a
self-checking testbench (command bench `logic_bench`) that drives every
payload, every wrong key, frames of 0 to 16 bits, two and three frames in
one csn-low window, rst_n mid-frame and across the csn rise, sclk while
csn is high, csn with no sclk edge and a start with no reset, at five edge
placements, and checks the analog result of each register state through
the model at its typical parameters. Six broken copies of the RTL in
`tests/cases/broken_rtl/` must each make it count failures (`make unit`).
`benches/logic/forvel_ctl_reset_tb.sv` is the reset test, and
`scripts/logic_flow.sh` runs the kit's OpenROAD flow with the slow and fast
Liberty corners and a 5 % derate (`flow/`): 73 cells, core 58.6 x 56.7 um,
worst slack 0.135 ns (hold, fast corner), no routing or antenna violation
in the CI run of commit 64fc6d7.

Five faults are planted by the sign-off: the follower's Miller capacitor
on vss (vref_stability), the input coupling capacitor typed 1.1 pF
(model_agreement), R1 typed 48.2 um long in the schematic while the core
keeps 38.2 um (LVS), the core without its isolated p-well (LVS), and the
register loading on the eighth sclk edge (logic_bench). The R1 slip was
caught by model_agreement until the sign-off simulated the project's own
extraction, which must match the schematic, so LVS now catches it first.

## 9. Use

The project needs the sign-off command `signoff`, ngspice 45, Icarus Verilog
13, Magic, KLayout's Python module, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME` and Yosys, and the IHP SG13G2 kit under `$PDK_ROOT`, all
on the machine, and matplotlib for the plots. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on
the pending list, `signoff/pending`.

Run the tests (the known-answer tests of the measurements, the model fit,
the layout rules and the serial port bench, the layout, every sign-off
configuration, then the pending list):

    make test

The other targets are listed below. Each longer run keeps its printout in
`records/`, failures too.

| Target | Runs |
|---|---|
| `make layout` | draws the core into build/gds |
| `make bench BENCH=thd CORNER=slow_cold` | one bench at one corner |
| `make sweep CORNER=slow_hot` | gain and bandwidth against Vb, transistors and model, plotted into build/sweep |
| `make vb-sweep CORNER=fast_cold` | gain against Vb at 133 settings from 0 to 1.32 V, extracted core, each operating point checked |
| `make startup CORNER=slow_cold` | start-up time of the test-mode gain after supply ramps of 1 us, 100 us and 1 ms |
| `make mc` | the gain-2 setting over the 40 fixed-seed mismatch samples at slow_cold |
| `make serial CORNER=typical` | the whole circuit through the serial port with the gain-2 and detector checks |
| `make model CORNER=fast_cold` | model against transistors at four Vb points |
| `make model-parameters` | refits model/forvel_typical.par, the typical parameters that the serial port bench uses |
| `make datasheet` | doc/datasheet.rst and its plots from the last `make test` |

The benches top_test, thd, powerup, gain1_step and stability_sweep write
their waveforms into their run folders, and `scripts/measure.py` takes the
figures from them. `scripts/compensation.py` prints the pole pair, Q and
predicted peaking at slow_hot (gain 4) and fast_cold (gain 1), or at
`--corner NAME --gain G`.

The gain against frequency and Vb at typical is plotted below, from `make
sweep CORNER=typical` (the gain_sweep bench, the model bench and
`scripts/plot_gain.py`, which needs matplotlib) on commit 051d7a7, whose
circuits are those of 843ce80, with the drawn core extracted and the rest
of the path as schematic; its printout is `records/sweep_typical.txt`. The
green line is the model with the parameters fitted in that run. The sweep runs Vb from
0 to 1.32 V, so its last two settings lie above the 1.2 V typical supply
(gain 8.9 and 10.0 there); the gain_max row takes Vb at the supply, 8.40 at
typical. Gain at 1 MHz of that run: 1.007 at Vb = 0, 1.25 at 0.79 V, 2.29 at
0.88 V, 4.01 at 0.97 V, 5.84 at 1.06 V; -3 dB bandwidth 83 MHz at gain 1
and 14.7 MHz at gain 4.

![Gain against frequency and Vb, extracted core, typical](doc/gain_typical.png)

### CI

`.ci/run` on a clean clone of commit 4baa634 with an empty HOME, on
8 cores, 2026-12-25: green, 15 min 38 s (91 min of CPU). It ran the 213
unit tests (2 min 37 s), then the three configurations:

| Configuration | Result | Time of the spec stage |
|---|---|---|
| signoff/forvel.toml | SIGNOFF OPEN: 26 of 27 items met, gain1_swing_settling open in signoff/pending; 3 of 3 planted faults caught | 510 s |
| signoff/forvel_core.toml | SIGNOFF PASS: DRC 0, LVS match, the project's extraction, 7 of 7 rows, 2 of 2 planted faults caught, area 2653.9 um2 | 24 s |
| signoff/forvel_crossings.toml | SIGNOFF PASS: 4 of 4 rows at nine corners | 196 s |

The THD row's 60 mismatch samples, the whole-circuit bench top_test (three
levels at each corner) and the stability sweep are the longest runs; no
planted fault reruns them. The model bench takes about 25 to 35 s a corner.

## 10. Documents

- `doc/datasheet.rst`: the datasheet, built by `make datasheet` from the
  last sign-off run, with its plots in `doc/datasheet/`.
- `doc/design_review.rst`: faults found in the plan, the first cut and the
  amplifier structure, with their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `signoff/pending`: every unmet row and every part not built yet.
