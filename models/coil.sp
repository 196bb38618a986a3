* ==============================================================================
* coil.sp  lumped coil with a flat quality factor
* ==============================================================================
* Bench model only: the kit has no inductor, and the coils stay outside the core.

.subckt coil a b ind=1n

* Fitted for a flat Q of 10 from 3.1 to 10.6 GHz by models/fit_coil.py.
.param r_series = 0.9      ; ohm per nH
.param l_mid    = 0.096074 ; nH per nH
.param r_mid    = 2.9343   ; ohm per nH
.param l_main   = 0.95885  ; nH per nH
.param r_main   = 1254.5   ; ohm per nH

rseries  a     inner {r_series*ind/1n}
lmid     inner outer {l_mid*ind}
rmid     inner outer {r_mid*ind/1n}
lmain    outer b     {l_main*ind}
rmain    outer b     {r_main*ind/1n}

.ends coil
