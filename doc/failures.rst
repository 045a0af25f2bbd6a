Design failures
===============

Each entry is a failure met while building the IP, with its cause and its
fix. Figures are from the schematic unless an entry says otherwise.

Loop and filter
---------------

Filter values read as drawn values
   The loop was first worked with the pump's full Icp into the floating
   filter, and the filter was drawn with C1 = 178 pF and R1 = 4.47 kohm
   across the pair. The pump sinks Icp from one line only, so the floating
   network sees Icp/2 differentially: a floating capacitor counts twice and a
   floating resistor half. The drawn filter gave a 0.60 MHz crossover and
   57 degrees (model with the drawn values). The filter is now designed on
   the half circuit by ``model.filter.design`` and drawn with C1 = 104 pF and
   R1 = 8.4 kohm floating, C2 as 5.6 pF from each line to ground, and R3 =
   4.86 kohm in each line into the oscillator's own control capacitance.

Extra pole loading the pump node
   With C3 (5 pF) about equal to C2 (5.1 pF) the C3 branch loads the pump
   node, and the exact transfer function gives 57.0 degrees and 1.12 MHz
   (model) instead of 64 degrees and 1.20 MHz. The extra pole is now made by
   a larger R3 into the oscillator's control capacitance alone, with the
   pole a factor 10 above crossover, which gives 61 degrees (model).

Model agreement blind to a doubled pump current
   Over a whole settling run of about 300 cycles, doubling Icp moved the
   agreement figure by 11 % and halving it by 14 % (model), both under the
   20 % row. The loop bench divides the RMS difference by the RMS of the
   transistor trajectory instead of by the step, and a test shows a model
   with twice the pump current or twice Kvco scoring above 20 %.

Loop too slow on transistors
   The whole IP on transistors runs at about 7 s a simulated nanosecond
   (about 1300 device instances, 50 ms a time step), so a 3.3 us settling run
   would take about 400 minutes against the plan's 15. The loop bench uses
   the two-run form: the settling run with the oscillator and divider
   behavioural and fitted at the corner, and ten reference cycles on
   transistors alone.

Co-simulation in the loop
   A second Icarus instance in one deck stops with "already run", so the
   behavioural divider became a d_osc at f/N and the modulator is the only
   Icarus instance. d_cosim delays outputs by 1 ns unless told, which moved
   the first divider edge by three oscillator cycles; every XSPICE delay is
   now set. An adc_bridge with in_low below in_high gave an unknown state
   that crossed the reference twice a cycle; it now has one threshold.
   Undefined modulator outputs at the operating point put p at mid-rail and
   the divider had no operating point; out_undef is now 0.

Co-simulation time reversals
   When ngspice rejects a time step after Icarus has taken an edge, the
   co-simulation reports a time reversal, and Verilog with internal delays
   made them frequent. Every delay now lies in the XSPICE bridges, and the
   loop bench counts the reversals (about 600 in a 3.3 us settling run at tt,
   none in the ten transistor cycles) and logs them instead of failing. The
   modulator's ratio sequence is checked by counting divider edges in each
   reference cycle.

Solver stops in the detector
   "Timestep too small" stopped the settling run in the detector's
   reference flip-flop every 1 to 50 reference cycles. reltol = 1e-4 in the
   loop decks let 3.3 us run through. At ss_hot the pump-gain deck still
   finds no operating point there; this is open.

Oscillator and regulator operating point
   With the oscillator's varactor bias ladder hung from vreg and the real
   regulator, the deck had no operating point. The loop decks started vreg
   at 1.4 V by an initial condition. That stopped working once the
   oscillator gained its amplitude control: the whole IP at tt, the
   oscillator decks with the real divider and, at ss_hot, the detector with
   the receiver driving it all ended in "Transient op failed" (the
   oscillator's reference transistor, then NaN from the transistors'
   temperature limit). Every such deck is now seeded in two steps
   (benches/operating.py): the circuit is solved with vreg held at the
   references' own value and self-heating off, and every node but the
   thermal ones seeds the deck with the regulator and self-heating in
   place. Where the held circuit fails too, the circuit less the detector
   and the circuit less the receiver are solved and merged. Seeding the
   thermal nodes without the transistors' inner nodes sent the first
   iteration to NaN, so they are left to the solver.

Whole IP at ss_hot and ff_cold
   At ss_hot the held circuit of the whole IP finds no operating point, nor
   does the circuit less the detector; the circuit less the receiver does,
   but the deck still stops in the oscillator's reference transistor from
   that seed. With the divider's stand-in in place of the transistor
   divider the same deck converged, so the receiver and the divider
   together stop Newton's iteration. Attempts: a 1 Tohm shunt on every node
   (rshunt, 1 pA a volt) in the deck let a 20 ps run converge in a scratch
   deck seeded from every node of the part less the receiver, but the
   bench's deck, which takes a node only from a part that keeps all its
   neighbours and starts the detector reset, still stopped; gmin at 1e-10
   and more stepping did not help; holding the lines at the control in the
   held circuit left no part with an operating point at ss_hot or ff_cold,
   and the shunt in the held circuit cost the whole circuit's operating
   point at tt, so the shunt is the deck's alone and the lines stay free.
   At ff_cold no part of the held circuit converges. Where the held
   circuit has no operating point, every node of the deck now gets an
   initial condition instead (benches/operating.py): the circuit less the
   divider and the detector is solved with the shunt and the lines held at
   their start, and each of those two blocks is run alone from a 1 ns
   supply ramp with uic for 20 ns, its inputs held and its outputs free,
   the detector's inputs given one edge each so that both flip-flops end in
   reset. The loop bench then gives -7.442 ps at ss_hot and +22.067 ps at
   ff_cold (signoff sim), and the divider-delay deck 105 ps at ff_cold.
   tt keeps its operating point: the new start there moved the first
   divider edge from 2.7 to 7.5 ns and the delay from 200 to 143 ps.

Lines jumped at release
   With the lines free in the solved part, the inner nodes of the
   capacitors on them sat near 0.26 V, and the control jumped 0.10 to
   0.16 V in the first step. The part is solved with the lines held.

Divider ports held at the wrong values
   Without the divider, its coupled input read 0 V and its bias net the
   supply, and the first step failed in its first cell. Those nets are left
   free or taken from the references' seed.

Settling deck without an operating point
   The settling run's deck (fitted oscillator and divider) had no operating
   point at ss_hot and fell back to a transient operating point at ff_cold.
   It now retries from the held operating point, and its 12 ns start run
   allows four co-simulation time reversals a cycle, as the settling runs
   do.

Early divider edge at ff_cold
   The divider's start state at ff_cold gives an edge at 0.46 ns, before the
   tank has grown. It was paired with the first reference edge, so every
   error read near -7.7 ns and 7 of 11 signs were wrong. Edges are now
   paired from 2 ns on. The detector still holds its down output until the
   first reference edge, and the lines move about 0.3 V before the ten
   cycles; this is open as transistor_start_edge.

Model's static offset against the settling run
   Attempt 1 (loop bench, tt, model pump through the leading and lagging runs):
   agreement 3.7 %, peak at zero lag, but the model settles 4.1 ps from
   the settling run against the 3 ps check. Attempt 2 (same run, model
   pump from a ten-point charge curve): offset 0.7 ps, but the model's
   response runs one cycle ahead (cross-correlation 0.9992 at -1 against
   0.9982 at 0) and agreement is 6.6 %. The curve's gain near zero error
   is 1.5 times the held current (next entry), which the closed loop does
   not show in its step response. The model keeps the leading and lagging pump,
   and model_agreement stays open.

