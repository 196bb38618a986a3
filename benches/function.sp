* pufstacklna whole circuit from power-up, then a 6 GHz tone
* ==============================================================================
* function.sp  start-up, power at code 8, gain and peak VCE
* ==============================================================================
* Supply power is the code sweep's code 8 window: 20 ns, 120 whole periods of
* 6 GHz, bench supply current with IREF. Then the whole circuit starts again
* from zero: supply and IREF ramp over 100 ns, the pins take the trimmed code
* at 150 ns, a -40 dBm tone starts at 350 ns and the gain is read over the
* last 2 ns. A 10 ps step keeps the run under a minute; against 2.6 ps it
* reads the gain about 0.1 dB low at tt. The same run gives the peak VCE of
* every npn13G2 from power-up on.

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp
.include $ROOT/benches/fixture.sp

vtone   source  0           dc 0 sin(0 0 6e9 350n)
rsource source  rfin        50
* the load returns on the chip side
rload   rfout   chip_ground 50

.control
set num_threads=1
.include $ROOT/benches/code_sweep.inc
.include $ROOT/benches/trim_select.inc

let power_mw = -1e3*supply*$supply_current8
print power_mw

* ------------------------------------------------------------------------------
* Power-up sequence
* ------------------------------------------------------------------------------
alter @vsup[pwl] = [ 0 0 100n $&supply ]
alter @iref[pwl] = [ 0 0 100n 100u ]
alter @ven[pwl] = [ 0 0 100n $&supply ]
alter @vtrim0[pwl] = [ 0 0 150n 0 150.1n $&level0 ]
alter @vtrim1[pwl] = [ 0 0 150n 0 150.1n $&level1 ]
alter @vtrim2[pwl] = [ 0 0 150n 0 150.1n $&level2 ]
alter @vtrim3[pwl] = [ 0 0 150n 0 150.1n $&level3 ]
alter @vtone[sin] = [ 0 6.3246m 6e9 350n ]

save v(rfout) i(vcore) v(chip_ground) v(xlna.e1) v(xlna.c1) v(xlna.e2)
+ v(xlna.xcore.c2) v(xlna.e3) v(xlna.c3) v(xlna.e3feed) v(xlna.vc3f) v(xlna.vb1)
+ v(xlna.xcore.vb3) v(xlna.xcore.floor)
tran 2.6p 360n 0 10p
set wr_singlescale
set wr_vecnames
wrdata function.dat v(rfout)

* start-up: settled core current against the sweep's at the same code
meas tran startup_current avg i(vcore) from=340n to=350n
let startup_current_ma = startup_current*1e3
let startup_error_pct = 100*(startup_current - $current_trimmed)/$current_trimmed
print startup_current_ma startup_error_pct

* ------------------------------------------------------------------------------
* Peak VCE from power-up
* ------------------------------------------------------------------------------
* Repeated instances share their nodes. A reference diode's VCE is its VBE,
* which its base voltage bounds: VB1 for Q1's diodes (emitters on VSS), VB3
* and FLOOR for the diodes of Q3 and of the floor devices.
let q1_vce = v(xlna.c1) - v(xlna.e1)
let q2_vce = v(xlna.xcore.c2) - v(xlna.e2)
let q3_vce = v(xlna.c3) - v(xlna.e3)
let floor_vce = v(xlna.vc3f) - v(xlna.e3feed)
let diode1_vce = v(xlna.vb1) - v(chip_ground)
let diode3_vce = v(xlna.xcore.vb3) - v(chip_ground)
let floordiode_vce = v(xlna.xcore.floor) - v(chip_ground)
meas tran q1_vce_peak max q1_vce from=0 to=360n
meas tran q2_vce_peak max q2_vce from=0 to=360n
meas tran q3_vce_peak max q3_vce from=0 to=360n
meas tran floor_vce_peak max floor_vce from=0 to=360n
meas tran diode1_vce_peak max diode1_vce from=0 to=360n
meas tran diode3_vce_peak max diode3_vce from=0 to=360n
meas tran floordiode_vce_peak max floordiode_vce from=0 to=360n
let vce_powerup_max_v = max(max(max(q1_vce_peak, q2_vce_peak),
+ max(q3_vce_peak, floor_vce_peak)), max(max(diode1_vce_peak,
+ diode3_vce_peak), floordiode_vce_peak))
print vce_powerup_max_v
.endc
.end
