* ldo enable into the oscillator: enable edge through bandgap, bias and regulator into the
* oscillating tank, band 2 at mid control
* Beside it in the run folder: the corner's header.spice and cells.spice.
.include "header.spice"
.include "cells.spice"
vsupply supply 0 {vdd} ac 1
venable enable_source 0 pulse(0 {vddl} 100n 40p 40p 10u 20u)
renable enable_source en 50
vmeter_bandgap supply vdda_bandgap 0
vmeter_bias supply vdda_bias 0
vmeter_ldo supply vdda_ldo 0
vmeter_vco supply vdda_vco 0
xbandgap vdda_bandgap 0 en vbg bandgap
xbias vdda_bias 0 vbg iref_vco_out iref_buf_out iref_div_out iref_c2c_out iref_rx_out iref_pfd_out iref_cp_out bias
vmeter_iref_vco iref_vco_out iref_vco 0
vmeter_iref_buf iref_buf_out iref_buf 0
vmeter_iref_div iref_div_out iref_div 0
vmeter_iref_c2c iref_c2c_out iref_c2c 0
vmeter_iref_rx iref_rx_out iref_rx 0
vmeter_iref_pfd iref_pfd_out iref_pfd 0
vmeter_iref_cp iref_cp_out iref_cp 0
* the other blocks' input diodes, until they are connected here
xiref_buf_diode iref_buf iref_buf 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xiref_div_diode iref_div iref_div 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xiref_c2c_diode iref_c2c iref_c2c 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xiref_rx_diode iref_rx iref_rx 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xiref_pfd_diode iref_pfd iref_pfd 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xiref_cp_diode iref_cp iref_cp 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xldo vdda_ldo 0 en vbg vreg ldo
vmeter_load vreg vreg_load 0
xcoil tank_p tank_n vreg_load 0 coil
xvco vreg_load vdda_vco 0 tank_p tank_n ctrl_p ctrl_n 0 {vddl} iref_vco divider_p divider_n buffer_p buffer_n vco
vcontrol control 0 0.9
xcontrol_p control ctrl_p 0 rppd w=1u l=18u
xcontrol_n control ctrl_n 0 rppd w=1u l=18u
vrebias rebias 0 1.3
xdivider_p_load divider_p rebias 0 rppd w=1u l=18u
xdivider_p_wire divider_p 0 cparasitic c=50f
xdivider_n_load divider_n rebias 0 rppd w=1u l=18u
xdivider_n_wire divider_n 0 cparasitic c=50f
xbuffer_p_load buffer_p rebias 0 rppd w=1u l=18u
xbuffer_p_wire buffer_p 0 cparasitic c=50f
xbuffer_n_load buffer_n rebias 0 rppd w=1u l=18u
xbuffer_n_wire buffer_n 0 cparasitic c=50f

* The deck is symmetric and its devices are silent, so from 150 ns a seeded random source of 10 mV
* steps through 20 fF stands in for the noise that starts the tank once it has its supply and tail.
vkick kick 0 dc 0 trrandom(2 20p 150n 10m 0)
xkick kick tank_p cparasitic c=20f
* 17 steps a cycle is enough to see the swing build up; the run ends 1 us after the enable edge
.control
tran 20p 1.1u 0 20p
* the last steps before the stop lie closer than ten digits of time tell apart, so write fifteen
set numdgt=15
wrdata ldo_oscillator.txt v(en) v(vreg) v(tank_p) v(tank_n)
.endc
.end
