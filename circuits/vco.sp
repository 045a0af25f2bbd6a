.subckt vco vreg vdda vssa tank_p tank_n ctrl_p ctrl_n band0 band1 iref odiv_p odiv_n obuf_p obuf_n

* reference diode and base filter
* 100 uA at 50 mV of degeneration; the tail and sinks copy it by emitter count
xqref iref tailbase rdeg vssa npn13G2 Nx=1
xrref rdeg vssa vssa rppd w=2u l=3.6u
* the reference base sits behind the filter too, so its base-current drop cancels in the mirror
xrfilt iref tailbase vssa rppd w=0.5u l=3.7u
xcfilt tailbase vssa cap_cmim w=51u l=51u

* core pair
* up to 4.5 mA each on Nx=4 before the amplitude control trims the tail, below the fT peak with a small Cbc on the tank
xq1 tank_p base_p emitter vssa npn13G2 Nx=4
xq2 tank_n base_n emitter vssa npn13G2 Nx=4
* 110 fF passes about 75 % of the opposite swing to each base, which keeps the DC of vreg and limits
* the forward bias of each base-collector junction at the peak
xcc1 tank_n base_p cap_cmim w=8.5u l=8.5u
xcc2 tank_p base_n cap_cmim w=8.5u l=8.5u
* 3 kohm feeds drop 12 mV of base current, so the emitters sit at vreg - Vbe and the tail keeps 0.45 V at -40 C
xrb1 vreg base_p vssa rppd w=0.5u l=5.5u
xrb2 vreg base_n vssa rppd w=0.5u l=5.5u

* tail
* 100 unit emitters give the swing that the divider needs at ss_hot; 5 ohm matches the 50 mV of the reference
* The tail alone takes its base through 300 ohm, so that the amplitude control leaves the followers
* and the control's own references at their currents.
xrcore tailbase tailcore vssa rppd w=2u l=2.3u
xccore tailcore vssa cap_cmim w=36.5u l=36.5u
xqtail emitter tailcore tdeg vssa npn13G2 Nx=10 m=10
xrtail tdeg vssa vssa rppd w=44u l=0.6u
xwemitter emitter vssa cparasitic c=15f

