* pufstacklna asleep: supply and IREF currents, peak VCE through EN's edges
* ==============================================================================
* sleep.sp  sleep current, IREF pin asleep, VCE asleep and at EN
* ==============================================================================
* Currents come from transients, after 100 ns asleep; a failed operating
* point would silently become a transient one. The sleep current is the VDD
* pin's plus the IREF pin's. The system removes IREF with EN low: the
* removed reference is an open pin (its source and 1 Mohm taken away). With
* IREF left flowing the bench prints the draw and the pin's voltage, and
* the pin's headroom below VDD. The peak VCE of every npn13G2 is taken
* asleep, through EN falling from the awake state and through EN rising
* after a long sleep. The pins hold code 8.

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp
.include $ROOT/benches/fixture.sp

rsource rfin  0           50
rload   rfout chip_ground 50

.control
set num_threads=1
op
let supply = v(vsup)
* shell variables outlive the plots of later analyses
set supply = "$&supply"
alter @vsup[pwl] = [ 0 $supply 1 $supply ]
alter @vtrim0[pwl] = [ 0 0 1 0 ]
alter @vtrim1[pwl] = [ 0 0 1 0 ]
alter @vtrim2[pwl] = [ 0 0 1 0 ]
alter @vtrim3[pwl] = [ 0 $supply 1 $supply ]

* ------------------------------------------------------------------------------
* Asleep, IREF removed
* ------------------------------------------------------------------------------
alter @ven[pwl] = [ 0 0 1 0 ]
alter @iref[pwl] = [ 0 0 1 0 ]
alter riref = 1e12
save i(vcore) v(iref) v(vsup) v(vdd_pin) v(xlna.c1) v(xlna.e1) v(xlna.xcore.c2)
+ v(xlna.e2) v(xlna.c3) v(xlna.e3) v(xlna.vc3f) v(xlna.e3feed) v(xlna.vb1)
+ v(xlna.xcore.vb3) v(xlna.xcore.floor) v(chip_ground)
tran 1n 200n
meas tran vdd_removed avg i(vcore) from=100n to=200n
meas tran iref_removed avg v(iref) from=100n to=200n
* the pin takes the source's current and the 1 Tohm's
let sleep_current_na = 1e9*(vdd_removed + ($supply - iref_removed)/1e12)
print sleep_current_na
* peak VCE of every npn13G2, as the function bench takes it
let q1 = vecmax(v(xlna.c1) - v(xlna.e1))
let q2 = vecmax(v(xlna.xcore.c2) - v(xlna.e2))
let q3 = vecmax(v(xlna.c3) - v(xlna.e3))
let floors = vecmax(v(xlna.vc3f) - v(xlna.e3feed))
* a reference diode's VCE is its base voltage
let diodes = max(max(vecmax(v(xlna.vb1)), vecmax(v(xlna.xcore.vb3))), vecmax(v(xlna.xcore.floor))) - vecmin(v(chip_ground))
let vce_asleep_v = max(max(max(q1, q2), max(q3, floors)), diodes)
print vce_asleep_v
set vce_asleep = "$&vce_asleep_v"

* ------------------------------------------------------------------------------
* Asleep, IREF flowing
* ------------------------------------------------------------------------------
alter @iref[pwl] = [ 0 100u 1 100u ]
alter riref = 1e6
tran 1n 200n
meas tran vdd_flowing avg i(vcore) from=100n to=200n
meas tran iref_pin_v avg v(iref) from=100n to=200n
meas tran vdd_pin_v avg v(vdd_pin) from=100n to=200n
let iref_draw_ua = 1e6*(1e-4 + ($supply - iref_pin_v)/1e6)
let sleep_current_iref_ua = 1e6*vdd_flowing + iref_draw_ua
let iref_headroom_v = vdd_pin_v - iref_pin_v
print iref_draw_ua sleep_current_iref_ua iref_pin_v iref_headroom_v

* ------------------------------------------------------------------------------
* EN falling from the awake state
* ------------------------------------------------------------------------------
alter @ven[pwl] = [ 0 $supply 20n $supply 20.1n 0 1 0 ]
alter @iref[pwl] = [ 0 100u 20n 100u 20.1n 0 1 0 ]
alter riref = 1e12
tran 5p 400n 0 20p
let q1 = vecmax(v(xlna.c1) - v(xlna.e1))
let q2 = vecmax(v(xlna.xcore.c2) - v(xlna.e2))
let q3 = vecmax(v(xlna.c3) - v(xlna.e3))
let floors = vecmax(v(xlna.vc3f) - v(xlna.e3feed))
* a reference diode's VCE is its base voltage
let diodes = max(max(vecmax(v(xlna.vb1)), vecmax(v(xlna.xcore.vb3))), vecmax(v(xlna.xcore.floor))) - vecmin(v(chip_ground))
let vce_falling_v = max(max(max(q1, q2), max(q3, floors)), diodes)
print vce_falling_v
set vce_falling = "$&vce_falling_v"

* ------------------------------------------------------------------------------
* EN rising after a long sleep
* ------------------------------------------------------------------------------
alter @ven[pwl] = [ 0 0 20n 0 20.1n $supply ]
alter @iref[pwl] = [ 0 0 20n 0 20.1n 100u ]
tran 5p 320n 0 20p
let q1 = vecmax(v(xlna.c1) - v(xlna.e1))
let q2 = vecmax(v(xlna.xcore.c2) - v(xlna.e2))
let q3 = vecmax(v(xlna.c3) - v(xlna.e3))
let floors = vecmax(v(xlna.vc3f) - v(xlna.e3feed))
* a reference diode's VCE is its base voltage
let diodes = max(max(vecmax(v(xlna.vb1)), vecmax(v(xlna.xcore.vb3))), vecmax(v(xlna.xcore.floor))) - vecmin(v(chip_ground))
let vce_rising_v = max(max(max(q1, q2), max(q3, floors)), diodes)
print vce_rising_v

let vce_sleep_max_v = max(max($vce_asleep, $vce_falling), vce_rising_v)
print vce_sleep_max_v
.endc
.end
