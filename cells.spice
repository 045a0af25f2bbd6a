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
.subckt coil p n ct vssa

* winding halves
* 0.5 nH a half with k = 0.6, wound so that the halves aid, gives 1.6 nH between p and n
lp p mp 0.5n
ln mn n 0.5n
kwinding lp ln 0.6
* 1.5 ohm a half sets Q = 10 at 3 GHz
* These are plain resistors with the TC1 of the kit's Rparasitic (aluminium), because signoff
* does not take Rparasitic as a device of the kit.
rp mp ct 1.508 tc1=0.00353
rn mn ct 1.508 tc1=0.00353

* substrate and interwinding capacitance
xcsp p vssa cparasitic c=45f
xcsn n vssa cparasitic c=45f
xcst ct vssa cparasitic c=30f
xcpn p n cparasitic c=12f

.ends coil
.subckt outbuf vdda vssa in_p in_n iref out_p out_n

* input rebias
* the inputs sit near 1.3 V, so the tail keeps 0.35 V at -40 C
* 300 uA in the divider holds the base-current drop near 70 mV at ss_hot, where beta falls to 260
xrtop vdda inbias vssa rppd w=1u l=6.15u
xrbottom inbias vssa vssa rppd w=1u l=16.4u
xcbias inbias vssa cap_cmim w=36.5u l=36.5u
* 2 kohm against the 250 fF coupling of the oscillator keeps the corner near 320 MHz
xrinp in_p inbias vssa rppd w=0.5u l=3.6u
xrinn in_n inbias vssa rppd w=0.5u l=3.6u

* reference diode and base filter
* the reference base sits behind the filter, so its base-current drop cancels in the mirror
xqref iref tailbase rdeg vssa npn13G2 Nx=1
xrref rdeg vssa vssa rppd w=2u l=3.6u
xrfilt iref tailbase vssa rppd w=0.5u l=3.7u
xcfilt tailbase vssa cap_cmim w=30u l=30u

* switching pair
* 6 mA a side on 20 unit emitters stays below the fT peak with room at ss_hot
xq1 out_n in_p emitter vssa npn13G2 Nx=10 m=2
xq2 out_p in_n emitter vssa npn13G2 Nx=10 m=2

* tail
* 150 unit emitters give 12.5 mA at tt and 10.5 mA at ss_hot, where 10 mA left the swing at 403 mV
* 3.3 ohm matches the 50 mV of the reference
xqtail emitter tailbase tdeg vssa npn13G2 Nx=10 m=15
xrtail tdeg vssa vssa rppd w=60u l=0.51u
xwemitter emitter vssa cparasitic c=20f

* back termination
* 50 ohm a side matches the 100 ohm differential line
xrlp vdda out_p vssa rppd w=10u l=1.67u
xrln vdda out_n vssa rppd w=10u l=1.67u

* wire loads
xwinp in_p vssa cparasitic c=20f
xwinn in_n vssa cparasitic c=20f
xwoutp out_p vssa cparasitic c=40f
xwoutn out_n vssa cparasitic c=40f

.ends outbuf
