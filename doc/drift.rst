Drift run
=========

The band search runs once, when the loop starts, and the committed band is
kept while the die warms or cools. The oscillator's bands move with
temperature, so a channel calibrated at -40 C near one end of its band can
leave the band's tuning span before 125 C, after which the loop rails and slips
cycles. The logic then drops lock and, with ``relock_en`` set, searches again
at the new temperature (see the sequencer in ``doc/logic.rst``). The drift run
checks that every channel of the range either keeps lock over a ramp from
-40 C to 125 C and back, or loses it and is relocked by a search that finds a
band. It runs outside CI, by ``make drift``.

Method
------

The run has two steps.

The first step fits the oscillator at three temperatures at typical process
and supply (``benches/drift.toml``, corners below) with the model bench's own
characterisation (``characterise.oscillator``): each band's frequency at five
differential controls from -0.8 to +0.8 V, with the divider's stand-in on the
oscillator's divider output and the real bandgap, bias and regulator feeding
it. That is 24 decks a corner, one ngspice thread each, two corners at a time.
Each corner writes ``oscillator_fit.json`` to its run folder. The figures are
from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda (V)
     - vddl (V)
     - Temperature (C)
     - Use
   * - tt_cold
     - tt
     - 1.8
     - 1.2
     - -40
     - calibration, one end of the ramp
   * - tt_room
     - tt
     - 1.8
     - 1.2
     - 27
     - check of the straight line only
   * - tt_hot
     - tt
     - 1.8
     - 1.2
     - 125
     - the other end of the ramp

The second step (``benches/drift.py ramp``) takes the oscillator at any
temperature as the straight line between the -40 C and 125 C fits, point by
point, and compares that line with the 27 C fit. It then works through the
logic's own rules, using the twin of the band search in
``benches/channels.py`` with the register block's reset values (half band step
55 counts, end reach 92 counts, ``ICP_TABLE`` 0x002FF017):

#. Every channel from 2925 to 3075 MHz in 0.1 MHz steps is searched at -40 C.
   Each band and count that the search can end on, over the phases of its
   count windows, is taken as committed, with its pump code.
#. The temperature is ramped from -40 C to 125 C and back in 1 C steps. Lock
   holds while the committed band reaches the channel with its control inside
   the usable span. The span is the fitted -0.8 to +0.8 V, narrowed where a
   line would leave 0.5 to 1.3 V around the lines' common mode (0.9 V unless
   given). The temperature where lock is lost is found to 0.01 C by bisection.
#. At that temperature a new search runs, and each setting that it can
   commit continues the ramp as a route of its own. A route ends without lock
   where the search fails or ends in a band that does not reach the channel,
   because the loop then rails without ever asserting lock.
#. For each band and each of its edges, the channel that lies nearest that
   edge after the calibration is followed in detail, with its least control
   margin over each leg of the ramp.

The ramp is quasi-static. The loop settles in about 6 us (the lock-time
budget), while the bands move by tenths of a MHz a degree, so even a ramp of
1 C/ms moves a band by about 1 kHz within one settling time. The loop therefore
sits at its settled control at every temperature, and a transient of the
sampled model would show only that. A loop railed 0.1 MHz beyond its band's
end slips its first cycle about N / 0.1 MHz (0.24 ms) later, and one break in
the lock detector's pattern drops lock at the reset LOCK_CFG, so the loss
comes within a fraction of a degree of the temperature found here. The run leaves out the loop's dynamics at
the slip and the relock, Kvco's change with temperature and its effect on
bandwidth and margin, the slow and fast corners, and supply changes.

``make drift`` records the netlists' checksums in
``build/drift/netlists.txt``, the fits' log in ``build/drift/fit.log`` and the
ramp in ``build/drift/result.txt``. It exits non-zero when a fit fails or any
route ends without lock.

Results
-------

The run of 2026-12-21 (``make drift``, 36.5 minutes wall on two cores, of
which 25 minutes for tt_cold, 22 for tt_hot and 14 for tt_room, with the
machine shared) used the netlists whose checksums are in
``build/drift/netlists.txt``. Every figure is from the schematic's oscillator
with the straight line between its fits, and the ramp is quasi-static.

.. list-table:: Band ends at the usable control span, common mode 0.9 V (MHz)
   :header-rows: 1

   * - Band
     - -40 C
     - 27 C
     - 125 C
   * - 0
     - 2772.1 to 2937.0
     - 2764.3 to 2930.8
     - 2746.2 to 2913.6
   * - 1
     - 2857.3 to 3037.1
     - 2849.1 to 3031.6
     - 2829.6 to 3013.1
   * - 2
     - 2952.2 to 3148.0
     - 2943.5 to 3144.4
     - 2922.5 to 3125.0
   * - 3
     - 3055.2 to 3269.3
     - 3046.4 to 3268.2
     - 3023.6 to 3248.1

