* pufstacklna absolute maximum input: a staircase of blocker levels
* ==============================================================================
* blocker_rating.sp  largest blocker level that the stress rows hold at
* ==============================================================================
* Outside CI (records/records.toml, make blocker-rating). The trimmed part,
* awake, takes the blocker of blocker.sp at bfreq in one transient whose
* level climbs a staircase of available power: -15 to +9 dBm in 3 dB
* steps, each held 60 ns and reached over 1 ns. In each step the bench
* reads the largest VCE and reverse VEB of every npn13G2 and the lowest
* node that forms a junction to the substrate, as blocker_measure.inc does,
* against the rows' limits (1.5 V, 1.0 V, -0.3 V). rating_dbm is the last
* step before the first that breaks a limit; a staircase that breaks none
* prints the top step and says so. Each step follows the ones below it,
* so VB1 has drooped for 60 ns a step, not for the 200 ns of the rows.

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp
.include $ROOT/benches/fixture.sp

.param bfreq=3.1e9
.csparam bfreq={bfreq}
.option method=gear abstol=1e-10 vntol=1e-5 chgtol=1e-15 gmin=1e-10

* ------------------------------------------------------------------------------
* Tone and blocker
* ------------------------------------------------------------------------------
* The envelope is the EMF amplitude in V.
venvelope envelope 0      dc 0 pwl(0 0 1 0)
bblocker  source   tone   v = v(envelope)*sin(6.283185307*{bfreq}*time)
vtone     tone     0      dc 0 sin(0 0 6e9 0)
rsource   source   rfin   50
* the load returns on the chip side
rload     rfout    chip_ground 50

.control
set num_threads=1
.include $ROOT/benches/code_sweep.inc
.include $ROOT/benches/trim_select.inc

* ------------------------------------------------------------------------------
* Staircase
* ------------------------------------------------------------------------------
* 0 dBm available is 0.6325 V EMF amplitude; step k starts at 20 + 61 k ns.
let steps = 9
let levels_dbm = vector(steps)*3 - 15
let emf = 0.6325*10^(levels_dbm/20)
let time_step = 1/(20*max(bfreq, 6e9))
set time_step = "$&time_step"
set envelope = "0 0 20n 0"
let k = 0
while k < steps
  let rise = 20e-9 + 61e-9*k + 1e-9
  let hold = 20e-9 + 61e-9*(k + 1)
  let level = emf[k]
  set envelope = "$envelope $&rise $&level $&hold $&level"
  let k = k + 1
end
let fall = 20e-9 + 61e-9*steps + 1e-9
let record_end = fall + 2e-9
set envelope = "$envelope $&fall 0"
set record_end = "$&record_end"
alter @vtone[sin] = [ 0 6.3246m 6e9 0 ]
alter @venvelope[pwl] = [ $envelope ]
save v(chip_ground) v(xlna.b1) v(xlna.e1) v(xlna.c1) v(xlna.x) v(xlna.b2)
+ v(xlna.e2) v(xlna.xcore.c2) v(xlna.xcore.vb3) v(xlna.e3) v(xlna.c3)
+ v(xlna.e3feed) v(xlna.vc3f) v(xlna.xcore.floor) v(xlna.vb1) v(xlna.rail)
tran $time_step $record_end 0 $time_step

* ------------------------------------------------------------------------------
* Each step against the rows' limits
* ------------------------------------------------------------------------------
* vectors of the transient's own plot
let steps = 9
let levels_dbm = vector(steps)*3 - 15
let ground = v(chip_ground)
let vce = max(max(max(v(xlna.c1) - v(xlna.e1), v(xlna.xcore.c2) - v(xlna.e2)),
+ max(v(xlna.c3) - v(xlna.e3), v(xlna.vc3f) - v(xlna.e3feed))),
+ max(v(xlna.rail) - v(xlna.x),
+ max(v(xlna.vb1), max(v(xlna.xcore.vb3), v(xlna.xcore.floor))) - ground))
let veb = max(max(v(xlna.e1) - v(xlna.b1), v(xlna.e2) - v(xlna.b2)),
+ max(max(v(xlna.e3) - v(xlna.xcore.vb3), v(xlna.e3feed) - v(xlna.xcore.floor)),
+ ground - min(v(xlna.vb1), min(v(xlna.xcore.vb3), v(xlna.xcore.floor)))))
let substrate = min(min(min(v(xlna.c1), v(xlna.xcore.c2)), min(v(xlna.c3), v(xlna.vc3f))),
+ min(min(min(v(xlna.vb1), v(xlna.xcore.vb3)), min(v(xlna.xcore.floor), v(xlna.rail))),
+ v(xlna.x))) - ground
let rating_dbm = levels_dbm[0] - 3
let broken = 0
let k = 0
while k < steps
  let from = 20e-9 + 61e-9*k
  let to = from + 61e-9
  meas tran step_vce max vce from=$&from to=$&to
  meas tran step_veb max veb from=$&from to=$&to
  meas tran step_substrate min substrate from=$&from to=$&to
  let level = levels_dbm[k]
  echo "step $&level dBm: vce $&step_vce V, veb $&step_veb V, substrate $&step_substrate V"
  let fails = (step_vce gt 1.5) or (step_veb gt 1.0) or (step_substrate lt -0.3)
  if fails
    let broken = 1
  end
  if broken eq 0
    let rating_dbm = level
  end
  let k = k + 1
end
let rating_freq_hz = bfreq
print rating_freq_hz
if broken eq 0
  echo "no step breaks a limit; the rating is the top step or more"
end
if rating_dbm lt levels_dbm[0]
  echo "the lowest step breaks a limit; the rating lies below it"
end
print rating_dbm
.endc
.end
