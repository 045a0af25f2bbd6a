Multi-modulus divider
=====================

The divider ``mmd`` is a chain of four 2/3 cells (``mmd_cell``) in the form of
Vaucher et al., "A Family of Low-Power Truly Modular Programmable Dividers in
Standard 0.35-um CMOS Technology" (IEEE Journal of Solid-State Circuits, 2000,
section II), so its ratio is 16 + p from 16 to 31, with p0 the least
significant bit. Each
cell holds a prescaler flip-flop (latches a and b) and an end-of-cycle
flip-flop (latches m1 and m2) on npn13G2. A latch is one npn level over an
NMOS clock pair and an NMOS tail, because two npn levels over a tail do not fit
1.71 V when Vbe is near 0.9 V at -40 C. The gates of the cell are merged into
the track stages of latches a and m1 as single-ended emitter-coupled groups
against a reference at mid-swing. While modout and p are both high, that
reference drops by a further 0.28 V, latch a is forced to one and the cell
swallows one input cycle. p is a 1.2 V CMOS level and switches that current
with an NMOS at ground, so it needs no level shift.

The oscillator drives the clock gates of the first cell through its own
coupling capacitors. ``mmd`` rebiases them to vdda - 0.15 V - Vbe (near
0.9 V) from a replica emitter follower, and clocks the later cells through
emitter followers that make the same shift. The first cell runs at full
current and the later cells at 0.6, 0.4 and 0.4 of it.

``cml2cmos`` shifts the divider output down by one Vbe, amplifies it with an
NMOS pair and a PMOS mirror from vddl, and drives clk_div through two
inverters.

Operation
---------

In every division cycle the end-of-cycle windows run from the last cell to the
first, each one period of the cell's input clock long. Each cell reads its bit
of p while its own window is open. The windows start at fixed offsets from the
window of cell 3, whatever the ratio.

.. list-table::
   :header-rows: 1

   * - Cell
     - Window opens (input cycles)
     - Window length (input cycles)
   * - 3
     - 0
     - 8 to 12
   * - 2
     - 8
     - 4 to 6
   * - 1
     - 12
     - 2 to 3
   * - 0
     - 14
     - 1

The output is high while none of the windows of cells 0 to 2 is open. Its
rising edge is the close of the window of cell 0, which the input edge clocks
directly. That edge ends the last read of p, so p may change from one
cml2cmos and flip-flop delay after it until the window of cell 3 opens in the
next cycle, which is N - 15 input cycles (1.6 ns at ratio 20 and 3.075 GHz).
The output is low for seven input cycles and high for N - 7.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Level
     - Description
   * - mmd
     - in_p, in_n
     - AC-coupled, 0.2 V peak a side or more
     - oscillator output, rebiased inside to about 0.9 V
   * - mmd
     - p0 to p3
     - 1.2 V CMOS
     - ratio 16 + p, may change from the rising edge of out until the next
       window of cell 3
   * - mmd
     - iref
     - 100 uA into an NMOS diode near 0.56 V
     - reference for every cell, mirrored inside
   * - mmd
     - out_p, out_n
     - CML, high at vdda, 0.3 V swing
     - divided clock to the detector and cml2cmos, rising edge on time
   * - mmd_cell
     - in_p, in_n
     - MOS gates near 0.9 V, 0.3 V swing
     - input clock
   * - mmd_cell
     - modin_n
     - CML
     - end-of-cycle input from the next cell (modin_p is not used)
   * - mmd_cell
     - modout_p, modout_n
     - CML
     - end-of-cycle window, one input period long
   * - mmd_cell
     - iref
     - 100 uA times scale
     - reference of the cell
   * - cml2cmos
     - in_p, in_n
     - CML
     - divider output
   * - cml2cmos
     - clk_div
     - 1.2 V CMOS
     - logic clock

Results
-------

The divider bench drives ``mmd`` from a 0.3 V peak sine a side through 50 ohm
and the oscillator's 13 um coupling capacitors, loads it with the detector and
``cml2cmos``, and loads clk_div with four kit flip-flops. It runs 3.075 GHz at
tt and ss_hot and 3.3 GHz at ff_cold (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - input frequency (GHz)
     - 3.075
     - 3.075
     - 3.3
   * - ratio_errors at 16, 20, 24, 28, 31 and 20/27 (input edges)
     - 0
     - 0
     - 0
   * - clk_div high, least (ns)
     - 3.05
     - 3.05
     - 2.86
   * - clk_div low, least (ns)
     - 2.13
     - 2.13
     - 1.97
   * - p_margin_ns, settled p to the next window of its cell, ratio 20
     - 1.22
     - 1.01
     - 1.26
   * - p_hold_ns, close of the window to the first change of p
     - 0.50
     - 0.70
     - 0.35
   * - input edge to out (ns)
     - 0.135
     - 0.212
     - 0.099
   * - input edge to clk_div (ns)
     - 0.368
     - 0.506
     - 0.263
   * - mmd current (mA)
     - 4.13
     - 3.57
     - 4.85
   * - cml2cmos current, vdda and vddl (mA)
     - 0.38
     - 0.34
     - 0.44

The margin is taken against the opening of the window, half an input period
of the cell before its latch a reads p, so it is conservative. The reference
current follows the bias block, 100 uA scaled by the corner of an rppd
resistor. At ss_hot the divider still counts ratio 20 with 0.15 V peak a side
at the source (0.26 V peak to peak at the pins).

The divider holds 165 transistors (87 npn13G2, 78 MOS) and 42 rppd, and
cml2cmos 14 transistors. Alone, the two cost about 6 ms of CPU a time step at
6.5 ps steps (tt, one thread).

Crossings
---------

At fast process, 125 C and 1.71 V (3.3 GHz) the bench passes with ratio_errors
0, clk_div low for 1.94 ns at least, p_margin_ns 1.25 and p_hold_ns 0.38
(schematic). At slow process, -40 C and 1.71 V the divider fails and this
case is open. The clock shift of Vbe + 0.15 V puts the clock gates near
0.66 V while the clock pairs need about 0.79 V of Vgs, so the tails keep
60 mV and the first cell stops. Rebiasing the first cell from vdda - Vbe
restores division by 20 there, but out then shows a 60 ps runt at each
rising edge because cells 1 to 3 still have only 0.12 V across their tails.
The candidate fix clocks every cell at vdda - 0.7 V: the first cell from a
resistor string, the later cells through 44 kohm with a 12.5 uA mirror sink
and 150 fF across it. The shift settles in about 22 ns after the supply
ramp. With the bench's settling time raised to 25 ns it passes the divider
bench at slow, -40 C and 1.71 V (ratio_errors 0, clk_div low for 2.08 ns,
p_margin_ns 1.06, p_hold_ns 0.67, 3.0 mA) and at ff_cold and 3.3 GHz
(ratio_errors 0, low 1.90 ns, p_margin_ns 1.33, p_hold_ns 0.32, 4.3 mA). It
has not yet been run at tt and ss_hot.

Special cases
-------------

Newton does not find the operating point of sixteen latches with a balanced
clock at every corner, so the bench starts from zero with a 1 ns supply ramp.
At ratios below 20, a change of p leaves fewer than five input cycles to the
next read. The modulator never asks for one, and the fixed ratios 16 to 19
need no change of p.
