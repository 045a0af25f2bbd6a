Design review
=============

The plan was reviewed twice before circuit work by reviewers who read only
the specification and the plan. Each finding is a failing case worked through
the plan with the kit's model cards and the plan's numbers. The first review's
fixes are part of the plan (findings R1 to R10). The second review's cases
(S1 to S6) were taken up with the first closed loop. A case is marked built
when its covering test or run exists and runs in CI, and pending when it
stands in signoff/pending.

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
     - logic bench with the count window swept, model lock_us (pending)
   * - R2
     - Icp = vbg/R cancels R in the loop gain but not in R1 C1. With the RC
       product at 1.235 (ss_hot) and the plan's gain spread the margin falls
       to 58 degrees and the bandwidth to 1.485 MHz.
     - blocks bandwidth and margin rows
     - Loop gain centred at 0.91 of the design and held to +-12 %: staggered
       varactor offsets for +-6 % Kvco in band, and icp[2:0] chosen from the
       measured band frequency and N.
     - vco kvco_spread_pct (built; 13 to 16 %, over the 6 % budget); icp
       from the count and the model rows over 64 channels (pending)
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
       boundary (built); logic bench writes with en low (pending)
   * - R7
     - The RC shift at ss_hot slows the tail pole, and en to lock takes 10.0
       to 10.4 us.
     - blocks lock_time
     - Fast-lock for 2 us, 1 us supply wait, 4-cycle trial waits.
     - model lock_us at ss_hot (pending)
   * - R8
     - A channel calibrated at -40 C in the top quarter of its band drifts
       past the band's top by 125 C.
     - probable loss of lock in use
     - Channels at least 30 MHz inside their band, the coil's metal
       temperature coefficient in its model.
     - coil model with its metal temperature coefficient (built); f(T) at
       fixed code and the drift run (pending)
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
     - model with line limits (built); divider restart, sequencer and a
       fast-lock transient on transistors (pending)
   * - S4
     - A channel just past a band end leaves the loop railed 333 ppm off,
       with slips too rare to drop lock.
     - lock high off frequency
     - Search again when the committed channel is far from the band's
       measured centre, and hold lock low after a slip until a new search
       and acquisition complete.
     - logic bench (pending)
   * - S5
     - With 66 MHz of overlap a channel midway between two band centres is
       only 33 MHz inside either band, and a 23 MHz count cannot choose
       within 3 MHz.
     - drift margin lost
     - Overlap of at least 107 MHz at every corner, or a finer count.
     - vco overlap_mhz (built; 71 MHz at ss_hot, still open and listed);
       logic bench band edges (pending)
   * - S6
     - A short trial one band off can need two moves after the long count,
       which takes lock past 10 us.
     - blocks lock_time
     - Move by the long-count error rounded to whole bands, then recount
       once; budget 2.7 us for the search.
     - logic bench and model lock_us over swept count phases (pending)