Pump gain near zero error
   The pump's charge against timing error at tt, code 7, rises at 501 uA
   within 50 ps of zero and at 331 uA beyond 200 ps (loop bench, ten runs
   from -344 to +356 ps): each pulse's current overshoots by about 30 %
   and settles over about 200 ps, and the minimum pulse (110 ps) ends
   inside the overshoot. The detector's output buffers (150 uA in about
   2.3 kohm) settle with about a 200 ps time constant, so a pulse in lock
   reaches only 0.135 V of its 0.344 V swing; during each slow base edge the
   steering tail dips 0.14 V and then recharges through the on transistor
   (416 uA peak 80 ps after the current starts). Driven from 50 ohm with
   40 ps edges the same pump peaks at 320 uA on 315 uA. Attempts, lines held
   at 0.9 V, -300 to +300 ps, gain range against the held current:
   attempt 1, larger reset capacitors alone: -3 to +10.5 % at tt with a
   397 ps minimum pulse and -5 to +15 % at ff_cold; attempt 2, faster
   output buffers (450 uA into 770 ohm) with smaller reset capacitors: -4
   to +11, -2 to +10 and -4 to +14 % at tt, ss_hot and ff_cold with 221 to
   380 ps pulses; attempt 3, the same buffers with 10 um capacitors: -5 to
   +9 and -3 to +8 % at tt and ss_hot, but at ss_hot its 256 fC a cycle of
   common-mode charge (16 uA a line) overloads the feedback, whose sources
   top out near 15 uA, and the pump bench's lines fell to 0.448 V. With
   the feedback's sources doubled the common mode held near 0.85 V but the
   run failed its start check. These attempts left the detector's slaves
   and the pump's shared tail gate as they were; both turned out to be
   causes (Charge curve bent at lock).

Divider's first count
   The transistor cycles read 25.67 tank cycles in the first divider
   interval at tt: the divider's first edge comes from its own start while
   the tank is still growing, not from a tank edge, and the reference,
   placed 200 ps ahead of that edge, met the second divider edge 720 ps
   late. Placed against the second edge instead, the reference met the
   oscillator's amplitude settling (about 45 ns), and the error less the
   modulator's phase grew from +290 to +493 ps over the ten cycles (tt).
   The run now takes one cycle more and drops the first, and the ten
   cycles show the loop taking out the 700 ps; a start with the oscillator
   settled is open.

Drawn filter constructor
   ``Filter.from_drawn`` doubled C2 and C3 as if they floated across the
   pair, where both are drawn from each line to ground. It now takes them a
   line, and a test compares it with a nodal analysis of both drawn lines.

Margin without the detector's sampling
   The model's phase margin was read on the continuous open loop. It now
   uses the exact sampled loop, checked against the event model. With C2
   and C3 at the pump node the pump's narrow pulses cost under 0.01 degree
   at the crossover, not the 2.7 to 3.5 degrees of a held pump.

Common mode out of range in acquisition
   The model's linear common-mode state ran to -6 V while the loop
   acquired. It is now held inside the line limits.

Fast-lock too short for the new filter
   With the redesigned filter, fast-lock held for 2 us leaves 6.9 us of
   settling at ss_hot from 80 MHz off, 11.1 us from enable (model). The
   model needs 4 to 5 us of fast-lock, and TIMING's fast-lock time now
   resets to 500 reference cycles (4 us).

Sense load
   The pump's 502 kohm common-mode sense across the pair leaks differential
   charge: 64 ps of static phase offset at 0.64 V of control and 6.1 us of
   settling at ss_hot (model). 5 Mohm gives 4.6 us. This is open.

Filter measured in fast-lock
   The filter deck's inverter drove fl high, so the fit saw the fast-lock
   network. The deck now ties fl low and fits the fast-lock network apart.

Pump intercept read at the sources
   Leading and lagging charges were referred to the reference and divider
   sources and gave an intercept of -44.6 ps, which put the model 63 ps away
   from the run. The timing error is now read at the detector's inputs
   (+11.5 ps at tt).

Pump gain in pulses
   The pump's charge a cycle against timing error gives 406 uA at code 7 at
   tt, 25 % above the 323 uA held on, so a model built from held-on
   currents settles with an offset (-6.4 ps against the 3 ps check in a
   settling run outside sign-off). This is open.

Pre-roll pulses hidden
   The co-simulation wrapper's pre-roll was ORed with clk_div and vanished
   while clk_div was high or unknown. It now uses an exclusive-or, with
   clk_div taken as low until it is known.

Counts one edge apart
   The transistor divider and the stand-in reach their first paired edge
   one modulator clock apart, so the ten-cycle counts are compared at the
   best offset of one cycle either way.

Varactor feed relaxation
   Each varactor's far plate returns to its tap through 19 kohm after a
   control step, and the frequency was 3 MHz off 8 ns after a ramp (band 0,
   -0.8 V, tt). Tuning runs wait 30 ns after the ramp.

Filter fit tolerance
   The split R3 with its switch junctions misses a single pole by 3.7 % at
   100 MHz. The filter sweep now ends at half the reference, with 2 % held up
   to 25 MHz and 5 % above.

Fractional spur through the common mode
   The spurs bench gives -32.0 dBc at 244 kHz on 3000.244 MHz at tt (no
   mismatch sample, schematic block figures, sampled model over 8192
   cycles) against -40 dBc. The pump sinks Icp from one line for the
   length of each pulse, so the lines' common mode follows the magnitude of
   the modulator's timing error, and the oscillator's common-mode gain
   turns it into frequency. On the model bench's tt figures, with a common
   mode gain of -8.4 MHz/V at zero control, the worst tone is -31.0 dBc;
   with that gain set to zero it is -60.5 dBc; -2.6 MHz/V gives -41.0 dBc.
   Four times the common-mode feedback's 50 uS gives -42.7 dBc, and
   sixteen times -54.7 dBc. The pump bench reads -37.6 MHz/V at +0.66 V of
   control in band 3 and -4.9 MHz/V at -0.66 V, while the model carries the
   zero-control figure of the band with the largest, so the model's level is
   optimistic at high control. The remedy is a pump whose common-mode charge
   is cancelled in each pulse (a matched source of Icp/2 into each line while
   either pulse is on) or an oscillator with a flat common-mode response.

