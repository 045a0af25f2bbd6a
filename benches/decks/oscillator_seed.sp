* oscillator references seed: bandgap, bias and regulator into a resistive load about the
* oscillator's current
* Beside it in the run folder: the corner's header.spice and cells.spice, oscillator_references.sp and
* oscillator_seed.param, which sets
* parameters: supply
.include "header.spice"
.include "cells.spice"
.include "oscillator_seed.param"
.include "oscillator_references.sp"
xseedload vreg 0 0 rppd w=2u l=2.4u
.control
op
print all
.endc
.end
