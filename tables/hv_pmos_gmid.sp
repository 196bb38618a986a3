hv_pmos_gmid sg13_hv_pmos gm/ID and ID/W against overdrive
* ==============================================================================
* hv_pmos_gmid.sp  sg13_hv_pmos gm/ID table, W = 10 um
* ==============================================================================
.lib cornerMOShv.lib mos_tt

* ------------------------------------------------------------------------------
* bench
* ------------------------------------------------------------------------------
vgate      gate    0     dc -0.8
vdrain1    drain1  0     dc -0.6
vdrain2    drain2  0     dc -0.6
xshort     drain1  gate  0  0  sg13_hv_pmos w=10u l=1u ng=1
xlong      drain2  gate  0  0  sg13_hv_pmos w=10u l=2u ng=1

* ------------------------------------------------------------------------------
* sweep
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save all @n.xshort.nsg13_hv_pmos[gm] @n.xshort.nsg13_hv_pmos[vth]
+        @n.xlong.nsg13_hv_pmos[gm]  @n.xlong.nsg13_hv_pmos[vth]

foreach celsius -20 27 85
  option temp=$celsius
  dc vgate -0.3 -1.5 -25m
  let temp_c = 0*v(gate) + $celsius
  let vsg_v  = -v(gate)

  * L = 1 um
  let l_um   = 0*v(gate) + 1
  let id_a   = i(vdrain1)
  let gm_s   = @n.xshort.nsg13_hv_pmos[gm]
  let vt_v   = @n.xshort.nsg13_hv_pmos[vth]
  wrdata hv_pmos_gmid.dat temp_c l_um vsg_v vt_v id_a gm_s

  * L = 2 um
  let l_um   = 0*v(gate) + 2
  let id_a   = i(vdrain2)
  let gm_s   = @n.xlong.nsg13_hv_pmos[gm]
  let vt_v   = @n.xlong.nsg13_hv_pmos[vth]
  wrdata hv_pmos_gmid.dat temp_c l_um vsg_v vt_v id_a gm_s
end
.endc
.end
