* ldo dropout: supply swept down from the corner's vdd at 4 mA
* Beside it in the run folder: the corner's header.spice and cells.spice, and ldo_stand_in.sp.
.include "header.spice"
.include "cells.spice"
.include "ldo_stand_in.sp"
vsupply supply 0 {vdd}
venable en 0 {vddl}
.csparam top={vdd}
.control
dc vsupply $&top 1.2 -0.005
wrdata ldo_dc.txt v(vreg)
.endc
.end