Fractional spur attempts
   Three attempts were simulated on patched copies of the circuits (spurs
   bench at tt, no mismatch sample, one copy each). The product's model sinks
   the whole Icp from the lines in every pulse whatever the circuit does, so
   each copy's model takes the common-mode current per second of pulse
   measured from its own pump-gain runs (whole integrals of the leading and
   lagging runs: 337.8 uA on today's pump, where Icp is 335 uA), and each figure is a
   model figure on that copy's measured blocks. The same copied model on
   today's figures gives -22.89 dBc against the product's -22.48 dBc.

   #. A current-mirror load in the common-mode amplifier (50 uA tail, 40 kohm
      and 10 pF from its output to vdda), for 1.19 mS of feedback a line at DC
      and at least 430 uS from 0.2 to 1.3 MHz, against 57.9 uS: -40.30 dBc at
      972.7 kHz on 3000.977 MHz (1668 s). Its 0.3 dB of margin does not cover
      the mismatch samples.
   #. A pump that returns its own common-mode charge: a quarter-scale replica
      of each steering pair on the same bases and tail gate feeds a PMOS
      mirror that puts Icp/2 into each line for each pulse, so a pulse moves
      the lines apart and leaves their sum alone. The residual slope is
      3.4 uA, the effective gain 426 uA (418 before) and the minimum pulse
      102 ps (110): -57.92 dBc at 11.5 MHz on 3058.333 MHz (1644 s), a tone
      that does not pass through the common mode. The pump bench on that copy
      gives -70.06 dBc of reference spur at tt. It raises the lines' idle
      differential noise from 20.6 to 48.1 nV/rtHz at 100 kHz and moves the
      static offset by about 40 ps at +-0.74 V of control; the jitter row was
      not run on it.
   #. Both together: -57.92 dBc, the same tone (1836 s).

   Attempt 2 met the row at tt in the model. A return of that kind is now
   in the pump, together with the model bench's common-mode curve and the
   pump bench's current read from both lines (Common-mode charge following
   the error).

Common-mode charge read against the cycle's median
   The common-mode charge a cycle subtracts the cycle's median current. A
   return that spreads over the cycle raises the median, and attempt 2's pump
   read 120.9 fC where the whole integrals differ by about zero. The copies'
   slope measure uses whole integrals.

Whole transistor IP without an operating point
   With the oscillator's amplitude control and the divider's new rebias, the
   whole IP finds no operating point at tt (in the oscillator's reference
   transistor), the pump-gain deck none at ss_hot, and the oscillator decks
   with the transistor divider none at ff_cold. The tuning runs load odiv
   with the oscillator bench's kit-device stand-in of the first divider
   cell. The loop rows have no figure, and this is open.

Whole IP without an operating point from its node sets
   With the 330 ps detector the held whole IP converged by gmin stepping at
   ss_hot, where it had found none before, and the loop bench's transistor
   deck then found no operating point of its own from the held circuit's node
   sets (transient operating point failed, CI of fc34252). At tt the power
   run's held circuit, with its lines 35 mV further apart than the probe's,
   found none, and the start from its parts stopped the solver at its first
   step in the oscillator's shift sink. A whole-IP deck of the loop bench that
   finds no operating point from the node sets now runs again from the
   block-wise start, and the folder's later decks start so too; the power run
   takes the probe's held operating point and moves its lines by .ic.

Settling start stopped in the detector's master
   At ss_hot the loop bench's settling start stopped the solver at 0.30 ns
   in the reference flip-flop's master latch at its 100 ps largest step,
   from the guessed reset state and from the held operating point alike
   (signoff sim of the loop bench at ss_hot). Hand runs of the same deck
   passed at 50, 20 and 10 ps. The settling start now runs again at 50 ps
   after a solver stop, as the settling runs already did.

Oscillator
----------

Oscillation at 15 GHz
   The second winding of the coil model was reversed, so the differential
   inductance was 0.4 nH. The halves now aid, giving 1.6 nH.

Kvco from 40 to 200 MHz/V
   The varactor transitions were too steep and too close. Four staggered tap
   pairs from 0.75 to 1.56 V, weighted toward the top tap, bring the in-band
   spread to 13 to 16 %, still above the plan's 6 %.

Common-mode gain
   The body effect of ctrl_p on its own varactors gave -24 MHz/V of
   common-mode gain, and a ladder that followed vdda swung it from +28 to
   -130 MHz/V over corners. The ctrl_n taps are offset to compensate and the
   taps hang from vreg, which leaves -8.7 to +9.3 MHz/V.

Tail current over corners
   Base current dropped across the 2 kohm filter resistor on the tail side
   only, and the tail ran 3.0 to 4.8 mA. The reference base is now behind the
   same filter, leaving about 8 %.

Control-line harmonics
   With 0.6 pF on each control line the varactors' second-harmonic current
   rode on ctrl_p and ctrl_n and the Kvco spread rose to 25 %. The oscillator
   carries 2 pF to ground on each line.

Varactor oxide at ff_cold
   The top varactor pair reached 1.38 V peak. It now couples through 380 fF
   instead of 600 fF, which gives 1.29 V.

Buffer input bias at ss_hot
   Base current through a high-impedance rebias left the buffer's inputs at
   1.09 V. The rebias is a 300 uA divider with 2 kohm feeds.

Weak tank at ss_hot
   With one fixed tail current the swing spreads about three times from
   ss_hot to ff_cold, because the coil's resistance rises with temperature
   and the tail loses 20 % at ss_hot, so band 3 gave 0.125 V at the divider
   input against 0.2 V while ff_cold overstressed the varactor gates. The
   tail now has 100 unit emitters and a peak detector with a dead zone trims
   it at tt and ff_cold. The least divider-input amplitude is 0.314, 0.206
   and 0.384 V at tt, ss_hot and ff_cold (vco bench), and the bench fails
   below 0.2 V.

Varactor gate resistance
   The kit's rf model puts a fixed gate resistance on every device, so an
   eight-finger varactor had half the Q of two four-finger devices. Each
   varactor is now two devices.

Regulator stepped by the amplitude control
   The amplitude control cut the tail current after start-up, and vreg ran
   to 1.52 to 1.64 V within 10 ns before the regulator caught it. The
   oscillator benches read frequency from 24 ns after start.

Top varactor tap from vdda
   The top tap divided vdda - vreg and pushed the frequency by -10.9 MHz/V
   of vdda past the regulator. It now sits 0.13 V above vreg on a 10 uA copy
   of the vbg/R reference. Pushing through the real regulator is +5.2,
   -0.24 and -3.3 MHz/V at tt, ss_hot and ff_cold (vco bench).

Common-mode gain and Kvco spread
   With the top tap held to 0.13 V above vreg by the 1.3 V oxide limit at
   ff_cold, the common-mode gain is -16.7 MHz/V at tt and -24.5 MHz/V at
   ss_hot, and Kvco varies 16.9 to 18.7 % within a band. Moving the lowest
   ctrl_n tap to 0.28 V gave about 15 % but -47 to -64 MHz/V. This is open.

Operating point with the real references
   The oscillator bench had no operating point with the real bandgap and
   regulator in the deck. It is seeded in two steps: the references alone,
   then the whole deck with vreg held at the first step's value.

