* pufstacklna npn13G2 collector-emitter and base-collector peaks at -18 dBm
* ==============================================================================
* vce.sp  largest VCE over codes and without IREF, forward VBC
* ==============================================================================
* Repeated instances share their nodes, so one probe covers each device; the
* floor devices sit between VC3F and E3FEED. The reference diodes have
* VBC = 0 and VCE = VBE. The -18 dBm tone runs at the trimmed code, which
* alone sets vbc_max_v, and at codes 0 and 15; a last case holds the IREF
* source at zero and reads the DC operating point.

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

* ------------------------------------------------------------------------------
* -18 dBm tone at the trimmed code
* ------------------------------------------------------------------------------
alter @vtone[sin] = [ 0 79.621m 6e9 0 ]
save v(xlna.b1) v(xlna.e1) v(xlna.c1) v(xlna.b2) v(xlna.e2) v(xlna.xcore.c2)
+ v(xlna.xcore.vb3) v(xlna.e3) v(xlna.c3) v(xlna.e3feed) v(xlna.vc3f)
+ v(xlna.xcore.floor)
tran 2.6p 10n 0 2.6p
let q1_vce = v(xlna.c1) - v(xlna.e1)
let q2_vce = v(xlna.xcore.c2) - v(xlna.e2)
let q3_vce = v(xlna.c3) - v(xlna.e3)
let floor_vce = v(xlna.vc3f) - v(xlna.e3feed)
let q1_vbc = v(xlna.b1) - v(xlna.c1)
let q2_vbc = v(xlna.b2) - v(xlna.xcore.c2)
let q3_vbc = v(xlna.xcore.vb3) - v(xlna.c3)
let floor_vbc = v(xlna.xcore.floor) - v(xlna.vc3f)
meas tran q1_vce_max max q1_vce from=2n to=10n
meas tran q2_vce_max max q2_vce from=2n to=10n
meas tran q3_vce_max max q3_vce from=2n to=10n
meas tran floor_vce_max max floor_vce from=2n to=10n
meas tran q1_vce_min min q1_vce from=2n to=10n
meas tran q2_vce_min min q2_vce from=2n to=10n
meas tran q3_vce_min min q3_vce from=2n to=10n
meas tran q1_vbc_max max q1_vbc from=2n to=10n
meas tran q2_vbc_max max q2_vbc from=2n to=10n
meas tran q3_vbc_max max q3_vbc from=2n to=10n
meas tran floor_vbc_max max floor_vbc from=2n to=10n
let vce_trimmed_v = max(max(q1_vce_max, q2_vce_max), max(q3_vce_max, floor_vce_max))
let vbc_max_v = max(max(q1_vbc_max, q2_vbc_max), max(q3_vbc_max, floor_vbc_max))
print vce_trimmed_v vbc_max_v
* shell variables outlive the plots of later analyses
set vce_trimmed = "$&vce_trimmed_v"

* ------------------------------------------------------------------------------
* -18 dBm tone at codes 0 and 15
* ------------------------------------------------------------------------------
* Q3's feed drop is least at code 0, so its VCE is greatest there.
foreach code 0 15
  let level = tran1.supply*$code/15
  alter vtrim0 dc = $&level
  alter vtrim1 dc = $&level
  alter vtrim2 dc = $&level
  alter vtrim3 dc = $&level
  alter @vtrim0[pwl] = [ 0 $&level 1 $&level ]
  alter @vtrim1[pwl] = [ 0 $&level 1 $&level ]
  alter @vtrim2[pwl] = [ 0 $&level 1 $&level ]
  alter @vtrim3[pwl] = [ 0 $&level 1 $&level ]
  tran 2.6p 10n 0 2.6p
  let q1_vce = v(xlna.c1) - v(xlna.e1)
  let q2_vce = v(xlna.xcore.c2) - v(xlna.e2)
  let q3_vce = v(xlna.c3) - v(xlna.e3)
  let floor_vce = v(xlna.vc3f) - v(xlna.e3feed)
  meas tran q1_vce_max max q1_vce from=2n to=10n
  meas tran q2_vce_max max q2_vce from=2n to=10n
  meas tran q3_vce_max max q3_vce from=2n to=10n
  meas tran floor_vce_max max floor_vce from=2n to=10n
  let vce_case = max(max(q1_vce_max, q2_vce_max), max(q3_vce_max, floor_vce_max))
  set vce_code$code = "$&vce_case"
end

* ------------------------------------------------------------------------------
* IREF absent, DC operating point
* ------------------------------------------------------------------------------
* The bench's 1 Mohm beside the IREF source still feeds the pin about 2 uA.
alter @vtone[sin] = [ 0 0 6e9 0 ]
alter iref dc = 0
alter @iref[pwl] = [ 0 0 1 0 ]
save all
op
let q1_vce_dc = v(xlna.c1) - v(xlna.e1)
let q2_vce_dc = v(xlna.xcore.c2) - v(xlna.e2)
let q3_vce_dc = v(xlna.c3) - v(xlna.e3)
let floor_vce_dc = v(xlna.vc3f) - v(xlna.e3feed)
let core_current_no_reference_ma = 1e3*i(vcore)
print q1_vce_dc q2_vce_dc q3_vce_dc floor_vce_dc core_current_no_reference_ma

* ------------------------------------------------------------------------------
* Every case
* ------------------------------------------------------------------------------
let vce_code0_v = $vce_code0
let vce_code15_v = $vce_code15
let vce_no_reference_v = max(max(q1_vce_dc, q2_vce_dc), max(q3_vce_dc, floor_vce_dc))
let vce_max_v = max(max($vce_trimmed, vce_code0_v), max(vce_code15_v, vce_no_reference_v))
print vce_code0_v vce_code15_v vce_no_reference_v vce_max_v
.endc
.end
