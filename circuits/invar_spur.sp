.subckt invar_spur vdda vssa vddl refclk en band0 band1 p0 p1 p2 p3 icp0 icp1 icp2 icp3 fl pre clk_div out_p out_n

* references
xbandgap vdda vssa en vbg bandgap
xbias vdda vssa vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
xldo vdda vssa en vbg vreg ldo

* oscillator, coil outside the block
xcoil tank_p tank_n vreg vssa coil
xvco vreg vdda vssa tank_p tank_n ctrl_p ctrl_n band0 band1 iref_vco odiv_p odiv_n obuf_p obuf_n vco
xoutbuf vdda vssa obuf_p obuf_n iref_buf out_p out_n outbuf

* divider and logic clock
xmmd vdda vssa odiv_p odiv_n p0 p1 p2 p3 iref_div div_p div_n mmd
xcml2cmos vdda vssa vddl div_p div_n iref_c2c clk_div cml2cmos

* detector, pump and filter
* the filter's pump pair carries the zero and the pump; ctrl_p and ctrl_n are past the extra pole
xrefrx vdda vssa refclk iref_rx ref_p ref_n refrx
xpfd vdda vssa ref_p ref_n div_p div_n iref_pfd up_p up_n dn_p dn_n pfd
xcpump vdda vssa up_p up_n dn_p dn_n icp0 icp1 icp2 icp3 fl pre iref_cp pump_p pump_n cpump
xlpf vdda vssa fl ctrl_p ctrl_n pump_p pump_n lpf

* wire loads
* short CML runs between neighbouring blocks, 20 fF a line
xwire_ref_p ref_p vssa cparasitic c=20f
xwire_ref_n ref_n vssa cparasitic c=20f
xwire_up_p up_p vssa cparasitic c=20f
xwire_up_n up_n vssa cparasitic c=20f
xwire_dn_p dn_p vssa cparasitic c=20f
xwire_dn_n dn_n vssa cparasitic c=20f
* the divider output runs to both the detector and cml2cmos
xwire_div_p div_p vssa cparasitic c=40f
xwire_div_n div_n vssa cparasitic c=40f
* oscillator outputs cross the tank area to the divider and the buffer
xwire_odiv_p odiv_p vssa cparasitic c=30f
xwire_odiv_n odiv_n vssa cparasitic c=30f
xwire_obuf_p obuf_p vssa cparasitic c=30f
xwire_obuf_n obuf_n vssa cparasitic c=30f
xwire_tank_p tank_p vssa cparasitic c=15f
xwire_tank_n tank_n vssa cparasitic c=15f
* control lines from the filter capacitors to the varactors
xwire_pump_p pump_p vssa cparasitic c=50f
xwire_pump_n pump_n vssa cparasitic c=50f
xwire_ctrl_p ctrl_p vssa cparasitic c=50f
xwire_ctrl_n ctrl_n vssa cparasitic c=50f
* reference currents fan out from the bias block across the die
xwire_iref_vco iref_vco vssa cparasitic c=50f
xwire_iref_buf iref_buf vssa cparasitic c=50f
xwire_iref_div iref_div vssa cparasitic c=50f
xwire_iref_c2c iref_c2c vssa cparasitic c=50f
xwire_iref_rx iref_rx vssa cparasitic c=50f
xwire_iref_pfd iref_pfd vssa cparasitic c=50f
xwire_iref_cp iref_cp vssa cparasitic c=50f
xwire_vbg vbg vssa cparasitic c=50f
xwire_vreg vreg vssa cparasitic c=100f
xwire_clk_div clk_div vssa cparasitic c=20f
.ends invar_spur
