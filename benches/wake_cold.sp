* pufstacklna cold start: 6 GHz gain after power-up with EN low
* ==============================================================================
* wake_cold.sp  first wake after a power-up with EN low
* ==============================================================================
* The code sweep and the trim procedure give the trimmed code, as in the
* function bench. Each wake-up run holds a -40 dBm tone at 6 GHz and writes
* v(rfout); pufstacklna.wake reads the gain over whole periods after EN's
* edge. The system removes IREF with EN low and restores it with EN high;
* its source's 1 Mohm stays, as in the code sweep that the current is
* compared with. Each run prints VB1, VB3 and SUM at EN's edge.
* The supply ramps in 100 ns with EN low, the trim pins take the trimmed
* code at 150 ns and EN rises at 350 ns.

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
set supply = "$&supply"
set level0 = "$&level0"
set level1 = "$&level1"
set level2 = "$&level2"
set level3 = "$&level3"

set wr_singlescale
set wr_vecnames
save v(rfout) i(vcore) v(xlna.vb1) v(xlna.xcore.vb3) v(xlna.xcore.sum)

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
