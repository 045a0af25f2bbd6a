.subckt cpump vdda vssa up_p up_n dn_p dn_n icp0 icp1 icp2 icp3 fl pre iref ctrl_p ctrl_n

* reference diode
* 16 units of 6.25 uA, 2 um length keeps iref above 0.4 V and matches the legs
XMref iref iref vssa vssa sg13_lv_nmos w=1u l=2u m=16 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* current scale, 19 units plus icp[3:0]
* (19 + code) x 6.25 uA here goes 4:9 into the tail diode and is mirrored 1:4, so Icp steps by
* 12.5 uA from 237.5 to 425 uA at 100 uA of iref, 4 % of the centre a step. The 4:9 split
* in place of 1:2 takes out the 11 % that the scale legs and tails gain at tt from their
* higher drain voltages.
XMscale scaled iref vssa vssa sg13_lv_nmos w=1u l=2u m=19 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMbit0 bit0 iref vssa vssa sg13_lv_nmos w=1u l=2u m=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMbit1 bit1 iref vssa vssa sg13_lv_nmos w=1u l=2u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMbit2 bit2 iref vssa vssa sg13_lv_nmos w=1u l=2u m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMbit3 bit3 iref vssa vssa sg13_lv_nmos w=1u l=2u m=8 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswitch0 scaled icp0 bit0 vssa sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswitch1 scaled icp1 bit1 vssa sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMswitch2 scaled icp2 bit2 vssa sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMswitch3 scaled icp3 bit3 vssa sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
* 24 uA a finger at most
XPscale scaled scaled vdda vdda sg13_hv_pmos w=10u l=1u m=9 ad=2.9p as=2.9p pd=20.58u ps=20.58u

* tail references, four times while fl is high
* Up and dn each have their own diode and gate. With one gate for both, each tail's dip at a
* switching edge kicked the other tail's current through the gate, and the charge gain within
* 50 ps of lock was 6 % above its large-error slope.
* 13 fingers in place of 12 make up for the tails' lower drain voltage at four times the current
XPtail_up gate_up scaled vdda vdda sg13_hv_pmos w=10u l=1u m=4 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XPfast_up fast_up scaled vdda vdda sg13_hv_pmos w=10u l=1u m=13 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XPfast_switch_up gate_up fl_low fast_up vdda sg13_hv_pmos w=20u l=0.45u ad=5.8p as=5.8p pd=40.58u ps=40.58u
XPtail_dn gate_dn scaled vdda vdda sg13_hv_pmos w=10u l=1u m=4 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XPfast_dn fast_dn scaled vdda vdda sg13_hv_pmos w=10u l=1u m=13 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XPfast_switch_dn gate_dn fl_low fast_dn vdda sg13_hv_pmos w=20u l=0.45u ad=5.8p as=5.8p pd=40.58u ps=40.58u
* 2 um length because the mirror's diode and tails sit at Vds 0.3 and 0.45 V at tt,
* which a short device turns into 15 % of extra current
XMdiode_up gate_up gate_up vssa vssa sg13_lv_nmos w=10u l=2u m=4 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMpreset_up gate_up pre vssa vssa sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMdiode_dn gate_dn gate_dn vssa vssa sg13_lv_nmos w=10u l=2u m=4 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMpreset_dn gate_dn pre vssa vssa sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* input level shift
* Each CML input is moved down by 0.56 V (19 uA in 30 kohm), which leaves the tails 0.3 V at
* 1.71 V and -40 C and keeps the collectors out of hard saturation down to 0.5 V at 125 C.
* Emitter followers would track vdda - 2 Vbe, which leaves no tail at ff_cold.
* The 75 fF beside each resistor passes about 70 % of the edge, and the resistor the
* rest. With 0.22 pF each tail followed the detector's output through its last 200 ps of
* settling, and the tail wiring's charge went into the line within the minimum pulse, so the
* drawn pump's gain at lock stood 3 % above its slope a nanosecond out.
XRshift_up_p up_p base_up_p vssa rppd w=0.5u l=51u
XRshift_up_n up_n base_up_n vssa rppd w=0.5u l=51u
XRshift_dn_p dn_p base_dn_p vssa rppd w=0.5u l=51u
XRshift_dn_n dn_n base_dn_n vssa rppd w=0.5u l=51u
XCshift_up_p up_p base_up_p cap_cmim w=7u l=7u
XCshift_up_n up_n base_up_n cap_cmim w=7u l=7u
XCshift_dn_p dn_p base_dn_p cap_cmim w=7u l=7u
XCshift_dn_n dn_n base_dn_n cap_cmim w=7u l=7u
XMshift_up_p base_up_p iref vssa vssa sg13_lv_nmos w=1u l=2u m=3 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMshift_up_n base_up_n iref vssa vssa sg13_lv_nmos w=1u l=2u m=3 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMshift_dn_p base_dn_p iref vssa vssa sg13_lv_nmos w=1u l=2u m=3 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMshift_dn_n base_dn_n iref vssa vssa sg13_lv_nmos w=1u l=2u m=3 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* steering pairs, off current goes to vdda
* 100 uA an emitter finger at 400 uA, near the density of peak speed at 1.6 mA
XQup_on ctrl_n base_up_p tail_up vssa npn13G2 Nx=4
XQup_off vdda base_up_n tail_up vssa npn13G2 Nx=4
XQdn_on ctrl_p base_dn_p tail_dn vssa npn13G2 Nx=4
XQdn_off vdda base_dn_n tail_dn vssa npn13G2 Nx=4
* 1:4 with the diode, 160 um for matching of up against dn
XMtail_up tail_up gate_up vssa vssa sg13_lv_nmos w=10u l=2u m=16 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMtail_dn tail_dn gate_dn vssa vssa sg13_lv_nmos w=10u l=2u m=16 ad=2.9p as=2.9p pd=20.58u ps=20.58u

