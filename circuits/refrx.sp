.subckt refrx vdda vssa refclk iref out_p out_n

* bias diode and tail, 100 uA in and 500 uA out
* short and wide so that the tail stays saturated at 0.2 V at ss and -40 C
XMbias iref iref vssa vssa sg13_lv_nmos w=4u l=0.5u m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMtail tail iref vssa vssa sg13_lv_nmos w=4u l=0.5u m=20 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* threshold at half of vdda, 0.86 V at 1.71 V, so that the tail keeps 0.2 V at ss and -40 C
* while refclk is low, and a 1.14 V refclk still steers the whole tail
XRthreshold_top vdda threshold vssa rppd w=0.5u l=86.5u
XRthreshold_bottom threshold vssa vssa rppd w=0.5u l=86.5u
XCthreshold threshold vssa cap_cmim w=20u l=20u

* input pair, thin oxide for gain at 1.2 V levels
* 20 um steers all of 500 uA with 0.25 V between refclk and the threshold
XMinput drain_n refclk tail vssa sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u
XMthreshold drain_p threshold tail vssa sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u

* cascodes hold the thin-oxide drains near 0.8 V under the 1.8 V loads
* 40 um carries 500 uA at about 1 V of gate drive from vdda
XMcascode_n out_n vdda drain_n vssa sg13_hv_nmos w=40u l=0.45u ad=11.6p as=11.6p pd=80.58u ps=80.58u
XMcascode_p out_p vdda drain_p vssa sg13_hv_nmos w=40u l=0.45u ad=11.6p as=11.6p pd=80.58u ps=80.58u

* loads, 500 uA in 600 ohm
XRload_p vdda out_p vssa rppd w=2u l=4.6u
XRload_n vdda out_n vssa rppd w=2u l=4.6u

* wire loads
XCwire_refclk refclk vssa cparasitic c=20f
XCwire_out_p out_p vssa cparasitic c=20f
XCwire_out_n out_n vssa cparasitic c=20f
XCwire_tail tail vssa cparasitic c=10f
.ends refrx
