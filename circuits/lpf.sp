.subckt lpf vdda vssa fl ctrl_p ctrl_n pump_p pump_n

* The pump sinks Icp from one line, so only half of it drives the floating parts
* differentially: a floating capacitor counts twice and a floating resistor half in the loop.

* R1, 9.0 kohm across the pair as two 2.25 kohm quarters in each line
* zero near 170 kHz, a factor 7.6 below the 1.3 MHz crossover, for 63 degrees at RC 1.235
XR1_outer_p pump_p r1_middle_p vssa rppd w=2u l=17.15u
XR1_inner_p r1_middle_p c1_p vssa rppd w=2u l=17.15u
XR1_outer_n pump_n r1_middle_n vssa rppd w=2u l=17.15u
XR1_inner_n r1_middle_n c1_n vssa rppd w=2u l=17.15u

* C1, 104 pF floating (0.07 mm2) as first drawn, because a larger C1 slows the settling tail
XC1 c1_p c1_n cap_cmim w=263u l=263u

* C2, 3.0 pF from each line to ground, which also holds the common mode
* small because C3 below the extra pole already loads the pump node
XCground_p pump_p vssa cap_cmim w=44.7u l=44.7u
XCground_n pump_n vssa cap_cmim w=44.7u l=44.7u

* R3, 4.0 kohm a line as two 2.0 kohm halves, into the oscillator's own port (C3, about 2.9 pF)
* extra pole near 13 MHz: 4 kohm keeps the modulator's jitter under 1 ps, and more costs margin
XR3_outer_p pump_p r3_middle_p vssa rppd w=1u l=7.5u
XR3_inner_p r3_middle_p ctrl_p vssa rppd w=1u l=7.5u
XR3_outer_n pump_n r3_middle_n vssa rppd w=1u l=7.5u
XR3_inner_n r3_middle_n ctrl_n vssa rppd w=1u l=7.5u

* fast-lock switches across the inner halves of R1 and R3
* With four times Icp the crossover doubles, so the extra pole moves up with it to keep the margin.
* Gates swing between 0 and a rail near 0.75 vdda, at most 0.92 V above a line at 0.5 V and
* 1.3 V from a line at 1.3 V, which keeps every thin oxide within 1.3 V of its channel.
* The PMOS wells sit on the rail and not on vdda, which cuts the switch resistance at 0.9 V
* from about 420 to 250 ohm; a line at 1.3 V forward-biases them by 20 mV at most.
* 20 um and 40 um keep each switch near a tenth of the 2 kohm half that it shorts.
XMfast_r1_n_p r1_middle_p fl_high c1_p vssa sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u
XMfast_r1_p_p r1_middle_p fl_low c1_p rail sg13_lv_pmos w=40u l=0.13u ad=11.6p as=11.6p pd=80.58u ps=80.58u
XMfast_r1_n_n r1_middle_n fl_high c1_n vssa sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u
XMfast_r1_p_n r1_middle_n fl_low c1_n rail sg13_lv_pmos w=40u l=0.13u ad=11.6p as=11.6p pd=80.58u ps=80.58u
XMfast_r3_n_p r3_middle_p fl_high ctrl_p vssa sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u
XMfast_r3_p_p r3_middle_p fl_low ctrl_p rail sg13_lv_pmos w=40u l=0.13u ad=11.6p as=11.6p pd=80.58u ps=80.58u
XMfast_r3_n_n r3_middle_n fl_high ctrl_n vssa sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u
XMfast_r3_p_n r3_middle_n fl_low ctrl_n rail sg13_lv_pmos w=40u l=0.13u ad=11.6p as=11.6p pd=80.58u ps=80.58u

* switch rail, 0.75 vdda at 14 uA
XRrail_top vdda rail vssa rppd w=0.5u l=62.7u
XRrail_bottom rail vssa vssa rppd w=0.5u l=188u
XCrail rail vssa cap_cmim w=20u l=20u

* thick-oxide inverters on the rail, because a thin gate at 0 V would sit 1.3 V below the rail
XPfl_in fl_low fl rail rail sg13_hv_pmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMfl_in fl_low fl vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPfl_inv fl_high fl_low rail rail sg13_hv_pmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMfl_inv fl_high fl_low vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* wire loads
XCwire_pump_p pump_p vssa cparasitic c=100f
XCwire_pump_n pump_n vssa cparasitic c=100f
XCwire_r3_p r3_middle_p vssa cparasitic c=20f
XCwire_r3_n r3_middle_n vssa cparasitic c=20f
XCwire_ctrl_p ctrl_p vssa cparasitic c=100f
XCwire_ctrl_n ctrl_n vssa cparasitic c=100f
.ends lpf
