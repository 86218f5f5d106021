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

.save v(out) v(tin) v(atb)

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
.endc

.end
