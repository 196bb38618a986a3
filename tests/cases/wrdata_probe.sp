wrdata probe: transient and noise tables as ngspice writes them
* ==============================================================================
* wrdata_probe.sp  small transient and noise run for the reader
* ==============================================================================

* ------------------------------------------------------------------------------
* RC low-pass from a ramped supply
* ------------------------------------------------------------------------------
vdd      vdd     0       dc 0 ac 1 pwl(0 0 1n 1.8)
rfeed    vdd     out     1k
cload    out     0       1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 5n
wrdata tran.dat v(out) i(vdd)
noise v(out) vdd dec 5 1e6 1e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
