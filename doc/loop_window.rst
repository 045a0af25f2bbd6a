Loop-gain window
================

The loop is a type-II charge-pump loop with a fourth-order response. Its gain
Icp Kvco / N sets the bandwidth, and the filter's RC product (rppd times
cap_cmim, 0.80 at ff_cold to 1.235 at ss_hot) moves its zero and poles. Both
rows of the specification, bandwidth 1.5 to 2.5 MHz and phase margin at least
60 degrees, hold over a window of loop gain at each corner. The filter is
sized so that this window is wider than the spread that the pump code rule
leaves, and the rule chooses the pump code of each channel so that its gain
lands inside the window with room on both sides.

Filter
------

``lpf`` is a differential passive filter. R1 and C1 float across the pair,
C2 goes from each pump line to ground, and R3 in each line feeds the
oscillator's control port, whose own capacitance is C3. The pump sinks its
current from one line, so the differential half circuit sees a floating
capacitor at twice its value and a floating resistor at half, while C2, R3 and
C3 appear as drawn. ``Filter.from_drawn`` in ``model/filter.py`` makes this
conversion, and the sense resistors of ``cpump`` (502 kohm across the pair)
add 4 uS from each pump node to ground in the half circuit.

.. list-table::
   :header-rows: 1

   * - Element
     - Drawn
     - Half circuit
     - Devices
   * - C1
     - 103.8 pF across the pair
     - 207.6 pF
     - one cap_cmim, 263 um square
   * - R1
     - 9.0 kohm across the pair
     - 4.5 kohm
     - four rppd of 2.25 kohm (2 um by 17.15 um), two in each line
   * - C2
     - 3.0 pF a line
     - 3.0 pF
     - cap_cmim, 44.7 um square
   * - R3
     - 4.0 kohm a line
     - 4.0 kohm
     - two rppd of 2.0 kohm (1 um by 7.5 um) in each line
   * - C3
     - oscillator port, 2.9 pF a line
     - 2.9 pF plus 0.2 pF of wire and switch junctions
     - not drawn in ``lpf``
   * - wire
     - 100 fF on each pump and control node, 20 fF on each R3 middle node
     - 0.1 pF on the pump node
     - cparasitic

The zero sits near 170 kHz and the extra pole near 13 MHz at tt. C2 is small
because C3 already loads the pump node below the extra pole. R3 trades the
window against the modulator's jitter. A smaller R3 widens the window and lets
more of the shaped noise through, and 4 kohm keeps that jitter under 1.0 ps
at tt.

An AC run of ``lpf`` alone at tt, with 2.9 pF from each control line to ground
and a floating current into the pump pair, was fitted to the half circuit. It
gave 207.6 pF, 4.50 kohm, 3.1 pF, 4.02 kohm and 3.1 pF, so the drawn filter
and the half circuit above agree within 1 % up to 10 MHz. The same run at
ss_hot (1.71 V, 125 C) and ff_cold (1.89 V, -40 C) gave C1 228.8 and 187.0 pF,
R1 5.04 and 4.02 kohm and R3 4.51 and 3.61 kohm, so R1 C1 moves by 1.233 and
0.805, as the window below assumes. Those fits match within 5 % in magnitude
and 3 degrees in phase up to 100 MHz.

Fast-lock
---------

While fl is high the pump runs at four times its current and switches short the
inner half of R1 and the inner half of R3 in each line. Shorting half of R3
moves the extra pole up with the doubled crossover and keeps the margin near
that of normal operation. The switches are sg13_lv transmission gates whose
gates swing between ground and a rail at 0.75 vdda (1.28 to 1.42 V), which
keeps every thin gate within 1.3 V of its channel over the 0.5 to 1.3 V line
range. An operating point at ff_cold (1.89 V) with the lines at 0.5 and 1.3 V
puts every thin gate at most 1.30 V from its channel, in fast-lock and out of
it. The PMOS wells sit on that rail. At tt the switches add about 250 ohm a
line at 0.9 V (2.31 to 2.51 kohm for the half circuit of R1 in fast-lock over
0.5 to 1.3 V, 2.61 to 2.76 kohm at ss_hot and 2.06 to 2.18 kohm at ff_cold),
and the window's figures use 250 ohm scaled with the corner's resistors.

