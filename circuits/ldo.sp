.subckt ldo vdda vssa en vbg vreg

* enable level shift
XMenable disable en vssa vssa sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* weak pull-up, 0.3 uA while enabled
XMpullup disable vssa vdda vdda sg13_hv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMinvp enable_high disable vdda vdda sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMinvn enable_high disable vssa vssa sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* power down
XMoff pass_gate enable_high vdda vdda sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdischarge vreg disable vssa vssa sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reference filter, 13 kHz, so that bandgap noise at 1 MHz is 38 dB down
XRfilter vbg reference vssa rhigh w=0.5u l=845u
XCfilter reference vssa cap_cmim w=58u l=58u
* a transmission gate shorts the filter for 1.5 us after enable, else its 5 us time constant would hold vreg off;
* the pmos alone would not conduct below about 0.9 V with its well at vdda
* 8 kohm in series slows the reference to about 0.1 us, so the loop tracks it instead of overshooting
XRsoft vbg soft vssa rppd w=1u l=30u
XMbypassp reference bypass_low soft vdda sg13_hv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMbypassn reference bypass_high soft vssa sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMbypassinvp bypass_high bypass_low vdda vdda sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbypassinvn bypass_high bypass_low vssa vssa sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bypass timer
XRtimer enable_high timer vssa rhigh w=0.5u l=320u
XCtimer timer vssa cap_cmim w=36u l=36u
XMtimerp window timer vdda vdda sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtimern window timer vssa vssa sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnandp1 bypass_low window vdda vdda sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnandp2 bypass_low enable_high vdda vdda sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnandn1 bypass_low window nand_middle vssa sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnandn2 nand_middle enable_high vssa vssa sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* amplifier tail from vbg, not from vdda, so that supply ripple does not move the amplifier's balance;
* it takes vbg ahead of the filter so that the amplifier is awake before the reference arrives
XMset set_drain vbg set_source vssa sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRset set_source set_switch vssa rppd w=0.5u l=80u
XMsetswitch set_switch enable_high vssa vssa sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsetdiode set_drain set_drain vdda vdda sg13_hv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMsetcopy tail_diode set_drain vdda vdda sg13_hv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMtaildiode tail_diode tail_diode vssa vssa sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 1:8, about 100 uA for 0.5 mS of input gm
XMtail amp_tail tail_diode vssa vssa sg13_hv_nmos w=32u l=2u ad=10.88p as=10.88p pd=64.68u ps=64.68u

* error amplifier, its mirror load ties the pass gate to vdda
XMinfeedback amp_diode feedback amp_tail vssa sg13_hv_nmos w=40u l=1u ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMinref pass_gate reference amp_tail vssa sg13_hv_nmos w=40u l=1u ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMloaddiode amp_diode amp_diode vdda vdda sg13_hv_pmos w=15u l=1u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XMloadout pass_gate amp_diode vdda vdda sg13_hv_pmos w=15u l=1u ad=5.1p as=5.1p pd=30.68u ps=30.68u

* pass device, 1.6 mm so that its gate (3 pF) leaves 30 MHz of loop bandwidth; still regulates 8 mA from 1.71 V
XMpass vreg pass_gate vdda vdda sg13_hv_pmos w=100u l=0.4u ng=10 m=16 ad=19p as=22p pd=103.8u ps=124.4u
* miller capacitor splits the gate and output poles; 800 ohm in series puts its zero in the left half plane,
* which ends a 20 MHz ring at start-up (peak 1.49 V at ff_cold without it)
XRnull pass_gate miller vssa rppd w=2u l=6u
XCmiller miller vreg cap_cmim w=17u l=17u

* feedback divider, 1.40 V from the 1.22 V reference; 60 uA keeps its thermal noise near 7 nV/rtHz
XRfeedtop vreg feedback vssa rppd w=3u l=32.6u
XRfeedbottom feedback vssa vssa rppd w=3u l=230u

* output capacitor, 5 pF beside the oscillator's own; a larger one lowers the second pole and costs phase margin
XCout vreg vssa cap_cmim w=58u l=58u

* wire loads
XCwire_gate pass_gate vssa cparasitic c=50f
XCwire_miller miller vssa cparasitic c=10f
XCwire_feedback feedback vssa cparasitic c=20f
XCwire_vreg vreg vssa cparasitic c=200f
.ends ldo
