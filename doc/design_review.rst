Design review
=============

The plan was reviewed twice before circuit work by reviewers who read only
the specification and the plan. Each finding is a failing case worked through
the plan with the kit's model cards and the plan's numbers. The first review's
fixes are part of the plan (findings R1 to R10). The second review's cases
(S1 to S6) were taken up with the first closed loop, and the reviews of
that loop (L1 to L15) and of the revised plan (P1 to P5) with the second.
A case is marked built when its covering test or run exists and runs in CI,
and pending when it stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 32-cycle count of divider edges is worth 94 MHz against a 105 MHz
       band step, so 10 to 19 % of searches over the 64 channels end one
       band off.
     - blocks lock
     - Two short trials, then one 128-cycle count compared exactly (count
       times Nint against 128 N) with one move toward the target.
     - logic bench with the count window swept (built); model lock_us
       (built; 9.416 us at tt and 9.392 us at ss_hot, ff_cold pending)
   * - R2
     - Icp = vbg/R cancels R in the loop gain but not in R1 C1. With the RC
       product at 1.235 (ss_hot) and the plan's gain spread the margin falls
       to 58 degrees and the bandwidth to 1.485 MHz.
     - blocks bandwidth and margin rows
     - Loop gain centred at 0.91 of the design and held to +-12 %: staggered
       varactor offsets for +-6 % Kvco in band, and icp[2:0] chosen from the
       measured band frequency and N.
     - vco kvco_spread_pct (built; 16.9 to 18.7 %, over the 6 % budget);
       icp from the count in the logic and model/code.py (built); the model
       rows over 64 channels (built; met at tt and ss_hot, ff_cold pending)
   * - R3
     - Overlap designed at 25 % at tt shrinks to 14 % at ss_hot because the
       step-to-span ratio scales with cap_cmim over varactor oxide.
     - blocks band_overlap
     - Bands of at least 165 MHz with 40 % overlap at tt.
     - vco overlap_pct at every corner (built)
   * - R4
     - Follower outputs at vreg - Vbe (0.61 V at ff_cold) DC-coupled into
       npn pairs put their emitters below ground.
     - blocks divider and output
     - AC coupling by cap_cmim, rebias by rppd to about 1.3 V at each load.
     - vco and outbuf benches at ff_cold with the real loads (built)
   * - R5
     - vreg 1.50 V leaves 0.21 V at 1.71 V, so the pass device is in triode
       and rejection at 1 MHz collapses.
     - costs supply_rejection margin
     - vreg 1.40 V with at least 0.3 V of headroom at ss_hot.
     - ldo psrr_db and dropout_v at ss_hot (built)
   * - R6
     - One load toggle for NINT and NFRAC: two writes with en low leave the
       reset ratio, and lock asserts at the wrong frequency.
     - wrong frequency with lock asserted
     - NFRAC commits both into a shadow, a level request held until clk_div
       acknowledges, both parts loaded on one clk_div edge.
     - modulator tests for a load with clk_div stopped and across an integer
       boundary, logic bench writes with en low (built)
   * - R7
     - The RC shift at ss_hot slows the tail pole, and en to lock takes 10.0
       to 10.4 us.
     - blocks lock_time
     - Fast-lock for 2 us, 1 us supply wait, 4-cycle trial waits.
     - model lock_us at ss_hot (built; 9.392 us, model bench, signoff sim)
   * - R8
     - A channel calibrated at -40 C in the top quarter of its band drifts
       past the band's top by 125 C.
     - probable loss of lock in use
     - Channels at least 30 MHz inside their band, the coil's metal
       temperature coefficient in its model.
     - coil model with its metal temperature coefficient (built); the drift
       run, make drift, outside CI (built; at tt every channel holds or
       relocks, 3012.6 MHz with 5 mV of control left at 125 C; with the
       common mode 65 mV high or at slow process, channels slip and some
       relock into the band they lost, listed as drift_relock and
       drift_corners)
   * - R9
     - The loop bench with its block benches and model exceeds 30 minutes a
       run.
     - verification gap
     - Transistor part budgeted at 15 minutes, ``minutes`` set on the bench,
       durations recorded, two-run form where the budget is missed.
     - loop bench durations in its run folder (built); the whole transistor
       run is about 400 minutes, so the two-run form stands in
   * - R10
     - p[3:0] launched on clk_div may not settle before the divider's first
       read at ratios 20 to 23.
     - verification gap
     - p settled with 0.5 ns of margin at ratio 20.
     - divider bench p_margin_ns (built)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The RMS of a whole phase-step response is only about 15 % of the
       step, so a model that predicts no error, or twice the loop gain,
       passes a 20 % bound taken as a share of the step.
     - model agreement row is blind
     - The RMS difference is divided by the RMS of the transistor
       trajectory over the same window, each averaged over 8 cycles. This is
       stricter than the specification's share of the step.
     - test that a model with twice the loop gain scores above 20 % (built)
   * - S2
     - Common-mode charge of the minimum pulses ripples both control lines
       together, and unequal varactor gains turn it into a spur that a
       differential-only spur figure does not count.
     - reference spur under-counted
     - The pump bench adds common-mode ripple times the oscillator's measured
       common-mode gain, at both ends of the control range. Each line has
       capacitance to ground.
     - pump ref_spur_dbc (built)
   * - S3
     - Fast-lock from an arbitrary divider phase asks for more control
       voltage and common-mode charge than the pump and filter have.
     - lock time may rest on an impossible response
     - Restart the divider aligned to refclk at preset release, limits of
       the control lines in the model, one fast-lock acquisition on
       transistors.
     - model with line limits, sequencer (built); divider restart at the
       analog top and a fast-lock transient on transistors (pending)
   * - S4
     - A channel just past a band end leaves the loop railed 333 ppm off,
       with slips too rare to drop lock.
     - lock high off frequency
     - Search again when the committed channel is far from the band's
       measured centre, and hold lock low after a slip until a new search
       and acquisition complete.
     - logic bench relock cases (built)
   * - S5
     - With 66 MHz of overlap a channel midway between two band centres is
       only 33 MHz inside either band, and a 23 MHz count cannot choose
       within 3 MHz.
     - drift margin lost
     - Overlap of at least 107 MHz at every corner, or a finer count.
     - vco overlap_pct (built; the MHz figure is listed as band_margin);
       logic bench band edges (built)
   * - S6
     - A short trial one band off can need two moves after the long count,
       which takes lock past 10 us.
     - blocks lock_time
     - Move by the long-count error rounded to whole bands, then recount
       once; budget 2.7 us for the search.
     - logic bench over swept count phases (built); model lock_us
       (built; at most 9.416 us at tt and ss_hot)

