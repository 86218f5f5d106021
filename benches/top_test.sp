Forvel top_test: whole circuit in test mode, serial port in the loop
* ------------------------------------------------------------------------
* top_test.sp   whole circuit in test mode with the serial port
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include top_fixture.inc
.include top_frames.inc

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param vout_pp=0.35

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  0
vtsig  tsig 0  sin(0 {vout_pp/4} 1e6)
vvb    vbs  0  {vdd}

.save v(out) v(tin) v(atb) v(xdut.xana.xcore.g1) v(xdut.xana.xcore.g2) v(xdut.xana.vref)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* Vb sits at the supply, where the gain element loads vref most.
* Frames: wrong key at 1 us (its payload would select tin in normal mode,
* where Vb at the supply gives a gain near 7), test mode with the replica
* on atb at 3 us, detector on atb at 90 us. The replica is read before the
* detector switches in, and the detector at the end of the run. The figures
* are taken from the waveforms by scripts/measure.py.
.control
tran 5n 200u 0 5n
wrdata top_test.dat v(out) v(tin) v(atb)

* operating point of the core before the first frame
let g1_diff = v(xdut.xana.xcore.g1) - v(xdut.xana.vref)
let g2_diff = v(xdut.xana.xcore.g2) - v(xdut.xana.vref)
meas tran g1_error avg g1_diff from=0.1u to=0.9u
meas tran g2_error avg g2_diff from=0.1u to=0.9u
let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
if op_good = 0
  echo "false operating point: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
  quit 1
end
.endc

.end
