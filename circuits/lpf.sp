.subckt lpf vdda vssa fl ctrl_p ctrl_n pump_p pump_n

* The pump sinks Icp from one line, so only half of it drives the floating parts
* differentially: a floating capacitor counts twice and a floating resistor half in the loop.

* R1, 8.4 kohm across the pair as two 2.1 kohm halves in each line
XR1_outer_p pump_p r1_middle_p vssa rppd w=2u l=16u
XR1_inner_p r1_middle_p c1_p vssa rppd w=2u l=16u
XR1_outer_n pump_n r1_middle_n vssa rppd w=2u l=16u
XR1_inner_n r1_middle_n c1_n vssa rppd w=2u l=16u

* C1, 104 pF floating, zero a factor 6 below a 1.09 MHz crossover
XC1 c1_p c1_n cap_cmim w=263u l=263u

* C2 as 5.6 pF from each line to ground, which also holds the common mode
XCground_p pump_p vssa cap_cmim w=61u l=61u
XCground_n pump_n vssa cap_cmim w=61u l=61u

* R3, 4.86 kohm a line, extra pole a factor 10 above crossover
* The oscillator's own 2 pF a line plus varactors is C3, so no capacitor is drawn here.
XR3_p pump_p ctrl_p vssa rppd w=1u l=18.6u
XR3_n pump_n ctrl_n vssa rppd w=1u l=18.6u

* fast-lock switch across the inner half of R1
* Thin-oxide gates because thick-oxide devices do not conduct at mid-range from a 1.71 V
* drive. Gate to channel stays within vdda - 0.5 V over the 0.5 to 1.3 V range.
XMfast_n_p r1_middle_p fl_high c1_p vssa sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XPfast_p_p r1_middle_p fl_low c1_p vdda sg13_lv_pmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u
XMfast_n_n r1_middle_n fl_high c1_n vssa sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XPfast_p_n r1_middle_n fl_low c1_n vdda sg13_lv_pmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u

* logic level shift to vdda, 18 uA only while fl is high
XMfl_in fl_low fl vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRfl_load vdda fl_low vssa rppd w=0.5u l=192u
XPfl_inv fl_high fl_low vdda vdda sg13_hv_pmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMfl_inv fl_high fl_low vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* wire loads
XCwire_pump_p pump_p vssa cparasitic c=100f
XCwire_pump_n pump_n vssa cparasitic c=100f
XCwire_ctrl_p ctrl_p vssa cparasitic c=100f
XCwire_ctrl_n ctrl_n vssa cparasitic c=100f
.ends lpf
