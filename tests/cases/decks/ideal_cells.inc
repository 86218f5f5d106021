* ------------------------------------------------------------------------
* ideal_cells.inc   ideal stand-ins for the Forvel analog cells
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- parameters
* Every value may be set again by a later .param line of the testbench.
* The parameter parser of ngspice has no pi of its own.
.param pi                 = 3.141592653589793
.param amp_gain           = 1000
.param amp_pole1          = 100k
.param amp_pole2          = 60meg
.param amp_offset         = 0
.param atten_ohm          = 10k
.param tgate_ohm          = 100
.param input_cubic        = 0
.param input_limit        = 1000
.param input_trap_ohm     = 1e12
.param input_trap_freq    = 10meg
.param input_corner       = 1
.param element_slope      = 250u
.param element_slope_p    = 200u
.param element_leak       = 0
.param balance_top        = 1
.param balance_ratio      = 1.25
.param balance_knee       = 50m
.param balance_offset     = 0
.param balance_freq       = 200k
.param balance_zeta       = 0.5
.param balance_zeta_slope = 0
.param follower_gain      = 1
.param follower_offset    = 0
.param follower_ohm       = 1m
.param follower_henry     = 1p
.param follower_freq      = 5meg
.param follower_zeta      = 0.5
.param detector_slope     = {1/1.18}
.param detector_offset    = 0
.param detector_shift     = 0.3
.param detector_tau       = 30u
.param detector_freq      = 1meg
.param detector_rep       = 1

* ---------------------------------------------------------------- amplifier
* Two poles, each behind its own buffer, an input offset on inp and the
* output centred on half the supply
.subckt forvel_amp vdd vss inp inn out
vos  shift inp  {amp_offset}
g1   vss   n1   shift inn 1m
r1   n1    vss  {amp_gain/1m}
c1   n1    vss  {1m/(2*pi*amp_pole1*amp_gain)}
e2   m2    vss  n1 vss 1
r2   m2    n2   1k
c2   n2    vss  {1/(2*pi*amp_pole2*1k)}
b3   out   vss  v = v(n2,vss) + v(vdd,vss)/2
.ends forvel_amp

* ---------------------------------------------------------------- gain setting
.subckt forvel_atten out tap vss
r1 out tap {atten_ohm}
.ends forvel_atten

* Conductance linear in Vb for the NMOS half and in vdd - vbp for the PMOS half
.subckt forvel_gain tap vref vb vbp vdd vss
b1 tap vref i = v(tap,vref)*(element_slope*v(vb,vss) + element_slope_p*max(v(vdd,vbp), 0) + element_leak)
.ends forvel_gain

.subckt forvel_gain2 out tap vref vss
r1 out tap  20k
r2 tap vref 20k
.ends forvel_gain2

* ---------------------------------------------------------------- balance servo
* vbp follows Vb through a second-order response. Its damping follows the
* Vb setting, sensed through an RC of 1e6 s so that it holds still during
* a step. Below the knee vbp moves at a tenth of the rate, as near a rail.
.subckt forvel_balance vb vbp vhi vlo vref vdd vss
emid  mid   shift vref vss 1
voff  shift vss   {balance_offset}
es    sense vss   vb vss 1
rs    sense slow  1meg
cs    slow  vss   1
bt    goal  vss   v = (balance_top*v(vdd,vss) - balance_ratio*v(vb,vss) > balance_knee) ?
+                     balance_top*v(vdd,vss) - balance_ratio*v(vb,vss) :
+                     balance_knee + 0.1*(balance_top*v(vdd,vss) - balance_ratio*v(vb,vss) - balance_knee)
rd    goal  damp  r = '4*pi*balance_freq*(balance_zeta + balance_zeta_slope*v(slow))'
ld    damp  held  1
cd    held  vss   {1/(2*pi*balance_freq)^2}
eo    vbp   vss   held vss 1
.ends forvel_balance

* ---------------------------------------------------------------- references
.subckt forvel_divider vdd vss vhi vmid vlo vdet
ehi  vhi  vss vdd vss 0.525
emid vmid vss vdd vss 0.5
elo  vlo  vss vdd vss 0.475
edet vdet vss vdd vss 0.35
.ends forvel_divider

