.subckt pfd vdda vssa ref_p ref_n div_p div_n iref up_p up_n dn_p dn_n

* bias diode, 25 uA a finger
XMbias iref iref vssa vssa sg13_lv_nmos w=2u l=1u m=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* clock level shift
* The latches stack a clock pair under the data pairs, which does not fit 1.71 V with
* emitter followers. Each clock line is moved down 0.55 V instead (50 uA in 11 kohm),
* with 150 fF across the resistor to pass the edge.
XRshift_ref_p ref_p clock_ref_p vssa rppd w=0.5u l=21u
XRshift_ref_n ref_n clock_ref_n vssa rppd w=0.5u l=21u
XRshift_div_p div_p clock_div_p vssa rppd w=0.5u l=21u
XRshift_div_n div_n clock_div_n vssa rppd w=0.5u l=21u
XCshift_ref_p ref_p clock_ref_p cap_cmim w=10u l=10u
XCshift_ref_n ref_n clock_ref_n cap_cmim w=10u l=10u
XCshift_div_p div_p clock_div_p cap_cmim w=10u l=10u
XCshift_div_n div_n clock_div_n cap_cmim w=10u l=10u
XMshift_ref_p clock_ref_p iref vssa vssa sg13_lv_nmos w=2u l=1u m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMshift_ref_n clock_ref_n iref vssa vssa sg13_lv_nmos w=2u l=1u m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMshift_div_p clock_div_p iref vssa vssa sg13_lv_nmos w=2u l=1u m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMshift_div_n clock_div_n iref vssa vssa sg13_lv_nmos w=2u l=1u m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* reference flip-flop
Xff_ref vdda vssa clock_ref_p clock_ref_n reset_p reset_n iref q_ref_p q_ref_n pfd_flipflop

* divider flip-flop
Xff_div vdda vssa clock_div_p clock_div_n reset_p reset_n iref q_div_p q_div_n pfd_flipflop

* reset gate
* Both complements low beat the threshold at vdda - 0.125 V, so and_p is the AND of
* the two outputs.
XQand_ref and_p q_ref_n and_tail vssa npn13G2 Nx=1
XQand_div and_p q_div_n and_tail vssa npn13G2 Nx=1
XQand_threshold and_n threshold and_tail vssa npn13G2 Nx=1
XMand_tail and_tail iref vssa vssa sg13_lv_nmos w=2u l=1u m=10 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* 250 uA in 1.2 kohm, 0.3 V
XRand_p vdda and_p vssa rppd w=1u l=4.5u
XRand_n vdda and_n vssa rppd w=1u l=4.5u
XRthreshold vdda threshold vssa rppd w=0.5u l=9.6u
XMthreshold threshold iref vssa vssa sg13_lv_nmos w=2u l=1u m=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* reset delay
* The reset reaches the flip-flops about 330 ps after the later edge at tt, once the later
* output and the pump's steering pair have settled, so that both pulses end from full swing
* whatever their spacing. At 190 ps the pump's charge gain within 50 ps of lock was 5 %
* above its large-error slope. About 220 fF on each side in 1.2 kohm sets the wait, and the delay
* follows the rppd times cap_cmim product over corners.
XQdelay_p reset_n and_p delay_tail vssa npn13G2 Nx=1
XQdelay_n reset_p and_n delay_tail vssa npn13G2 Nx=1
XMdelay_tail delay_tail iref vssa vssa sg13_lv_nmos w=2u l=1u m=10 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRdelay_p vdda reset_p vssa rppd w=1u l=4.5u
XRdelay_n vdda reset_n vssa rppd w=1u l=4.5u
XCdelay_p reset_p vssa cap_cmim w=12u l=12u
XCdelay_n reset_n vssa cap_cmim w=12u l=12u

* output buffers
* 400 uA in 840 ohm, 0.34 V. The pump's level shift and steering bases load each output with
* about 80 fF, and 840 ohm settles a pulse edge at the pump within 200 ps; the first 2.3 kohm
* did not settle within the minimum pulse and bent the charge curve by 30 % at lock.
XQup_a up_n q_ref_p up_tail vssa npn13G2 Nx=2
XQup_b up_p q_ref_n up_tail vssa npn13G2 Nx=2
XMup_tail up_tail iref vssa vssa sg13_lv_nmos w=2u l=1u m=16 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRup_p vdda up_p vssa rppd w=2u l=6.45u
XRup_n vdda up_n vssa rppd w=2u l=6.45u
XQdn_a dn_n q_div_p dn_tail vssa npn13G2 Nx=2
XQdn_b dn_p q_div_n dn_tail vssa npn13G2 Nx=2
XMdn_tail dn_tail iref vssa vssa sg13_lv_nmos w=2u l=1u m=16 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRdn_p vdda dn_p vssa rppd w=2u l=6.45u
XRdn_n vdda dn_n vssa rppd w=2u l=6.45u