* amplitude control
* One tail current swings the tank three times as far at ff_cold as at ss_hot, which overstresses the
* varactor gates at ff_cold, so a peak detector pulls the tail's base down through 300 ohm once the
* swing passes its threshold. The control settles in about 25 ns after start-up.
xqpeakp vdda tank_p peak vssa npn13G2 Nx=1
xqpeakn vdda tank_n peak vssa npn13G2 Nx=1
xqpeaksink peak tailbase peakdeg vssa npn13G2 Nx=1
xrpeakdeg peakdeg vssa vssa rppd w=2u l=3.6u
xcpeak peak vssa cap_cmim w=26u l=26u
* the detector output moves down by 0.38 V (100 uA of the iref copy in 3.8 kohm) to meet the replica,
* whose base sits at vreg, so that vreg, Vbe and the resistor spread cancel
xrshift peak shifted vssa rppd w=1u l=14.6u
xqshiftsink shifted tailbase shiftdeg vssa npn13G2 Nx=1
xrshiftdeg shiftdeg vssa vssa rppd w=2u l=3.6u
xqreplica vdda vreg replica vssa npn13G2 Nx=1
xqreplicasink replica tailbase replicadeg vssa npn13G2 Nx=2
xrreplicadeg replicadeg vssa vssa rppd w=4u l=3.6u
* thin-oxide PMOS pair with its sources near 1.2 V; the replica side's current is mirrored into the tail's base
xqaacsink aacsink tailbase aacdeg vssa npn13G2 Nx=1
xraacdeg aacdeg vssa vssa rppd w=2u l=3.6u
xmaacmirror aacsink aacsink vdda vdda sg13_hv_pmos w=20u l=2u m=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmaactail aacsource aacsink vdda vdda sg13_hv_pmos w=20u l=2u m=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmpeakside vssa shifted aacsource aacsource sg13_lv_pmos w=40u l=0.5u ad=13.6p as=13.6p pd=80.68u ps=80.68u
xmreplicaside aacdiode replica aacsource aacsource sg13_lv_pmos w=40u l=0.5u ad=13.6p as=13.6p pd=80.68u ps=80.68u
xmaacdiode aacdiode aacdiode vssa vssa sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 20 uA bled from the diode leaves a dead zone, because the pair's leakage at ss_hot would otherwise
* trim the tail by several percent where the swing is already smallest
xmbleedcopy bleeddiode aacsink vdda vdda sg13_hv_pmos w=20u l=2u m=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmbleeddiode bleeddiode bleeddiode vssa vssa sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbleed aacdiode bleeddiode vssa vssa sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsteal tailcore aacdiode vssa vssa sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* varactor bias ladder
* The taps hang from vreg alone, because taps that follow vdda push the frequency with the supply, and
* taps from a mirrored current move the two varactor sets apart at the corners.
* each ctrl_n tap mirrors a ctrl_p tap about 0.9 V so that common-mode control cancels, moved
* by the body effect that ctrl_p puts on its own varactors; four pairs spread Kvco over the band
xl1 vreg vbp3 vssa rppd w=1u l=6.67u
xl2 vbp3 vbn1 vssa rppd w=1u l=20.9u
xl3 vbn1 vbp2 vssa rppd w=1u l=0.9u
xl4 vbp2 vbn2 vssa rppd w=1u l=17.67u
xl5 vbn2 vbp1 vssa rppd w=1u l=2.59u
xl6 vbp1 vbn3 vssa rppd w=1u l=16.67u
xl7 vbn3 vbn4 vssa rppd w=1u l=13.59u
* the bottom tap at 0.38 V mirrors the top one, which holds the common-mode gain near 10 MHz/V
xl8 vbn4 vssa vssa rppd w=1u l=29.43u
* The top tap sits 0.13 V above vreg on 10 uA from a PMOS copy of the reference, so it follows vreg
* and vbg/R and not vdda. The PMOS is wide, so that the 0.18 V left across it at ss_hot still holds
* its current. The 0.16 V offset that flattens Kvco best would take the gate past 1.3 V at ff_cold.
xlbottom vbp4 vreg vssa rppd w=0.5u l=25u
xmtap vbp4 aacsink vdda vdda sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
* 2 pF on every tap holds it against the swing coupled back from the tank
xd1 vbp4 vssa cap_cmim w=36.5u l=36.5u
xd2 vbp3 vssa cap_cmim w=36.5u l=36.5u
xd3 vbn1 vssa cap_cmim w=36.5u l=36.5u
xd4 vbp2 vssa cap_cmim w=36.5u l=36.5u
xd5 vbn2 vssa cap_cmim w=36.5u l=36.5u
xd6 vbp1 vssa cap_cmim w=36.5u l=36.5u
xd7 vbn3 vssa cap_cmim w=36.5u l=36.5u
xd8 vbn4 vssa cap_cmim w=36.5u l=36.5u

* control decoupling
* the varactor pairs return their second-harmonic current into ctrl_p and ctrl_n in common mode,
* and the loop filter's capacitors float across the pair, so each line gets 2 pF to vssa here
xdcp ctrl_p vssa cap_cmim w=36.5u l=36.5u
xdcn ctrl_n vssa cap_cmim w=36.5u l=36.5u

