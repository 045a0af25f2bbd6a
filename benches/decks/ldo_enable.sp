* ldo enable: enable edge into bandgap and regulator
* Beside it in the run folder: the corner's header.spice and cells.spice, and ldo_stand_in.sp.
.include "header.spice"
.include "cells.spice"
.include "ldo_stand_in.sp"
vsupply supply 0 {vdd}
venable enable_source 0 pulse(0 {vddl} 100n 40p 40p 10u 20u)
renable enable_source en 50
.control
tran 0.2n 2.1u 0 1n
wrdata ldo_enable.txt v(en) v(vreg) v(vbg)
.endc
.end