* wire loads
XCwire_and_p and_p vssa cparasitic c=10f
XCwire_and_n and_n vssa cparasitic c=10f
XCwire_reset_p reset_p vssa cparasitic c=20f
XCwire_reset_n reset_n vssa cparasitic c=20f
XCwire_up_p up_p vssa cparasitic c=20f
XCwire_up_n up_n vssa cparasitic c=20f
XCwire_dn_p dn_p vssa cparasitic c=20f
XCwire_dn_n dn_n vssa cparasitic c=20f
.ends pfd

* Flip-flop with its data tied high, two latches with a reset pair each.
* The reset pair has its own tail and pulls the true output down by twice the latch
* current, so it wins in either clock phase without a third stacked level.
.subckt pfd_flipflop vdda vssa clock_p clock_n reset_p reset_n bias q_p q_n

* master, tracks a constant one while the clock is low
XQmaster_track master_n clock_n master_emitter vssa npn13G2 Nx=1
XQmaster_hold master_hold clock_p master_emitter vssa npn13G2 Nx=1
XQmaster_hold_p master_n master_p master_hold vssa npn13G2 Nx=1
XQmaster_hold_n master_p master_n master_hold vssa npn13G2 Nx=1
XMmaster_tail master_emitter bias vssa vssa sg13_lv_nmos w=2u l=1u m=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* 100 uA in 2.5 kohm, 0.25 V, enough to steer at 125 C and quicker than 0.3 V
XRmaster_p vdda master_p vssa rppd w=1u l=9.6u
XRmaster_n vdda master_n vssa rppd w=1u l=9.6u
XQmaster_reset master_p reset_p master_reset_tail vssa npn13G2 Nx=1
XQmaster_release vdda reset_n master_reset_tail vssa npn13G2 Nx=1
XMmaster_reset_tail master_reset_tail bias vssa vssa sg13_lv_nmos w=2u l=1u m=8 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* slave, tracks the master while the clock is high
* 200 uA in 1.25 kohm, 0.25 V, so that the output settles within the reset delay; the master
* settles long before its clock edge and keeps 100 uA
XQslave_track slave_track clock_p slave_emitter vssa npn13G2 Nx=1
XQslave_hold slave_hold clock_n slave_emitter vssa npn13G2 Nx=1
XQslave_track_p q_n master_p slave_track vssa npn13G2 Nx=1
XQslave_track_n q_p master_n slave_track vssa npn13G2 Nx=1
XQslave_hold_p q_n q_p slave_hold vssa npn13G2 Nx=1
XQslave_hold_n q_p q_n slave_hold vssa npn13G2 Nx=1
XMslave_tail slave_emitter bias vssa vssa sg13_lv_nmos w=2u l=1u m=8 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRslave_p vdda q_p vssa rppd w=1u l=4.8u
XRslave_n vdda q_n vssa rppd w=1u l=4.8u
XQslave_reset q_p reset_p slave_reset_tail vssa npn13G2 Nx=1
XQslave_release vdda reset_n slave_reset_tail vssa npn13G2 Nx=1
XMslave_reset_tail slave_reset_tail bias vssa vssa sg13_lv_nmos w=2u l=1u m=16 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* wire loads
* The emitter and tail nodes carry their wire too. Without it the solver stopped at a clock
* edge in the master at a 20 ps step once the slave ran 200 uA.
XCwire_master_p master_p vssa cparasitic c=10f
XCwire_master_n master_n vssa cparasitic c=10f
XCwire_q_p q_p vssa cparasitic c=20f
XCwire_q_n q_n vssa cparasitic c=20f
XCwire_master_emitter master_emitter vssa cparasitic c=5f
XCwire_master_hold master_hold vssa cparasitic c=5f
XCwire_master_reset_tail master_reset_tail vssa cparasitic c=5f
XCwire_slave_emitter slave_emitter vssa cparasitic c=5f
XCwire_slave_track slave_track vssa cparasitic c=5f
XCwire_slave_hold slave_hold vssa cparasitic c=5f
XCwire_slave_reset_tail slave_reset_tail vssa cparasitic c=5f
.ends pfd_flipflop
