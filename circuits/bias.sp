.subckt bias vdda vssa vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp

* amplifier tail, 13 uA from the supply through a resistor so that it needs no start-up
XRtail vdda tail_diode vssa rppd w=0.5u l=154u
XMtaildiode tail_diode tail_diode vssa vssa sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMtail amp_tail tail_diode vssa vssa sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* amplifier, forces vbg across the reference resistor
XMinsense amp_diode sense amp_tail vssa sg13_hv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMinref mirror_gate vbg amp_tail vssa sg13_hv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMloaddiode amp_diode amp_diode vdda vdda sg13_hv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMloadout mirror_gate amp_diode vdda vdda sg13_hv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCcomp vdda mirror_gate cap_cmim w=60u l=60u

* reference branch, 12 kohm of the loop filter's resistor type sets vbg/R = 100 uA
XMreference sense mirror_gate vdda vdda sg13_hv_pmos w=160u l=2u ng=8 ad=30.4p as=36.4p pd=163u ps=203.6u
XRreference sense vssa vssa rppd w=1u l=46u

* outputs, 0.25 V overdrive and 2 um length keep 0.4 V of compliance below vdda
XMvco iref_vco mirror_gate vdda vdda sg13_hv_pmos w=160u l=2u ng=8 ad=30.4p as=36.4p pd=163u ps=203.6u
XMbuf iref_buf mirror_gate vdda vdda sg13_hv_pmos w=160u l=2u ng=8 ad=30.4p as=36.4p pd=163u ps=203.6u
XMdiv iref_div mirror_gate vdda vdda sg13_hv_pmos w=160u l=2u ng=8 ad=30.4p as=36.4p pd=163u ps=203.6u
XMc2c iref_c2c mirror_gate vdda vdda sg13_hv_pmos w=160u l=2u ng=8 ad=30.4p as=36.4p pd=163u ps=203.6u
XMrx iref_rx mirror_gate vdda vdda sg13_hv_pmos w=160u l=2u ng=8 ad=30.4p as=36.4p pd=163u ps=203.6u
XMpfd iref_pfd mirror_gate vdda vdda sg13_hv_pmos w=160u l=2u ng=8 ad=30.4p as=36.4p pd=163u ps=203.6u
XMcp iref_cp mirror_gate vdda vdda sg13_hv_pmos w=160u l=2u ng=8 ad=30.4p as=36.4p pd=163u ps=203.6u

* wire loads
XCwire_gate mirror_gate vssa cparasitic c=100f
XCwire_sense sense vssa cparasitic c=20f
.ends bias
