* ldo compliance: bias outputs held at the ends of their compliance range
* Beside it in the run folder: the corner's header.spice and cells.spice.
.include "header.spice"
.include "cells.spice"
* two outputs held at the ends of their compliance range, the rest into diodes
vsupply supply 0 {vdd}
venable en 0 {vddl}
xbandgap supply 0 en vbg bandgap
xbias supply 0 vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
vlow iref_vco 0 0.4
vhigh iref_buf 0 {vdd-0.4}
xdiv_diode iref_div iref_div 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xc2c_diode iref_c2c iref_c2c 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrx_diode iref_rx iref_rx 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpfd_diode iref_pfd iref_pfd 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcp_diode iref_cp iref_cp 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
.control
op
let iref_low = i(vlow)
let iref_high = i(vhigh)
print iref_low iref_high
.endc
.end
