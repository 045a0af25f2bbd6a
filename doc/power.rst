Power bench
===========

The bench ``power`` (``benches/power.py``) gives the power of the IP at the
typical corner in lock: the whole transistor IP for 48 ns (six reference cycles) on the loop bench's
fractional channel, each block's supply current read through a 0 V source in
series with its supply pin, plus the power of the routed logic from OpenSTA at
the typical library (``flow/power.py``). It prints ``total_mw``, the row of
the specification's power limit (90 mW), and each block's share.

Measurement
-----------

1. Band, pump code and reference path as the loop bench finds them: the band
   centres and the fit of the band nearest the channel with the divider's
   stand-in as load, the pump currents and filter, the pump code from the
   project's rule, and the delay from the reference source to the detector.
2. Divider edges. The whole IP runs for 16 ns without the reference at the
   fit's control for the channel, which gives the divider's first two edges.
3. Settling run. The whole IP runs in closed loop for 80 ns from the fit's
   control, with the reference's first edge on the divider's first edge and
   its second edge on the divider's second. The run gives three things: the
   oscillator's cycle frequency from 56 ns on against the band's fit at the
   control of the same cycle, the path delay of the first reference edge and
   of the later ones, and the counts from the second divider edge on, which
   place the modulator's sequence and give its mean phase.
4. Power run. The lines start at the fit's control for the channel less that
   frequency offset, the lock point. The reference's first edge meets the
   divider's first edge and its second meets the divider's second edge at the
   locked phase. The window starts five reference cycles after the second
   divider edge and lasts 48 ns, six reference cycles; over the last CI's own
   tt record 48 ns reads 61.086 mW against 61.060 mW over 100 ns. The lock check and the averages are taken
   over it.
5. The logic's power: ``flow/power.py`` runs in a folder of the run's own,
   after the power run, on the shared flow build (see below).

Every run of steps 2 to 4 is the loop bench's transistor deck (modulator in
d_cosim on channel 24 + 1677722 / 2^24, 3012.5 MHz; output buffer into
100 ohm; bandgap, bias and regulator on transistors) with the senses added and
the reference source replaced. Its operating point is seeded from the held
circuit without the senses (``benches/operating.py``), with both detector
flip-flops reset and the lines held at the run's start. Every simulation runs on
one core.

Start in lock
-------------

A fractional-N loop does not lock at zero timing error less the modulator's
phase. The modulator's phase, the running sum of each count's excess over the
channel's ratio from the second divider edge, has a mean that depends on
where the sequence stands at that edge. In lock the pump's charge balances
over the loop's time constant, so the timing error averages zero and the
error less the modulator's phase settles at minus that mean. For the
bench's channel the modulator's sequence at the second divider edge has a
mean phase of -0.400 oscillator cycles (-132.8 ps), so the locked phase is
+132.8 ps.

The mean is read from the modulator's sequence (``spectrum.mash111``, the
RTL's arithmetic without dither, which matched the Icarus bench of
``mash111`` over 5900 cycles on this channel) at every place within the
first 512 cycles where the run's counts match it, over 2048 cycles (16 us,
far longer than the loop's response). Every matching place must give the
same mean within 2 ps, and counts that match no place fail the bench.

The divider's first edge comes from its own start while the tank still grows,
so its first interval is no modulator count (25.7 oscillator cycles at tt,
560 ps longer than a reference period). A reference of constant period that
meets the second divider edge therefore meets the first 560 ps late, and that
pulse lands on the filter before the first count. The bench's reference has
its first period stretched instead: its first edge meets the first divider
edge, and every later edge comes one reference period after the one before.

The first reference edge leaves the receiver from rest and reaches the
detector 23 ps later than the later edges at tt, so the bench places the
first edge with the first edge's delay and the others with the mean delay of
the later edges, both measured in the settling run. The lines at the lock
point run the oscillator slower than the settling run's start did, so the
divider's first interval is lengthened in proportion before the second edge
is placed.

Lock check
----------

The detector's timing error (divider edge less reference edge) of each cycle
whose divider edge lies in the window, less the modulator's own phase and
taken about the locked phase, must stay within 50 ps, with no slip of more
than half a reference period and every count within the modulator's 21 to 28.
50 ps over 12 cycles holds the oscillator within about 0.05 % (1.6 MHz) of
the channel on average over the window. The loop's 2 MHz bandwidth corrects
little in 48 ns, so a start off the lock point shows as a drift, and a bench
that fails the check gives no figure. The bench prints the largest deviation
from the locked phase in the window as ``lock_deviation_ps``.

Shared flow build
-----------------

