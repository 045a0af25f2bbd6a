.subckt mmd vdda vssa in_p in_n p0 p1 p2 p3 iref out_p out_n

* The oscillator drives the clock gates of the first cell through its own coupling capacitors,
* so the input is rebiased to vdda - 0.7 V. Later cells are clocked through resistive level
* shifts of 0.55 V from the CML outputs of the cell before, which put their clock gates at the
* same level. A follower's Vbe left the clock gates near 0.66 V at ss, -40 C and 1.71 V, where
* the clock pairs need 0.79 V.

* cells, first cell at full current
xcell0 vdda vssa in_p in_n modout1_p modout1_n p0 iref out0_p out0_n modout0_p modout0_n mmd_cell scale=1
xcell1 vdda vssa clock1_p clock1_n modout2_p modout2_n p1 iref1 out1_p out1_n modout1_p modout1_n mmd_cell scale=0.6
xcell2 vdda vssa clock2_p clock2_n modout3_p modout3_n p2 iref2 out2_p out2_n modout2_p modout2_n mmd_cell scale=0.4
* the last cell sees modin high at every cycle
xcell3 vdda vssa clock3_p clock3_n vdda low p3 iref3 out3_p out3_n modout3_p modout3_n mmd_cell scale=0.4

* current for the later cells, mirrored from the first cell's diode
* 50 uA into a PMOS diode of five fingers, mirrored by six, four and four
xmsink pgate iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xmpdiode pgate pgate vdda vdda sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=5
xmp1 iref1 pgate vdda vdda sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=6
xmp2 iref2 pgate vdda vdda sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
xmp3 iref3 pgate vdda vdda sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4

* mid-swing reference and low level
* 0.05 mA through 3 kohm and 3 kohm, vdda - 0.15 V and vdda - 0.3 V
xrmid vdda mid vssa rppd w=2u l=23u
xrlow mid low vssa rppd w=2u l=23u
xmmid low iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4

* input rebias, 50 uA in 14 kohm below vdda, 3 ns to settle from power-up
xrbias vdda bias vssa rppd w=0.5u l=27u
xmbias bias iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xcbias bias vssa cap_cmim w=12u l=12u
* 5 kohm against the oscillator's coupling capacitor, corner far below 3 GHz
xrin_p bias in_p vssa rppd w=0.5u l=9.5u
xrin_n bias in_n vssa rppd w=0.5u l=9.5u

* clock level shifts, 50 uA in 11 kohm, with 150 fF beside each resistor to pass the edge
xrs1p out0_p clock1_p vssa rppd w=0.5u l=21u
xrs1n out0_n clock1_n vssa rppd w=0.5u l=21u
xcs1p out0_p clock1_p cap_cmim w=10u l=10u
xcs1n out0_n clock1_n cap_cmim w=10u l=10u
xms1p clock1_p iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xms1n clock1_n iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xrs2p out1_p clock2_p vssa rppd w=0.5u l=21u
xrs2n out1_n clock2_n vssa rppd w=0.5u l=21u
xcs2p out1_p clock2_p cap_cmim w=10u l=10u
xcs2n out1_n clock2_n cap_cmim w=10u l=10u
xms2p clock2_p iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xms2n clock2_n iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xrs3p out2_p clock3_p vssa rppd w=0.5u l=21u
xrs3n out2_n clock3_n vssa rppd w=0.5u l=21u
xcs3p out2_p clock3_p cap_cmim w=10u l=10u
xcs3n out2_n clock3_n cap_cmim w=10u l=10u
xms3p clock3_p iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xms3n clock3_n iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4

* output gate, out = no modout of cells 0 to 2 high
* out_p rises when modout of cell 0 falls, which the input edge clocks directly. The three
* windows overlap by one latch delay, so out stays low from the window of cell 2 to the end of
* the window of cell 0 (seven input cycles) and p may change from then until the next window of cell 3.
* 0.3 mA through 1 kohm, 0.3 V swing into the detector, cml2cmos and 20 fF of wire
xqo0 out_p modout0_p eo vssa npn13G2 selft=0
xqo1 out_p modout1_p eo vssa npn13G2 selft=0
xqo2 out_p modout2_p eo vssa npn13G2 selft=0
xqor out_n mid eo vssa npn13G2 selft=0
xmo eo iref vssa vssa sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=24
xro_p vdda out_p vssa rppd w=2u l=7.5u
xro_n vdda out_n vssa rppd w=2u l=7.5u

* wire loads
xw1p clock1_p vssa cparasitic c=10f
xw1n clock1_n vssa cparasitic c=10f
xw2p clock2_p vssa cparasitic c=10f
xw2n clock2_n vssa cparasitic c=10f
xw3p clock3_p vssa cparasitic c=10f
xw3n clock3_n vssa cparasitic c=10f
xwmid mid vssa cparasitic c=10f
.ends mmd
