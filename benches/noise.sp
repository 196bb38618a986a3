* pufstacklna noise figure from .noise at the trimmed code
* ==============================================================================
* noise.sp  input-referred noise over the band, source at 290 K
* ==============================================================================
* The source and load resistors are noiseless, so inoise_spectrum holds the
* amplifier's own noise alone; pufstacklna.noise adds the 290 K source.

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp
.include $ROOT/benches/fixture.sp

vsource source 0           dc 0 ac 1
rsource source rfin        50 noisy=0
* the load returns on the chip side
rload   rfout  chip_ground 50 noisy=0

.control
set num_threads=1
.include $ROOT/benches/code_sweep.inc
.include $ROOT/benches/trim_select.inc

* ------------------------------------------------------------------------------
* Noise over the band, every device's part at each point
* ------------------------------------------------------------------------------
noise v(rfout) vsource lin 76 3.1e9 10.6e9 1
* the spectral plot, just before the integrated one
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
set filetype=ascii
write contributions.raw all
.endc
.end