Oscillator bench over its time-out
   The oscillator bench runs 27 transients of the IP's oscillator on the
   real references, 1686 s at ff_cold in a clean-clone run on 8 cores
   shared with the other benches, against a 30-minute time-out. The CI run
   of that commit took 7 % longer in all and ended in SIGNOFF FAIL, with
   every failure that it printed on the pending list and four more that
   its printout left out; the oscillator bench's time-out is the likely
   one. With the loop and model benches now running to the end, the
   machine carries about sixteen simulations at once, so every bench's
   time-out now covers a full run at half a core a simulation (the
   oscillator bench's is 90 minutes); its decks are unchanged.

Divider
-------

Operating point of sixteen latches
   The divider had no operating point (VBIC self-heating gave NaN under a
   balanced clock). Benches that hold the divider ramp the supplies from
   zero with uic, and its transistors run without self-heating.

Starved tails at ss_hot
   Mirrors with L = 0.5 um at 0.25 V of Vds lost about 20 % of their current.
   Every mirror is now made of one unit finger (0.5 um by 0.3 um) with an
   integer m, because wider devices did not scale with width at equal Vds.

Slow, cold and low supply
   At slow process, -40 C and 1.71 V the divider stopped: the clock gates sat
   near 0.66 V where the clock pairs need 0.79 V. The first cell is now
   rebiased at vdda - 0.7 V, and 0.55 V resistive shifts replace the clock
   followers. The divider bench at that crossing gives no ratio error and
   1.03 ns of p margin at ratio 20.

Divider start-up counted as errors
   The first rebias took 14 ns to settle and the bench counted 1602 ratio
   errors in start-up. The rebias capacitor is smaller and the bench waits
   20 ns.

Detector and pump
-----------------

Minimum pulse
   The first detector gave 218 ps at tt. Faster AND and reset stages and a
   0.25 V latch swing give 171 ps at tt. The pulse follows the rppd times
   cap_cmim product, so it ran 127 to 222 ps over corners against the
   plan's 150 to 200 ps. A pulse that short never settled the pump, and the
   detector now waits longer on purpose (Charge curve bent at lock).

Common mode of the control lines
   The common-mode sources gave 25 uA a line against a 9 uA need, and ctrl_p
   rose above 1.3 V. The sources are 10 uA a line with legs switched in by
   fl, and the reference is 50 mV lower.

Flip-flop state at the operating point
   At ss_hot the operating point left a detector flip-flop set and ctrl_n
   collapsed. Benches put node sets on both flip-flops, clear.

Thick-oxide switch at mid-rail
   A thick-oxide transmission gate is 1 to 50 kohm at 0.9 V from a 1.71 V
   drive. The fast-lock and preset switches are thin-oxide devices whose gate
   to channel stays within vdda - 0.5 V.

Spur measurement
   The tone was first taken over one cycle instead of the window and read
   8 dB low, which the known-ripple test caught.

Detector node sets ignored
   The node sets named the flip-flop outputs by their inner port names,
   which ngspice ignores, so the operating point left a flip-flop half set
   (the ff_cold start out of lock) and found no state of the whole deck at
   ss_hot. The pump bench now holds the detector unpowered in the operating
   point, ramps its own supply, clears it through its reset by a kit NMOS
   pulse before the first clock edge, and checks its state at 1.9 ns.

Pump tails in weak inversion
   Doubling the tails at L = 0.5 um put the diode at 0.27 V of Vgs, and the
   tails' higher drain voltage gave 31 % more current. The tails are now
   mirrored 1:4 at L = 2 um from a diode split 4:9 between the scale and the
   tail.

Starved tails at slow and cold
   At slow process, -40 C and 1.71 V the pump's tails sat at 0.12 V and ran
   30 % short, refrx's tail at 0.127 V and cml2cmos's common node at 0.02 V.
   The pump's input shift is 0.56 V (tails at 0.30 V there), refrx has its
   threshold at vdda/2 and a wider, shorter tail (0.20 V), and cml2cmos has
   a 0.6 V resistive shift in place of its followers (0.28 V).

Thin-oxide preset short
   The preset short's PMOS held its gate at vdda while off. Its NMOS is now
   driven by pre and its PMOS through an inverter on a 1.2 V vbg/R level;
   the largest thin-oxide voltage in the pump is 1.30 V with a line at 1.3 V
   (pump bench at tt).

Oxide-check deck
   The detector with its reference clock held high had no operating point at
   ss_hot. The check holds both clocks low and solves detector and pump
   apart.

Common-mode loop settles slowly
   At ss_hot the lines were still falling 4.2 mV over the last 6 of 32
   cycles (time constant about 160 ns), and the pump bench's settling check
   failed the run. The lock runs are now 64 cycles. The lines settle 15 to
   65 mV above 0.9 V, and the amplifier's gain is open.

Derived figure printed as a measurement
   The pump bench printed cm_charge_fc as 2 Icp t_rst, a figure that no run
   measured. It is no longer printed. The model bench measures the
   common-mode charge from the pump's line currents in its own pump-gain
   runs, and that measurement now fails on a run that ends before its last
   counted cycle, where it used to average empty cycles as zero.

Charge curve bent at lock
   The pump's net charge a cycle against the detector's timing error rose at
   1.5 to 1.7 times Icp within 50 ps of lock and at 1.0 to 1.1 times beyond
   (model bench curve at code 8, tt: 517 uA at its zero against 335 uA held).
   The model with that curve never held 1 ppm on 3000.244 and 3001.190 MHz,
   and its bandwidth on 3000 MHz with dither_en low was 2.98 MHz. Two causes,
   found on the pump-gain deck with lines held at 0.9 V at 17 timing errors:

   #. The detector's outputs did not reach full swing within its 150 ps
      minimum pulse. Its output buffers (150 uA in 2.3 kohm) and slaves
      (100 uA in 2.5 kohm) were still rising when the reset came, so the
      later pulse shrank from 147 to 110 ps as the error grew, and the
      difference of the pulse widths ran 50 ps ahead of the error. A reset
      delay stage alone (206 ps pulse) left 1.33 times Icp at zero.
   #. With the detector mended (slaves 200 uA in 1.25 kohm, buffers 400 uA
      in 840 ohm, the reset 330 ps after the later edge), the gain still rose
      6 % within 50 ps and fell 5 % at 75 to 125 ps. Up and dn tails shared
      one gate, and each tail's dip at a switching edge moved the other's
      current through it. Two pumps, one for up and one for dn, gave a
      straight curve, and so did 50 pF on the shared gate. Each side now has
      its own diode and gate.

   At 190 ps of minimum pulse the gain was still 5 % above its slope near
   zero, and with the old 2.3 kohm buffers 8 %. The curve is now straight
   within 2 % from -600 to +600 ps at tt, ss_hot and ff_cold, and the model
   bench's curve at tt gives 333 uA at its zero against 335 uA held.

Common-mode charge following the error
   Each pulse sank Icp from one line, so the lines' common-mode charge a
   cycle rose by Icp for each second of error on either side. A
   quarter-scale replica of each steering pair on the same bases and tail
   gate now draws Icp/4 from a PMOS mirror that puts Icp/2 into each line.
   The mirror's gate smooths the pulses, and the first curve runs (six
   cycles) read a slope of 16 to 27 uA because the gate was still charging.
   Read after six cycles, the common-mode charge a cycle moves 0.2 fC over
   -600 to +760 ps (model bench, tt), and the pump runs now fail when that
   charge still moves more than 1 fC over the read cycles.

Return mirror from cold
   From the held start the return mirror's gate was at vdda, took the pulses
   of about ten cycles, and the lines' common mode fell 80 mV at ss_hot,
   where the pump bench's low line reached 0.4996 V. Half the mirror left
   the replicas in saturation with fast-lock's current held on, and the
   fast-lock gain fell from 3.90 to 3.70 times at tt. The mirror keeps its
   size, and 3.1 uA of keep-alive holds its gate near its working voltage:
   in the pump bench's lock runs the low line now stays above 0.538 V at
   ss_hot (CI of bbadb10). The keep-alive and the
   sinks that take it back add 1 uA of differential current at 0.66 V of
   control at ss_hot (4.0 against 3.0 uA), about 30 ps of static offset.

