Crossings
=========

The corners of the specification pair slow process with high temperature and
low supply, and fast process with low temperature and high supply. The
crossings run takes each block's shortest bench to the other combinations that
the specification's ranges allow, where a block can stop working although every
corner passes. It runs outside CI, by ``make crossings``, on the configuration
``benches/crossings.toml``, and writes its logs and reports to
``build/crossings/``. The rows of that configuration repeat the specification's
limits for the benches that it runs, and the divider's own design limits.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
     - HBT
   * - ss_cold
     - ss
     - 1.71
     - -40
     - wcs
     - wcs
   * - ff_hot
     - ff
     - 1.71
     - 125
     - bcs
     - bcs
   * - ff_rc_slow
     - ff
     - 1.8
     - 27
     - wcs
     - bcs
   * - ss_rc_fast
     - ss
     - 1.8
     - 27
     - bcs
     - wcs

The benches are pump (reference spur), divider (ratio, clk_div high and low
time, the window for p at ratio 20), vco (range and band overlap), ldo (supply
rejection) and outbuf (output swing). Every figure is from the schematic.

Results
-------

The run of 2026-12-20 used the netlists of commit 2d59321 for the divider,
detector, pump, receiver and bias blocks (``build/crossings/netlists.txt``
holds the checksum of every netlist). It did not finish: the pump bench, which
signoff ran first, was stopped at the end of the session, so no crossing has a
vco or ldo figure yet, and outbuf has only the two runs below. The divider bench was also run alone at ss_cold
on the same configuration.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Result
   * - divider
     - ss_cold
     - ratio_errors 0, high_ns 2.986, low_ns 2.125, p_margin_ns 1.032,
       p_hold_ns 0.684, delay_clk_ns 0.514, mmd_ma 3.33
     - met, 4.6 minutes on two cores
   * - pump
     - ff_hot
     - ref_spur_dbc -67.71 (band 3, Kvco 170.0 and 156.8 MHz/V, common-mode
       gain -38.9 and 0.1 MHz/V), icp_ua 371.9, icp_fast_ratio 3.816,
       reset_ps 127.6, oxide_v 1.300
     - met, about 21 minutes on one core
   * - pump
     - ss_cold, ff_rc_slow, ss_rc_fast
     - none
     - not run
   * - divider
     - ff_hot, ff_rc_slow, ss_rc_fast
     - none
     - not run
   * - outbuf
     - ss_cold, ff_hot
     - swing_mvppd 709.3 (ss_cold) and 768.0 (ff_hot); run through
       ``signoff sim`` on the main configuration with ``--at`` for the
       temperature and supply, so with the corner's own resistor and
       capacitor settings
     - met
   * - outbuf
     - ff_rc_slow, ss_rc_fast
     - none
     - not run
   * - vco, ldo
     - every crossing
     - none
     - not run

Before the divider's clock rebias was moved to vdda - 0.7 V, the divider
stopped at ss_cold with its clock gates near 0.66 V. With the rebias, its
first run at ss_cold counted 1602 wrong cycles, all from start-up edges inside
the bench's 10 ns settling time, because the new rebias took 14 ns to settle.
A smaller rebias capacitor and a 20 ns settling time cleared them.
