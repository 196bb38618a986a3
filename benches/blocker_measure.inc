* ==============================================================================
* blocker_measure.inc  junction stress while the blocker lasts
* ==============================================================================
* A control fragment after a transient whose blocker lasts from 20 to
* 222 ns. It prints the largest VCE, reverse VEB and forward VBC of every
* npn13G2, the lowest node that forms a junction to the substrate, VB1 and
* VB3 at the tone's end and the supply current over the held tone.
* Repeated instances share their nodes, so one probe covers each device. A
* reference diode's VCE is its base voltage, and its reverse VEB is bounded
* by its base below VSS. xclamp's collector is VB1 and its base sits on VSS
* through xclampoff, so its forward VBC is -VB1; xhelper's base sits on X
* through xhelperoff. The junctions to the substrate are the npn13G2
* collectors (C1, C2, C3, VC3F, VB1 for the VB1 diodes and xclamp, VB3 for
* xdiode3, FLOOR for the floor diode, RAIL for xhelper) and the NMOS
* n-diffusions at X, VB1 and RAIL, each read against VSS.

* ------------------------------------------------------------------------------
* Device voltages
* ------------------------------------------------------------------------------
let ground = v(chip_ground)
let q1_vce = v(xlna.c1) - v(xlna.e1)
let q2_vce = v(xlna.xcore.c2) - v(xlna.e2)
let q3_vce = v(xlna.c3) - v(xlna.e3)
let floor_vce = v(xlna.vc3f) - v(xlna.e3feed)
let helper_vce = v(xlna.rail) - v(xlna.x)
* a reference diode's VCE is its base voltage
let diode_vce = max(v(xlna.vb1), max(v(xlna.xcore.vb3), v(xlna.xcore.floor))) - ground
let q1_veb = v(xlna.e1) - v(xlna.b1)
let q2_veb = v(xlna.e2) - v(xlna.b2)
let q3_veb = v(xlna.e3) - v(xlna.xcore.vb3)
let floor_veb = v(xlna.e3feed) - v(xlna.xcore.floor)
* a reference diode's reverse VEB is at most its base below VSS
let diode_veb = ground - min(v(xlna.vb1), min(v(xlna.xcore.vb3), v(xlna.xcore.floor)))
let q1_vbc = v(xlna.b1) - v(xlna.c1)
let q2_vbc = v(xlna.b2) - v(xlna.xcore.c2)
let q3_vbc = v(xlna.xcore.vb3) - v(xlna.c3)
let floor_vbc = v(xlna.xcore.floor) - v(xlna.vc3f)
let helper_vbc = v(xlna.x) - v(xlna.rail)
* xclamp's base on VSS, its collector on VB1
let clamp_vbc = ground - v(xlna.vb1)
* collectors and n-diffusions against VSS
let collectors = min(min(min(v(xlna.c1), v(xlna.xcore.c2)), min(v(xlna.c3), v(xlna.vc3f))),
+ min(min(v(xlna.vb1), v(xlna.xcore.vb3)), min(v(xlna.xcore.floor), v(xlna.rail))))
let substrate = min(collectors, v(xlna.x)) - ground

* ------------------------------------------------------------------------------
* While the tone lasts
* ------------------------------------------------------------------------------
meas tran q1_vce_max max q1_vce from=20n to=222n
meas tran q2_vce_max max q2_vce from=20n to=222n
meas tran q3_vce_max max q3_vce from=20n to=222n
meas tran floor_vce_max max floor_vce from=20n to=222n
meas tran helper_vce_max max helper_vce from=20n to=222n
meas tran diode_vce_max max diode_vce from=20n to=222n
meas tran q1_veb_max max q1_veb from=20n to=222n
meas tran q2_veb_max max q2_veb from=20n to=222n
meas tran q3_veb_max max q3_veb from=20n to=222n
meas tran floor_veb_max max floor_veb from=20n to=222n
meas tran diode_veb_max max diode_veb from=20n to=222n
meas tran q1_vbc_max max q1_vbc from=20n to=222n
meas tran q2_vbc_max max q2_vbc from=20n to=222n
meas tran q3_vbc_max max q3_vbc from=20n to=222n
meas tran floor_vbc_max max floor_vbc from=20n to=222n
meas tran helper_vbc_max max helper_vbc from=20n to=222n
meas tran clamp_vbc_max max clamp_vbc from=20n to=222n
meas tran c1_min min v(xlna.c1) from=20n to=222n
meas tran x_min min v(xlna.x) from=20n to=222n
meas tran c2_min min v(xlna.xcore.c2) from=20n to=222n
meas tran c3_min min v(xlna.c3) from=20n to=222n
meas tran vb1_min min v(xlna.vb1) from=20n to=222n
meas tran substrate_min_v min substrate from=20n to=222n
meas tran vb1_before find v(xlna.vb1) at=20n
meas tran vb1_end find v(xlna.vb1) at=221n
meas tran vb3_before find v(xlna.xcore.vb3) at=20n
meas tran vb3_end find v(xlna.xcore.vb3) at=221n
* the blocker's EMF peak and frequency, as set
meas tran blocker_emf_v max v(source) from=20n to=222n
let blocker_freq_hz = bfreq
print blocker_freq_hz
meas tran current_before avg i(vcore) from=5n to=20n
meas tran current_tone avg i(vcore) from=21n to=221n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let vce_max_v = max(max(max(q1_vce_max, q2_vce_max), max(q3_vce_max, floor_vce_max)), max(helper_vce_max, diode_vce_max))
let veb_max_v = max(max(max(q1_veb_max, q2_veb_max), max(q3_veb_max, floor_veb_max)), diode_veb_max)
let vbc_max_v = max(max(max(q1_vbc_max, q2_vbc_max), max(q3_vbc_max, floor_vbc_max)), max(helper_vbc_max, clamp_vbc_max))
let supply_current_ma = 1e3*current_tone
let supply_current_before_ma = 1e3*current_before
* what the VDD spine was sized for, layout/lna_core.py
let strap_rating_ma = 11.2
print vce_max_v veb_max_v vbc_max_v substrate_min_v
print supply_current_ma supply_current_before_ma strap_rating_ma
