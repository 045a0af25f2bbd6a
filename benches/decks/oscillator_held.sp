* oscillator held seed: the whole deck's operating point with vreg held at the references seed's
* value, because Newton's iteration on the whole deck fails from zero at some corners
* Beside it in the run folder: the corner's header.spice and cells.spice, oscillator_surroundings.sp,
* equivalent_divider.sp, oscillator_held.nodeset from the references seed and
* oscillator_held.param, which sets
* parameters: supply hold band common differential
.include "header.spice"
.include "cells.spice"
.include "oscillator_held.param"
* supply, enable through the driver's 50 ohm, bandgap, bias and regulator
vdda vdda 0 {supply}
venable enable_source 0 {vddl}
renable enable_source en 50
xbandgap vdda 0 en vbg bandgap
vhold vreg 0 {hold}
xbias vdda 0 vbg iref bufref divref c2cref rxref pfdref cpref bias
* reference inputs of the blocks that are not in this bench
xc2cref c2cref c2cref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrxref rxref rxref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpfdref pfdref pfdref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcpref cpref cpref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
.include "oscillator_held.nodeset"
vcp cp 0 {common+differential/2}
vcn cn 0 {common-differential/2}
.include "oscillator_surroundings.sp"
.control
op
print all
.endc
.end
