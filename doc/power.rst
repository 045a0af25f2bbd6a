Power bench
===========

The bench ``power`` (``benches/power.py``) gives the power of the IP at the
typical corner in lock: the whole transistor IP for 100 ns on the loop bench's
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
   fit's control for the channel. The reference is then placed so that its
   edge meets the second divider edge at the detector.
3. The lines' start. The whole IP runs in closed loop for 56 ns from the
   fit's control, and the oscillator's cycle frequency from 40 ns on is
   compared with the band's fit at the control of the same cycle. The lines
   start at the fit's control for the channel less that mean offset.
4. The power run, 157 ns from that start. The window starts at the first
   divider edge after 48 ns and lasts 100 ns; the lock check and the averages
   are taken over it.
5. The logic's power: ``flow/power.py`` runs in a folder of the run's own, in
   parallel with the power run.

Every run of steps 2 to 4 is the loop bench's transistor deck (modulator in
d_cosim on channel 24 + 1677722 / 2^24, 3012.5 MHz; output buffer into
100 ohm; bandgap, bias and regulator on transistors) with the senses added and
the circuit otherwise unchanged. Its operating point is seeded from the held
circuit without the senses (``benches/operating.py``).

Four choices keep the run in lock, each found at tt:

- The first divider interval after the operating point is no modulator count
  (25.7 oscillator cycles in a loop bench run), so the reference is aligned to
  the second divider edge, and the modulator's phase is summed from there.
- The held operating point leaves each detector flip-flop at its balance
  point. One resolved high and held the pump on until the second divider
  edge, which put 0.3 V on the pump lines. The bench seeds both flip-flops
  reset.
- The oscillator's amplitude overshoots to 1.1 V and settles at 0.73 V about
  45 ns after the start, and its frequency against the band's fit moved from
  +2.3 to +4.4 MHz with it in a run whose window began at 11 ns, which failed
  the lock check at 61 ps. The offset is therefore read after 40 ns and the
  window starts after 48 ns.
- The deck's .ic holds the lines at the start while it finds its operating
  point, so the seed is solved with the lines held there too.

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

Lock check
----------

The detector's timing error (divider edge less reference edge) of each cycle
whose divider edge lies in the window, less the modulator's own phase (the sum
of each count's excess over the channel's ratio from the second divider edge
on, divided by the channel's frequency), must stay within 50 ps, with no slip of more than half a reference
period and every count within the modulator's 21 to 28. 50 ps over 12 cycles
holds the oscillator within about 0.05 % (1.6 MHz) of the channel on average
over the window. The loop's 2 MHz bandwidth corrects little in 100 ns, so a
start off the lock point shows as a drift, and a bench that fails the check
gives no figure.

Results
-------

Run: ``signoff sim`` of bench ``power`` at tt, every block from its schematic
(the pump as ``circuits/cpump.sp``, not the drawn layout), with the bench's
entry added to a copy of the configuration. The bench took 1572 s, of which
the 157 ns power run took 875 s.

The run failed the lock check, so it gives no ``total_mw``. From a start
+4.07 MHz off the band's fit (read at the fitted control after 40 ns), the
timing error less the modulator's phase rose from +20 ps at the second divider
edge to +141 ps at the window's end, while the oscillator's cycles a reference
period rose from 24.066 to 24.094 against 24.100: the loop was still pulling
in from a frequency error of about 0.05 %, with no slip and every count legal.

The shares below are read from that run's window (transistors, schematic) and
from ``flow/power.py`` in the same run; they are not a figure of the row.

.. list-table::
   :header-rows: 1

   * - Share
     - Run (mW)
     - Plan (mW)
   * - bandgap, bias, regulator quiescent
     - 0.19 + 1.53 + 0.25 = 1.96
     - 1.2
   * - vco, core and followers
     - 12.21
     - 10.8
   * - divider
     - 7.20
     - 9.0
   * - refrx, pfd, pump
     - 1.17 + 3.64 + 1.79 = 6.60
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
   * - logic, OpenSTA on the routed netlist, typical library
     - 8.95
     - 1.2
   * - sum
     - 60.92
     - 52.3 against 90

The bias share is 1.53 mW against 0.3 mA (0.54 mW) in the plan's block
table, because it holds the reference currents that it sources into the other
blocks. The logic's share is 7.5 times its budget.
