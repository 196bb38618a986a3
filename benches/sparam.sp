* pufstacklna S-parameters at the trimmed code
* ==============================================================================
* sparam.sp  S21, S11 and S22 over the band, with DC operating point
* ==============================================================================

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp
.include $ROOT/benches/fixture.sp

* the RF output port returns on the chip side
vport1 rfin  0           dc 0 ac 1 portnum 1 z0 50
vport2 rfout chip_ground dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
.include $ROOT/benches/code_sweep.inc
.include $ROOT/benches/trim_select.inc

* ------------------------------------------------------------------------------
* Operating point at the trimmed code
* ------------------------------------------------------------------------------
op
let x_v       = v(xlna.x)
let q1_vce_v  = v(xlna.c1) - v(xlna.e1)
let q1_vbc_v  = v(xlna.b1) - v(xlna.c1)
let q2_vce_v  = v(xlna.xcore.c2) - v(xlna.e2)
let q2_vbc_v  = v(xlna.b2) - v(xlna.xcore.c2)
let q3_vce_v  = v(xlna.c3) - v(xlna.e3)
let q3_vbc_v  = v(xlna.xcore.vb3) - v(xlna.c3)
let vb3_v     = v(xlna.xcore.vb3)
let current_trimmed_ma = i(vcore)*1e3
print x_v q1_vce_v q1_vbc_v q2_vce_v q2_vbc_v q3_vce_v q3_vbc_v vb3_v
print current_trimmed_ma

* ------------------------------------------------------------------------------
* Band
* ------------------------------------------------------------------------------
sp lin 76 3.1e9 10.6e9
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s22_db = db(s_2_2)
let s21_min_db = vecmin(s21_db)
let s21_max_db = vecmax(s21_db)
let s11_max_db = vecmax(s11_db)
let s22_max_db = vecmax(s22_db)
* 0.1 GHz steps: 6 GHz is point 29
let s21_3p1_db  = s21_db[0]
let s21_6_db    = s21_db[29]
let s21_10p6_db = s21_db[75]
let s22_6_db    = s22_db[29]
print s21_min_db s21_max_db s11_max_db s21_3p1_db s21_6_db s21_10p6_db
print s22_max_db s22_6_db

* curves for the plots
let s21_curve_db = real(s21_db)
let s11_curve_db = real(s11_db)
let s22_curve_db = real(s22_db)
set wr_singlescale
set wr_vecnames
wrdata sparam.dat s21_curve_db s11_curve_db s22_curve_db
.endc
.end
