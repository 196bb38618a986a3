* ==============================================================================
* pad.sp  bond pad capacitance
* ==============================================================================
* Bench model only.

.subckt pad a vss
cpad a vss 60f
.ends pad
