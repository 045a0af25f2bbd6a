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

This datasheet describes the first cut on the schematic. The start-up
sequencer, the band search, lock detection and the register block are not
written yet, so band, pump scale, fast-lock and preset are driven directly
in the benches.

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
     - npn13G2 cross-coupled pair, four staggered sg13_lv_nmos varactor
       pairs a side, 2-bit cap_cmim bank, AC-coupled followers
     - 4.2 mA from vreg, 2.2 mA from vdda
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
     - two CML flip-flops with a separate reset pair, CML AND
     - 2.1 mA
   * - cpump
     - npn steering pairs with NMOS tails, sg13_hv PMOS common-mode sources,
       3-bit scale, four times the current in fast-lock, preset
     - 1.3 mA
   * - lpf
     - C1 104 pF and R1 8.4 kohm floating, 5.6 pF a line to ground, 4.86 kohm
       a line into the oscillator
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
   * - icp0 to icp2
     - in
     - pump scale, about 6 % a step
   * - fl
     - in
     - fast-lock: four times Icp and half of R1 shorted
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
specification with its bench, corner, netlist and run. Every figure is from
the schematic. The lock figure comes from the loop bench's settling run, in
which the oscillator and divider are behavioural models fitted at the corner,
cml2cmos, the regulator, the coil and the output buffer are left out, and the
bandgap, bias, receiver, detector, pump and filter are on transistors, because the whole IP on transistors
runs at about 7 s a simulated nanosecond. Ten reference cycles of the whole
IP on transistors, started in lock, show the commanded ratio in every cycle
and a correction of the right sign.

.. image:: plots/tuning.png

.. image:: plots/lock.png