Loop model
----------

``model/loop.py`` reads the open loop on the sampled loop itself: the pump
delivers its charge at each reference edge, and the divider edges that follow
see it. ``sampled_open_loop`` is the exact z-domain gain at z = exp(j 2 pi f T),
equal to the continuous gain summed over every alias of f. With C2 and C3
smoothing each pulse the sampling costs less than 0.01 degree at the crossover
(1.3 MHz), so a pump that delivers its charge in narrow pulses has no half
period of delay. The event model of the loop (``simulate``) agrees with the
sampled gain within 0.2 % at the crossover, and with a gain behind half a
period it misses by more than 1 %. The margin read with half a period of delay
is the cruder estimate of a held pump. It is 1.9 degrees lower and is
given below beside the model's figure. ``Loop.delay`` adds the divider's and
detector's own delay (400 ps costs 0.2 degree at 1.3 MHz).

The model's pump is the measured charge curve of the next section, scaled to
the channel's code. With ``common_feedback`` set, the model carries the lines'
common mode as a state. The pump sinks current from the lines during each
pulse, the common-mode feedback returns it, and the oscillator moves by the
band's common-mode gain at the channel's control, so the common-mode charge
acts as a nonlinearity of the phase error. The feedback is modelled as linear,
so the common mode is held where both lines stay inside their limits, which
matters only during acquisition. The feedback's transconductance is an
estimate (50 uS a line) until the pump bench reports it.
``model.parameters.loop`` builds the loop of a channel from the loop
parameters file of a corner, and the spurs bench builds its loops through the
same ``model.parameters.channel_loop``.

Pump charge curve
-----------------

Near lock the detector's outputs do not reach full swing within the minimum
pulse, so the pump's net charge a cycle bends against the timing error, and
each pulse sinks its current from one line, so the charge drawn from both
lines follows the magnitude of the error. The model bench measures both on
the receiver, detector and pump as the top wires them, at the centre code
(8), with both lines held at 0.9 V (``characterise.pump_curve``, the
pump-gain deck). Each run moves the divider's edge by a lag from the
reference path's delay and integrates the differential current and the sum of
the two lines' currents over four whole reference cycles, after two that it
leaves out. The timing error is read at the detector's inputs, divider edge
less reference edge.

.. list-table::
   :header-rows: 1

   * - Pass
     - Lags from the reference path's delay
     - Runs
   * - coarse
     - -700, -400, -200, -130, +130, +200, +400 and +700 ps; the +-200 ps runs
       are the lead and lag runs that give the minimum pulse, the intercept and
       the median-based common-mode charge in lock
     - 8
   * - fine
     - the coarse curve's zero, to the picosecond, and 16 ps steps out to
       +-96 ps, less any within 8 ps of a coarse lag
     - 12 or 13

The curve must rise with the lag in both the error and the charge, cross zero
once, hold at least ten points within 100 ps of its zero and reach 600 ps
either side of it, or the bench fails. The common-mode charges are referred to
their value at the curve's zero; the lock figure stays the median-based charge
of the lead and lag runs. The curve's zero and the incremental gain there are
in the model bench's log. At tt each run takes 12 to 16 s of CPU, and the
runs of one code share one start (about 2 s).

The pump deck's divider makes its first edge together with the reference at
the detector and takes up its lag from the next cycle. The detector's
flip-flops may leave the operating point in either state, and a tri-state
detector keeps whatever pairing of edges its first cycles give it: with its
down output set at the start, a reference edge more than its reset time ahead
of the divider edge cleared it, and the divider edge then set it for a whole
cycle, so a +700 ps lag read -7.24 ns. An edge pair closer than the reset
time clears any state.

``model.pump.Curve`` is straight between the measured points and continued
with its end slopes. It gives the charge, the incremental gain (the slope of
the segment that holds the error), the zero, and the curve of another code,
scaled by the ratio of that code's held current to the measured code's, and
by ``fast_ratio`` in fast-lock. The event model and the fast model take the
curve for the differential charge: the held current flows while one detector
output is high, and while both are high the current that brings the cycle's
charge to the curve's. They take the common-mode curve the same way: the lock
figure plus the curve at the error, less what the held current sank during
the pulse, is sunk while both outputs are high. ``tests/test_model_fast.py``
holds the event model as the fast model's reference with a bent curve and the
common-mode state.

