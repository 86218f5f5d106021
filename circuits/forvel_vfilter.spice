* ------------------------------------------------------------------------
* forvel_vfilter.spice   supply filter ahead of the mid-rail follower
* ------------------------------------------------------------------------

.subckt forvel_vfilter vmid vfilt vss

* 31 kHz pole with the string's 15 kOhm, so that supply ripple above it
* stays off vref. The follower's gate draws no current, so vfilt sits at
* vmid at DC.
xrf  vmid  vfilt vss rhigh w=0.5u l=154u $ 500 kOhm
xcf1 vfilt vss cap_cmim w=58u l=58u      $ 5 pF, two make 10 pF
xcf2 vfilt vss cap_cmim w=58u l=58u

.ends forvel_vfilter