* common-mode return
* A quarter-scale replica of each steering pair on the same bases and tail gate draws Icp/4
* for the length of each pulse from a PMOS mirror that puts Icp/2 into each line, so a pulse
* moves the lines apart and leaves their sum alone. The mirror's gate smooths the pulses over
* several cycles, but its charge a cycle equals the replica's once the gate is back where it
* started, so the returned charge follows the sunk charge at every rate the loop sees.
XQup_return return base_up_p return_up vssa npn13G2 Nx=1
XQup_return_off vdda base_up_n return_up vssa npn13G2 Nx=1
XMreturn_up return_up gate_up vssa vssa sg13_lv_nmos w=10u l=2u m=4 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XQdn_return return base_dn_p return_dn vssa npn13G2 Nx=1
XQdn_return_off vdda base_dn_n return_dn vssa npn13G2 Nx=1
XMreturn_dn return_dn gate_dn vssa vssa sg13_lv_nmos w=10u l=2u m=4 ad=2.9p as=2.9p pd=20.58u ps=20.58u
* 1:2 to each line. In lock the mirror carries the pulses' average, under 20 uA a line.
* 40 um of diode keeps the replicas out of saturation with fast-lock's current held on; with
* 20 um the replicas' base current pulled their bases down and the fast-lock gain fell from
* 3.9 to 3.7 times.
XPreturn return return vdda vdda sg13_hv_pmos w=10u l=1u m=4 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XPreturn_p ctrl_p return vdda vdda sg13_hv_pmos w=10u l=1u m=8 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XPreturn_n ctrl_n return vdda vdda sg13_hv_pmos w=10u l=1u m=8 ad=2.9p as=2.9p pd=20.58u ps=20.58u
* 3.1 uA keeps the gate near its working voltage between pulses and through preset. From
* cold the gate takes the pulses of about ten cycles, and the lines' common mode fell 80 mV
* at ss_hot after the first pulses.
XMkeep return iref vssa vssa sg13_lv_nmos w=1u l=4u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* fixed currents
XMfixed fixed iref vssa vssa sg13_lv_nmos w=1u l=2u m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPfixed fixed fixed vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* common-mode reference
* The reference sits 50 mV under 0.9 V (25 uA in 34 kohm) because the amplifier settles
* above it while the sources run under their balance current.
XPreference common_ref fixed vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XRreference common_ref vssa vssa rppd w=0.5u l=66u
XCreference common_ref vssa cap_cmim w=20u l=20u