.. list-table::
   :header-rows: 1

   * - Parameters file key
     - Contents
   * - ``pump.curve_code``
     - the code the curve was measured at
   * - ``pump.curve_errors_s``
     - timing errors at the detector's inputs, rising
   * - ``pump.curve_charges_c``
     - net differential charge a cycle at each error
   * - ``pump.curve_common_charges_c``
     - charge drawn from both lines together a cycle, less its value at the
       curve's zero
   * - ``bands[].common_mode_gains_hz_per_v``
     - the band's common-mode gain at each tuning control, read between
       controls on a straight line

The model bench measures the common-mode gain of every band at -0.8, 0 and
+0.8 V of control, as the spurs bench does, with both lines raised 0.1 V,
through the same tuning runs (``characterise.oscillator``), 12 runs in all.
The file gives the gain at each of the five tuning controls, those at
-0.4 and +0.4 V straight between their neighbours. Runs at all five controls
(tt, before the pump returned its common-mode charge) read -11.0 to
-11.9 MHz/V at -0.4 V, where the straight line gives -3.7 to -4.6 MHz/V,
and -18.3 to -21.6 MHz/V at +0.4 V, where it gives -19.7 to -23.3 MHz/V;
those twenty runs took 1047 s of CPU. The file's single
``common_mode_gain_hz_per_v``, which the noise estimate takes, is the largest
of the bands' zero-control figures.

The bandwidth and phase-margin rows take the worst of three readings of the
pump's gain, and the bench logs which reading gave each figure:

.. list-table::
   :header-rows: 1

   * - Reading
     - Gain
     - Outcomes
   * - (a) held
     - the code's held current
     - every search outcome of the 64 channels
   * - (b) averaged
     - the curve's incremental gain averaged over the timing errors of the
       outcome's own run of the fast model (the run that gives its largest
       tone, after its 1024 settling cycles)
     - every distinct outcome of the 64 channels
   * - (c) zero
     - the curve's incremental gain at its zero, where a constant modulator
       output leaves the error
     - the outcomes of the integer channel 3000 MHz at their codes

The model bench in the CI of 396c4cb (schematic, tt, 2233 s wall and 1719 s
of CPU) gave the curve below at code 8, where the held current is 335 uA.
Its zero lies at +8.25 ps, and the incremental gain there is 324 uA; the
lead and lag runs read 323 uA. With the 75 fF shift capacitors the gain at
the zero stands 0.6 % under the chord a nanosecond out (Drawn charge pump,
Charge curve). The common-mode charge a cycle moves by less than 0.6 fC from
its value at the zero over the whole curve.

.. list-table::
   :header-rows: 1

   * - Error (ps)
     - Charge (fC)
     - Common-mode charge from the zero's (fC)
   * - -643.6
     - -211.93
     - +0.31
   * - -343.4
     - -113.91
     - +0.14
   * - -143.3
     - -49.05
     - +0.07
   * - -86.1
     - -30.67
     - +0.00
   * - -73.7
     - -26.66
     - +0.00
   * - -54.6
     - -20.44
     - -0.01
   * - -38.6
     - -15.26
     - -0.03
   * - -22.1
     - -9.81
     - -0.02
   * - -6.2
     - -4.68
     - -0.01
   * - +9.8
     - +0.49
     - +0.00
   * - +25.2
     - +5.51
     - +0.01
   * - +40.9
     - +10.65
     - +0.01
   * - +57.4
     - +15.88
     - +0.01
   * - +73.4
     - +21.09
     - +0.00
   * - +89.5
     - +26.26
     - +0.00
   * - +105.0
     - +31.14
     - +0.02
   * - +185.9
     - +57.16
     - +0.07
   * - +256.4
     - +80.02
     - +0.13
   * - +456.4
     - +145.06
     - +0.27
   * - +756.4
     - +243.28
     - +0.50


The same run's loop rows, each reading at its worst outcome:

