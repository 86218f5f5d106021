Forvel balance servo: small Vb steps over the gain range
* ------------------------------------------------------------------------
* balance_step.sp   balance servo steps at several Vb settings
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------
.include ../circuits/forvel_aux.spice
.include ../circuits/forvel_balance.spice
.include ../circuits/forvel_gain.spice
.include ../circuits/forvel_divider.spice

* ------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------
.options nopage

* ------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------
.param vdd=1.2
.param step=10m
.param delay=2u
.param edge=2n

* ------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------
vsup     vdd  0 {vdd}
vdivider vdda 0 {vdd}

* references from the divider string
xdiv     vdda 0 vhi vmid vlo vdet forvel_divider

* Vb through 1 kOhm, stepped down by 10 mV
vbset    vbx  0   dc 0
vbstep   vbs  vbx pulse(0 {-step} {delay} {edge} {edge} 1 2)
xrvb     vbs  vb  0 rppd w=1u l=3.6u

* gain element on vbp, tap held 10 mV above a mid-rail vref
vref     vref 0 {vdd/2}
vtap     tap  0 {vdd/2+10m}
xgain    tap  vref vb vbp vdda 0 forvel_gain

* R1 sample for the gain scale
vr1      r1a  0 0.1
xr1      r1a  0 0 rppd w=1u l=38.7u

* wire
cvbp     vbp  0 10f

* ------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------
xbal     vb vbp vhi vlo vref vdd 0 forvel_balance

* ------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------
.control
save v(vb) v(vbp) v(vdd) v(vhi) v(vref) v(vlo) v(xbal.mid) i(vsup) i(vtap) i(vr1)

* element off at Vb = 0
* At 125 C the servo balances junction leakage with both replicas off and can
* settle up to 0.1 V below the supply, so the check is on the element itself.
op
let top = v(vdd)
let vbp_off = v(vbp)
let supply_off = -i(vsup)*1e6
let gain_off = 1 + 0.1/(-i(vr1))*(-i(vtap))/10m
set top = $&top
set vbp_off = $&vbp_off
set supply_off = $&supply_off
echo "vb 0 V: vbp $vbp_off V, gain $&gain_off, servo supply current $supply_off uA"
if gain_off gt 1.0001
  echo "the gain element is not off with Vb at 0"
  quit 1
end

* gain against Vb
dc vbset 0 $top 5m
let r1 = 0.1/(-i(vr1)[0])
let gain = 1 + r1*(-i(vtap))/10m
let offset = (v(xbal.mid) - v(vref))*1e3
let ratio = (v(vhi) - v(xbal.mid))/(v(xbal.mid) - v(vlo))
let n = length(gain)
set settings = ( )
foreach target 1.003 1.01 1.03 1.1 2 3
  let found = 0
  let i = 1
  while i lt n
    if (gain[i] ge $target) and (gain[i-1] lt $target)
      let frac = ($target - gain[i-1])/(gain[i] - gain[i-1])
      let vbnow = v(vb)[i-1] + frac*(v(vb)[i] - v(vb)[i-1])
      let here = offset[i]
      let imbalance = (ratio[i] - 1)*100
      let vbpdc = v(vbp)[i]
      let found = 1
      set settings = ( $settings $&vbnow )
      echo "gain $target at vb $&vbnow V: vbp $&vbpdc V, midpoint minus vref $&here mV, replica PMOS/NMOS conductance $&imbalance % off"
      break
    end
    let i = i + 1
  end
  if found eq 0
    echo "gain $target not reached"
    quit 1
  end
end
set settings = ( $settings $top )
let here = offset[n-1]
let imbalance = (ratio[n-1] - 1)*100
let vbpdc = v(vbp)[n-1]
let gtop = gain[n-1]
echo "gain $&gtop at vb $top V: vbp $&vbpdc V, midpoint minus vref $&here mV, replica PMOS/NMOS conductance $&imbalance % off"

* step at every setting
set worst = 0
set counted = 0
foreach setting $settings
  alter vbset dc = $setting
  tran 2n 60u 0 20n
  let before = (time ge 1.5u)*(time le 1.99u)
  let late   = (time ge 58u)
  let after  = (time ge 2u)
  let tail   = (time ge 50u)
  let vstart = mean(v(vbp)*before)/mean(before)
  let vfinal = mean(v(vbp)*late)/mean(late)
  let move   = (vfinal - vstart)*1e3
  let drift  = (vecmax(v(vbp)*tail + vfinal*(1 - tail)) - vecmin(v(vbp)*tail + vfinal*(1 - tail)))/abs(vfinal - vstart)*100
  let supply = -i(vsup)[0]*1e6
  if vfinal gt vstart
    let vpeak = vecmax(v(vbp)*after)
    let overshoot = (vpeak - vfinal)/(vfinal - vstart)*100
  else
    let vpeak = vecmin(v(vbp)*after + 10*(1 - after))
    let overshoot = (vfinal - vpeak)/(vstart - vfinal)*100
  end
  if abs(move) lt 2
    echo "vb $setting V: vbp moves $&move mV, held near the rail, overshoot $&overshoot % not counted"
  else
    echo "vb $setting V: vbp moves $&move mV, overshoot $&overshoot %, peak-to-peak over the last 10 us $&drift % of the step, supply $&supply uA"
    if abs(drift) gt 5
      echo "vbp has not settled at vb $setting V"
      quit 1
    end
    let previous = $worst
    if overshoot gt previous
      set worst = $&overshoot
    end
    let count = $counted + 1
    set counted = "$&count"
  end
end
if $counted = 0
  echo "vbp moved at no setting, so no step was counted"
  quit 1
end
echo "overshoot_pct = $worst"
.endc

.end
