* ==============================================================================
* straps_probe.sp  strap model driven at B1 and VC3F, 1 GHz
* ==============================================================================
* 1 A into each core port with the coil's end grounded: imag(v) / w is the
* inductance between the pair, real(v) its resistance. The other ports float
* on their own nodes.

.include ../../models/straps.sp

ib1   0 b1   dc 0 ac 1
ivc3f 0 vc3f dc 0 ac 1
xstraps vb1 0 b1 0 e1 0 c1 0 x 0 cp 0 b2 0 e2 0 pk 0 c3 0 vc3f 0 e3 0 e3feed 0
+ rfout 0 straps

.control
set num_threads=1
ac lin 1 1e9 1e9
let l_b1_ph   = imag(v(b1))/(2*pi*1e9)*1e12
let l_vc3f_ph = imag(v(vc3f))/(2*pi*1e9)*1e12
let r_b1_ohm   = real(v(b1))
let r_vc3f_ohm = real(v(vc3f))
print l_b1_ph l_vc3f_ph r_b1_ohm r_vc3f_ohm
.endc
.end
