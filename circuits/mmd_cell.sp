.subckt mmd_cell vdda vssa in_p in_n modin_p modin_n p iref out_p out_n modout_p modout_n scale=1

* Each latch is one npn level over an NMOS clock pair and an NMOS tail, because two npn levels
* over a tail do not fit 1.71 V with Vbe near 0.9 V at -40 C. The clock inputs are MOS gates
* biased near vdda - 0.15 V - Vbe (about 0.9 V).
* Mirrors are counted in unit fingers because one wide lv NMOS does not carry a current in
* proportion to its width. scale sets the unit finger and divides every load, and iref is
* 100 uA times scale.
* Self-heating of the npn is off (under 1 K at 0.4 mW), which saves a third of the run time.

* bias
xdiode iref iref vssa vssa sg13_lv_nmos w={0.5u*scale} l=0.3u ad={0.17p*scale} as={0.17p*scale} pd={2*(0.5u*scale+0.34u)} ps={2*(0.5u*scale+0.34u)} m=8

* latch a, transparent while in_n is high, data = not b or swallow
* 0.3 mA, 2.6 mA/um2 of emitter, fT far above the 3.3 GHz input
xqa1 a_n out_n ea_t vssa npn13G2 selft=0
xqa2 a_p ref ea_t vssa npn13G2 selft=0
xqa3 a_n a_p ea_h vssa npn13G2 selft=0
xqa4 a_p a_n ea_h vssa npn13G2 selft=0
* 8 um clock pair, Vov near 0.1 V so a 0.3 V clock switches it fully
xmat ea_t in_n ta vssa sg13_lv_nmos w={8u*scale} l=0.13u ad={8u*scale*0.34u} as={8u*scale*0.34u} pd={2*(8u*scale+0.34u)} ps={2*(8u*scale+0.34u)}
xmah ea_h in_p ta vssa sg13_lv_nmos w={8u*scale} l=0.13u ad={8u*scale*0.34u} as={8u*scale*0.34u} pd={2*(8u*scale+0.34u)} ps={2*(8u*scale+0.34u)}
* 28 unit fingers of 12.5 uA, short and wide so that 0.25 V keeps it saturated at ss_hot
xmta ta iref vssa vssa sg13_lv_nmos w={0.5u*scale} l=0.3u ad={0.17p*scale} as={0.17p*scale} pd={2*(0.5u*scale+0.34u)} ps={2*(0.5u*scale+0.34u)} m=28
* 0.3 V swing at 0.3 mA at tt, 0.35 V at ss_hot
xra_p vdda a_p vssa rppd w={2u*scale} l=7.0u
xra_n vdda a_n vssa rppd w={2u*scale} l=7.0u

* latch b, transparent while in_p is high, drives out
xqb1 out_n a_p eb_t vssa npn13G2 selft=0
xqb2 out_p a_n eb_t vssa npn13G2 selft=0
xqb3 out_n out_p eb_h vssa npn13G2 selft=0
xqb4 out_p out_n eb_h vssa npn13G2 selft=0
xmbt eb_t in_p tb vssa sg13_lv_nmos w={8u*scale} l=0.13u ad={8u*scale*0.34u} as={8u*scale*0.34u} pd={2*(8u*scale+0.34u)} ps={2*(8u*scale+0.34u)}
xmbh eb_h in_n tb vssa sg13_lv_nmos w={8u*scale} l=0.13u ad={8u*scale*0.34u} as={8u*scale*0.34u} pd={2*(8u*scale+0.34u)} ps={2*(8u*scale+0.34u)}
xmtb tb iref vssa vssa sg13_lv_nmos w={0.5u*scale} l=0.3u ad={0.17p*scale} as={0.17p*scale} pd={2*(0.5u*scale+0.34u)} ps={2*(0.5u*scale+0.34u)} m=28
xrb_p vdda out_p vssa rppd w={2u*scale} l=7.0u
xrb_n vdda out_n vssa rppd w={2u*scale} l=7.0u

