* ldo seed regulator: the regulator's operating point into the oscillator's stand-in load
* Beside it in the run folder: the corner's header.spice and cells.spice, and ldo_stand_in.sp.
.include "header.spice"
.include "cells.spice"
.include "ldo_stand_in.sp"
vsupply supply 0 {vdd}
venable en 0 {vddl}
.control
op
print all
.endc
.end