The flow bench and the power bench both read the routed logic, and one
sign-off may run them at the same time. Both take ``build/flow.lock`` before
they use it. The first takes the lock alone and builds the flow unless every
result (``6_final.odb``, ``6_final.spef``, ``6_final.v``) exists and the
build's stamp (``sources.sha256`` beside the results) holds the SHA-256 of
every source listed in ``flow/config.mk`` and every file in ``flow/`` as they
are now. It then keeps a shared lock while it reads. A second caller waits
for the build and finds it up to date, and a rebuild waits until every reader
has finished. The stamp holds the digests taken before the build started, and
a build during which a source changed, or that leaves a result missing,
fails and writes no stamp. File times cannot serve here, because a source
edited while the flow runs is newer than the synthesis that read it but older
than the results.

Shares
------

.. list-table::
   :header-rows: 1

   * - Share
     - Senses
     - Counted as
   * - bandgap, bias, outbuf, divider (``mmd``), refrx, pfd, pump (``cpump``),
       filter (``lpf``)
     - the block's vdda pin
     - vdda times the current
   * - vco
     - the vco's vdda pin, the vco's and the coil's vreg pins
     - vdda times the sum, because the core's current comes from vdda through
       the regulator
   * - regulator
     - the regulator's vdda pin
     - vdda times its current less the vreg currents, its quiescent share
   * - cml2cmos
     - its vdda and vddl pins
     - each supply times its current
   * - logic
     - none
     - ``logic_power_mw`` from OpenSTA on the routed netlist

The bias share holds the reference currents that it sources into the other
blocks. A share below -0.01 mW fails the bench, because a block cannot return
power and such a figure means a sense the wrong way round. A top instance with
no share fails as well, so a new block is never left out of the total.

Not counted: the bench's own drivers, which are kit cells on vddl outside the
IP (the inverters that hold the static inputs, the reference's two inverters
and the four buffers on p, which stand for the logic's outputs). The power
into the 100 ohm load comes from vdda through the output buffer and is in its
share.

Results
-------

Run: ``signoff sim`` of bench ``power`` at tt with the bench's entry added to
a copy of the configuration, every block from its schematic (the pump as
``circuits/cpump.sp``, not the drawn layout). The bench took 2054 s: 1590 s
of simulation, of which the 160 ns power run took 796 s, and 464 s waiting
for a flow build that another process had started under the shared lock.

The settling run read the whole IP +4.37 MHz from the band's fit, so the
lines started at -0.3049 V. The reference path was 500 ps for the first edge
and 477 ps for the later ones. The counts from the second divider edge
(24 24 23 26 22 26 23 25) placed the modulator's sequence with a mean phase of
-132.7 ps.

In the power run the error less the modulator's phase was +1 ps from the
locked phase at the second divider edge and rose to +25 to +36 ps over the
next two cycles, while the oscillator's amplitude settled and its frequency
ran 1 to 4 MHz slow. It then stayed between +27 and +37 ps over the window
(50.81 to 150.81 ns) with no drift, so ``lock_deviation_ps`` is 37.5 against
50. The residue decays on the filter zero's time constant (R1 C1, about
0.9 us), which is far longer than the run.

The table is the power bench in the CI of 396c4cb, with the detector's
reset delay stage, the pump's replica return and its 75 fF shift capacitors;
there the lock deviation was 36.77 ps. The CI of bbadb10, before the shift
capacitors changed, gave the same shares to 0.01 mW. The two paragraphs above describe the earlier run named there.

.. list-table:: Power at tt, transistors (schematic), logic from OpenSTA
   :header-rows: 1

   * - Share
     - Run (mW)
     - Plan (mW)
   * - bandgap, bias, regulator quiescent
     - 0.19 + 1.53 + 0.25 = 1.96
     - 1.2
   * - vco, core and followers
     - 12.20
     - 10.8
   * - divider
     - 7.23
     - 9.0
   * - refrx, pfd, pump
     - 1.17 + 6.29 + 2.30 = 9.76
     - 6.7
   * - cml2cmos
     - 0.23 (all from vddl; its vdda pin draws none)
     - 0.9
   * - outbuf into 100 ohm
     - 23.74
     - 22.5
   * - filter
     - 0.03
     - none
   * - analog in all
     - 55.14
     - 51.1
   * - logic, OpenSTA on the routed netlist, typical library
     - 9.05
     - 1.2
   * - ``total_mw``
     - 64.19
     - 52.3 against 90

The bias share is 1.53 mW against 0.3 mA (0.54 mW) in the plan's block
table, because it holds the reference currents that it sources into the other
blocks. The logic's share is 7.5 times its budget. The routed netlist of
that logic figure was synthesised 3.5 minutes before an edit of
``rtl/pump_code.sv`` whose file time still fell before the build's results,
which the flow's file-time check could not see. Builds are now matched to
their sources by digest. A build from the edited sources, made under the
shared lock on one core (1977 s), gave the same 9.1071 mW from the same
759 flops.

An earlier run placed the reference at zero error less the modulator's phase
on the second divider edge and judged lock about zero. It started 112 ps
from the locked phase, and the lock check read 141 ps at the window's end,
though the loop had settled to within 8 ps of the locked phase by then.