* ctrl_p varactors
* gate on the tank side, so capacitance falls as ctrl_p rises
* 8 um2 units weighted by tap, l = 0.5 um for channel Q; 600 fF coupling passes 80 % of the swing
* Each varactor is two devices of four fingers, because the kit's rf model puts a fixed gate
* resistance on every device, and eight fingers on one device halve its Q at 3 GHz.
* the 19 kohm feeds cost about 4 % of the tank Q; the top pair couples through 290 fF, which holds
* its gate within 1.3 V of ctrl_p at ff_cold
xcvp1p tank_p gp1p cap_cmim w=20.0u l=20.0u
xvp1p ctrl_p gp1p ctrl_p vssa sg13_lv_nmos w=11u l=0.5u ng=4 m=2 rfmode=1 as=2.5p ad=2.09p ps=15.6u pd=12.5u
xrvp1p gp1p vbp1 vssa rppd w=0.5u l=38u
xcvp1n tank_n gp1n cap_cmim w=20.0u l=20.0u
xvp1n ctrl_p gp1n ctrl_p vssa sg13_lv_nmos w=11u l=0.5u ng=4 m=2 rfmode=1 as=2.5p ad=2.09p ps=15.6u pd=12.5u
xrvp1n gp1n vbp1 vssa rppd w=0.5u l=38u
xcvp2p tank_p gp2p cap_cmim w=20.0u l=20.0u
xvp2p ctrl_p gp2p ctrl_p vssa sg13_lv_nmos w=8u l=0.5u ng=4 m=2 rfmode=1 as=1.82p ad=1.52p ps=11.8u pd=9.5u
xrvp2p gp2p vbp2 vssa rppd w=0.5u l=38u
xcvp2n tank_n gp2n cap_cmim w=20.0u l=20.0u
xvp2n ctrl_p gp2n ctrl_p vssa sg13_lv_nmos w=8u l=0.5u ng=4 m=2 rfmode=1 as=1.82p ad=1.52p ps=11.8u pd=9.5u
xrvp2n gp2n vbp2 vssa rppd w=0.5u l=38u
xcvp3p tank_p gp3p cap_cmim w=20.0u l=20.0u
xvp3p ctrl_p gp3p ctrl_p vssa sg13_lv_nmos w=7u l=0.5u ng=4 m=2 rfmode=1 as=1.59p ad=1.33p ps=10.6u pd=8.5u
xrvp3p gp3p vbp3 vssa rppd w=0.5u l=38u
xcvp3n tank_n gp3n cap_cmim w=20.0u l=20.0u
xvp3n ctrl_p gp3n ctrl_p vssa sg13_lv_nmos w=7u l=0.5u ng=4 m=2 rfmode=1 as=1.59p ad=1.33p ps=10.6u pd=8.5u
xrvp3n gp3n vbp3 vssa rppd w=0.5u l=38u
xcvp4p tank_p gp4p cap_cmim w=14u l=14u
xvp4p ctrl_p gp4p ctrl_p vssa sg13_lv_nmos w=18u l=0.5u ng=4 m=2 rfmode=1 as=4.09p ad=3.42p ps=24.3u pd=19.5u
xrvp4p gp4p vbp4 vssa rppd w=0.5u l=38u
xcvp4n tank_n gp4n cap_cmim w=14u l=14u
xvp4n ctrl_p gp4n ctrl_p vssa sg13_lv_nmos w=18u l=0.5u ng=4 m=2 rfmode=1 as=4.09p ad=3.42p ps=24.3u pd=19.5u
xrvp4n gp4n vbp4 vssa rppd w=0.5u l=38u

* ctrl_n varactors
* channel on the tank side, so capacitance rises as ctrl_n rises
xcvn1p tank_p sn1p cap_cmim w=20.0u l=20.0u
xvn1p sn1p ctrl_n sn1p vssa sg13_lv_nmos w=11u l=0.5u ng=4 m=2 rfmode=1 as=2.5p ad=2.09p ps=15.6u pd=12.5u
xrvn1p sn1p vbn1 vssa rppd w=0.5u l=38u
xcvn1n tank_n sn1n cap_cmim w=20.0u l=20.0u
xvn1n sn1n ctrl_n sn1n vssa sg13_lv_nmos w=11u l=0.5u ng=4 m=2 rfmode=1 as=2.5p ad=2.09p ps=15.6u pd=12.5u
xrvn1n sn1n vbn1 vssa rppd w=0.5u l=38u
xcvn2p tank_p sn2p cap_cmim w=20.0u l=20.0u
xvn2p sn2p ctrl_n sn2p vssa sg13_lv_nmos w=8u l=0.5u ng=4 m=2 rfmode=1 as=1.82p ad=1.52p ps=11.8u pd=9.5u
xrvn2p sn2p vbn2 vssa rppd w=0.5u l=38u
xcvn2n tank_n sn2n cap_cmim w=20.0u l=20.0u
xvn2n sn2n ctrl_n sn2n vssa sg13_lv_nmos w=8u l=0.5u ng=4 m=2 rfmode=1 as=1.82p ad=1.52p ps=11.8u pd=9.5u
xrvn2n sn2n vbn2 vssa rppd w=0.5u l=38u
xcvn3p tank_p sn3p cap_cmim w=20.0u l=20.0u
xvn3p sn3p ctrl_n sn3p vssa sg13_lv_nmos w=7u l=0.5u ng=4 m=2 rfmode=1 as=1.59p ad=1.33p ps=10.6u pd=8.5u
xrvn3p sn3p vbn3 vssa rppd w=0.5u l=38u
xcvn3n tank_n sn3n cap_cmim w=20.0u l=20.0u
xvn3n sn3n ctrl_n sn3n vssa sg13_lv_nmos w=7u l=0.5u ng=4 m=2 rfmode=1 as=1.59p ad=1.33p ps=10.6u pd=8.5u
xrvn3n sn3n vbn3 vssa rppd w=0.5u l=38u
xcvn4p tank_p sn4p cap_cmim w=16u l=16u
xvn4p sn4p ctrl_n sn4p vssa sg13_lv_nmos w=18u l=0.5u ng=4 m=2 rfmode=1 as=4.09p ad=3.42p ps=24.3u pd=19.5u
xrvn4p sn4p vbn4 vssa rppd w=0.5u l=38u
xcvn4n tank_n sn4n cap_cmim w=16u l=16u
xvn4n sn4n ctrl_n sn4n vssa sg13_lv_nmos w=18u l=0.5u ng=4 m=2 rfmode=1 as=4.09p ad=3.42p ps=24.3u pd=19.5u
xrvn4n sn4n vbn4 vssa rppd w=0.5u l=38u