Review of the first closed loop
-------------------------------

The first closed loop was reviewed as built: its netlists, benches, model and
measurement code were read and the model was run on the drawn values.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On an AVX-512 host the unbounded log-space filter fit overflows to
       r3 = inf and raises ValueError instead of SimulationError, so the
       tests fail and sign-off never starts.
     - blocks CI
     - The fit's parameters are bounded, and every failed or non-finite fit
       raises SimulationError.
     - built: bounded fit in benches/characterise.py, with tests of a failed and a non-finite fit
   * - L2
     - With the oscillator's control port (2.7 pF a line) as C3 the drawn
       filter gives 57.5 to 59.9 degrees at tt, and at ss_hot no code meets
       both rows in bands 2 and 3. The common gain window is 0.86 to 0.94
       of the design against 13 to 16 % of Kvco spread in a band.
     - blocks bandwidth and margin rows
     - Filter, pump centre current and a 4-bit code of about 4 % redesigned
       together, the code chosen from the long count, the channel's offset
       and N.
     - built in the model (doc/loop_window.rst: 1.78 to 2.07 MHz and at least 63.3 degrees over the window); the model bench's rows are met at tt and ss_hot (1.58 to 1.91 MHz, at least 64.5 degrees), ff_cold pending
   * - L3
     - The settling run and the filter fit leave out C3 (0.15 pF of wire
       instead of about 2.9 pF), so the extra pole sits near 220 MHz. The
       stand-in is fitted over +-0.2 V only and its divider delay is not
       fitted.
     - verification gap under the lock and model rows
     - The control-port impedance is measured at the corner and carried by
       the stand-in and the filter fit; five tuning points over +-0.8 V and
       the divider delay are fitted, and a control outside the fitted span
       fails the run.
     - built in benches/characterise.py and the settling run, run by the loop bench at every corner
   * - L4
     - The model's pump is ideal, with no mismatch, no sense-load offset and
       no common-mode state, and the drawn-filter constructor treats C2 and
       C3 as floating.
     - blocks model_agreement and frac_spur
     - The model's pump is built from the measured up and down currents,
       lead and lag intercept and the reset pulse, with a common-mode
       state; the drawn filter has its own constructor with a known-answer
       test.
     - built: model.pump.measured, the common-mode state, Filter.from_drawn per line with a known-answer test; model_agreement pending (the model settles +4.1, -8.9 and -1.5 ps from the settling run at tt, ss_hot and ff_cold, with lags of 0, 1 and 2; a ten-point charge curve gave 0.7 ps at tt but a one-cycle lead)
   * - L5
     - The agreement figure is mostly the modulator's start-up, which peaks
       above the step.
     - agreement figure without meaning
     - Modulator running before the step, window fixed at 256 cycles, the
       same-sequence run without the step subtracted from both.
     - built in benches/loop.py with tests; agreement 3.8, 6.5 and 12.6 % at tt, ss_hot and ff_cold; model_agreement pending on the offset and lag checks
   * - L6
     - The ten transistor cycles stop before the channel load, so every
       compared count is 24; a divider that stops after one edge also
       passes.
     - verification gap in the two-run form
     - Start with the channel loaded at the fractional channel's control;
       at least ten counts with two ratios, eight sign-checked cycles and a
       falling error.
     - built in benches/loop.py with tests of too few edges and small errors; at every corner ten counts with no error, two ratios and more, ten or eleven sign-checked cycles, error falling
   * - L7
     - The top varactor tap divides vdda, so vdda pushes the frequency by
       -10.9 MHz/V past the regulator.
     - costs supply rejection
     - Every tap from vreg or a vbg/R current; pushing from vdda through
       the real regulator printed.
     - built: pushing_mhz_per_v in the vco bench at every corner
   * - L8
     - At ss_hot band 3 swings 0.125 V at the divider input against 0.2 V.
     - costs divider margin and noise
     - Tank loss found and mended; the divider-input amplitude is a bounded
       figure.
     - built: amplitude control, divider_amplitude_v bounded at 0.2 V in the vco bench; 0.206 V at ss_hot is listed as divider_amplitude_margin
   * - L9
     - The pump bench's ff_cold figure came from a run out of lock, and its
       reference currents from F-source copies.
     - verification gap under ref_spur
     - Runs that start off preset or leave 0.5 to 1.3 V fail; ripple is
       measured after the common mode settles; the bias block feeds the pump.
     - built: pump bench checks its preset, the 0.5 to 1.3 V range and the common mode's settling, with the bias block feeding the pump
   * - L10
     - Ideal vreg and vbg sources feed the oscillator in rows called
       transistors, and no enable transient has run.
     - verification gap under the range, swing and spur rows
     - The real bandgap and regulator feed the oscillator in those benches;
       one enable transient at each corner.
     - built for the vco, outbuf and pump benches; the enable run into the tank is pending (oscillator_startup_run)
   * - L11
     - Thin-oxide switches in cpump and lpf hold 1.39 V across the oxide at
       ff_cold.
     - reliability
     - Gates driven from a level near 1.2 V.
     - built: oxide_v in the pump bench, the vco bench's thin-oxide maximum, an operating point of lpf at ff_cold (1.30 V)
   * - L12
     - Tails starve at slow process, -40 C and 1.71 V, and the divider stops.
     - blocks the crossings
     - Mended in the tree.
     - built in cpump, refrx, cml2cmos and mmd; the crossings run is pending (crossings_run)
   * - L13
     - Figures are given when a check could not run (planned Kvco fallback,
       unbounded time reversals, transient operating-point fallbacks).
     - verification gap
     - Each of these fails.
     - built: each path fails, with tests; the pump bench's planned-Kvco fallback is gone
   * - L14
     - lock_corners has no figure at ss_hot and ff_cold: no transient
       operating point.
     - blocks lock_corners
     - Decks start from the IP's power-up state.
     - built: every whole-IP deck starts from a held operating point (benches/operating.py) with the detector reset, or from initial conditions on every node where the whole IP has none; lock_corners -22.6, -7.4 and +22.1 ps at tt, ss_hot and ff_cold (loop bench, signoff sim)
   * - L15
     - Fast-lock moves the crossover to 2.2 to 2.5 MHz with R3 C3 fixed,
       about 54 degrees.
     - costs lock-time margin
     - Switch the extra pole with fl, or show the lock time with that margin.
     - built in the model: fast-lock shorts half of R3 too (60.4 to 63.2 degrees); lock_time 9.416 us at tt and 9.392 us at ss_hot, ff_cold pending

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The search with its move and recount takes 2.69 us, settling 5.6 to
       6.0 us, and the lock count was not budgeted: 9.3 us before the count.
     - blocks lock_time
     - 2.7 us for the search and 0.5 us for the lock count; no larger C1.
     - lock_time built (at most 9.416 us at tt and ss_hot); sense_load pending; TIMING's fast-lock time resets to 4 us
   * - P2
     - A Kvco from a second long count is known only within +-20 to +-27 %.
     - blocks that path of the code choice
     - Dropped; the code comes from COUNT, the channel's offset and N.
     - built: model/code.py and rtl/pump_code.sv, tested on shared vectors
   * - P3
     - A one-cycle shift or a small settled offset barely moves the
       agreement figure, and its verdict depends on the run's length.
     - verification gap under model_agreement
     - Fixed 256-cycle window, settled offset within 3 ps and zero-lag
       alignment checked apart.
     - built in benches/loop.py with tests; no corner passes the offset and lag checks yet, so the figure is pending
   * - P4
     - A channel change across the band keeps the old pump code, and the
       gain moves 12 to 14 %.
     - blocks the bandwidth and margin rows in use
     - The code is chosen again on every committed channel, on its load
       edge.
     - built: the logic bench's band-end case with a new pump code; the model bench chooses the code for every channel's outcome (built)
   * - P5
     - Three bits cannot give steps under 6.7 %, and the model's margin
       left out the detector's sampling delay (2.7 to 3.5 degrees).
     - costs the window
     - A 4-bit code of about 4 % steps; the sampling delay in the model's
       open loop.
     - built: 4-bit pump scale (3.56 % mean step at tt, pump bench) and the sampled loop in the model's margin

