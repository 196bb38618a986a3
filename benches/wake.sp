* pufstacklna wake-up from a long sleep: 6 GHz gain after EN rises
* ==============================================================================
* wake.sp  wake-up from the EN-low operating point
* ==============================================================================
* The code sweep and the trim procedure give the trimmed code, as in the
* function bench. Each wake-up run holds a -40 dBm tone at 6 GHz and writes
* v(rfout); pufstacklna.wake reads the gain over whole periods after EN's
* edge. The system removes IREF with EN low and restores it with EN high;
* its source's 1 Mohm stays, as in the code sweep that the current is
* compared with. Each run prints VB1, VB3 and SUM at EN's edge, and the
* core current 200 ns after it against the code sweep's.
* The EN-low operating point is the limit of a long sleep; two runs, at the
* trimmed code and at code 0. The runs 10 us after EN fell are in
* wake_slept.sp and the cold start in wake_cold.sp, so that each bench ends
* within signoff's time for a run at slow_hot.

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

* the larger error of the two, with its sign
let wake_current_error_pct = $error_trimmed
let other = $error_code0
let wake_current_error_pct = wake_current_error_pct + (abs(other) gt abs(wake_current_error_pct))*(other - wake_current_error_pct)
print wake_current_error_pct
.endc
.end