.. list-table::
   :header-rows: 1

   * - Reading
     - Least bandwidth
     - Greatest bandwidth
     - Least margin
   * - (a) held
     - 1.5787 MHz, 3005.952 MHz
     - 1.9014 MHz, 3072.619 MHz
     - 65.913 degrees, 3072.619 MHz
   * - (b) averaged
     - 1.5231 MHz, 3005.952 MHz
     - 1.8351 MHz, 3053.571 MHz
     - 66.146 degrees, 3053.571 MHz
   * - (c) zero
     - 1.5696 MHz, band 1, code 10
     - 1.7915 MHz, band 2, code 7
     - 66.294 degrees, band 2, code 7

So bw_min_mhz is 1.5231 (averaged), bw_max_mhz 1.9014 and pm_min_deg 65.913
degrees (held). At ss_hot the rows are 1.5694 MHz (averaged), 1.9090 MHz and
64.543 degrees (held), and at ff_cold 1.5761 MHz (averaged), 1.9156 MHz
and 66.664 degrees (held), in the same run. The tuning runs with the common
mode raised gave, over the four bands at tt, -1.2 to -1.4 MHz/V at -0.8 V,
-6.1 to -7.7 MHz/V at zero and -33.2 to -38.9 MHz/V at +0.8 V.

Pump code rule
--------------

After the long count the logic sets icp[3:0] from COUNT, the channel and
ICP_TABLE as in ``model/code.py``, which is bit-exact with the logic. Icp is
(19 + code) x 12.5 uA, 237.5 to 425 uA, and four times that during fast-lock.

.. list-table::
   :header-rows: 1

   * - Field
     - Bits
     - Reset value
     - Meaning
   * - base
     - [3:0]
     - 7
     - code at e = g = 0
   * - s_offset
     - [11:4]
     - 1
     - code per 64 units of channel offset e
   * - s_band
     - [19:12]
     - -1 (0xFF)
     - code per 64 units of band offset g
   * - s_curve
     - [27:20]
     - 2
     - code per 4096 units of e squared

The reset value of ICP_TABLE is 0x002FF017. It was chosen by
``window.choose_table`` to keep the worst channel deepest inside its window
over every band, every channel at least 30 MHz inside its band, both readings
of the long count and the three corners. ``python -m model.window`` followed
by the loop parameters files of the corners fits the table again to their
measured tuning curves. tests/cases/icp_code_vectors.txt holds 252 cases of
the rule for the logic's own tests, and ``python -m model.code`` writes it.

Results
-------

All figures are from the model and are printed by ``python doc/plots/window.py
--figures``, which also draws window.png. They use the drawn filter's half
circuit above (C3 = 2.9 pF port plus 0.2 pF), the pump code rule at its reset
value and the first drawn tuning curves. The filter's resistors and Icp follow
a resistor factor of 1.122 at ss_hot and 0.891 at ff_cold, and its capacitors
(not C3) a capacitor factor of 1.10 and 0.90. tt is the vco bench at tt on the
schematic as first drawn (read from its tuning plot). ss_hot and ff_cold are
derived from tt: each band's frequency is scaled to the range rows' 3121 and
2877 MHz, its gain by the cube of that scale, and its curve moved by 0.05 V.
They stand in until the vco bench reports each corner's tables. Bandwidth and
margin are read at the lowest and highest gain that the rule gives at the
corner, where the rows bind, because the margin peaks inside the window. The
modulator's jitter is the linear estimate of its quantization noise through the
jitter transfer, integrated from 10 kHz to 50 MHz, and not a simulated run.

.. image:: plots/window.png

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - RC product
     - 1.000
     - 1.234
     - 0.802
   * - window with spare (A Hz/V)
     - 1540 to 2233
     - 1524 to 2143
     - 1547 to 2254
   * - gains of the rule (A Hz/V)
     - 1736 to 1930
     - 1678 to 1930
     - 1729 to 1965
   * - codes used
     - 6 to 12
     - 7 to 12
     - 5 to 13
   * - gain change that every channel can take inside the window
     - 11.3 %
     - 9.2 %
     - 10.5 %
   * - bandwidth (MHz)
     - 1.82 to 2.05
     - 1.78 to 2.07
     - 1.80 to 2.07
   * - phase margin, least (degrees)
     - 64.5
     - 63.3
     - 65.0
   * - the same behind half a period: bandwidth, margin
     - 1.90 to 2.14, 62.7
     - 1.85 to 2.16, 61.5
     - 1.87 to 2.16, 63.1
   * - fast-lock: bandwidth (MHz), least margin
     - 4.63, 62.1
     - 4.65, 60.4
     - 4.68, 63.2
   * - modulator jitter, 10 kHz to 50 MHz (ps)
     - 0.89
     - 0.75
     - 1.07

