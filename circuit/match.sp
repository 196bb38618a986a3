* ==============================================================================
* match.sp  third-order Chebyshev band-pass input ladder
* ==============================================================================
* Prototype 0.01 dB ripple (g1 = g3 = 0.629, g2 = 0.970), 3.1 to 10.6 GHz.
* The third resonator is Lg, Le and Q1's base-emitter capacitance, in the
* stack. L2 returns to VB1, so Q1 is biased with no resistor in the path.
* The chip's ground return stands in the source's loop, in series with L1.

.subckt match RFIN M VB1 VSS

* series resonator
xl1 RFIN N1 coil ind=0.216n
xc1 N1 M cap_cmim w=40.93u l=40.93u

* shunt resonator; L2 shares its value with its strap to VB1's capacitors
xl2 M VB1 coil ind={2.3n*coil_l2}
xc2 M VSS cap_cmim w=12.60u l=12.60u

.ends match