* band inverters
* a 1.2 V supply from vreg keeps the switch gates within the thin-oxide limit
xinvtop vreg vinv vssa rppd w=0.5u l=19u
xinvbottom vinv vssa vssa rppd w=0.5u l=115u
xinvcap vinv vssa cap_cmim w=20u l=20u
xip0 switch0 band0 vinv vinv sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xin0 switch0 band0 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip1 switch1 band1 vinv vinv sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xin1 switch1 band1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* capacitor bank
* a low band bit switches its pair in, so band 0 is the lowest
* 0.27 and 0.54 pF a side step the band by about 95 MHz; switches near 13 and 7 ohm keep the bank Q near 30
* 19 kohm pull-downs hold the switched-off nodes at vssa
xcb0p tank_p bank0p cap_cmim w=13.4u l=13.4u
xcb0n tank_n bank0n cap_cmim w=13.4u l=13.4u
xsw0 bank0p switch0 bank0n vssa sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xrb0p bank0p vssa vssa rppd w=0.5u l=38u
xrb0n bank0n vssa vssa rppd w=0.5u l=38u
xcb1p tank_p bank1p cap_cmim w=19.0u l=19.0u
xcb1n tank_n bank1n cap_cmim w=19.0u l=19.0u
xsw1 bank1p switch1 bank1n vssa sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
xrb1p bank1p vssa vssa rppd w=0.5u l=38u
xrb1n bank1n vssa vssa rppd w=0.5u l=38u

* fixed tank capacitance
* 1.24 pF across the tank centres the four bands on 3.0 GHz at tt
xcfix tank_p tank_n cap_cmim w=28.8u l=28.8u

* followers
* 1 mA each into the divider and 0.5 mA into the buffer; separate pairs keep their kickback apart
xfdp vdda tank_p fdivp vssa npn13G2 Nx=3
xfdn vdda tank_n fdivn vssa npn13G2 Nx=3
xfbp vdda tank_p fbufp vssa npn13G2 Nx=2
xfbn vdda tank_n fbufn vssa npn13G2 Nx=2
xsdp fdivp tailbase sdeg1 vssa npn13G2 Nx=10
xsdn fdivn tailbase sdeg2 vssa npn13G2 Nx=10
xsbp fbufp tailbase sdeg3 vssa npn13G2 Nx=6
xsbn fbufn tailbase sdeg4 vssa npn13G2 Nx=6
xrs1 sdeg1 vssa vssa rppd w=3.3u l=0.38u
xrs2 sdeg2 vssa vssa rppd w=3.3u l=0.38u
xrs3 sdeg3 vssa vssa rppd w=2u l=0.38u
xrs4 sdeg4 vssa vssa rppd w=2u l=0.38u
* 490 fF against about 50 fF of divider input passes 90 % of the swing, 250 fF to the buffer 80 %
xodp fdivp odiv_p cap_cmim w=18u l=18u
xodn fdivn odiv_n cap_cmim w=18u l=18u
xobp fbufp obuf_p cap_cmim w=13u l=13u
xobn fbufn obuf_n cap_cmim w=13u l=13u

* wire loads
xwtp tank_p vssa cparasitic c=30f
xwtn tank_n vssa cparasitic c=30f
xwdp odiv_p vssa cparasitic c=20f
xwdn odiv_n vssa cparasitic c=20f
xwbp obuf_p vssa cparasitic c=20f
xwbn obuf_n vssa cparasitic c=20f

.ends vco
