Logic flow
==========

The logic ``invar_spur_logic`` is taken from RTL to a routed layout by the
stock OpenROAD flow scripts of the kit's ihp-sg13g2 platform in
``$FLOW_HOME``, unchanged. The project adds one design configuration
(``flow/config.mk``), one constraint file (``flow/invar_spur_logic.sdc``), the
routing tracks and global-route layer adjustment (``flow/tracks.tcl``,
``flow/fastroute.tcl``) and ``flow/run.sh``, which calls the flow's Makefile
with that configuration, the build under ``build/flow/`` and two threads
(NUM_CORES). Synthesis reads the SystemVerilog through the slang front end and
flattens the design, so every register keeps its RTL name with a suffix
(``modulator.p[3]$_DFF_PN1_``) and the constraints name registers that way.

``benches/flow.py`` runs the flow from an empty build, times the routed
layout at each library corner in a session of its own, and prints the
figures of the specification's flow rows. ``flow/power.py`` gives the power
of the routed logic in a locked run at the typical library. ``make flow`` runs
both.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - the flow repairs setup and hold at both libraries
       (slow 1.08 V 125 C, fast 1.32 V -40 C)
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.05 ns
     - repair past zero, because the extraction after routing moves the slack
   * - ABC_CLOCK_PERIOD_IN_PS
     - 6500
     - maps every path to the shorter of the two periods
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.60
     - leaves room for hold buffers and routing on Metal2 to Metal5
   * - MAKE_TRACKS
     - ``flow/tracks.tcl``
     - the platform's tracks miss the cell grid; Metal1 to Metal5 get pitches
       of 0.48 um in x and 0.42 um in y
   * - FASTROUTE_TCL
     - ``flow/fastroute.tcl``
     - layer adjustment 0.85 on Metal2, 0.7 on Metal3, 0.1 on Metal4 and
       Metal5. With 0.3 on every layer global routing kept nearly all wire on
       Metal2 and Metal3 (120, 109, 11 and 2 mm on Metal2 to Metal5), the first
       detailed-routing iteration left 2696 violations at the pins of small
       multi-input cells, and routing ran twice; now it leaves about 1490 and
       the block routes clean in one run (flow bench, signoff sim, 1120 s of
       CPU against 4500 in the CI of 1372ec1)
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the library's fanout limit of 8 applies to the clock tree too
   * - CTS_BUF_LIST
     - buf_2, buf_4, buf_8
     - without a list the tree is built of buf_16 throughout
   * - FILL_CELLS
     - fill_1, fill_2
     - decap cells placed after routing break the kit's deck
   * - SKIP_REPORT_METRICS
     - 1
     - the stage reports feed no figure; every stage's database from
       synthesis to global route, and the final one, is the same without them

Constraints
-----------

Both clocks enter at ports and are propagated after the clock tree is built.
Every path is timed with a 5 % derate, early and late, on cells and nets.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - clk_div
     - 6.5 ns
     - shortest divider period, ratio 20 at 3.075 GHz
   * - refclk
     - 8 ns, high for 4.4 ns
     - 55 % duty, the worse end of 45 to 55 % for lock detection's
       falling-edge sample, which reaches a rising-edge flop in the low half
   * - clock uncertainty
     - 0.10 ns setup, 0.05 ns hold
     - reference and divider jitter with room for the extraction
   * - inputs
     - driven by buf_4
     -
   * - reg_addr, reg_wdata, reg_we
     - 3.0 ns max, 0.3 ns min from refclk
     - launched by the system's refclk flops across a bus
   * - reg_rdata, lock
     - 3.0 ns max, 0 min to refclk, 10 fF
     - read by the system's refclk flops
   * - rst_n
     - 1.0 ns max, 0.3 ns min from refclk
     - from a refclk reset synchroniser beside the block, because the release
       reaches lock detection's falling-edge flop 4.4 ns after the edge
   * - supply_en, oscillator_en, divider_en, detector_en, band, icp, fl, pre
     - 4.0 ns max, 0 min to refclk, 20 fF
     - half a period for the wire and level shift into the analog blocks, so
       that divider_en's one-cycle low reaches the divider before the next
       reference edge
   * - p[3:0]
     - 4.67 ns max, 0 min to clk_div, 20 fF
     - settled 0.5 ns before the last divider cell reads p[3] (see below)
   * - en
     - 8 ns max delay, no hold
     - asynchronous level into a two-flop synchroniser
   * - rst_n to clk_div registers
     - 6.5 ns max delay, no hold
     - the divider is stopped while the reset is released
   * - channel shadow and modulator controls, refclk to clk_div
     - 6.5 ns max delay, no hold
     - nint and nfrac are held from the load request until the acknowledge
       returns, at least two clk_div edges after the request's first flop
   * - Gray count, clk_div to refclk
     - 6.5 ns max delay, no hold
     - one clk_div period, so at most one bit is in flight at a sample
   * - load acknowledge and lock toggle, clk_div to refclk
     - 6.5 ns max delay, no hold
     - levels into two-flop synchronisers

Each crossing is a set_max_delay with -ignore_clock_latency from the launching
clock to the first flop of its synchroniser or to the shadow registers, with
set_false_path -hold on the same paths. No clock group or blanket false path
is set. check_setup finds no unconstrained endpoint and no unclocked register.