Against the rows, the bandwidth keeps at least 0.28 MHz from 1.5 MHz and
0.43 MHz from 2.5 MHz, and the margin keeps 3.3 degrees, both above the
0.1 MHz and 2 degrees to spare. The modulator's jitter stays under its 1.0 ps
budget at tt, the corner of the jitter row. The window narrows as C3 grows:
with the rule at its reset value, a port of 3.1 pF leaves room for a 4.9 %
change of gain at ss_hot and a port of 3.3 pF puts a channel 0.4 % outside
the window, so the osc bench's port figure must stay below about 3.2 pF a
line. The window's figures leave out cpump's sense load and the divider's
delay. With 502 kohm across the pair and 400 ps of delay the bandwidth falls
by about 0.04 MHz and the margin rises by 0.3 to 0.4 degree.

Lock time
---------

The settling part of the lock time is estimated at ss_hot with
``window.settling``, which runs ``acquisition`` and ``settling_time`` of the
event model, and the same command prints it. The loop starts from the preset
(no differential voltage), with the channel 30 to 80 MHz from the band's
frequency at zero control, the gain at the window's centre (1850 A Hz/V), the
lines held between 0.5 and 1.3 V, and the divider restarted aligned to the
reference. Lock is the time after which the frequency, the slope of a
least-squares line through the timing error over 1 us centred on the time,
stays within 1 ppm.

.. list-table::
   :header-rows: 1

   * - Fast-lock held
     - Settling, 80 MHz off
     - Settling, 55 MHz off
     - Settling, 30 MHz off
   * - 2 us
     - 6.9 us
     - 6.6 us
     - 6.0 us
   * - 3 us
     - 6.2 us
     - 5.9 us
     - 5.3 us
   * - 4 us
     - 5.4 us
     - 5.1 us
     - 3.8 us
   * - 5 us
     - 4.6 us
     - 4.5 us
     - 4.1 us

With fast-lock held 2 us the redesigned filter settles too slowly for the
budget (1.0 + 2.7 + 6.9 + 0.5 = 11.1 us). The table above has an ideal
pump and no sense load. cpump's sense resistors change the answer. The pump
must replace what they draw, which sets a static phase offset of g v T / Icp
(64 ps at 0.64 V). That offset is four times smaller in fast-lock, so the end
of fast-lock starts a new transient. The runs below add the sense load and
the common-mode state (50 uS a line, 10 MHz/V, held inside the line limits),
at ss_hot, 80 MHz off.

.. list-table::
   :header-rows: 1

   * - Fast-lock held
     - No sense load
     - 5 Mohm across the pair
     - 502 kohm across the pair (as drawn)
   * - 3 us
     - 5.0 us
     - 5.1 us
     - 6.1 us
   * - 4 us
     - 4.0 us
     - 4.6 us
     - 6.4 us
   * - 5 us
     - 4.0 us
     - 5.6 us
     - 7.3 us

With the sense load as drawn the shortest settling is 6.1 us, and
1.0 + 2.7 + 6.1 + 0.5 = 10.3 us misses the lock-time row. With 5 Mohm across
the pair and fast-lock held 4 us (500 reference cycles in TIMING) it is
1.0 + 2.7 + 4.6 + 0.5 = 8.8 us. The gain in these runs is the tangent of the
tuning curve at the channel.

Speed
-----

On one core the event model steps about 12,000 reference cycles a second at a
fixed ratio and about 11,000 on a third-order modulator's ratio sequence with
a pump bent at zero error, and about 7,000 with the common-mode state as well. The
linear figures of one loop (crossover, margin and bandwidth) take about 20 ms.
