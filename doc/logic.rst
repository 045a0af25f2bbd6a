Logic
=====

The logic of invar-spur is synthesisable SystemVerilog under ``rtl/`` on the
sg13g2 standard cells at 1.2 V. The top ``invar_spur_logic`` holds the start-up
sequencer, the band search, the pump code, the channel load, lock detection,
the register block and the MASH 1-1-1 modulator. Everything runs on refclk
except the modulator, the divider edge counter and the toggle of lock
detection, which run on clk_div.

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - ``sequencer``
     - refclk
     - start-up and recovery sequence, the analog enables, pre, fl and icp
   * - ``band_search``
     - refclk
     - two short trials and a long count on band[1:0]
   * - ``edge_counter``
     - clk_div to refclk
     - free-running count of divider edges, crossed in Gray code
   * - ``pump_code``
     - refclk
     - icp[3:0] from the long count, the channel and ICP_TABLE
   * - ``channel_load``
     - refclk
     - held level request that loads a committed channel into the modulator
   * - ``lock_detect``
     - clk_div and refclk
     - toggled copy of clk_div sampled on the falling edge of refclk
   * - ``regs``
     - refclk
     - registers 0 to 7
   * - ``mash111``
     - clk_div
     - pipelined modulator, p[3:0]
   * - ``synchroniser``
     - either
     - two-flop synchroniser for every crossing

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - refclk
     - in
     - 125 MHz reference
   * - clk_div
     - in
     - divided clock from cml2cmos, shortest period 6.5 ns
   * - rst_n
     - in
     - asynchronous reset, low active
   * - en
     - in
     - starts the sequence; low powers the analog blocks down (synchronised inside)
   * - reg_addr[3:0], reg_wdata[31:0], reg_we
     - in
     - register write, sampled on refclk
   * - reg_rdata[31:0]
     - out
     - register selected by reg_addr, one refclk cycle later
   * - supply_en
     - out
     - bandgap and regulator
   * - oscillator_en, detector_en
     - out
     - oscillator; reference receiver, detector and pump
   * - divider_en
     - out
     - divider; low for one refclk cycle when the preset is released, so the
       divider restarts aligned to refclk
   * - band[1:0]
     - out
     - oscillator band, 0 lowest
   * - icp[3:0]
     - out
     - pump scale code, Icp = (19 + icp) x 12.5 uA
   * - fl, pre
     - out
     - fast-lock and filter preset
   * - p[3:0]
     - out
     - divider program, ratio 16 + p, launched on clk_div
   * - lock
     - out
     - lock detect

Registers
---------