* supply filter, a plain wire
.subckt forvel_vfilter vmid vfilt vss
rwire vmid vfilt 1m
.ends forvel_vfilter

* Second-order follower behind a series output resistance and inductance
.subckt forvel_vref vmid vref vdd vss
b1 a   vss v = v(vdd,vss)/2 + follower_gain*(v(vmid,vss) - v(vdd,vss)/2)
r1 a   b   {4*pi*follower_freq*follower_zeta*1u}
l1 b   c   1u
c1 c   vss {1/((2*pi*follower_freq)^2*1u)}
e2 d   vss c vss 1
v3 e   d   {follower_offset}
r3 e   f   {follower_ohm}
l3 f   vref {follower_henry}
.ends forvel_vref

* ---------------------------------------------------------------- inputs and switches
* A cubic term, a clip, a series LC trap behind 1 kOhm and the coupling
* high-pass, all out of the way by default
.subckt forvel_input pin node vref vss
b1 bent   vss  v = max(-input_limit, min(input_limit, v(pin,vss) + input_cubic*v(pin,vss)*v(pin,vss)*v(pin,vss)))
r1 bent   trap 1k
r2 trap   a    {input_trap_ohm}
l2 a      b    80u
c2 b      vss  {1/((2*pi*input_trap_freq)^2*80u)}
e1 source vss  trap vss 1
c3 source node {1/(2*pi*input_corner*1meg)}
r3 node   vref 1meg
.ends forvel_input

.subckt forvel_tgate a b en vdd vss
b1 a b i = v(a,b)*(v(en,vss) > v(vdd,vss)/2 ? 1/tgate_ohm : 1e-12)
.ends forvel_tgate

* ---------------------------------------------------------------- detector
* The envelope of the AC-coupled tone, from the tone and its derivative,
* settles on the hold node through one pole. det reads it below rep.
.subckt forvel_detector in vdet det rep vdd vss
ein  buf   vss  in vss 1
cc   buf   ac   1
rb   ac    vss  1
benv env   vss  v = sqrt(v(ac)^2 + (ddt(v(ac))/(2*pi*detector_freq))^2 + 1e-12)
bt   goal  vss  v = v(vdet,vss) + detector_shift - detector_slope*v(env) - detector_offset
rh   goal  hold 1meg
ch   hold  vss  {detector_tau/1meg}
edet det   vss  hold vss 1
brep rep   vss  v = detector_rep*(v(vdet,vss) + detector_shift)
.ends forvel_detector

* ---------------------------------------------------------------- hierarchy
.subckt forvel_core vdd vss in_node tin_node out vref vb vbp tin_sel tin_selb gain2 gain2b
xtgin  in_node  g1   tin_selb vdd vss forvel_tgate
xtgtin tin_node g1   tin_sel  vdd vss forvel_tgate
xamp   vdd vss g1 g2 out forvel_amp
xatten out  tap1 vss forvel_atten
xgain  tap1 vref vb vbp vdd vss forvel_gain
xgain2 out  tap2 vref vss forvel_gain2
xtg1   tap1 g2   gain2b vdd vss forvel_tgate
xtg2   tap2 g2   gain2  vdd vss forvel_tgate
.ends forvel_core

.subckt forvel_analog vdd vss in tin vb out atb tin_sel tin_selb gain2 gain2b atb_det atb_rep atb_vref
xdiv    vdd vss vhi vmid vlo vdet forvel_divider
xvref   vmid vref vdd vss forvel_vref
xbal    vb vbp vhi vlo vref vdd vss forvel_balance
xinp    in  in_node  vref vss forvel_input
xtin    tin tin_node vref vss forvel_input
xcore   vdd vss in_node tin_node out vref vb vbp tin_sel tin_selb gain2 gain2b forvel_core
xdet    out vdet det rep vdd vss forvel_detector
xtbdet  det  atb atb_det  vdd vss forvel_tgate
xtbrep  rep  atb atb_rep  vdd vss forvel_tgate
xtbvref vref atb atb_vref vdd vss forvel_tgate
.ends forvel_analog
