* ------------------------------------------------------------------------
* forvel_divider.spice   mid-rail and detector reference taps
* ------------------------------------------------------------------------

.subckt forvel_divider vdd vss vhi vmid vlo vdet

* rppd string, 40 units of 1.5 kOhm
* The string is mirror-symmetric about vmid, so the end contacts of the long
* pieces cancel and vmid sits at exactly half the supply.
xr1 vdd   upper vss rppd w=2u l=161u   $ 14 units, 20 uA at 1.2 V over the string
xr2 upper vhi   vss rppd w=2u l=46u    $ 4 units
xr3 vhi   vmid  vss rppd w=2u l=23u    $ 2 units, vhi 60 mV above vmid
xr4 vmid  vlo   vss rppd w=2u l=23u    $ 2 units, vlo 60 mV below vmid
xr5 vlo   vdet  vss rppd w=2u l=46u    $ 4 units
xr6 vdet  vss   vss rppd w=2u l=161u   $ 14 units, vdet at 0.35 of the supply leaves the detector headroom at both ends


* wire
cupper upper vss 5f

.ends forvel_divider