Solver stop in the detector's master
   With the slaves at 200 uA the solver stopped at a clock edge in the
   reference flip-flop's master at a 20 ps step in every pump-bench run, and
   each ran again at 5 ps. The flip-flops' emitter and tail nodes now carry
   5 fF of wire each, and the 20 ps runs pass. The loop bench's unstepped
   settling run still stopped at 1.16 us at a 100 ps step at tt; a settling
   run that stops so now runs again at 50 ps.

Bandgap and regulator
---------------------

Second balance point
   Taking vbg from the PTAT core node let the regulator's filter current pull
   the core to 0.90 V, and vreg stayed at 0. vbg comes from a separate output
   branch.

Bandgap noise
   Core PMOS flicker gave 650 nV/rtHz at vreg. A 13 kHz reference filter
   (2.5 Mohm rhigh, 5 pF) with a timed bypass for start-up brings the output
   noise to 19 nV/rtHz at 1 MHz at tt. After a slow supply ramp with en
   already high, vreg then takes 26 to 62 us to settle.

Regulator loop gain
   A 4 mm pass device with 100 pF at the output gave a 9 MHz crossover and
   13 to 18 dB of rejection. A 1.6 mm device at L = 0.4 um with 5 pF gives
   32 to 38 dB at 1 MHz, under the plan's 40 dB target.

Start-up ringing at ff_cold
   vreg rang at about 20 MHz with a 1.49 V peak. 800 ohm in series with the
   Miller capacitor and a soft start in the bypass path leave a 1.42 V peak.

Filtered bandgap output
   The jitter estimate gave 1.97 ps at tt, 1.86 ps of it from the
   oscillator, because the bias currents are vbg/R from an unfiltered vbg
   and the tail carries 7.4 nA/rtHz at 1 MHz. A 10 kHz filter at the
   bandgap's output with a timed bypass gave 0.72 ps and -110.5 dBc/Hz at
   1 MHz (noise bench at tt on a copy of the circuits), but vbg then settled
   too slowly after a slow supply ramp, the bandgap drew 156 uA at ss_hot
   against 150, and the regulator's operating point failed at ff_cold. It is
   not in the tree, and the jitter row is open.

Start-up record at ten digits
   The enable run into the oscillating tank (benches/ldo.py startup, which no
   bench runs) wrote time at signoff's ten digits, so the last steps before
   1.1 us printed equal times and the smoothing stopped. The deck now sets
   numdgt to 15 before wrdata. The run then stops because the swing still
   moves in the record's last fifth, and has no figure.

Noise estimate past its time
   The estimate ran a kicked and an unkicked 126 ns transient at 200 steps a
   cycle, about 15 minutes each on a loaded machine, and never completed at
   tt. It now fits each kick's phase shift from the crossings either side of
   it in one kicked run (checked against a separate reference run: 2.82 and
   2.86e11 rad/C of impulse sensitivity), and the bench takes 6.5 to 8.5
   minutes.

Pushing read before the amplitude control settled
   The tail and vreg pushing decks ran 7 ns, inside the amplitude control's
   25 ns settling, and read -3.95 MHz/mA and -47 MHz/V. The tail's pushing
   is now a step inside the kicked run (-3.50 MHz/mA at once, 0.037 MHz/mA
   settled, a 63.5 MHz pole) and vreg's comes from two 40 ns runs
   (-23.9 MHz/V). With these, and the control lines' common-mode noise added
   as a source, the estimate is 0.919 ps at tt (noise bench on the model
   bench's tt figures); the earlier 1.97 ps came from the early pushing.

Modulator
---------

Integer part misaligned with the pipeline
   The fraction reached p after four cycles while Nint went straight in, so
   a load across an integer boundary gave a whole-ratio transient. Nint is
   delayed to match.

Timing at 6.5 ns
   With whole 24-bit accumulators the worst path was 5.14 ns at the slow
   library. The accumulators are split into 12-bit halves with a registered
   carry (2.80 ns).

Dither stuck at zero
   Verilator starts every signal at 0, the reset saw no edge, and the XOR
   LFSR stayed at zero. The LFSR is an XNOR form with a zero seed.

Logic
-----

Count taken at another NINT
   A locked step across an integer boundary (NINT 23 to 24) started a new
   search and dropped lock, because COUNT times NINT used the new channel's
   NINT. The logic keeps the NINT that the count was taken at.

Channels between two bands
   One long count is a whole NINT step of the error (about 22.5 MHz), so a
   channel between two bands (2975 and 2977 MHz) read more than half a band
   step from both, and 4 of 192 searches failed. When the error changes sign
   on the recount, the nearer band is kept, and the model bench's band
   search does the same.

Band-search decision path
   The decision path was -1.87 ns at the slow library. The count and then
   its error are registered, two cycles a window, and the first-count
   registers are no longer gated by the decision (+1.32 ns before layout,
   ideal clocks).

Pump code at full width
   The pump-code datapath mapped to 7858 cells. The square and the offset
   product see the offset held to +-255 counts, and the logic maps to 6013
   cells. No code outside that range is applied.

Targets beyond an end band's half step
   At ss_hot the model bench's band search failed 9 of 138 outcomes (3055.95
   to 3075 MHz): the tank sits about 130 MHz below tt there and about
   136 MHz above at ff_cold, which puts channels of the range 54 to 61 MHz
   from an end band's centre, beyond half a band step, with no band beyond
   it. The search and the sequencer's far rule now keep such a target in the
   end band out to the end reach (LOCK_CFG[27:20], reset 92 counts), and the
   ss_hot run keeps every outcome.

Lock time against dither
   With LSB dither on, the model's frequency over a 1 us window wanders by
   up to 1.7 ppm, and one channel of the lock-time harness had not settled
   within 1 ppm at 20 us on the model's tt parameters. With dither off the
   same case locked in 8.46 us.

Lock time scored from a late dip
   The lock-time survey gave 19.1 us on two channels of the test parameters
   in tests/cases, which give the pump 2.02 % more up current than down. A
   run that never held 1 ppm for 1.5 us was scored from a dip in its last
   windows; such a run is now undecided and fails the survey. The cause is
   the loop, not the logic: the mismatch folds the modulator's noise into
   the loop band, and the 1 us frequency error wanders at 0.6 to 0.8 ppm
   rms (peak 2 to 2.9 ppm) after lock, against 0.15 to 0.21 ppm rms with
   matched currents, with dither on or off. The model bench's tt and ss_hot
   figures (mismatch under 0.5 %) give 9.416 and 9.392 us. This is open as
   lock_time_mismatch.