* common-mode sense
* 250 kohm a side loads the filter by 0.5 Mohm differential, about 1 uA at full range
XRsense_p ctrl_p common vssa rppd w=0.5u l=480u
XRsense_n ctrl_n common vssa rppd w=0.5u l=480u

* common-mode amplifier
XMamp_tail amp_tail iref vssa vssa sg13_lv_nmos w=1u l=2u m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMamp_sense amp_sense common amp_tail vssa sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMamp_ref source_gate common_ref amp_tail vssa sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XPamp_sense amp_sense amp_sense vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XPamp_ref source_gate source_gate vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* common-mode sources
* about 6 uA a line at balance against the sinks below, in and out of fast-lock, because the
* return leaves the feedback only its own residue of the pulses' charge
XPsource_p ctrl_p source_gate vdda vdda sg13_hv_pmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XPsource_n ctrl_n source_gate vdda vdda sg13_hv_pmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u
* The sinks take the keep-alive's 6.25 uA back from each line and give the feedback 6.25 uA
* more to replace. Without them the return's residue can be a net source that the feedback,
* which only sources, cannot take back.
XMsink_p ctrl_p iref vssa vssa sg13_lv_nmos w=1u l=2u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMsink_n ctrl_n iref vssa vssa sg13_lv_nmos w=1u l=2u m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* preset
* The 25 uA bleed stands in for the pump's common-mode charge while the tails are off.
XMbleed_switch ctrl_p pre bleed vssa sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMbleed bleed iref vssa vssa sg13_lv_nmos w=1u l=2u m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* The short is a thin-oxide gate because thick-oxide devices do not conduct at 0.9 V from a
* 1.71 V drive. Its gates swing between ground and a 1.2 V level, never vdda, so that gate to
* channel stays within 1.3 V over the 0.5 to 1.3 V line range at every corner.
XMshort_n ctrl_p pre ctrl_n vssa sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XPshort_p ctrl_p short_gate ctrl_n vdda sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* 1.2 V level, 25 uA of vbg/R in four times the bias block's resistor
XPlevel level fixed vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XRlevel level vssa vssa rppd w=1u l=184u
XClevel level vssa cap_cmim w=20u l=20u
XPshort_inv short_gate pre level level sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMshort_inv short_gate pre vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=2.08u ps=2.08u

* logic level shift to vdda
XMfl_in fl_low fl vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XPfl_load fl_low fixed vdda vdda sg13_hv_pmos w=2.5u l=1u ad=0.73p as=0.73p pd=5.58u ps=5.58u

* wire loads
XCwire_ctrl_p ctrl_p vssa cparasitic c=60f
XCwire_ctrl_n ctrl_n vssa cparasitic c=60f
XCwire_gate_up gate_up vssa cparasitic c=40f
XCwire_gate_dn gate_dn vssa cparasitic c=40f
XCwire_tail_up tail_up vssa cparasitic c=20f
XCwire_tail_dn tail_dn vssa cparasitic c=20f
XCwire_return_up return_up vssa cparasitic c=10f
XCwire_return_dn return_dn vssa cparasitic c=10f
XCwire_return return vssa cparasitic c=30f
XCwire_common common vssa cparasitic c=10f
XCwire_source_gate source_gate vssa cparasitic c=30f
.ends cpump
