* pufstacklna under a 0 dBm in-band blocker, asleep: stress
* ==============================================================================
* blocker_asleep.sp  junction stress under a held blocker, EN low
* ==============================================================================
* CASES
*
* The code sweep and the trim procedure give the trimmed code, which the
* pins keep asleep. EN is low and IREF removed (an open pin, its source and
* 1 Mohm taken away, as in the sleep bench) from the operating point on.
* The blocker is the one of blocker.sp: a B-source behind the 50 ohm source
* whose amplitude follows a PWL envelope, rising over 20 to 21 ns, held to
* 221 ns and falling to 222 ns, in series with the -40 dBm 6 GHz tone;
* 0 dBm available is 0.6325 V EMF amplitude. bfreq sets its frequency and
* blevel its EMF amplitude. blocker_measure.inc prints the figures.

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp
.include $ROOT/benches/fixture.sp

.param bfreq=3.1e9 blevel=0.6325
.csparam bfreq={bfreq}
.option method=gear abstol=1e-10 vntol=1e-5 chgtol=1e-15 gmin=1e-10

* ------------------------------------------------------------------------------
* Tone and blocker
* ------------------------------------------------------------------------------
venvelope envelope 0      dc 0 pwl(0 0 1 0)
bblocker  source   tone   v = v(envelope)*{blevel}*sin(6.283185307*{bfreq}*time)
vtone     tone     0      dc 0 sin(0 0 6e9 0)
rsource   source   rfin   50
* the load returns on the chip side
rload     rfout    chip_ground 50

.control
set num_threads=1
.include $ROOT/benches/code_sweep.inc
.include $ROOT/benches/trim_select.inc

* ------------------------------------------------------------------------------
* Asleep, IREF removed
* ------------------------------------------------------------------------------
alter ven dc = 0
alter @ven[pwl] = [ 0 0 1 0 ]
alter iref dc = 0
alter @iref[pwl] = [ 0 0 1 0 ]
alter riref = 1e12

* ------------------------------------------------------------------------------
* Blocker held 200 ns
* ------------------------------------------------------------------------------
* 20 points a period of the blocker or of the 6 GHz tone, whichever is faster
let time_step = 1/(20*max(bfreq, 6e9))
set time_step = "$&time_step"
alter @vtone[sin] = [ 0 6.3246m 6e9 0 ]
alter @venvelope[pwl] = [ 0 0 20n 0 21n 1 221n 1 222n 0 ]
save v(rfout) i(vcore) v(chip_ground) v(xlna.b1) v(xlna.e1) v(xlna.c1) v(xlna.x)
+ v(xlna.b2) v(xlna.e2) v(xlna.xcore.c2) v(xlna.xcore.vb3) v(xlna.e3) v(xlna.c3)
+ v(xlna.e3feed) v(xlna.vc3f) v(xlna.xcore.floor) v(xlna.vb1) v(xlna.rail) v(source)
tran $time_step 230n 0 $time_step
.include $ROOT/benches/blocker_measure.inc
.endc
.end