Lock time with the charge curve
   With the pump's measured charge curve, the lines' common-mode state and
   the oscillator's common-mode gain by band and control in the lock-time
   model, 204 of 210 runs at tt never held 1 ppm: from 16 to 20 us after en
   the frequency error stayed at 1.5 to 30.8 ppm rms, 22.9, 10.2 and 10.6 ppm
   on 3000.244 MHz (NFRAC 32749) at the three count-window phases. In a fast
   model of the same blocks 3000.244 and 3001.190 MHz gave 15.2 and 30.8 ppm
   rms, with the bend alone 5.7 and 6.7, the common mode alone 17.7 and
   32.5, and neither 0.16. After the detector and pump were mended (Charge
   curve bent at lock, Common-mode charge following the error) every run at
   tt settled, the slowest in 10.12 us on 2998.810 MHz and 10.03 to 10.06 us
   on 3000.600 MHz. Three further runs, each on the mended tt blocks:

   #. The common-mode gain set to zero (model copy): 3000.600 MHz in
      10.016 us against 10.064. The kick when fast-lock ends fell from -20
      and +27 ppm to -13 and +14 ppm, and the last excursion past 1 ppm
      still came at 10 us.
   #. Fast-lock held 375 in place of 500 reference cycles (copy of the
      register block): 2998.810 MHz in 9.344 us, 3000.600 MHz still in
      10.016 us.
   #. Fast-lock held 625 cycles: 11.304 and 10.208 us.

   The last excursion on 3000.600 MHz (0.6 MHz from the integer) is the
   modulator's own in-band wander at that fraction, about 1 ppm over the
   1 us window at 10 us, which neither the pump nor the fast-lock time moves.
   In the CI of bbadb10 the slowest runs took 10.112 us at tt, 11.000 us at
   ss_hot and 9.680 us at ff_cold; in the CI of 396c4cb, with 75 fF shift
   capacitors, 10.304, 10.968 and 9.856 us. At ss_hot ten of the eleven runs past
   10 us are band 2 channels from 2939.3 to 2975.0 MHz at divider phase 2/3,
   asserted at 8.54 us with the loop at its slowest toward the band's top.
   This is open as lock_time.

Pump deck at long lags
   The detector's flip-flops came out of the pump deck's operating point
   balanced and settled about 0.9 ns in with down set. A reference edge more
   than the reset time ahead then cleared down, and the divider edge set it
   for a whole cycle, so +700 ps read as a whole-cycle down pulse
   (-7.24 ns). The divider's first edge now meets the reference at the
   detector, which clears any state, and the lag starts from the next
   cycle: +700 ps reads +755.9 ps.

Relock keeps the band it lost
   In the drift run (doc/drift.rst) with the lines' common mode at 0.965 V,
   3006.7 MHz loses lock at 80.53 C in band 1, 76.9 MHz above the band's
   centre. The relock's long count reads that band one count high, 54 counts
   from the target against a half step of 55, so the search keeps band 1,
   whose usable top now lies below the channel. Lock is never asserted and no
   new search starts: 3 outcomes at tt and 161 on 128 channels at slow
   process. At 0.9 V none. The remedy, not yet in the logic, is a relock
   that moves one band in the direction of the slip, or never commits the
   band just lost; centring the common mode and a 30 MHz channel margin also
   remove it.

Logic flow
----------

