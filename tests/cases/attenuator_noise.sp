attenuator noise: 6 dB matched pad between noiseless 50 ohm terminations
* ==============================================================================
* attenuator_noise.sp  6 dB T pad of known noise figure
* ==============================================================================
* A matched pad of loss L at 290 K has a noise figure of exactly L when the
* source and load add no noise, so NF must read 6.00 dB across the band.

.temp 16.85

* ------------------------------------------------------------------------------
* Source, pad and load
* ------------------------------------------------------------------------------
vsrc     source  0       dc 0 ac 1
rsource  source  in      50        noisy=0
rseries1 in      middle  16.61394  $ 50 (K - 1) / (K + 1), K = 10^(6/20)
rshunt   middle  0       66.93104  $ 100 K / (K^2 - 1)
rseries2 middle  out     16.61394
rload    out     0       50        noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 16 3.1e9 10.6e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
