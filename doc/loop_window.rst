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

The model's pump is built from the pump bench's up and down currents of the
code and the intercept of its lead and lag charges (``pump.measured``). A
mismatch bends the charge curve at zero error. With ``common_feedback`` set,
the model carries the lines' common mode as a state. The pump sinks current
from the lines during each pulse, the common-mode feedback returns it, and
the oscillator moves by its common-mode gain, so the common-mode charge acts
as a nonlinearity of the phase error. The feedback is modelled as linear, so
the common mode is held where both lines stay inside their limits, which
matters only during acquisition. The feedback's transconductance is an
estimate (50 uS a line) until the pump bench reports it.
``model.parameters.loop`` builds the loop of a channel from the loop
parameters file of a corner.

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
the measured pump, and about 7,000 with the common-mode state as well. The
linear figures of one loop (crossover, margin and bandwidth) take about 20 ms.