The bands fall by 26 to 32 MHz at -0.8 V and by 21 to 24 MHz at +0.8 V from
-40 C to 125 C, and faster above 27 C than below it. The straight line lies
below the 27 C fit at every point, by at most 3.8, 4.4, 5.8 and 7.6 MHz in
bands 0 to 3. Each band's ends fall from each fitted temperature to the next,
so a channel's least margin lies at -40 C or 125 C, where the line is a fit,
as long as the ends fall monotonically between the fits. The line's miss
between them does not move the least margin.

At tt the search commits every channel of the range to band 1 or band 2, so
bands 0 and 3 have no channel near an edge.

.. list-table:: Channels nearest each band edge, common mode 0.9 V
   :header-rows: 1

   * - Band and edge
     - Channel (MHz)
     - Inside at -40 C (MHz)
     - Control at -40 C (V)
     - Least margin, up and down (mV)
     - Lock
   * - 1, top
     - 3012.6
     - 24.5
     - +0.506
     - 5 to +0.8 V, at 125 C
     - holds
   * - 1, bottom
     - 2925.0
     - 67.7
     - -0.234
     - 566 to -0.8 V, at -40 C
     - holds
   * - 2, top
     - 3075.0
     - 73.0
     - +0.132
     - 410 to +0.8 V, at 125 C
     - holds
   * - 2, bottom
     - 2999.1
     - 46.9
     - -0.445
     - 355 to -0.8 V, at -40 C
     - holds

Over the survey (1501 channels, 3148 search outcomes at -40 C) no channel
loses lock in either direction, and the printed figures are
``outcomes_slipped = 0``, ``outcomes_unlocked = 0``,
``edge_least_margin_mv = 4.8`` and ``line_miss_mhz = 7.613``. Lock holds at tt
with 0.5 MHz to spare: 3012.6 MHz sits 24.5 MHz inside band 1 after the
calibration, against the 30 MHz that the architecture's Loop and budgets
section asks of a channel, and band 1's top falls to 3013.1 MHz at 125 C.

Common mode off centre
----------------------

The common-mode loop is recorded in ``signoff/pending`` (pump_common_mode) as
settling the lines 15 to 65 mV above 0.9 V. The same fits were
ramped with ``benches/drift.py ramp ... --common V`` at those two values,
outside the make target (``build/drift/result_common_0.915.txt`` and
``build/drift/result_common_0.965.txt``).

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - Usable span (V)
     - Outcomes that lose lock
     - First loss
     - Outcomes left without lock
   * - 0.915
     - +-0.77
     - 27, channels 3010.0 to 3012.6 MHz
     - 107.30 C on 3012.6 MHz
     - none, every relock finds a band that holds the channel
   * - 0.965
     - +-0.67
     - 153, channels 2999.2 to 3012.6 MHz
     - 45.96 C on 3012.6 MHz
     - 3 (3006.6, 3006.7 and 3006.8 MHz)

At 0.965 V the relock of 3006.7 MHz at 80.53 C can end in band 1 again, the
band that it has just left. Band 1's centre is then 2929.8 MHz, 76.9 MHz
below the channel, but the long count reads the band one count high at some
window phases (126 against 125.0 edges), so the error is 54 units, inside the
half band step of 55, and the search keeps band 1. Band 1 reaches only
3006.70 MHz at +0.67 V there, so the loop rails, lock is never asserted, and no
further search follows. The sequencer stays in lock detection with lock low
until ``cal_force``, en, or a committed channel far from the band's centre
starts another search. The other outcomes of that search commit band 2, which
holds the channel to 125 C and back.

Slow corner
-----------

The two steps were also run once outside the make target, on a copy of
``benches/drift.toml`` whose corners are slow process at 1.71 V with the
resistors, capacitors and HBTs at wcs and vddl at 1.14 V, at -40 C and 125 C
(``signoff sim``, one ngspice thread a corner, 22 and 17 minutes). The
figures are from the schematic with the straight line between the two fits.
There the bands sit 100 to 125 MHz lower than at tt, and the search commits the range to
bands 2 and 3.

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - Outcomes that lose lock
     - First loss
     - Outcomes left without lock
   * - 0.9
     - 141, channels 2999.8 to 3012.6 MHz
     - 28.48 C on 3012.6 MHz
     - none, every relock commits band 3
   * - 0.965
     - 373, channels 2988.2 to 3012.6 MHz
     - -32.98 C on 3012.6 MHz
     - 161, on 128 channels from 2995.8 to 3012.6 MHz, where the relock
       search at -33 to 75 C ends in band 2 again

At 0.9 V, 3012.6 MHz sits only 9.1 MHz inside band 2 after the calibration
(band 2 reaches 3021.7 MHz at -40 C and 2999.8 MHz at 125 C), so the 30 MHz of
the architecture's Loop and budgets section is not met at this corner, and
the channels above 2999.8 MHz relock into band 3 on the way up. With the
common mode 65 mV high, the same miss of the search that is described above
at tt leaves lock low on 128 channels.