Review of the loop with its logic, model and drawn pump
-------------------------------------------------------

The third landing was reviewed as built, one subject at a time (the pump
and the fractional spur, the lock rows and agreement, the logic and its
flow, the tree and its documents), with the project's model run on changed
copies and a clean-clone CI run on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Each pulse sinks Icp from one line, so the common-mode charge a cycle
       follows the magnitude of the detector's error and rectifies the
       modulator's noise; the oscillator's common-mode gain turns it into a
       -22.48 dBc tone at 248 kHz on 3000.244 MHz at tt.
     - blocks frac_spur
     - A pump whose common-mode charge does not follow the error, chosen on
       the model over the 64 channels and eight samples before it is drawn.
     - built: the pump's common-mode return and the model bench's
       common-mode curve; pending: frac_spur (spurs bench outside CI)
   * - T2
     - The detector's outputs reach 0.135 V of their 0.344 V swing in a
       minimum pulse, so the charge gain within 50 ps of lock is 1.26 to
       1.34 times the held current, which alone gives about -31 dBc.
     - blocks frac_spur, bends the loop gain
     - Steer the pump fully within the minimum pulse, or keep the detector
       off the bend; the pump bench prints the charge curve.
     - built: the reset after the outputs settle, a gate for each tail side,
       and the model bench's charge curve at every corner
   * - T3
     - The bandwidth and margin rows use the held current, while the gain
       averaged over the modulator's errors is 1.11 to 1.19 times that.
     - bandwidth_max may be wrong, phase margin smaller
     - Rows from the measured incremental gain at each channel, the worse of
       that and the held-current figure printed.
     - built: the model bench's rows are the worst of the held current, the
       averaged gain and the gain at the curve's zero
   * - T4
     - The lock-time harness restarts the divider aligned to refclk, which
       the analog top cannot do; free-running, the model's control reaches
       its ideal clamp in 122 of 192 starts.
     - the lock_time row's evidence
     - A harness that makes the IP's start, or a divider restart port.
     - pending: divider_restart, logic_enables
   * - T5
     - A search can keep a band that cannot reach the channel, and nothing
       times the acquisition; a late oscillator latches cal_fail.
     - blocks lock in use
     - An acquisition timeout with a long count, a move and a new search;
       START retries.
     - pending: drift_relock
   * - T6
     - Enable to an oscillating tank has never run, so the supply wait is a
       guess.
     - the lock_time row's evidence
     - An enable run into the real oscillator and divider at each corner,
       booked in lock_us.
     - pending: oscillator_startup_run
   * - T7
     - The ten transistor cycles open at +718 ps at tt from the divider's
       partial first count, the tank starts from DC, the falling check is
       weak and every checked error is positive.
     - the two-run form under lock_typical and lock_corners
     - A saved state of the whole IP with the lines held, the reference at
       the locked phase, checks against the model's decay from the same
       start with both signs of deviation.
     - pending: transistor_first_count, transistor_start_edge,
       transistor_saved_state (the saved-state start is not in the tree:
       it fails its model check by 77.8 ps at tt)
   * - T8
     - The settling run's stand-in oscillator and the model hold different
       tuning laws and pump slopes, so the lags of 1 and 2 cycles at ss_hot
       and ff_cold are a gain difference.
     - blocks model_agreement
     - One tuning law, the measured charge curve, the leak measured at the
       corner.
     - pending: model_agreement
   * - T9
     - spice.run restored kept deck results across benches and fault runs
       from build/deck_store.
     - every figure a kept deck served
     - The store is removed. Each bench simulates what it measures, sizes
       its pool to a share of the cores, and every ngspice run holds one of
       the machine's slots, one a core.
     - built: tests/test_spice_runner.py; each bench's wall and CPU time in
       its run folder, printed by .ci/run (benches/bench_time.py, with
       tests)
   * - T10
     - The event model runs about 4,500 reference cycles a second, so the
       spurs bench takes about twenty minutes a run and stays out of CI.
     - keeps frac_spur out of CI
     - A sampled model in closed form each cycle, vectorised over channels,
       with the event model kept as the reference.
     - built: model/fast.py, checked against the event model in
       tests/test_model_fast.py (within 0.1 ps on steps, 0.5 dB on a spur);
       the model bench prints model_cycles_per_s. Pending: the spurs row in
       CI (frac_spur), and the rate is 30 to 77 times the event model's,
       not 100
   * - T11
     - The oscillator is measured by two deck sets and lock_us comes from a
       second loop model under tests/, with three readers of the
       parameters file.
     - the range, bandwidth and lock_time rows can disagree unseen
     - One oscillator deck set, one loop model and one reader in model/.
     - built: one reader (model/parameters.py), the logic harness and the
       lock-time runs import model/. Pending: one_oscillator and one_model
       (the lock-time runs use model/acquisition.py, not the fast model)
   * - T12
     - The README's opening and the datasheet say more than the runs show.
     - what a user takes the IP to be
     - Each claim and figure from a named run.
     - pending: documents_runs
   * - T13
     - With the measured charge curve and common-mode state the model never
       held 1 ppm near 3000 MHz, and gave 2.98 MHz at the curve's zero.
     - blocks lock_time, bandwidth_max
     - Settled detector outputs, a gate a tail side, a common-mode return.
     - model bench; pending: lock_time
   * - T14
     - The drawn pump's gain at lock stood 13 % above its slope 1 ns out.
     - lock_time with the drawn pump
     - Tails apart on short tracks, 75 fF shift capacitors.
     - pump_curve row in signoff/cpump.toml