The divider reads p[3] in its last cell half that cell's input period after the
cell's window opens. At ratio 20 the window opens 1.12 ns after clk_div at the
logic's port (five input cycles at 3.075 GHz less 0.51 ns from the input edge
to clk_div at ss_hot), and half the cell's input period is 1.21 ns at 3.3 GHz,
so the read falls 2.33 ns after clk_div, taking the worse corner of each part.
p must settle 0.5 ns before it, 1.83 ns after clk_div. The other bits are read
later. The divider bench's p_margin_ns is taken against the opening of the
window instead, which is 1.21 ns earlier.

Checks
------

For each corner, ``flow/timing.tcl`` loads that corner's library alone, the
routed database, the SDC and the SPEF that the flow extracted with the
platform's RCX rules, propagates the clocks and runs check_setup. The bench
then prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - violations
     - DRC violations after the last detailed routing iteration (the count in
       the route log, which must agree with the route report), antenna
       violations after repair, and nets of two or more pins with no wire
   * - slack_slow_ns, slack_fast_ns
     - worst of setup and hold slack at the corner; setup includes recovery,
       the crossings' max delays and the output delays, hold includes removal
   * - setup_CORNER_ns, hold_CORNER_ns
     - the two parts
   * - route_runs
     - detailed routing runs in the route log; two where the repair after the
       first adds an antenna diode and the block is routed again

A report that is missing or does not parse, a check_setup warning, a failed
OpenROAD session or a failed flow stops the bench with a non-zero exit and no
figures. With ``--reuse`` the bench reads the last build only when it is newer
than every RTL source and every file in ``flow/``.

Power
-----

``flow/power.py`` runs ``flow/locked_bench.sv`` in Icarus around the RTL. The
bench writes NINT 24 and NFRAC 1342177 (3010 MHz), raises en, and drives
clk_div from an oscillator held at the channel's frequency through a divider
of ratio 16 + p that restarts on the reference edge that raises divider_en.
The logic goes through its whole sequence and asserts lock near 7.5 us. From
20 reference cycles later, a VCD of the logic covers a window of 250 reference
cycles (2 us), throughout which the bench requires lock and p moves. The
script counts each register bit's transitions and time high over the window,
sets them on the Q pin of the flop that holds that bit with set_power_activity
(transitions per ns and duty), sets the inputs alike, and lets OpenSTA
propagate activity through the gates. Both clocks are 8 ns, the mean divider
period in lock. report_power then runs on the routed database with the SPEF
at the typical library (1.2 V, 25 C). A flop that resets to one is mapped onto
a reset flop between inverters, so its duty is inverted. A flop that names no
register bit of the VCD stops the script.

The oscillator and divider of the locked run are ideal, so the run carries no
loop dynamics, and the estimate has no glitch power, because OpenSTA
propagates activity probabilistically.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - violations
     - 0 (routing DRC 0 after the last iteration, antenna 0, unrouted nets 0)
     - ``make flow`` on this commit's logic, routed layout, flow 22.8 minutes
       on two threads with the machine shared
   * - slack_slow_ns
     - 0.136 (setup 0.609, hold 0.136)
     - the same run, extracted layout (the flow's SPEF), slow library
   * - slack_fast_ns
     - 0.0557 (setup 1.249, hold 0.0557)
     - the same run, extracted layout (the flow's SPEF), fast library
   * - standard cells
     - 8119, of which 751 flops and 173 clock buffers, in the run before the
       end bands' reach; this run has 759 flops and its cells were not
       recounted
     - the flow's final report (fill cells excluded)
   * - cell area, core, die
     - 111689 um2, 276917 um2 (40 %), 563 um square, in the run before the
       reach
     - the flow's final report
   * - logic_power_mw
     - 9.11 (8.95 before the reach's eight flops: flops 5.70, clock tree
       2.72, gates 0.54, leakage 0.0014)
     - ``python3 flow/power.py`` on this run's extracted layout, typical
       library, 3 s

The power is an estimate from the layout, the library and the locked run's
activity. It is 9.11 mW against the 1.2 mW of the plan's power table. The
759 flops set it. The reset flop's clock pin costs about 32 fJ a cycle in the
typical library (11 fJ rising and 21 fJ falling at small slew), so the flops
take about 3 mW at 125 MHz whether or not they change, and the clock tree
takes another 2.7 mW. The first layout, built before CTS_BUF_LIST was set,
had a tree of buf_16 and gave 10.87 mW (clock tree 4.61 mW).

p[3] settles 1.11 ns after clk_div at the port on the slow library. Taken
against the opening of the divider cell's window, as the divider bench takes
its margin, the 0.5 ns of margin would be missed by 0.59 ns.

Limitations
-----------

The flow's ``make lvs`` is not used, because it fails as installed. The
parasitics are the flow's single extraction, not a maximum and a minimum RC
for the two corners, and the 5 % net derate stands in for that spread. The
slow library is at 1.08 V where the logic supply's lower limit is 1.14 V.

The kit's minimal KLayout deck (the flow's ``make drc``) was run once on the
routed GDS of an earlier run with the same constraints and settings. It found
13 errors, every one a global density rule (Activ, Metal1 to Metal5, TopMetal1
and TopMetal2, and the Metal fill coverage), because the block alone carries no
fill. With the flow's density fill (USE_FILL) 8 remain (Activ and Metal1 to
Metal4 below 35 %). Density is a rule of the whole chip and is met with the
chip's fill, so the bench does not count these, and the committed flow
inserts no fill.
