Forvel gain1_swing: settling of 600 mV output steps at gain 1 (Vb = 0)
* ------------------------------------------------------------------------
* gain1_swing.sp   600 mV output steps down and up at gain 1
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* vout_step is the output step in volts. Edges at 100 ns, 1.1 us and 3.1 us,
* the run to 5.1 us. The first level, half a step above rest, is held for
* half as long as the others, so that the steps lie about mid-rail.
* scripts/measure.py holds the same times and takes 0.6 V when signoff sets
* no step, so change both defaults together.
.param vout_step=0.6
.csparam step      = {vout_step}
.csparam t_first   = 100n
.csparam t_level   = 2u
.csparam t_edge    = 0.1n
.csparam f_corner  = 20k

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  dc 0 ac 1 pwl(0 0 1 0)
vtsig  tsig 0  0
vvb    vbs  0  0

.save v(out) v(in) v(xdut.in_node) v(xdut.vref) v(xdut.xcore.g1) v(xdut.xcore.g2)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control

* operating point of the core
op
let g1_error = v(xdut.xcore.g1) - v(xdut.vref)
let g2_error = v(xdut.xcore.g2) - v(xdut.vref)
let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
if op_good = 0
  echo "false operating point at vb 0 V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
  quit 1
end
destroy

* gain at 1 MHz
ac lin 1 1e6 1e6
let gain_now = abs(v(out)/v(in))
set gain = "$&gain_now"
destroy
let gain = $gain
if (gain < 0.5) or (gain > 2)
  echo "gain1_swing: gain $&gain at 1 MHz is not a gain-1 setting"
  quit 1
end

* input high-pass
* The coupling capacitor and the bias resistor form a first-order
* high-pass, whose time constant follows from its phase at f_corner.
ac lin 1 $&f_corner $&f_corner
let lead_now = ph(v(xdut.in_node)/v(in))
set lead = "$&lead_now"
destroy
let lead = $lead
if (lead <= 0) or (lead >= pi/2)
  echo "gain1_swing: the input node leads the input by $&lead rad, not as a first-order high-pass"
  quit 1
end
let tau = cos(lead)/(2*pi*f_corner*sin(lead))
echo "gain at 1 MHz $&gain, input time constant $&tau s"

* stimulus
* Each level of the source rises along a ramp of level/tau, which holds the
* input node flat behind the high-pass, so that the output settles to a
* constant that scripts/measure.py can take from a late window.
let half = step/(2*gain)
let t1 = t_first
let t2 = t1 + t_level/2
let t3 = t2 + t_level
let t4 = t3 + t_level
let a1 = half
let b1 = a1 + half*(t2 - t1)/tau
let a2 = b1 - 2*half
let b2 = a2 - half*(t3 - t2)/tau
let a3 = b2 + 2*half
let b3 = a3 + half*(t4 - t3)/tau
let e1 = t1 + t_edge
let e2 = t2 + t_edge
let e3 = t3 + t_edge
alter @vsig[pwl] = [ 0 0 $&t1 0 $&e1 $&a1 $&t2 $&b1 $&e2 $&a2 $&t3 $&b2 $&e3 $&a3 $&t4 $&b3 ]

* steps
tran 0.1n $&t4 0 0.1n
wrdata gain1_swing.dat v(out) v(xdut.in_node)
.endc

.end
