.. Template of doc/datasheet.rst. make datasheet fills the marked fields
.. from the sign-off runs and writes the plots; edit this file, not the output.

================
Forvel datasheet
================

Variable-gain amplifier for oscillator amplitude control, IHP SG13G2.

The figures below come from the sign-off run of commit @COMMIT@
(``.ci/run``, which runs ``make test``) and from the runs that ``make
datasheet`` adds on the same commit. Each row of the electrical table
names its run and what its bench simulated: the drawn core as extracted in
the analog path of schematic blocks, the schematic alone, the model, or the
logic. Figures of the drawn core are given as schematic / extracted.

1. Description
==============

Forvel is a continuously variable-gain amplifier for the amplitude-control
loop of a sensor excitation oscillator. One control voltage, Vb, sets the
gain from 1.0 at Vb = 0 to above 4 at Vb = VDD, and the amplifier is stable
at every setting. It uses the bias-free positive-feedback structure of
Sotner et al. ("Study of Small-signal Model of Simple CMOS Amplifier with
Instability Compensation of Positive Feedback Loop"): two NMOS
transconductors with rppd source degeneration, a PMOS mirror, a CMOS
inverter as output stage and a series Rm-Cm network at the high-impedance
node. The gain is 1 + R1 G, where G is the conductance of a balanced
NMOS-PMOS triode pair driven from Vb, whose PMOS gate is set by a balance
servo. A three-wire serial port puts the block into a production test
mode in which a tester drives a tone and reads the gain as DC levels.

2. Block diagram
================

The analog path and the serial port are connected as shown below.

::

   in  --Cc--+--TG--+--Rin/Cin--> M1 --+   vb -----> gain element NMOS gate
   tin --Cc--+--TG--+             Rs1  |   balance servo --> vbp (PMOS gate)
                                       +--> node Z --+--> inverter --+-------------> out
                      Rs2 -- M2 <------+   Rm--Cm ---+               +-- R1 || Cff --> tap1 -- NMOS || PMOS -- vref
                             ^                                       +-- R1' --> tap2 -- R2' -- vref
                             +-- TG1 <- tap1, TG2 <- tap2            +-- Cc --> peak detector --+--TG--> atb
   vdd -- rppd string -- vhi, vmid, vlo, vdet --> RC filter --> mid-rail follower --> vref  replica --+  (and vref)
   sclk sdi csn rst_n --> serial port --> tin_sel, gain2, atb_sel

3. Pins and registers
=====================

The block has the pins listed below.

+--------+-----------+----------------------------------------------------------------------+
| Pin    | Direction | Function                                                             |
+========+===========+======================================================================+
| vdd    | supply    | 1.08 to 1.32 V                                                       |
+--------+-----------+----------------------------------------------------------------------+
| vss    | supply    | ground                                                               |
+--------+-----------+----------------------------------------------------------------------+
| in     | input     | signal input, AC-coupled through 8 pF, from a 50 Ohm source          |
+--------+-----------+----------------------------------------------------------------------+
| tin    | input     | test tone input, coupled like in                                     |
+--------+-----------+----------------------------------------------------------------------+
| vb     | input     | gain control, 0 V for gain 1, VDD for the maximum gain               |
+--------+-----------+----------------------------------------------------------------------+
| out    | output    | mid-rail output for 2 pF with 10 kOhm to mid-rail                    |
+--------+-----------+----------------------------------------------------------------------+
| atb    | output    | analog test bus, for a DC meter of 1 GOhm or more and 10 pF or less  |
+--------+-----------+----------------------------------------------------------------------+
| sclk   | input     | serial clock, up to 10 MHz, sdi sampled on its rising edge           |
+--------+-----------+----------------------------------------------------------------------+
| sdi    | input     | serial data, MSB first                                               |
+--------+-----------+----------------------------------------------------------------------+
| csn    | input     | frame select, active low; the register loads on its rising edge      |
+--------+-----------+----------------------------------------------------------------------+
| rst_n  | input     | clears the control register at once, active low                      |
+--------+-----------+----------------------------------------------------------------------+

rst_n must be held low while VDD ramps up and until it is within its
operating range. Without this reset the control register powers up in an
unknown state, which can select a test mode, until the first valid frame
is loaded. A frame has eight bits, and the upper four must be the key
1010. The register takes the lower four bits on the rising edge of csn,
and only when exactly eight bits were clocked in that csn-low window, the
key matched and rst_n was not asserted during the window. The register
bits are listed below.

+-----+---------+----------------------+------------------------------+
| Bit | Name    | 0                    | 1                            |
+=====+=========+======================+==============================+
| 0   | tin_sel | input from in        | input from tin               |
+-----+---------+----------------------+------------------------------+
| 1   | gain2   | gain set by Vb       | fixed gain 2 (rppd R1'/R2')  |
+-----+---------+----------------------+------------------------------+
| 3:2 | atb_sel | 00 open, 01 detector | 10 replica, 11 vref          |
+-----+---------+----------------------+------------------------------+

4. Operating conditions
=======================

The block is signed off at the five corners below. Rows that the
specification sets at 1.08 V run at 1.08 V at every corner.

+-----------+-----+--------+--------+----------------+
| Corner    | MOS | VDD    | Temp   | Passives       |
+===========+=====+========+========+================+
| typical   | tt  | 1.20 V | 27 C   | typical        |
+-----------+-----+--------+--------+----------------+
| slow_cold | ss  | 1.08 V | -40 C  | high           |
+-----------+-----+--------+--------+----------------+
| slow_hot  | ss  | 1.08 V | 125 C  | low resistors  |
+-----------+-----+--------+--------+----------------+
| fast_hot  | ff  | 1.32 V | 125 C  | low            |
+-----------+-----+--------+--------+----------------+
| fast_cold | ff  | 1.32 V | -40 C  | high           |
+-----------+-----+--------+--------+----------------+

5. Electrical characteristics
=============================

The table gives each row of the specification and the project's own rows
at the five corners. Where a row holds at several levels or mismatch
samples, the range is given. Rows of the drawn core read schematic /
extracted. "CI" in the run column is the sign-off run, "datasheet" a run
of ``make datasheet``, each followed by the configuration and the bench.

@ELECTRICAL@

THD under mismatch was run at slow_cold only; at fast_cold, 1.08 V, single
samples exceed -30 dBc.

6. Typical performance curves
=============================

Gain against frequency at eleven Vb settings, and gain at 1 MHz against Vb
from the transistors (extracted core) with the model's curve, at typical:

.. image:: datasheet/gain_typical.png

Gain at 1 MHz against Vb at the five corners (extracted core):

.. image:: datasheet/gain_corners.png

Output step at gain 1 at the five corners, from the overshoot bench
(extracted core, 0.1 ns input edge). The input coupling makes the output
droop slowly after the step, so the step is drawn against the straight
line through its settled window, as the overshoot figure is taken:

.. image:: datasheet/step_gain1.png

THD at gain 2 set by Vb and 1.08 V against output level, and the
detector's reading error against output level at typical (schematic
blocks with the extracted core):