Review of the plan as revised after the third landing
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A one-sided bleed of 0.1 Icp raises the lines' average sink from
       about 25 uA to about 80 uA (340 uA in fast-lock) against about 15 uA
       a line of feedback, which the model's linear feedback cannot show.
     - blocks the control range and the spur rows
     - The model's feedback carries its measured current limit, each
       candidate reports its common-mode current.
     - pending: pump_common_mode
   * - U2
     - With the supply wait measured, the lock-time budget reaches 10.3 us.
     - blocks lock_time
     - End the wait on the divider's first edges from a running tank.
     - pending: oscillator_startup_run
   * - U3
     - A tone that just meets -40 dBc moves the frequency by 1.5 to 2.6 ppm
       over the 1 us window, which breaks lock's 1 ppm.
     - blocks lock on a real part
     - Choose the pump's remedy against -50 dBc, run lock_us on the eight
       samples.
     - pending: frac_spur, lock_time_mismatch
   * - U4
     - With a designed offset the charge curve, the sign checks and the
       3 ps offset check as first written pass only by luck.
     - blocks model_agreement and the two-run form
     - Curve over the offset plus and minus the modulator's span, sign
       checks on each cycle's deviation from the predicted locked error, the
       model given the measured bleed and Icp.
     - pending: pump_linearity, transistor_saved_state
   * - U5
     - Eight spur samples do not fit: signoff reruns the whole bench once a
       sample, and block simulation is most of a spurs run.
     - keeps frac_spur out of CI
     - A spurs bench that measures only what the spur needs, each run's
       cost counted.
     - built: each bench's wall and CPU time printed by .ci/run; a pump
       mismatch sample simulates only what ref_spur_dbc needs. Pending:
       the spurs bench in CI (frac_spur)