Divider program deadline
   In the first flow, p[3] missed a deadline of 0.62 ns after clk_div (the
   divider window's opening less 0.5 ns) by 0.69 ns: 0.71 ns of clock-tree
   latency, then the flip-flop, an inverter and the port buffer. The
   constraint now times p[3] against the last cell's read of it, 1.21 ns
   after the window opens, and the slack is +0.62 ns. The gap against the
   window's opening is listed as p_window_margin.

Clock tree of large buffers
   Left to itself the clock-tree builder used buf_16 throughout: 4.61 mW in
   the tree and 10.87 mW for the logic (OpenSTA, typical library). The tree
   is limited to buf_2, buf_4 and buf_8, which gives 2.72 and 8.95 mW.

Reset input budget
   An rst_n input delay of 3 ns failed recovery at the falling-edge flip-flop
   of lock detection by 2.03 ns before placement. rst_n is budgeted at
   1.0 ns, which places the system's reset synchroniser beside the block.

Locked-run bench for the power activity
   Reset started low, so the flip-flops never saw it fall, p stayed unknown
   and the divider model looped at zero delay. Reset now falls after time
   zero, and the bench stops on an unknown p.

Power
-----

Detector start state
   The held operating point leaves each detector flip-flop at its balance
   point. At tt one resolved high and held the pump on from 0.35 to 11.3 ns,
   which put 0.3 V on the pump lines before the first compared edge. The
   power bench seeds both flip-flops reset and holds the lines at the run's
   start for the seed. The loop bench does neither: held lines left no part
   of the held circuit with an operating point at ss_hot or ff_cold.

Oscillator amplitude at the power run's start
   The tank's amplitude overshoots to 1.1 V and settles at 0.73 V about
   45 ns after the start, and the oscillator's offset from the band's fit
   moves from +2.3 to +4.4 MHz meanwhile (power bench, tt). Within a 157 ns
   run the loop was still pulling in (24.066 to 24.094 cycles a reference
   period against 24.100) and the timing error less the modulator's phase
   reached 141 ps against the bench's 50 ps lock bound, so the bench gives
   no total. This is open under power.

Power run judged about the wrong phase
   A fractional channel settles where the pump's charge balances on
   average, at minus the mean of the modulator's phase (-132.7 ps on the
   power run's channel), not at zero error less that phase, and the
   divider's partial first count of 25.7 cycles put a 560 ps pulse on the
   filter. The power bench now stretches the reference's first period to
   meet the first two divider edges at the locked phase and judges lock
   about it: 37.5 ps against its 50 ps bound (power bench, tt, 61.06 mW).

Flow build judged fresh by file time
   A source edited while the flow ran is newer than the synthesis that
   read it and older than the results, so the results looked current. The
   flow and power benches now share one build under a lock, matched to its
   sources by their SHA-256 digests, and a build during which a source
   changes fails.

Pump layout
-----------

Base nodes loaded by the first floorplan
   Every net ran on a full-height trunk at the right edge and the level
   shift sat far from the steering pairs, so the base nodes carried 33 to
   41 fF and the inputs 10 to 18 fF. The detector then gave 61 ps runt
   pulses into the extracted pump and a pilot line reached 1.309 V. The
   trunks now sit next to their pins, the steering pairs are turned over,
   and each input's resistor, capacitor and sinks sit beside its base: 12 to
   14 fF on the base nodes and a 164 ps minimum pulse (pump_alone, tt).

Shared tracks shorted the base nets
   A net that used one track from both rows let the straps from the two
   sides overlap, which LVS caught as base nets shorted to vssa. Each side
   now has its own track, joined by a Metal4 trunk.

Extracted pump without an operating point at ff_cold
   The extracted pump's first seed failed gmin and source stepping at
   ff_cold, where the schematic converged, and more gmin steps only reached
   ngspice's transient fallback, which the bench rejects. pump_alone then
   seeds the extracted deck from the schematic pump's operating point; the
   circuit is unchanged. The failed first attempt still cost about 370 s of
   CPU at ff_cold (CI of 1372ec1), so the schematic's operating point now
   seeds the extracted deck at every corner.

Extracted pump without an operating point at tt
   With the extracted pump in the whole IP, gmin stepping, source stepping
   and the transient start all fail at tt in the oscillator's reference
   transistor. The extraction draws each 480 um sense resistor as ten 48 um
   rppd pieces, and splitting the schematic's two sense resistors the same
   way, with no capacitance, fails in the same place. A node set of the
   schematic's 670 node voltages, a 1 Tohm shunt on every node and the
   pieces' floating resistors at 1e12 did not restore it. The loop bench
   falls back to initial conditions on every node, and its ten transistor
   cycles then fail the falling-error check (+407 to +496 ps), apparently
   from a frequency offset while the tank still grows. The extracted pump
   is not in the IP's configuration; this is open as
   extracted_pump_operating_point.

Second shield of a pair never drawn
   Both shield tracks of a matched pair in one routing channel took the same
   key, so the upper shield replaced the lower, and the lower net of each
   pair had none: ctrl_p 79 fF against ctrl_n 63 fF, tail_dn 78 fF against
   tail_up 68 fF. Each shield now has its own key: 79.3 against 74.9 fF and
   85.7 against 85.0 fF on that floorplan.

Drawn pump's charge curve bent at lock
   The schematic's charge curve was straight through the lock point, but on
   the drawn pump the gain within 50 ps of the curve's zero stood 13.2 %
   above the chord from -1 to +1 ns of divider lag at tt, 11.5 % at ss_hot
   and 14.3 % at ff_cold (pump_curve bench on the extracted pump; ss_hot and
   ff_cold from hand runs of its decks). With that curve in the model's tt
   parameters 122 of the 210 lock-time runs never held 1 ppm, 3000.244 MHz
   at 3.0 to 4.0 ppm rms over 16 to 20 us, and only 3000.000 MHz of the
   channels within 1.2 MHz of 3000 MHz locked (hand run of
   benches/lock_time.py on the model bench's tt parameters with the drawn
   curve). The model bench measures the curve on the schematic, so no row
   saw it. The cause was in three parts, each found by changing the
   extracted netlist alone at tt:

   #. tail_up and tail_dn ran side by side as a matched pair with 32.0 fF
      between them, and each steering edge pushed charge into the other
      side's tail. Grounding that capacitance alone gave +2.7 %.
   #. The rest came from the capacitance of the tail and base nodes, not from
      couplings: with every coupling grounded the bend stayed at +2.8 %,
      without the tails' capacitance +0.9 %, without the bases' and inputs'
      +1.7 %. A probe of the schematic loaded as drawn showed why: a pair
      that has just switched has its tail 80 mV low at the crossing, and the
      tail then follows the on base through the detector output's last
      200 ps of settling; the tail node's charge goes through the on device,
      so the line current was 476 uA at 100 ps and 338 uA at 300 ps against
      329 uA settled, and the minimum pulse ends inside that tail.
   #. Routing the tails apart between shields brought the bend to +3.2, +2.5
      and +3.2 % (pump_curve bench at the three corners, tails at 96 fF),
      and routing them on short tracks beside their pins without shields to
      +4.6 % at tt, because a tail then faced iref and the other tail across
      empty tracks.

   The mend: the tails take the tracks nearest their pins with one shield
   between them and supplies beyond (tail_up 71.6 and tail_dn 63.4 fF
   against 100.3 and 100.9 fF), no up net faces a dn net, and the shift
   capacitors are 75 fF in place of 0.22 pF, so that the bases and tails
   move less while the detector's outputs settle. At 0.12 and 0.10 pF the
   drawn pump gave +1.46 and +1.02 % at tt (hand runs of the bench's decks).
   At 75 fF a base steps by 72 % of its input's 0.39 V swing and the
   resistor brings the rest over nanoseconds, and on the schematic the line
   current has settled 300 ps after the edge (323.4 uA, against 322.6 uA at
   400 ps and 412 uA at 100 ps). The pump_curve bench then gives +0.473,
   +0.187 and +0.099 % at tt, ss_hot and ff_cold against the row's 0.5 %,
   with chord gains of 325.1, 286.0 and 375.8 uA, 1.1 to 2.4 % under the
   drawing before. The schematic's own curve moved from +0.64 to -0.63 % at
   tt, -0.68 % at ss_hot and -1.12 % at ff_cold (hand runs of the bench's
   decks on circuits/cpump.sp), so the schematic that the IP's benches
   simulate now bends the other way by about as much as the drawn pump did
   at 0.10 pF. With the drawn pump's tt curve in the model bench's tt
   parameters of the circuit before, 2 of 210 lock-time runs still never
   held 1 ppm (3001.190 MHz at 1.26 ppm rms) and 3000.244 MHz took 14.832
   us, against 10.312 us and none undecided with the schematic's 75 fF
   curve; the drawn curve keeps an S of about 0.2 fC within 100 ps of its
   zero. This stays open in lock_time.

   A review of the change found that the row reads the gain within 50 ps of
   the zero only, so the S that still fails lock has no row; it is open as
   pump_curve_span.

First DRC passes
   Contacts off the 5 nm grid, the well enclosure of the tap inside the
   thick-oxide layer (NW.e1), Metal3 and Metal4 minimum area and a TopMetal1
   notch at the capacitor tabs. Each is mended in layout/cpump.py.

Sign-off budget
---------------

Results shared between benches
   spice.run kept each passed deck's log and outputs in build/deck_store and
   gave them to any later deck with the same key, in another bench or in a
   fault's copy, so a figure could rest on a simulation that its own bench
   never ran. The store is removed and every bench simulates what it
   measures. The time it saved is taken back from pools sized to a share
   of the cores, a machine-wide limit of one ngspice run a core, and a pump
   mismatch sample that simulates only what ref_spur_dbc needs.

Sampled model too slow for CI
   The event model stepped every detector and divider event in Python, about
   4,500 reference cycles a second in the 64-channel survey, so the spurs
   bench took about twenty minutes a run. model/fast.py computes each
   reference cycle of every channel at once in closed form from the
   network's rates, with Newton steps for the divider edge, and
   tests/test_model_fast.py holds it to the event model. Its rate is 30 to
   77 times the event model's, held by numpy's cost a call.

Acquisition outside the fast model's window
   The lock-time harness changes the pump and filter at a reference edge in
   the middle of a window, and an acquisition's errors leave the half period
   that the fast model's one pulse a window covers. The lock-time runs keep
   the acquisition model (model/acquisition.py), which leaves out the pump's
   intercept, common-mode charge and common-mode gain.

Transistor cycles off the model from a saved state
   A 72 ns hold of the whole transistor IP with the lines held at the band
   fit's control, restarted from every node's final value, put the ten
   cycles in lock on counts and signs (nine sign-checked cycles, six above
   and three below the predicted locked error), but the errors drifted from
   the model run from the same start by about 8 ps a cycle at tt, 77.8 ps in
   all against a 25 ps bound (26.3 ps at ss_hot). The whole IP's oscillator
   runs about 3 MHz off the band fit at the held control, and the fit's deck
   loads odiv with a stand-in of the divider. With the model's tuning moved
   to the whole IP's frequency measured over the hold's last 8 ns (+6.6 MHz
   from the fit at tt, +5.8 MHz at ss_hot), the misses were 31.6 and 34.2
   ps. The hold drives the control lines from ideal sources; once released,
   the lines carry 24.5 mV of ripple at the tank's frequency behind R3, and
   the IP runs 1 to 2 MHz from the held frequency. Holding only the pump
   pair, so that the control sits behind the real filter, is the next try.
   The saved-state start is not in the tree.

Whole-IP restart with uic
   Restarting the held whole IP with uic from its saved node values stopped
   at the first step (NaN in the oscillator's reference transistor), because
   ngspice takes no .ic on the transistors' inner nodes. The restart solves
   the operating point with .ic on every node but the coil's inner nodes,
   with the tank ends at the inner nodes' values.

Hold too short for the tank
   A 56 ns hold left the tank's amplitude moving 1.1 % over its last 8 ns at
   tt; 72 ns moved it 0.18 %.

Serial benches starved of simulation slots
   With every thread of every bench polling for one of the eight ngspice
   slots, the oscillator bench, which ran its 27 decks one after another,
   finished 11 of them in the first 40 minutes of a clean-clone run while
   pooled benches took most slots. Its decks and the buffer's bands now
   run in a pool, and one thread of a process waits for a slot at a time,
   so that each bench gets its turn.

Bench time written twice
   The noise estimate is a bench script that the model bench runs in the
   same run folder, and both wrote bench_time.txt there, so a model bench
   stopped by its time-out would have left the noise estimate's time under
   its own name. A bench run by another bench now only prints its time.

KLU on the pump and oscillator decks
   With .options klu, a pump pilot deck at tt stopped with "doAnalyses: out
   of memory" where the default sparse solver finished in 83 s of CPU, and
   an oscillator end-point deck at tt stopped the same way after ngspice
   warned that KLU cannot add a matrix element for a .nodeset. The benches
   keep the default sparse solver.

Sign-off past its hard limit
   The clean-clone CI of e20452c was stopped at its 7200 s limit. Its bench
   runs added to about 55,000 s of CPU (specification, the pump's eight
   mismatch samples, the drawn pump and the faults), more than 8 cores give
   in two hours; the pump's lock, pilot and charge runs at a 5 ps largest
   step were the largest part. Each deck's cost is now written to its run
   folder's run_times.txt. The pump runs take 20 ps (a fifth of the CPU, the spur within 0.2
   dB at tt and on a mismatch sample), the pilots 8 cycles, the drawn
   pump's lock runs 32 cycles with a 64-cycle rerun when unsettled, and the
   loop's settling runs a 100 ps largest step; the oscillator and power
   benches no longer run one deck twice, and signoff starts every bench run
   at once.

Every bench run started at once
   With signoff starting all of about 35 bench runs at once and each taking
   the eight ngspice slots in turn, each run held about a quarter of a slot.
   The model bench at tt, whose noise estimate waits for its 24 tuning runs,
   had its block figures only after 5025 s, and its one long kicked run then
   ran near the end of the specification on a machine that was otherwise
   idle; the faults, which signoff starts after the specification, rerun the
   same chain. Not fixed: the benches with the longest serial chains (the
   model and loop benches) are to take free slots ahead of the others.

Solver stop at a 20 ps step
   At ff_cold a pump charge run at a 20 ps largest step stopped at 2.3 ns
   with "Timestep too small" in the detector's master latch. A pump or
   drawn-pump lock run that stops so runs again at 5 ps, at which every run
   had passed; any other failure still stops the bench. The first version
   printed ngspice's message before the second run, and signoff voided the
   bench's figures for it although the bench passed; the note now says in
   its own words that the run goes again.

Settling runs past 100 ps
   The loop's settling runs at a 200 ps largest step stopped the solver in
   the detector's flip-flops in the first nanosecond. ngspice sets trtol to
   1 when the deck holds event-driven devices, and raising it with xtrtol
   to 3 or 7 stopped the solver the same way. The runs stay at 100 ps.

Settling runs shorter than the window
   Cut offline to a 192-cycle window, the tt settling run's response over
   the lock window read -11.4 ps against the 10 ps limit, and a 224-cycle
   window moved the ss_hot phase error from -8.96 to -13.5 ps. The runs
   keep their 272 cycles.

Tuning read before the amplitude control settles
   The oscillator's amplitude control rings for about 45 ns after start-up
   and then drifts by about 0.3 MHz in 10 ns, while the tuning runs of the
   model, loop and power benches read the frequency at 32 to 36 ns and the
   port's charge at 35 to 40 ns. Band 3 at +0.8 V at tt reads 3268.2 MHz
   and 2.43 pF there, against 3273.7 MHz and 2.38 pF at 72 to 80 ns (80 ns
   runs). The vco bench's records move the same way: band 2 at -0.8 V
   reads a divider input of 0.3286 V at 24 to 30 ns and 0.3230 V at 34 to
   40 ns, and its centre 3048.9 MHz against 3050.9. Starting the lines at
   the point does not shorten the runs (+2.6 MHz at 24 to 28 ns). The fix,
   longer records read after about 44 ns and the loop redrawn from the
   settled tuning, costs more CPU and is not made.

Kicked run split in four
   Dealing the noise estimate's 32 kicks into four runs side by side, each
   kick at its phase, left the impulse sensitivity within 0.3 % rms (noise
   bench at tt), but the last run's tail step came at 58 ns in place of
   about 130 ns, inside the amplitude control's ringing, and read 0.558
   MHz/mA settled against 0.039, with L(1 MHz) -109.6 dBc/Hz against
   -116.9. The figures it was set against came from a run of an earlier
   tree at another operating point, so the comparison is not clean. The
   split saved no time once the tail step is kept late, and the one run
   stays.

Detailed routing run twice
   After the first detailed routing of the logic, the stock repair finds one
   antenna violation on the D input of one read-data register, adds one
   diode and routes the whole block again: about 958 s of the flow's 4,301
   s of CPU. The net passes at global route with a 30-fold margin, so a
   margin on the global route's repair does not catch it. A placement
   density of 0.45 in place of 0.60 did not lower the first pass's
   violations. Open.

Divider input below 0.2 V with the transistor divider
   With the oscillator decks loaded by the transistor divider and cml2cmos
   and the top's 30 fF odiv wire, in place of the stand-in of the first
   cell, the least divider input at ss_hot is 0.191 V (band 0 at -0.8 V)
   against the bench's 0.2 V bound, and each oscillator run costs about 2.3
   times the CPU. The two loads are not separated, and the change is not in
   the tree.

Review of this cut
------------------

Held operating point without tests
   The merge of the held circuit's parts had no test. tests/test_operating.py
   now gives known answers for the instance nets, the held regulator, a node
   left out where no part keeps all its neighbours (in both orders of the
   parts), a part with no operating point, and an unreadable log.

Waveform files in the test cases
   The flow's activity tests read three value-change dumps from
   tests/cases. The dumps are now short strings inside tests/test_flow.py.

Deck store blind to signoff's start-up file
   The deck store's key held the run folder's and the home folder's
   .spiceinit but not signoff's, which ngspice reads through
   SPICE_USERINIT_DIR and which sets the printed digits and loads the kit's
   device models, so a change there would have reused results made without
   it. The key now holds that file too, less its source path, which names the
   project's root and moves in a fault's copy.

Flow built beside the sign-off
   Starting the logic's flow build beside the sign-off, so that the flow and
   power benches at the end of the specification's order would find it
   built, stretched the build from 22 to 52 minutes and slowed the first
   benches (spec phase 79 minutes against 76). In the next run the drawn
   pump's bench at ff_cold passed its 40-minute budget and CI failed. The
   flow is built by its bench again, and the pump bench's budget is 90
   minutes, as the IP's pump bench has.

Node voltages read twice
   The noise estimate had its own reader of 'print all'; it now uses the one
   in benches/operating.py, which fails on a log with no node voltage.