Writes take effect on the refclk edge that samples reg_we. STATUS and COUNT are
read only.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - CTRL
     - [0] cal_force (reads 0), [1] band_override_en, [3:2] band_override,
       [4] dither_en, [5] relock_en, [6] fastlock_en, [7] ssc_en (reserved)
     - 0x70
   * - 1
     - NINT
     - [4:0] integer ratio, 19 to 27
     - 24
   * - 2
     - NFRAC
     - [23:0] fraction, 125 MHz / 2^24 a step; a write commits NINT and NFRAC as one channel
     - 0
   * - 3
     - ICP_TABLE
     - [3:0] base, [11:4] s_offset, [19:12] s_band, [27:20] s_curve (signed), [31:28] zero
     - 0x002FF017
   * - 4
     - LOCK_CFG
     - [7:0] cycles without a break to assert lock, [11:8] breaks to drop it,
       [19:12] centre limit (largest channel offset from the band's count, units of 125 MHz / 128),
       [27:20] end reach (largest error kept on the outer side of band 0 or 3, same units)
     - 60, 1, 55, 92
   * - 5
     - TIMING
     - [7:0] supply wait, [11:8] trial wait, [21:12] fast-lock time (reference cycles),
       [29:22] half band step (units of 125 MHz / 128)
     - 125, 4, 500, 55
   * - 6
     - STATUS
     - [0] lock, [1] cal_done, [2] cal_fail, [3] load_pending, [5:4] band, [9:6] icp,
       [13:10] state, [14] err_range
     -
   * - 7
     - COUNT
     - [9:0] last long count
     - 0

A write of NINT outside 19 to 27 is ignored and sets err_range, and a legal
write clears it. The reset values of ICP_TABLE are the model's fit to the first
drawn bands (base 7, s_offset 1, s_band -1, s_curve 2). The reset value of the
end reach is set in the band search section below.

Sequence
--------

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Outputs
     - Leaves when
   * - OFF
     - 0
     - all enables low, pre high
     - en is high
   * - SUPPLY
     - 1
     - supply_en
     - the supply wait has passed (1 us)
   * - START
     - 2
     - every enable, pre, modulator held at Nint
     - no channel load is pending (to SEARCH), or 63 cycles pass without the
       divider acknowledging the load (to FAIL)
   * - SEARCH
     - 3
     - as START
     - the band search ends (to CODE) or fails (to FAIL)
   * - CODE
     - 4
     - as START
     - the pump code is ready and is applied to icp; a channel committed during
       the search sends the sequence back to START
   * - RESTART
     - 5
     - divider_en low for one cycle
     - next cycle
   * - FASTLOCK
     - 6
     - pre low, modulator running, fl (with fastlock_en)
     - the fast-lock time has passed (4 us)
   * - DETECT
     - 7
     - lock detection enabled
     - lock is lost (to START with relock_en, else to SLIPPED)
   * - FAIL
     - 8
     - pre high, cal_fail, lock low
     - a new channel is committed, or cal_force
   * - SLIPPED
     - 9
     - loop running, lock low
     - cal_force, or a committed channel beyond the centre limit

The release of the preset and the restart of the divider fall on the same
refclk edge, so the first divider edge after the release lies one division
period after a reference edge and fast-lock starts from a phase error of a few
hundred picoseconds. en low returns the sequence to OFF from any state.

Band search
-----------

The search counts divider edges with the modulator held at Nint and the control
lines preset, so each count measures the band's frequency at zero differential
control. Each window opens 4 reference cycles (trial wait) after the band is
set. Two short trials of 32 reference cycles set band[1] (trying band 2) and
band[0] (trying band 1 or 3). A trial goes up when the target lies no more than
half a band step below the band's count. One long count of 128 reference cycles
in the chosen band then gives the error::

    e = 128 N - COUNT x Nint = (128 - COUNT) x Nint + NFRAC / 2^17

in units of 125 MHz / 128, which the logic compares exactly, fraction included.
A short count is scaled by 4 into the same units. When e exceeds the half band
step, the band moves toward the target by e rounded to whole bands and the long
count is repeated once. The search fails (cal_fail, lock low, pre held) when
a count holds no divider edge, when the move would leave bands 0 to 3, or when
the error after the recount still exceeds half a band step in the same
direction. When the recount's error has changed sign, the target lies between
the two bands' frequencies and inside both, and the band with the smaller
error is kept with its count. This case arises because one long count is
Nint counts of e (about 22.5 MHz), so a target near the middle of two bands
can read more than half a step from each. The end bands are an exception,
described next.

The tank moves by about 130 MHz either way from tt over the corners, while the
channels stay at 2.925 to 3.075 GHz, so at a corner the range can run past half
a step from an end band's centre (band 3 at ss_hot, band 0 at ff_cold). A long count in
band 3 whose error exceeds the half step upward, or in band 0 downward, therefore
ends the search in that band when the error lies within the end reach
(LOCK_CFG[27:20]), first count or recount alike, and fails it beyond. The reach
has the half step's units and the same comparison, fraction included. A reach
at or below the half step gives the plain rule above.

.. list-table::
   :header-rows: 1

   * - Corner
     - End band
     - Outer half-span
     - Channel farthest out
     - Its error, by window phase
   * - ss_hot
     - 3, centre 3021.1 MHz
     - 100.1 MHz
     - 3075 MHz, 54 MHz out
     - 76.8 or 52.8
   * - ff_cold
     - 0, centre 2985.7 MHz
     - 96.8 MHz
     - 2925 MHz, 61 MHz out
     - -63.8 or -40.8

A channel up to 66.8 MHz (68 units) beyond the centre of either band still sits
the 30 MHz inside its band that a drift after calibration needs. The reset
value adds one long count (24 units) to that, because the count reads the band
one count high or low by window phase, so the reach is 92. By the search rule
of ``benches/channels.py``, every channel of the range in 0.1 MHz steps is kept
at both corners at every phase. A target more than one count beyond the reach
is always failed, and one between 68 and 116 units out is kept or failed by the
phase. Such a target lies outside the range at both corners.
The half-spans and centres are those of the model bench's tuning runs of the
schematic oscillator at ss_hot and ff_cold, kept as
``tests/cases/bands_ss_hot.json`` and ``tests/cases/bands_ff_cold.json``.

The worst search, with a move and a recount, takes 2 x (4 + 32 + 2) +
2 x (4 + 128 + 2) = 344 reference cycles (2.75 us). The two cycles after each
window register the count and then its error, because the product and the
decision do not fit one 8 ns cycle on the slow library. With band_override_en the
trials and moves are skipped and one long count in band_override gives COUNT.

The divider edge count crosses to refclk in Gray code through the two-flop
synchroniser, so a sample taken while the count moves reads one of its two
neighbouring values. The counter has 10 bits and a window holds at most about
180 edges.

Pump code
---------

icp[3:0] follows the pump code rule of ``model/code.py``::

    g = COUNT x Nint - 3072,
    acc = base x 4096 + 64 (s_offset e + s_band g) + s_curve e^2,
    icp = clamp((acc + 2048) >>> 12, 0, 15).

The code is computed after every search and again on every channel load, and
is applied in the refclk cycle in which the load's acknowledge arrives, a few
clk_div cycles before the new ratio reaches p. COUNT x Nint uses the Nint at
which COUNT was taken, so a locked step from Nint 23 to 24 keeps the band's
measured frequency. Where the two are equal the code is bit-exact with
``model/code.py``. The square and the s_offset product see e held to +-255. No
code outside that range is applied, because a search ends within half a band
step and one count (Nint), or at an end band within the end reach, and a
channel beyond the centre limit or the reach is searched again. The centre
limit and the reach are 8-bit fields, so neither exceeds 255. With the reset
table, an error of +92 on a count of 128 at Nint 24 gives code 13 and -92 on a
count of 133 at Nint 23 gives code 10, both below the clamp at 15.

Channel load
------------

A write of NFRAC copies NINT and NFRAC into the committed channel and marks it
waiting. When the sequencer allows a load (outside SEARCH, CODE and RESTART),
the channel is copied into the registers that drive the modulator and the load
request rises. The request is held until the modulator's acknowledge has
crossed back, and the next load waits until the acknowledge has fallen, so
both parts are always taken together on one clk_div edge. A write made while
en is low raises the request, which waits for the divider to start. The reset
channel (24 + 0) is marked waiting, so every start loads a channel before the
search. STATUS.load_pending is high from the commit until the acknowledge has
fallen.

A channel loaded while the loop runs is checked against the band's COUNT. With
|e| within the centre limit, the new code is applied and lock is kept. Beyond
it, the sequence returns to START for a new search. On the outer side of an end
band (e above zero in band 3, below zero in band 0) the limit is the larger of
the centre limit and the end reach, so a channel that a search would keep there
is not searched again.

Lock detection
--------------

A flip-flop on clk_div toggles at every divider edge. Its value is sampled on
the falling edge of refclk, half a period from the reference edges that the
divider edges follow in lock, and passes through a second flip-flop before use.
In lock the samples alternate. A cycle in which they do not (no divider edge or
two) is a break. Lock is asserted after LOCK_CFG[7:0] cycles without a break,
and is dropped after LOCK_CFG[11:8] breaks while locked. A loss of lock restarts
the search with relock_en, and otherwise leaves the loop running with lock low
(SLIPPED) until cal_force or a new search.

Timing
------

Every path is within one clock domain except the crossings below, each through
two flip-flops.

.. list-table::
   :header-rows: 1

   * - Crossing
     - From, to
     - Form
   * - divider edge count
     - clk_div, refclk
     - 10-bit Gray code
   * - load request, run, dither_en
     - refclk, clk_div
     - levels, held until acknowledged
   * - load acknowledge
     - clk_div, refclk
     - level
   * - lock toggle
     - clk_div, refclk
     - sampled on the falling edge of refclk
   * - en
     - pad, refclk
     - level

The falling-edge sample in ``lock_detect`` gives half a refclk period (4 ns)
to the next flip-flop. The longest refclk paths are the long-count error and
band decision in ``band_search`` and the products of ``pump_code``, which is
pipelined over four cycles. The modulator's paths are those of ``mash111`` at
6.5 ns.

Mapped onto the slow sg13g2 library (1.08 V, 125 C) by ``make rtl-cells``
(Yosys, ABC with an 8 ns target), the logic takes 6222 cells and 92600 um2,
of which ``mash111`` maps to 677. ``pump_code`` alone took about 3000 cells in
an earlier mapping. OpenSTA on that netlist (``make rtl-timing``), with ideal clocks, no wire
load and no derate, gives 1.61 ns of slack on refclk and 2.71 ns on clk_div.
That is a check before layout only. The routed figures (slack at both library
corners) are in the logic flow document, from ``benches/flow.py``.

Verification
------------

``benches/logic.py`` runs the cocotb bench in ``tests/logic/`` on Icarus and
prints ``failures``, the number of failed checks plus one for every case that
failed without a failed check or never reported. The harness closes the loop
around the RTL: it makes refclk at 125 MHz and clk_div from the acquisition
model of ``model/acquisition.py``, an event-driven loop with a tri-state
detector, a pump, the filter of ``model/filter.py`` and the lines' common mode
solved exactly between events, a banded oscillator interpolated from the
tuning tables, and a divider whose ratio is 16 + p read after each clk_div
edge. The pump carries the held current of its code while one detector output
is high; while both are high it brings the cycle's charge to the measured
charge curve and sinks the lock figure plus the common-mode curve from the
lines, both scaled to the code (``model.parameters.pump_at``). The common
mode has the feedback's 50 uS a line and is held where both lines stay
between 0.5 and 1.3 V, and the oscillator moves by the band's common-mode
gain at its control. pre holds the filter and the common mode at their lock
values, fl selects the fast filter and the pump's fast-lock ratio, and
divider_en restarts the divider. The default parameters
(``tests/cases/loop_parameters_default.json``) are the first drawn tuning
curves at tt (bands 0 and 1 from the vco bench's table, bands 2 and 3 read
from its tuning plot), the first drawn filter with C3 of 2.7 pF, nominal pump
currents with a straight charge curve of the centre code's current and a
common-mode charge that does not follow the error, a common-mode gain of
10 MHz/V at every control and a divider delay of 0.4 ns (assumed). The end-band cases put the
tuning of ``tests/cases/bands_ss_hot.json`` or ``tests/cases/bands_ff_cold.json``
in place of the default tuning and keep the rest of the default parameters.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - reset_outputs_known
     - every output known in reset, with clocks, and for 8 cycles after it,
       each signal tested on its own; reset values of the registers, LOCK_CFG
       and TIMING included; err_range
   * - target_above_every_band, target_below_every_band
     - 3375 and 2700 MHz: cal_fail, FAIL state, lock low throughout, pre held
   * - dead_oscillator
     - no divider edge: cal_fail, lock low
   * - band_search_sweep
     - 8 channels (both range ends, 5 MHz inside band edges, overlap centres,
       a channel between bands) at 4 divider phases: search ends, band and
       COUNT among the outcomes of the search rule over every count phase,
       channel 30 MHz inside the band, icp by the rule
   * - end_band_reach
     - tuning as measured at ss_hot (3075, 3100 and 3140 MHz above band 3) and
       at ff_cold (2925, 2895 and 2865 MHz below band 0), each at 4 divider
       phases: band 3 or 0, cal_fail exactly when the error of the logic's own
       COUNT lies beyond the reach, band and COUNT among the outcomes of the
       search rule; where kept, icp by the rule, lock and frequency within 1 ppm;
       where failed, FAIL state, lock low, pre held
   * - end_band_commit
     - tuning as at ss_hot, locked change from 3040 to 3085 MHz in band 3, an
       error between the centre limit and the reach: no new search, code by the
       rule, lock and frequency within 1 ppm; then 3140 MHz: new search, cal_fail
   * - writes_with_enable_low
     - NINT twice and NFRAC twice with the divider stopped: load pending, the
       modulator holds the last channel, lock and frequency within 1 ppm
   * - integer_boundary_step
     - locked step from 2998.75 to 3001.25 MHz across Nint 23 to 24: lock held
       throughout, new code by the rule, frequency within 1 ppm
   * - band_end_to_end
     - locked change from 2985 to 3075 MHz in band 2, set by band_override
       because 2985 MHz also lies in band 1: the code applied at the load is
       the rule's for the new channel and differs from the old one, lock and
       frequency within 1 ppm at the end
   * - channel_beyond_band
     - locked change from 2950 to 3060 MHz: new search, new band, lock and
       frequency within 1 ppm
   * - relock_after_slip
     - a 100 MHz upset of the oscillator for 0.4 us: lock drops, new search,
       lock and frequency within 1 ppm
   * - slip_without_relock
     - the same upset with relock_en low: lock stays low in SLIPPED until
       cal_force, then lock and frequency within 1 ppm
   * - commit_during_search
     - a new channel (2940 to 3050 MHz) written while the search runs: the
       search is repeated on it, lock and frequency within 1 ppm
   * - pump_code_vectors, pump_code_shared_vectors
     - ``pump_code`` alone against the rule on about 650 vectors, 100 of them
       counted at another Nint, and against the model's
       ``tests/cases/icp_code_vectors.txt``

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - logic bench failures
     - 0 of 401 checks, every case passed
     - ``signoff sim signoff/invar_spur.toml logic --corner tt``, default
       parameters, 153 s
   * - lock time, worst of 210 runs
     - 9.656 us (2999.02 MHz, phase 0, band 2)
     - ``benches/lock_time.py --parameters tests/cases/loop_parameters_default.json``,
       64 test channels and 6 near 3000 MHz at 3 divider phases, 179 s
   * - lock time on the model bench's parameters, worst of 210 runs a corner
     - 10.304 us at tt (2998.810 MHz, phase 1/3, band 1), 10.968 us at
       ss_hot (2975.000 MHz, phase 2/3, band 2), 9.856 us at ff_cold
       (3032.143 MHz, phase 1/3, band 0); 3, 11 and 0 runs past 10 us, none
       undecided
     - the model bench in the CI of 396c4cb, whose ``loop_parameters.json``
       carries the measured charge curve and each band's common-mode gains
   * - logic fault (long count against 128 x NINT)
     - 78 failures
     - the logic bench on a copy with ``tests/faults/logic_integer_target.patch``, 63 s
   * - lock time with 2.02 % pump mismatch
     - no figure: 199 of 210 runs undecided at 20 us (0.83 to 9.8 ppm rms,
       median 4.6); the 11 decided runs (3000.00, 3051.19, 3058.33, 3060.71
       and 3075.00 MHz) take 11.5 to 17.1 us
     - ``benches/lock_time.py --parameters tests/cases/loop_parameters_model.json``, 417 s

The lock-time figures are made with fastlock_en set, its reset value. The
figures come from the RTL in Icarus around the harness's loop model. The
default parameters are the first drawn blocks at tt, and the model bench's
parameters have its filter, pump, charge curve, tuning and common-mode gains
from the schematic at the corner.
``benches/lock_time.py`` takes the 64 test channels of
``benches/channels.py`` for the parameters' band edges and six channels within
1.2 MHz of the integer channel 3000 MHz, where the modulator's output stays
near one ratio for long stretches, and runs each at three divider phases (0,
1/3 and 2/3 of a period at the divider's first start), which move the count
windows against the divider edges: 210 runs.

.. list-table::
   :header-rows: 1

   * - Channel
     - NINT
     - NFRAC
   * - 2998.810 MHz
     - 23
     - 16617497
   * - 2999.400 MHz
     - 23
     - 16696685
   * - 2999.756 MHz
     - 23
     - 16744467
   * - 3000.244 MHz
     - 24
     - 32749
   * - 3000.600 MHz
     - 24
     - 80531
   * - 3001.190 MHz
     - 24
     - 159719

Lock time is measured from en until lock is asserted and the frequency error,
the least-squares slope of the oscillator's phase error at each reference edge
over a 1 us window, stays within 1 ppm. Each run goes on for 1.5 us beyond
both, so "stays" is shown over that time only. A run that has not held both
for 1.5 us by 20 us is undecided, even where its last windows read inside
1 ppm, and reports the rms and peak of its frequency error over the windows
centred in its last 4 us (16 to 20 us after en). The bench then prints the
count of undecided runs and each one's error, prints no lock_us and exits 1;
the model bench logs them and prints its other figures without lock_us.

On the default parameters the worst runs end on the settling after
fast-lock. The search ends near 4.1 us, fast-lock ends 4 us later, lock is
asserted 0.48 us after that (8.54 us), and the frequency error falls inside
1 ppm by 9.66 us. The worst default run was 8.34 us in an earlier version of
the project, and 9.50 us (2984.52 MHz, phase 1/3) before the acquisition model
carried the common mode, where that run now takes 9.62 us.

On the model bench's parameters (CI of 396c4cb) every run asserts lock at
7.46 to 8.54 us and every run settles within 1 ppm, but 3 runs at tt and 11
at ss_hot take longer than 10 us. At tt they are the channels within 1.2 MHz
of 3000 MHz (2998.810 and 3000.600 MHz), whose modulator output wanders in
band by about 1 ppm over the 1 us window. At ss_hot ten are channels from
2939.3 to 2975.0 MHz at divider phase 2/3, where the search ends in band 2 and
asserts lock at 8.54 us; at phase 1/3 most of the same channels assert at
7.46 us, and at phase 0 the upper ones end in band 3. Toward band 2's top (up
to +0.55 V of control) Kvco is lowest and the loop slowest, and the error
needs up to 2.43 us more to stay within 1 ppm. The eleventh is 3000.600 MHz
(10.040 us).

The pump of ``tests/cases/loop_parameters_model.json`` sources 2.02 % more
current up than down, and its common-mode charge grows by the held current per
second of error, with 8 MHz/V of common-mode gain at every control. The
table gives the 1 us frequency error from 12 to 30 us after en in single 30 us
runs of the same harness (dither on unless stated), run before the acquisition
model carried the common mode: the mismatch alone folds the modulator's
shaped noise into the loop band, so the error keeps wandering after lock.

.. list-table::
   :header-rows: 1

   * - Parameters
     - 2999.02 MHz, phase 0, rms and peak (ppm)
     - 3062.38 MHz, phase 1/3
     - 2991.67 MHz, phase 2/3
   * - ``loop_parameters_model.json``
     - 0.77, 1.98
     - 0.73, 2.12
     - 0.58, 1.74
   * - the same, dither_en low
     - 0.53, 1.43
     - 0.84, 2.20
     - 0.32, 1.22
   * - the same, down current equal to up
     - 0.16, 0.54
     - 0.18, 0.65
     - 0.18, 0.55
   * - model bench at tt
     - 0.16, 0.51
     - 0.15, 0.50
     - 0.21, 0.75
   * - model bench at tt, up current raised 2.02 %
     - 0.80, 2.02
     - 0.70, 2.02
     - 0.75, 2.88

With 2 % of mismatch alone, every channel's 1 us error crosses 1 ppm in 10 to
23 % of its windows, so whether a run settles within 20 us is a matter of
chance. The 2991.67 MHz run that took 8.54 us in the survey still reads above
1 ppm at 23.7 us in its long run. The dither is not the cause. The slow runs
are the loop's own response to the pump, and the logic is unchanged for them.

Setting ``LOCK_TIME_TRACE`` to a file name makes each run of the lock time test
append the sequencer state and the loop model's filter voltages, oscillator
frequency and phase at every reference edge.
