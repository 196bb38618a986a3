* pufstacklna under a 0 dBm in-band blocker, awake: peak stress
* ==============================================================================
* blocker_stress.sp  junction stress under a held blocker, its worst case
* ==============================================================================
* The case of blocker.sp where VCE and reverse VEB are largest (the table in
* blocker.sp): the trimmed code, awake, 2.4 GHz. The code sweep and the trim
* procedure give the trimmed code; the blocker of blocker.sp rises over 20
* to 21 ns, is held to 221 ns and falls to 222 ns, in series with the
* -40 dBm 6 GHz tone behind the 50 ohm source, and blocker_measure.inc
* prints the figures. bfreq, blevel and bcode are those of blocker.sp.

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp
.include $ROOT/benches/fixture.sp

.param bfreq=2.4e9 blevel=0.6325 bcode=-1
.option method=gear abstol=1e-10 vntol=1e-5 chgtol=1e-15 gmin=1e-10
.csparam bfreq={bfreq}
.csparam bcode={bcode}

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
* Code
* ------------------------------------------------------------------------------
if bcode ge 0
  let trim_code = bcode
  let level0 = (trim_code - 2*floor(trim_code/2))*supply
  let level1 = (floor(trim_code/2) - 2*floor(trim_code/4))*supply
  let level2 = (floor(trim_code/4) - 2*floor(trim_code/8))*supply
  let level3 = floor(trim_code/8)*supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter @vtrim0[pwl] = [ 0 $&level0 1 $&level0 ]
  alter @vtrim1[pwl] = [ 0 $&level1 1 $&level1 ]
  alter @vtrim2[pwl] = [ 0 $&level2 1 $&level2 ]
  alter @vtrim3[pwl] = [ 0 $&level3 1 $&level3 ]
end
let blocker_code = trim_code
print blocker_code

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
