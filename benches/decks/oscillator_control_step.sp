* oscillator transient as oscillator_end_point.sp, then a control step for the port capacitance
* Beside it in the run folder: the corner's header.spice and cells.spice, oscillator_references.sp,
* oscillator_surroundings.sp, equivalent_divider.sp, oscillator_control_step.nodeset from the held seed
* and oscillator_control_step.param, which sets
* parameters: supply band common differential control_step step_at first stop
.include "header.spice"
.include "cells.spice"
.include "oscillator_control_step.param"
.include "oscillator_references.sp"
.include "oscillator_control_step.nodeset"
* the control step comes after the frequency window, inward from the upper end of the range
vcp cp 0 pwl(0 {common+differential/2} {step_at} {common+differential/2} {step_at+50e-12} {common+differential/2+control_step/2})
vcn cn 0 pwl(0 {common-differential/2} {step_at} {common-differential/2} {step_at+50e-12} {common-differential/2-control_step/2})
.include "oscillator_surroundings.sp"
.csparam first={first} stop={stop}
.control
tran $&first $&stop 0 6p
wrdata oscillator_control_step.dat v(tank_p) v(tank_n) v(odiv_p) v(odiv_n) i(vmeter_p) i(vmeter_n) v(xvco.gp1p,ctrl_p) v(xvco.gp1n,ctrl_p) v(xvco.gp2p,ctrl_p) v(xvco.gp2n,ctrl_p) v(xvco.gp3p,ctrl_p) v(xvco.gp3n,ctrl_p) v(xvco.gp4p,ctrl_p) v(xvco.gp4n,ctrl_p) v(ctrl_n,xvco.sn1p) v(ctrl_n,xvco.sn1n) v(ctrl_n,xvco.sn2p) v(ctrl_n,xvco.sn2n) v(ctrl_n,xvco.sn3p) v(ctrl_n,xvco.sn3n) v(ctrl_n,xvco.sn4p) v(ctrl_n,xvco.sn4n) v(xvco.switch0,xvco.bank0p) v(xvco.switch0,xvco.bank0n) v(xvco.switch1,xvco.bank1p) v(xvco.switch1,xvco.bank1n)
.endc
.end
