.subckt cml2cmos vdda vssa vddl in_p in_n iref clk_div

* bias
xdiode iref iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8

* level shift
* Each CML input is moved down by 0.6 V (50 uA in 12 kohm) into the NMOS pair. Emitter
* followers shift by a Vbe, which left the pair's common node at 0.02 V at ss, -40 C and 1.71 V.
* The 150 fF beside each resistor passes the edge.
xrshift_p in_p shift_p vssa rppd w=0.5u l=23u
xrshift_n in_n shift_n vssa rppd w=0.5u l=23u
xcshift_p in_p shift_p cap_cmim w=10u l=10u
xcshift_n in_n shift_n cap_cmim w=10u l=10u
xmfp shift_p iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xmfn shift_n iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4

* NMOS pair with PMOS mirror from vddl
* 10 um pair, nearly switched by the 0.3 V input, and 0.25 V of common node at ss and -40 C
xmpair_p mirror shift_p common vssa sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmpair_n swing shift_n common vssa sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 0.2 mA tail
xmtail common iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
* 4 um loads, Vsg near 0.75 V at 0.1 mA, which leaves the pair 0.15 V at balance
xmload_p mirror mirror vddl vddl sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload_n swing mirror vddl vddl sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* two inverters to the logic clock
* first stage small to load the mirror lightly, PMOS twice the NMOS for equal edges
xminv1n inverted swing vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv1p inverted swing vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* second stage three times the first, for the modulator's clock buffer and 10 fF of wire
xminv2n clk_div inverted vssa vssa sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xminv2p clk_div inverted vddl vddl sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* wire loads
xwswing swing vssa cparasitic c=3f
xwclock clk_div vssa cparasitic c=10f
.ends cml2cmos
