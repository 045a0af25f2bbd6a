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

The run of 2026-12-21 is the first to complete. It used the netlists of
commit 6b7bcbd (``build/crossings/netlists.txt`` holds the checksum of every
netlist). ``make crossings`` ran the pump, divider and ldo benches on two
cores in 72 minutes. Its vco and outbuf runs failed at once, because the
configuration still listed their cells without the bandgap and regulator that
feed the oscillator. With the cell lists mended, ``signoff sim`` ran those two
benches again on three cores in 30 minutes (``build/crossings/oscillator``).
Three of those four vco runs started before the oscillator's decks moved to
benches/decks; the other runs used the plain decks, which give the same
figures at tt. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Result
   * - pump
     - ss_cold
     - none: the first pilot run's lines span 0.424 to 1.244 V, outside
       0.5 to 1.3 V
     - fails (crossings_pump_ss_cold)
   * - pump
     - ff_hot, ff_rc_slow, ss_rc_fast
     - ref_spur_dbc -67.71, -76.05 and -69.59; reset_ps 127.6, 163.4 and
       152.0; oxide_v 1.300
     - met
   * - divider
     - all four
     - ratio_errors 0; high_ns 2.986 to 3.120; low_ns 2.036 to 2.126;
       p_margin_ns 1.032 to 1.343
     - met
   * - ldo
     - ss_cold
     - none: the enable run has no operating point (ngspice fell back to its
       transient start)
     - fails (crossings_ldo_ss_cold)
   * - ldo
     - ff_hot, ff_rc_slow, ss_rc_fast
     - psrr_db 30.28, 34.36 and 34.19; vreg_ramp_us 24.7, 71.1 and 32.5
     - met; the ramp is ldo_slow_ramp's
   * - vco
     - ss_cold, ff_hot, ff_rc_slow, ss_rc_fast
     - fmin_mhz 2670, 2866, 2639 and 2911; fmax_mhz 3150, 3396, 3133 and
       3433; overlap_pct 40.6, 55.99, 48.5 and 49.39; Kvco spread 34.47,
       3.47, 11.65 and 27.51 %; common-mode gain -32.86, -20.73, -21.03 and
       -12.19 MHz/V; divider input 0.307, 0.306, 0.306 and 0.322 V; thin
       oxide at most 1.294 V
     - range and overlap met; Kvco spread and common-mode gain as in
       vco_kvco_flatness and vco_common_mode_gain
   * - outbuf
     - ss_cold, ff_hot, ff_rc_slow, ss_rc_fast
     - swing_mvppd 709.3, 768.0, 756.3 and 693.4
     - met

Before the divider's clock rebias was moved to vdda - 0.7 V, the divider
stopped at ss_cold with its clock gates near 0.66 V. With the rebias, its
first run at ss_cold counted 1602 wrong cycles, all from start-up edges inside
the bench's 10 ns settling time, because the new rebias took 14 ns to settle.
A smaller rebias capacitor and a 20 ns settling time cleared them.
