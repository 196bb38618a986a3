* pufstacklna wake-up: 6 GHz gain after EN rises, and the cold start
* ==============================================================================
* wake.sp  wake-up time, gain dip and current after EN rises
* ==============================================================================
* The code sweep and the trim procedure give the trimmed code, as in the
* function bench. Each wake-up run holds a -40 dBm tone at 6 GHz and writes
* v(rfout); pufstacklna.wake reads the gain over whole periods after EN's
* edge. The system removes IREF with EN low and restores it with EN high;
* its source's 1 Mohm stays, as in the code sweep that the current is
* compared with.
* Four runs start from two states at two codes: the EN-low operating point
* (the limit of a long sleep) and 10 us after EN fell from the awake state,
* at the trimmed code and at code 0. The 10 us runs step at up to 1 ns and
* let the truncation error set the step while the tone runs; the wake-up
* time came within 0.3 ns of a 10 ps run's. A cold start powers up with EN
* low and raises it at 350 ns. Each run prints VB1, VB3 and SUM at EN's
* edge, and the core current 200 ns after it against the code sweep's.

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
* From the EN-low operating point, EN rising at 20 ns
* ------------------------------------------------------------------------------
alter @vtone[sin] = [ 0 6.3246m 6e9 0 ]
alter @ven[pwl] = [ 0 0 20n 0 20.1n $supply ]
alter @iref[pwl] = [ 0 0 20n 0 20.1n 100u ]

* trimmed code
tran 2.6p 320n 0 10p
wrdata wake_trimmed.dat v(rfout)
meas tran vb1_edge_trimmed find v(xlna.vb1) at=20n
meas tran vb3_edge_trimmed find v(xlna.xcore.vb3) at=20n
meas tran sum_edge_trimmed find v(xlna.xcore.sum) at=20n
meas tran current_trimmed_200 avg i(vcore) from=215n to=220n
let error_trimmed = 100*(current_trimmed_200 - $current_trimmed)/$current_trimmed
set error_trimmed = "$&error_trimmed"
print error_trimmed

* code 0
alter @vtrim0[pwl] = [ 0 0 1 0 ]
alter @vtrim1[pwl] = [ 0 0 1 0 ]
alter @vtrim2[pwl] = [ 0 0 1 0 ]
alter @vtrim3[pwl] = [ 0 0 1 0 ]
tran 2.6p 320n 0 10p
wrdata wake_code0.dat v(rfout)
meas tran vb1_edge_code0 find v(xlna.vb1) at=20n
meas tran vb3_edge_code0 find v(xlna.xcore.vb3) at=20n
meas tran sum_edge_code0 find v(xlna.xcore.sum) at=20n
meas tran current_code0_200 avg i(vcore) from=215n to=220n
let error_code0 = 100*(current_code0_200 - $current_code0)/$current_code0
set error_code0 = "$&error_code0"
print error_code0

* ------------------------------------------------------------------------------
* 10 us after EN fell, EN rising at 10.02 us
* ------------------------------------------------------------------------------
alter @vtone[sin] = [ 0 6.3246m 6e9 10.02u ]
alter @ven[pwl] = [ 0 $supply 20n $supply 20.1n 0 10.02u 0 10.0201u $supply ]
alter @iref[pwl] = [ 0 100u 20n 100u 20.1n 0 10.02u 0 10.0201u 100u ]

* code 0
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

* the largest error of the four, with its sign
let wake_current_error_pct = $error_trimmed
let other = $error_code0
let wake_current_error_pct = wake_current_error_pct + (abs(other) gt abs(wake_current_error_pct))*(other - wake_current_error_pct)
let other = $error_trimmed_slept
let wake_current_error_pct = wake_current_error_pct + (abs(other) gt abs(wake_current_error_pct))*(other - wake_current_error_pct)
let other = $error_code0_slept
let wake_current_error_pct = wake_current_error_pct + (abs(other) gt abs(wake_current_error_pct))*(other - wake_current_error_pct)
print wake_current_error_pct

* ------------------------------------------------------------------------------
* Cold start: power-up with EN low, EN rising at 350 ns
* ------------------------------------------------------------------------------
alter @vtone[sin] = [ 0 6.3246m 6e9 0 ]
alter @vsup[pwl] = [ 0 0 100n $supply ]
alter @ven[pwl] = [ 0 0 350n 0 350.1n $supply ]
alter @iref[pwl] = [ 0 0 350n 0 350.1n 100u ]
alter @vtrim0[pwl] = [ 0 0 150n 0 150.1n $level0 ]
alter @vtrim1[pwl] = [ 0 0 150n 0 150.1n $level1 ]
alter @vtrim2[pwl] = [ 0 0 150n 0 150.1n $level2 ]
alter @vtrim3[pwl] = [ 0 0 150n 0 150.1n $level3 ]
tran 2.6p 650n 0 10p
wrdata wake_cold.dat v(rfout)
meas tran vb1_edge_cold find v(xlna.vb1) at=350n
meas tran vb3_edge_cold find v(xlna.xcore.vb3) at=350n
meas tran sum_edge_cold find v(xlna.xcore.sum) at=350n
.endc
.end
