* pufstacklna wake-up 10 us after EN fell: 6 GHz gain after EN rises
* ==============================================================================
* wake_slept.sp  wake-up 10 us after EN fell
* ==============================================================================
* The code sweep and the trim procedure give the trimmed code, as in the
* function bench. Each wake-up run holds a -40 dBm tone at 6 GHz and writes
* v(rfout); pufstacklna.wake reads the gain over whole periods after EN's
* edge. The system removes IREF with EN low and restores it with EN high;
* its source's 1 Mohm stays, as in the code sweep that the current is
* compared with. Each run prints VB1, VB3 and SUM at EN's edge, and the
* core current 200 ns after it against the code sweep's.
* Two runs, at code 0 and at the trimmed code, start awake, take EN low at
* 20 ns and raise it at 10.02 us. They step at up to 1 ns and let the
* truncation error set the step while the tone runs; the wake-up time came
* within 0.3 ns of a 10 ps run's.

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp
.include $ROOT/benches/fixture.sp

vtone   source  0           dc 0 sin(0 0 6e9 0)
rsource source  rfin        50
* the load returns on the chip side
rload   rfout   chip_ground 50

.control
set num_threads=1
.include $ROOT/benches/code_sweep.inc
.include $ROOT/benches/trim_select.inc
let current_code0 = tran1.current0
set current_code0 = "$&current_code0"
set supply = "$&supply"
set level0 = "$&level0"
set level1 = "$&level1"
set level2 = "$&level2"
set level3 = "$&level3"

set wr_singlescale
set wr_vecnames
save v(rfout) i(vcore) v(xlna.vb1) v(xlna.xcore.vb3) v(xlna.xcore.sum)

* ------------------------------------------------------------------------------
* 10 us after EN fell, EN rising at 10.02 us
* ------------------------------------------------------------------------------
alter @vtone[sin] = [ 0 6.3246m 6e9 10.02u ]
alter @ven[pwl] = [ 0 $supply 20n $supply 20.1n 0 10.02u 0 10.0201u $supply ]
alter @iref[pwl] = [ 0 100u 20n 100u 20.1n 0 10.02u 0 10.0201u 100u ]

* code 0
alter @vtrim0[pwl] = [ 0 0 1 0 ]
alter @vtrim1[pwl] = [ 0 0 1 0 ]
alter @vtrim2[pwl] = [ 0 0 1 0 ]
alter @vtrim3[pwl] = [ 0 0 1 0 ]
tran 2.6p 10.32u 0 1n
wrdata wake_code0_slept.dat v(rfout)
meas tran vb1_edge_code0_slept find v(xlna.vb1) at=10.02u
meas tran vb3_edge_code0_slept find v(xlna.xcore.vb3) at=10.02u
meas tran sum_edge_code0_slept find v(xlna.xcore.sum) at=10.02u
meas tran current_code0_slept_200 avg i(vcore) from=10.215u to=10.22u
let error_code0_slept = 100*(current_code0_slept_200 - $current_code0)/$current_code0
set error_code0_slept = "$&error_code0_slept"
print error_code0_slept

* trimmed code
alter @vtrim0[pwl] = [ 0 $level0 1 $level0 ]
alter @vtrim1[pwl] = [ 0 $level1 1 $level1 ]
alter @vtrim2[pwl] = [ 0 $level2 1 $level2 ]
alter @vtrim3[pwl] = [ 0 $level3 1 $level3 ]
tran 2.6p 10.32u 0 1n
wrdata wake_trimmed_slept.dat v(rfout)
meas tran vb1_edge_trimmed_slept find v(xlna.vb1) at=10.02u
meas tran vb3_edge_trimmed_slept find v(xlna.xcore.vb3) at=10.02u
meas tran sum_edge_trimmed_slept find v(xlna.xcore.sum) at=10.02u
meas tran current_trimmed_slept_200 avg i(vcore) from=10.215u to=10.22u
let error_trimmed_slept = 100*(current_trimmed_slept_200 - $current_trimmed)/$current_trimmed
set error_trimmed_slept = "$&error_trimmed_slept"
print error_trimmed_slept

* the larger error of the two, with its sign
let wake_current_error_pct = $error_code0_slept
let other = $error_trimmed_slept
let wake_current_error_pct = wake_current_error_pct + (abs(other) gt abs(wake_current_error_pct))*(other - wake_current_error_pct)
print wake_current_error_pct
.endc
.end
