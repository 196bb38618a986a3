* pufstacklna under a 0 dBm in-band blocker, awake: stress and recovery
* ==============================================================================
* blocker.sp  junction stress under a held blocker, recovery after it
* ==============================================================================
* The code sweep and the trim procedure give the trimmed code, as in the
* function bench. The blocker stands in series with the -40 dBm 6 GHz tone
* behind the 50 ohm source: a B-source whose amplitude follows a PWL
* envelope, rising over 20 to 21 ns, held to 221 ns, by when VB1 has
* settled, and falling to 222 ns. 0 dBm available is 0.6325 V EMF
* amplitude. bfreq sets the blocker's frequency, blevel its EMF amplitude,
* bcode the code (-1 for the trimmed code) and brecord the record after the
* tone, 120 ns, which reads a recovery up to 110 ns. blocker_measure.inc
* prints the stress figures. pufstacklna.blocker reads the recovery from
* v(rfout): the 6 GHz gain over whole periods after the tone's end against
* its value over 5 to 20 ns.
*
* The time step and the largest step are a twentieth of the blocker's period
* or of the 6 GHz tone's, whichever is shorter. With the trapezoidal rule a
* 0 dBm tone stopped runs with 'Timestep too small' (Q1 at 29 ns at 5.5 GHz
* and fast_cold, Q2 at 61 ns at 3.1 GHz and tt, schematic). Gear
* integration ran every case of the table below, but stopped in xhelper on
* the extraction at slow_hot (at 56 ns; with abstol 0.1 nA, vntol 10 uV and
* chgtol 1 fC at 202 ns) and in Q1 at +9 dBm in the staircase of
* blocker_rating.sp. With those tolerances and gmin 0.1 nS as well, the
* extraction at slow_hot ran the tone through (14.5 minutes for 230 ns with
* the code sweep).
*
* Cases. Each row's worst frequency, code and state were found once, outside
* CI, on the schematic at 1.89 V, fast_cold and tt, on the circuit without
* clamps, with
*   signoff sim signoff/pufstacklna.toml blocker --schematic --corner C
*     --at vdd=1.89 --at bfreq=F --at bcode=K
*   signoff sim records/records.toml blocker_asleep --schematic --corner C
*     --at vdd=1.89 --at bfreq=F
* Asleep is EN low with IREF removed; the pins keep the trimmed code. The
* table gives the largest VCE and reverse VEB with their device, the lowest
* junction to the substrate with its node, VB1 at the tone's end, the supply
* current over the held tone (mA) and the recovery (ns; a dash where the
* record stopped 10 ns after the tone and was not read).
*
* corner    state  code   GHz  VCE V        VEB V    substrate VB1 V   mA     ns
* fast_cold awake     8   2.4  3.50 Q2      2.46 Q3  -0.38 X   0.84  59.7      -
* fast_cold awake     0   2.4  3.40 Q2      2.43 Q3  -0.36 X   0.83  56.9   8.83
* fast_cold asleep    8   2.4  0.10 diodes  0.53 Q1  -0.00 C2  0.07   0.0      -
* fast_cold awake     8   3.1  3.38 Q2      2.32 Q3  -0.50 C1  0.81  59.6   4.17
* fast_cold awake     0   3.1  3.38 Q2      2.22 Q3  -0.52 C1  0.80  57.6  12.00
* fast_cold asleep    8   3.1  0.09 diodes  0.67 Q1  -0.03 X   0.03   0.0      -
* fast_cold awake     8   5.5  3.21 Q2      1.68 Q3  -0.00 C1  0.80  34.0      -
* fast_cold awake     0   5.5  3.04 Q2      1.49 Q3  -0.03 C3  0.79  33.0  19.33
* fast_cold asleep    8   5.5  0.09 diodes  0.58 Q1  -0.03 C1  0.02   0.0      -
* fast_cold awake     8  10.6  2.15 Q1      0.73 Q3   0.08 C1  0.81  25.2      -
* fast_cold awake     0  10.6  2.12 Q1      0.79 Q3   0.12 C1  0.80  23.8   3.50
* fast_cold asleep    8  10.6  0.16 Q1      0.30 Q1  -0.09 C2  0.02   0.0      -
* tt        awake     8   2.4  2.86 Q2      1.74 Q3  -0.28 C1  0.78  50.9      -
* tt        awake     0   2.4  2.81 Q2      1.76 Q3  -0.30 C1  0.77  48.5  13.50
* tt        asleep    8   2.4  0.09 diodes  0.55 Q1  -0.01 X   0.06   0.0      -
* tt        awake     8   3.1  3.03 Q2      1.74 Q3  -0.43 C1  0.74  46.6   9.17
* tt        awake     0   3.1  3.07 Q2      1.81 Q3  -0.45 C1  0.70  43.5  20.67
* tt        asleep    8   3.1  0.08 diodes  0.68 Q1  -0.03 X   0.03   0.0      -
* tt        awake     8   5.5  2.93 Q2      1.46 Q3  -0.13 C1  0.74  29.2      -
* tt        awake     0   5.5  2.88 Q2      1.42 Q3  -0.12 C1  0.70  27.8  24.50
* tt        asleep    8   5.5  0.07 Q1      0.53 Q1  -0.03 C1  0.02   0.0      -
* tt        awake     8  10.6  2.06 Q1      0.62 Q3   0.18 C3  0.77  22.6      -
* tt        asleep    8  10.6  0.17 Q1      0.27 Q1  -0.08 C2  0.02   0.0      -
*
* All the worst cases are awake; asleep every case holds every limit (Q1's
* reverse VEB 0.68 V at most). The largest VCE and reverse VEB come at
* fast_cold, 2.4 GHz and the trimmed code, which blocker_stress.sp runs for
* their rows; the lowest junction to the substrate (C1, in the first
* nanosecond of the tone) at fast_cold, 3.1 GHz and code 0, which
* blocker_substrate.sp runs; the longest recovery at tt, 5.5 GHz and code 0,
* which this deck runs. The supply current over the held tone is printed
* beside the 11.2 mA that the VDD spine was sized for (layout/lna_core.py,
* SWITCH_MA and the mirror's 0.5 mA).

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp
.include $ROOT/benches/fixture.sp

.param bfreq=5.5e9 blevel=0.6325 bcode=0 brecord=120n
.option method=gear abstol=1e-10 vntol=1e-5 chgtol=1e-15 gmin=1e-10
.csparam bfreq={bfreq}
.csparam bcode={bcode}
.csparam brecord={brecord}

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
let record_end = 222e-9 + brecord
set time_step = "$&time_step"
set record_end = "$&record_end"
alter @vtone[sin] = [ 0 6.3246m 6e9 0 ]
alter @venvelope[pwl] = [ 0 0 20n 0 21n 1 221n 1 222n 0 ]
save v(rfout) i(vcore) v(chip_ground) v(xlna.b1) v(xlna.e1) v(xlna.c1) v(xlna.x)
+ v(xlna.b2) v(xlna.e2) v(xlna.xcore.c2) v(xlna.xcore.vb3) v(xlna.e3) v(xlna.c3)
+ v(xlna.e3feed) v(xlna.vc3f) v(xlna.xcore.floor) v(xlna.vb1) v(xlna.rail) v(source)
tran $time_step $record_end 0 $time_step
set wr_singlescale
set wr_vecnames
wrdata blocker.dat v(rfout)

.include $ROOT/benches/blocker_measure.inc
.endc
.end
