* pufstacklna npn13G2 collector-emitter and base-collector peaks at -18 dBm
* ==============================================================================
* vce.sp  largest VCE and forward VBC of the stack and buffer devices
* ==============================================================================
* Repeated instances share their nodes, so one probe covers each device.
* The bias devices are diodes (VBC = 0, VCE = VBE).

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/benches/fixture.sp

vtone   source  0       dc 0 sin(0 0 6e9 0)
rsource source  rfin    50
rload   rfout   0       50

.control
set num_threads=1
.include $ROOT/benches/code_sweep.inc
.include $ROOT/benches/trim_select.inc

* ------------------------------------------------------------------------------
* -18 dBm tone at the trimmed code
* ------------------------------------------------------------------------------
alter @vtone[sin] = [ 0 79.621m 6e9 0 ]
save v(xlna.b1) v(xlna.e1) v(xlna.c1) v(xlna.b2) v(xlna.e2) v(xlna.xcore.c2)
+ v(xlna.xcore.vb3) v(xlna.xcore.xbuffer.e3) v(xlna.c3)
tran 2.6p 10n 0 2.6p
let q1_vce = v(xlna.c1) - v(xlna.e1)
let q2_vce = v(xlna.xcore.c2) - v(xlna.e2)
let q3_vce = v(xlna.c3) - v(xlna.xcore.xbuffer.e3)
let q1_vbc = v(xlna.b1) - v(xlna.c1)
let q2_vbc = v(xlna.b2) - v(xlna.xcore.c2)
let q3_vbc = v(xlna.xcore.vb3) - v(xlna.c3)
meas tran q1_vce_max max q1_vce from=2n to=10n
meas tran q2_vce_max max q2_vce from=2n to=10n
meas tran q3_vce_max max q3_vce from=2n to=10n
meas tran q1_vce_min min q1_vce from=2n to=10n
meas tran q2_vce_min min q2_vce from=2n to=10n
meas tran q3_vce_min min q3_vce from=2n to=10n
meas tran q1_vbc_max max q1_vbc from=2n to=10n
meas tran q2_vbc_max max q2_vbc from=2n to=10n
meas tran q3_vbc_max max q3_vbc from=2n to=10n
let vce_max_v = max(max(q1_vce_max, q2_vce_max), q3_vce_max)
let vbc_max_v = max(max(q1_vbc_max, q2_vbc_max), q3_vbc_max)
print vce_max_v vbc_max_v
.endc
.end
