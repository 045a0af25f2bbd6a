* ldo ramp: a slow supply ramp with enable following it
* Beside it in the run folder: the corner's header.spice and cells.spice, and ldo_stand_in.sp.
.include "header.spice"
.include "cells.spice"
.include "ldo_stand_in.sp"
vsupply supply 0 pwl(0 0 20u {vdd})
venable enable_source 0 pwl(0 0 20u {vddl})
renable enable_source en 50
.control
tran 5n 120u 0 20n
wrdata ldo_ramp.txt v(vreg) v(vbg)
.endc
.end
