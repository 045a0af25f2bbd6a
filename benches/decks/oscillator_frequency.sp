* oscillator transient for the tank's frequency at one control point
* Beside it in the run folder: the corner's header.spice and cells.spice, oscillator_references.sp,
* oscillator_surroundings.sp, equivalent_divider.sp, oscillator_frequency.nodeset from the held seed
* and oscillator_frequency.param, which sets
* parameters: supply band common differential first stop
.include "header.spice"
.include "cells.spice"
.include "oscillator_frequency.param"
.include "oscillator_references.sp"
.include "oscillator_frequency.nodeset"
vcp cp 0 {common+differential/2}
vcn cn 0 {common-differential/2}
.include "oscillator_surroundings.sp"
.csparam first={first} stop={stop}
.control
tran $&first $&stop 0 6p
wrdata oscillator_frequency.dat v(tank_p) v(tank_n)
.endc
.end
