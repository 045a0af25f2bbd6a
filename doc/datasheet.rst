invar-spur datasheet
====================

invar-spur is a 3 GHz fractional-N clock generator for IHP SG13G2 with the
regulator that feeds its oscillator. A 125 MHz reference sets the output
between 2.925 and 3.075 GHz in steps of 7.45 Hz. The loop is a type-II
charge-pump PLL: a CML tri-state detector with a reset delay drives a
differential npn pump whose currents are steered to vdda when off, a
differential passive third-order filter tunes an HBT LC oscillator with four
bands, and a 16-to-31 CML divider is driven by a pipelined MASH 1-1-1
modulator clocked by the divided clock.

This datasheet describes the third cut: the analog blocks on the schematic
except the charge pump, which is also drawn (doc/layout.rst), and the logic
taken through the stock OpenROAD flow (doc/flow.rst). The logic
(sequencer, band search, pump-code choice, lock detection, registers and
modulator) is written and passes its bench around the loop model; doc/logic.rst
describes it and its registers. The analog top still takes band, pump scale,
fast-lock and preset as inputs, and the benches drive them directly.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - analog supply vdda
     - 1.71 to 1.89 V
   * - logic supply vddl
     - 1.14 to 1.26 V
   * - junction temperature
     - -40 to 125 C
   * - reference
     - 125 MHz, 1.2 V CMOS, 45 to 55 % duty
   * - output load
     - 100 ohm differential

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
     - Current at tt
   * - bandgap
     - pnpMPA core, sg13_hv amplifier, start-up kick, vbg 1.22 V
     - 0.10 mA
   * - bias
     - seven 100 uA references as vbg over an rppd resistor
     - 0.13 mA plus 0.7 mA delivered
   * - ldo
     - sg13_hv amplifier, 1.6 mm sg13_hv PMOS pass device, vreg 1.40 V
     - 0.14 mA quiescent
   * - vco
     - npn13G2 cross-coupled pair on a 100-unit tail trimmed by a peak
       detector, four staggered sg13_lv_nmos varactor pairs a side with taps
       from vreg and a vbg/R copy, 2-bit cap_cmim bank, AC-coupled followers
     - 8.4 mA from vreg at the operating point before the amplitude control
       trims it (ldo bench at tt)
   * - coil
     - pi model, 1.6 nH differential, Q 10 at 3 GHz, aluminium temperature
       coefficient
     -
   * - outbuf
     - npn CML driver, 50 ohm back termination
     - 12.6 mA
   * - mmd
     - four Vaucher 2/3 cells, npn level over NMOS clock pairs
     - 4.1 mA
   * - cml2cmos
     - level shift, NMOS pair, two inverters from vddl
     - 0.4 mA
   * - refrx
     - NMOS pair with thick-oxide cascodes
     - 0.5 mA
   * - pfd
     - two CML flip-flops with a separate reset pair, CML AND, a reset delay
       stage that ends the minimum pulse about 330 ps after the later edge at
       tt
     - 3.5 mA
   * - cpump
     - npn steering pairs with NMOS tails, a tail gate for each side, a
       quarter-scale replica of each pair returning half of each pulse into
       each line through a PMOS mirror, sg13_hv PMOS common-mode sources,
       4-bit scale of (19 + code) units of 12.5 uA, about 3.9 times the
       current in fast-lock at tt and less at ss_hot and the highest codes
       (see fl below), preset
     - 1.3 mA
   * - lpf
     - C1 103.8 pF and R1 9.0 kohm floating, 3.0 pF a line to ground,
       4.0 kohm a line into the oscillator's control port; fast-lock shorts
       half of R1 and half of R3
     -

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - analog supply and ground
   * - vddl
     - supply
     - logic supply
   * - refclk
     - in
     - 125 MHz reference, 1.2 V CMOS
   * - en
     - in
     - enables the bandgap and regulator
   * - band0, band1
     - in
     - oscillator band, 0 lowest
   * - p0 to p3
     - in
     - divider program, ratio 16 + p, from the modulator
   * - icp0 to icp3
     - in
     - pump scale, 244 to 413 uA at tt, 3.6 % a step on average
   * - fl
     - in
     - fast-lock: half of R1 and half of R3 shorted, and Icp 3.90 times its
       value at tt (3.83 to 3.90 over codes 0, 8 and 15), 3.42 times at ss_hot
       (3.03 at the worst of those codes) and 3.95 at ff_cold (3.93), from the
       pump bench's operating points with the lines at 0.9 V (schematic, CI of
       396c4cb)
   * - pre
     - in
     - preset: pump tails off, control lines held at 0.9 V
   * - clk_div
     - out
     - divided clock for the logic, 1.2 V CMOS
   * - out_p, out_n
     - out
     - 3 GHz CML output into 100 ohm

Results
-------

The results table in the project README lists each figure of the
specification with its bench, corner, netlist and run. The loop-gain window,
the filter and the pump-code table are in doc/loop_window.rst (model), and
the jitter estimate by source in doc/noise.rst. In the CI of 396c4cb
(schematic, every bench at tt, ss_hot and ff_cold): the loop bench closes the
loop at every corner (17.0, 11.4 and 19.6 ps of settled offset between the
model and the settling run at tt, ss_hot and ff_cold, with 0 count and 0
sign errors in the transistor cycles); the model bench gives 1.52 to 1.92 MHz
and at least 64.5 degrees over the 64 channels at every corner, and a lock
time of 10.30 us at tt, 10.97 us at ss_hot and 9.86 us at ff_cold against
10 us (model on the schematic's block figures, not met); the jitter estimate
is 0.951 ps at tt (from simulated sensitivities and device noise); and the
power bench reads 64.19 mW at tt in lock. The spurs bench, outside CI, read a
fractional spur of -22.5 dBc at tt on the pump before its common-mode return
(model, open); the model bench's largest tone on the present blocks is
-50.94 dBc at ss_hot and -51.56 dBc at tt.
doc/plots/lock.png is the
settling run of the first cut, kept from its own run and not regenerated.

Physical figures:

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
     - Run
   * - charge pump, drawn
     - 173.3 by 229.1 um, 39703 um2; zero DRC errors, LVS match (76
       devices), 2159 fF of extracted wiring
     - make layout, signoff run signoff/cpump.toml, CI of 396c4cb
   * - extracted pump, charge gain at lock against its slope 1 ns out
     - +0.473, +0.187 and +0.099 % at tt, ss_hot and ff_cold
     - pump_curve, extracted layout, CI of 396c4cb
   * - extracted pump alone, reference spur
     - -72.63, -75.90 and -69.20 dBc at tt, ss_hot and ff_cold
     - pump_alone, extracted layout, CI of 396c4cb
   * - logic, routed
     - 759 flops (8119 cells and 111689 um2 of cells on a 563 um square
       die before the end bands' reach); 0 DRC violations; +0.1269 and
       +0.0526 ns of slack at the slow and fast libraries (CI of 396c4cb)
     - benches/flow.py, stock OpenROAD flow
   * - logic power
     - 9.05 mW, typical library, activity of a locked run (estimate, CI of
       396c4cb)
     - flow/power.py

.. image:: plots/tuning.png

.. image:: plots/lock.png
