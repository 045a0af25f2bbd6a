.subckt bandgap vdda vssa en vbg

* enable level shift
XMenable disable en vssa vssa sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* weak pull-up, 0.3 uA while enabled
XMpullup disable vssa vdda vdda sg13_hv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMinvp enable_high disable vdda vdda sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMinvn enable_high disable vssa vssa sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* power down
XMoff core_gate enable_high vdda vdda sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdischarge vbg disable vssa vssa sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* core mirrors, 10 uA each at 0.2 V overdrive
XMleft left core_gate vdda vdda sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMright right core_gate vdda vdda sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u

* ptat core, emitter ratio 8
XRtop_left left emitter_one vssa rppd w=1u l=153u
XRtop_right right middle vssa rppd w=1u l=153u
XRptat middle emitter_eight vssa rppd w=1u l=20.6u
XQone vssa vssa emitter_one pnpMPA
XQeight vssa vssa emitter_eight pnpMPA m=8

* output branch, four times the core current into four emitters, so vbg repeats the left node;
* a load on vbg cannot pull the core into a second balance point, and 10 kohm charges the regulator's 5 pF filter within 0.3 us
XMout vbg core_gate vdda vdda sg13_hv_pmos w=80u l=2u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u
XRout vbg emitter_out vssa rppd w=4u l=153u
XQout vssa vssa emitter_out pnpMPA m=4

* amplifier, right side drives the diode so that the loop through it is negative
XMinright amp_diode right amp_tail vssa sg13_hv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMinleft core_gate left amp_tail vssa sg13_hv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
* same density as the core mirrors, so the balanced output sits at their gate voltage
XMloaddiode amp_diode amp_diode vdda vdda sg13_hv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMloadout core_gate amp_diode vdda vdda sg13_hv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* amplifier tail from the supply, so that it does not starve while the core current is still low
XMtailswitch tail_top disable vdda vdda sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRtail tail_top tail_diode vssa rppd w=0.5u l=70u
XMtaildiode tail_diode tail_diode vssa vssa sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMtail amp_tail tail_diode vssa vssa sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* dominant pole
XCcomp vdda core_gate cap_cmim w=24u l=24u

* start-up, kicks the mirror gate until the core carries about a third of its current
XMkickup kick disable vdda vdda sg13_hv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMkickoff kick disable vssa vssa sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMkick core_gate kick vssa vssa sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsensecopy sense_diode core_gate vdda vdda sg13_hv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMsensediode sense_diode sense_diode vssa vssa sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsensepull kick sense_diode vssa vssa sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
XCwire_gate core_gate vssa cparasitic c=20f
XCwire_vbg vbg vssa cparasitic c=20f
XCwire_right right vssa cparasitic c=20f
XCwire_left left vssa cparasitic c=20f
.ends bandgap
