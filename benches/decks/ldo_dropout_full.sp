* ldo dropout full: supply swept down from the corner's vdd at 8 mA
* Beside it in the run folder: the corner's header.spice and cells.spice, and ldo_stand_in.sp.
.include "header.spice"
.include "cells.spice"
.include "ldo_stand_in.sp"
vsupply supply 0 {vdd}
venable en 0 {vddl}
.csparam top={vdd}
* a resistor carries the second 4 mA, because a second npn sink fails the sweep's operating point at ff_cold
xextra vreg 0 0 rppd w=10u l=13u
.control
dc vsupply $&top 1.2 -0.005
wrdata ldo_dc_full.txt v(vreg)
.endc
.end