* latch m1, transparent while in_n is high, data = modin and not b
* 0.125 mA, its data changes once a cycle
xqm1 m1_p modin_n em1_t vssa npn13G2 selft=0
xqm2 m1_p out_p em1_t vssa npn13G2 selft=0
xqm3 m1_n ref em1_t vssa npn13G2 selft=0
xqm4 m1_n m1_p em1_h vssa npn13G2 selft=0
xqm5 m1_p m1_n em1_h vssa npn13G2 selft=0
xmm1t em1_t in_n tm1 vssa sg13_lv_nmos w={3u*scale} l=0.13u ad={3u*scale*0.34u} as={3u*scale*0.34u} pd={2*(3u*scale+0.34u)} ps={2*(3u*scale+0.34u)}
xmm1h em1_h in_p tm1 vssa sg13_lv_nmos w={3u*scale} l=0.13u ad={3u*scale*0.34u} as={3u*scale*0.34u} pd={2*(3u*scale+0.34u)} ps={2*(3u*scale+0.34u)}
xmtm1 tm1 iref vssa vssa sg13_lv_nmos w={0.5u*scale} l=0.3u ad={0.17p*scale} as={0.17p*scale} pd={2*(0.5u*scale+0.34u)} ps={2*(0.5u*scale+0.34u)} m=10
* 0.3 V swing at 0.12 mA, the tail at 0.25 V of Vds
xrm1_p vdda m1_p vssa rppd w={2u*scale} l=19.5u
xrm1_n vdda m1_n vssa rppd w={2u*scale} l=19.5u

* latch m2, transparent while in_p is high, drives modout
xqm6 modout_n m1_p em2_t vssa npn13G2 selft=0
xqm7 modout_p m1_n em2_t vssa npn13G2 selft=0
xqm8 modout_n modout_p em2_h vssa npn13G2 selft=0
xqm9 modout_p modout_n em2_h vssa npn13G2 selft=0
xmm2t em2_t in_p tm2 vssa sg13_lv_nmos w={3u*scale} l=0.13u ad={3u*scale*0.34u} as={3u*scale*0.34u} pd={2*(3u*scale+0.34u)} ps={2*(3u*scale+0.34u)}
xmm2h em2_h in_n tm2 vssa sg13_lv_nmos w={3u*scale} l=0.13u ad={3u*scale*0.34u} as={3u*scale*0.34u} pd={2*(3u*scale+0.34u)} ps={2*(3u*scale+0.34u)}
xmtm2 tm2 iref vssa vssa sg13_lv_nmos w={0.5u*scale} l=0.3u ad={0.17p*scale} as={0.17p*scale} pd={2*(0.5u*scale+0.34u)} ps={2*(0.5u*scale+0.34u)} m=10
xrm2_p vdda modout_p vssa rppd w={2u*scale} l=19.5u
xrm2_n vdda modout_n vssa rppd w={2u*scale} l=19.5u

* reference of the single-ended track stages
* ref sits at mid-swing (vdda - 0.15 V) and drops 0.26 V more while modout and p are both high,
* which forces latch a to 1 and swallows one input cycle.
* 0.05 mA through 3 kohm, 45 ps time constant
xrref vdda ref vssa rppd w={2u*scale} l=23u
xmref ref iref vssa vssa sg13_lv_nmos w={0.5u*scale} l=0.3u ad={0.17p*scale} as={0.17p*scale} pd={2*(0.5u*scale+0.34u)} ps={2*(0.5u*scale+0.34u)} m=4
xqs1 ref modout_p es vssa npn13G2 selft=0
xqs2 vdda modout_n es vssa npn13G2 selft=0
* 0.0875 mA, switch below the mirror so that neither device sees more than 1.3 V across its oxide
xmst es iref ss vssa sg13_lv_nmos w={0.5u*scale} l=0.3u ad={0.17p*scale} as={0.17p*scale} pd={2*(0.5u*scale+0.34u)} ps={2*(0.5u*scale+0.34u)} m=7
xmss ss p vssa vssa sg13_lv_nmos w={2u*scale} l=0.13u ad={2u*scale*0.34u} as={2u*scale*0.34u} pd={2*(2u*scale+0.34u)} ps={2*(2u*scale+0.34u)}

* wire loads
xwa_p a_p vssa cparasitic c=3f
xwa_n a_n vssa cparasitic c=3f
xwo_p out_p vssa cparasitic c=5f
xwo_n out_n vssa cparasitic c=5f
xwm_p modout_p vssa cparasitic c=5f
xwm_n modout_n vssa cparasitic c=5f
xwref ref vssa cparasitic c=5f
.ends mmd_cell