.. image:: datasheet/thd_detector.png

Input-referred noise from 0.1 to 10 MHz against Vb at the five corners,
and the noise densities at typical, from ``.noise``. The kit's rppd
resistors make thermal noise in these runs (12.8 nV/rtHz for 10 kOhm at
typical, printed by the noise bench). Most of the output noise at high gain
comes from the mid-rail follower through the element's return.

.. image:: datasheet/noise.png

Supply to output gain at gains 1 and 4. The feedback returns to vref,
which is half the supply, so supply ripple on vref reaches the output
multiplied by R1 G at high gain. A 500 kOhm rhigh with 10 pF ahead of the
follower keeps ripple above 31 kHz off vref.

.. image:: datasheet/psrr.png

7. Application notes
====================

Output offset. The amplifier's input offset appears at the output
multiplied by the gain, so the offset at Vb = VDD is several times the
gain-4 figure where the maximum gain is high (fast_cold, gain near 15).
The electrical table gives both, nominal and over 20 fixed-seed mismatch
samples. The detector is AC-coupled, so the offset costs only output
swing.

Start-up. After the supply rises, the input bias and the supply filter
charge through their rhigh resistors (8 us and 5 us at -40 C), and the
gain settles more slowly than the bias-free cores start. The time from the
start of a linear supply ramp until the test-mode gain stays within 1 % of
its final value is given below, from ``make startup`` on the circuits of
commit 022a4d6 (records startup_slow_cold.txt and startup_fast_cold.txt in
the project's records folder, extracted core).

@STARTUP@

Output swing at gain 1. At gain 1 the output swings the gates of M1 and
M2 with it, and at slow_cold an excursion of more than about 250 mV below
mid-rail nearly cuts the bias-free pair off. The output at gain 1 is
therefore rated at 500 mVpp at slow_cold: a 500 mV output step settles to
1 % in 96 ns and a 500 mVpp tone gives -30.2 dBc there, while a 600 mV
step takes 589 ns (22 ns or less at the other four corners). The figures
come from the gain1_swing bench (``signoff sim signoff/forvel.toml
gain1_swing --at vout_step=0.3,0.4,0.5``) and the thd bench at gain 1,
extracted core, on commit a4cc151; the row on the 600 mV step stays open
in section 11.

8. Test mode
============

In test mode the tester selects tin (tin_sel), the fixed gain 2 (gain2)
and the test bus source (atb_sel). The detector reading is s (rep - det)
with s = 1.18, rep read first and det after the detector is selected. The
figures of section 5 read rep from 76 us and det from 99 us after the
frame that selects each, with a 10 pF meter; det read much sooner reads
low and can miss the 10 % limit. The reading estimates the peak amplitude
of the output. The whole circuit, with the serial port as SystemVerilog in
ngspice, is held to the function and detector rows of section 5. The
serial port's own figures are below.

@LOGIC@

9. Real-number model
====================

model/forvel_model.sv is a real-number SystemVerilog model of the analog
path. The input coupling and the input pole lie ahead of the loop. The loop
is an amplifier of one pole and a signed zero, closed through R1 with Cff,
the tap capacitance, the element's channel capacitance and the mid-rail
follower's output impedance, through which the element returns its
current. The element's conductance follows an EKV triode law against Vb,
with the balance servo as a copy of the NMOS conductance to the PMOS. Its
parameters are fitted at each corner from block runs: the element with its
servo swept in Vb, the amplifier's DC gain at two loads, the passives and
the follower, the detector, and the whole path with the extracted core at
gain 1 and near gain 3 for the loop. The table below gives the model's gain
at 1 MHz against the transistors' whole analog path (model / transistors)
at four Vb points, chosen from the element sweep for gains near 1.25, 2, 3
and 4 and none of them a fit point.

@MODEL@

The model's -3 dB bandwidth against the transistors' at gains 1 and 4
(model / transistors, extracted core), gain 4 being no fitted gain, and the
detector's scale and decay fitted from the detector block, are listed
below.

@BANDWIDTH@

10. Layout
==========

The core (amplifier, gain element, attenuator, gain-2 resistors and the
four transmission gates) is drawn in Magic from the kit's generators. Its
area is @AREA@ um2, with zero DRC errors and an LVS match in the sign-off
run. The sign-off verdicts of the three configurations are listed below.

@VERDICTS@

.. image:: forvel_core_layout.png

11. Open items
==============

@OPEN@
