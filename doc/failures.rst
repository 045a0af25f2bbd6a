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
   regulator, the deck had no operating point. The loop decks start vreg at
   1.4 V by an initial condition, and it settles to 1.398 V within 10 ns.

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
   At slow process, -40 C and 1.71 V the divider stops: the clock gates sit
   near 0.66 V where the clock pairs need 0.79 V. A rebias at vdda - 0.7 V
   with per-cell level shifts passed the divider bench at that crossing and at
   ff_cold outside the tree, but is not in the tree yet. This is open.

Detector and pump
-----------------

Minimum pulse
   The first detector gave 218 ps at tt. Faster AND and reset stages and a
   0.25 V latch swing give 171 ps at tt. The pulse follows the rppd times
   cap_cmim product, so it runs 127 to 222 ps over corners against the
   plan's 150 to 200 ps. This is open.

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
