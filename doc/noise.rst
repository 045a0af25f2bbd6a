Jitter estimate
===============

The integrated jitter of invar-spur from 10 kHz to 50 MHz is an estimate. ngspice
has no periodic noise analysis and its devices are silent in a transient, so
``benches/noise.py`` measures each source's noise with ``.noise`` at the
source's operating point, measures the oscillator's sensitivity with kicked
transients, and ``model/noise.py`` shapes every source by the linear loop of
``model/loop.py`` and integrates the sum. Every figure below is such an
estimate, on the schematic netlists, and none is a noise simulation of the
closed loop.

The estimate is made for one channel, 3.0 GHz (N = 24), at the corner of the
loop parameters that it is given. The band is the one whose zero-control
frequency lies nearest the channel, the control and the oscillator gain come
from a cubic through that band's five tuning points, and the pump code comes
from the ICP_TABLE rule of ``model/code.py`` with the count that the band
search would read. The loop is the sampled loop of ``model/loop.py`` with the
divider delay of the parameters.

Oscillator
----------

The impulse sensitivity (ISF) of tank_p is measured in one transient of the
oscillator with its real bandgap, bias and regulator, its coil, the divider
stand-in and the output buffer into 100 ohm. Trapezoidal integration runs at
200 steps a cycle. From 8 ns on, 24 charge kicks of 4 fC, each a triangle 8 ps
wide, step through one cycle at 9 cycles and 1/24 of a cycle apart, and 8
kicks of 8 fC follow at every third phase. The same transient is run again
with kicks of zero charge, which keeps the same breakpoints, and the crossings
of tank_p - tank_n are compared one by one. A kick's phase shift is the mean
difference of the crossings from 1.2 ns after the kick to the next kick, less
the mean before it, so the regulator's slow settling and the integration error
cancel. A Fourier series of six harmonics through the 24 small kicks is the
ISF in rad/C. The 8 larger kicks must fall within 10 % of twice the series
(scaled to its peak), or the run fails as not linear. The ISF of tank_n is
taken as that of tank_p half a cycle later, by the symmetry of the core. One run
outside the bench checked this at tt, on the oscillator netlist as it stood
before the run of the results below, with 12 kicks of 4 fC into tank_n: after a
constant offset that came from that run's control rounded to -0.267 V was
removed, each shift lay within 5 % of the peak of the shifted tank_p series.

The noise sources are measured at 16 bias points evenly spaced over the
unkicked run's last cycle before the first kick. At each point a ``.noise``
deck holds tank_p and tank_n at the point's voltages with sources, holds the
core bases at theirs through 1 H (so that their feed resistors and coupling
capacitors still act at the carrier), and holds vreg at its value there with
a noiseless source. The output is the sum of the currents into the two tank
sources, each weighted by its node's ISF at that phase, which is the noise of
the phase rate. Its density at the carrier, averaged over the 16 points, is
the cycle average of the effective ISF squared times the source densities, and
the free-running phase noise follows from the form of Hajimiri and Lee, "A
General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal of
Solid-State Circuits, 1998, section III):

.. math::

   L(\Delta f) = \frac{\overline{\Gamma_\mathrm{eff}^2}\, S_i / q_\mathrm{max}^2}{2\,(2\pi\Delta f)^2}

with the ISF kept in rad/C so that q_max drops out. This covers every device of
the oscillator, its coil and its bias at once: the tail and its reference, the
coil's and the varactors' resistances, the base feeds, and the base resistance
and shot noise of the core pair, whose bias follows the cycle.

Low-frequency noise of the tail current moves the phase mostly through the
amplitude (AM to PM conversion in the varactors), which the kicks see only as
the small DC term of the ISF, so it is carried apart. The tail's pushing comes
from two transients with vreg held at its mean and the tail current moved by
+-100 uA with a current source at the tail's collector node. The tail group's
noise current (tail, its reference, the bias block and the bandgap) comes from
noise analyses at eight offsets from 10 kHz to 50 MHz at the bias point where
an AC probe current at that node reaches the phase rate most, referred to the
tail current through the probe's transfer. The tail's share of the free-running
phase noise is then

.. math::

   L_\mathrm{tail}(f) = \frac{K_\mathrm{tail}^2\, S_\mathrm{tail}(f)}{2 f^2}

with K_tail in Hz/A, and it is added in power to the form above.

Loop shaping
------------

Each source is turned into output phase noise L(f) in dBc/Hz with the jitter
transfer H (reference timing to output) or the error transfer 1 / (1 + G) of
the sampled loop.

.. list-table::
   :header-rows: 1

   * - Source
     - Measured
     - Shaped by
   * - oscillator
     - free-running L(f) as above
     - 1 / (1 + G)
   * - modulator
     - MASH 1-1-1 quantization, density of ``model.loop.quantization_density``
     - H
   * - pump
     - differential output current noise with both lines held at 0.9 V, with
       up and down on and with both off, weighted by the reset pulse's share of
       the cycle (reset_s times 125 MHz)
     - H, as timing noise of density S_i (T / Icp)^2
   * - filter
     - open-loop differential noise at ctrl_p - ctrl_n of the drawn filter with
       the oscillator's control port as load, at the channel's control, with
       the pump nodes open
     - Kvco / f and 1 / (1 + G)
   * - receiver
     - rms output noise at the receiver's threshold over the slope of a 100 ps
       reference edge through 50 ohm, one sample a reference cycle
       (density 2 sigma^2 T)
     - H
   * - regulator
     - noise at vreg of the regulator and bandgap with the oscillator as load,
       times the pushing from vreg (two runs with vreg held 10 mV apart)
     - pushing / f and 1 / (1 + G)

Modulator noise uses the density of ``model/loop.py``, the form of Riley et
al., "Delta-Sigma Modulation in Fractional-N Frequency Synthesis" (IEEE
Journal of Solid-State Circuits, 1993). The jitter is the square root of twice
the integral of L(f) from 10 kHz to 50 MHz over 2 pi times the carrier, with L
interpolated in dB on a log offset axis.

Running
-------

``python3 benches/noise.py`` is the bench ``noise`` of the signoff
configuration. It reads ``tests/cases/noise_parameters_tt.json`` (or the
parameters file named as its argument) and fails when that file's corner is
not the corner that it runs at. The model bench calls ``jitter_ps`` with the
parameters that it has measured at tt. Both leave ``phase_noise.json`` in the
run folder, and ``doc/plots/phase_noise.py`` draws ``phase_noise.png`` from it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - jitter_ps
     - ps
     - integrated jitter of the sum, 10 kHz to 50 MHz
   * - jitter_SOURCE_ps
     - ps
     - the same for one source alone
   * - oscillator_l1mhz_dbc
     - dBc/Hz
     - free-running oscillator phase noise at 1 MHz
   * - noise_wall_s
     - s
     - wall time of the estimate

A failed simulation, a missing or garbled noise file, kicks that are not
linear, or crossings of the two kicked runs that do not pair fail the bench
and print no figure.

Results at tt
-------------

Run: bench ``noise`` at tt (``signoff sim signoff/invar_spur.toml noise
--corner tt``), schematic netlists, one core, 499 s of wall time. The loop
parameters are those of ``tests/cases/noise_parameters_tt.json``, a default
set of planned block figures (first drawn filter, nominal pump currents), and
not yet those that the model bench measures. The channel is 3.0 GHz in band 2
at -0.267 V, with Kvco 137.1 MHz/V and code 8 (337.5 uA). All figures are
estimates from simulated sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (ps rms)
     - Budget (ps rms)
   * - modulator quantization
     - 0.633
     - 1.0
   * - oscillator
     - 1.857
     - 0.4
   * - pump
     - 0.100
     -
   * - filter resistors
     - 0.148
     -
   * - reference receiver
     - 0.017
     -
   * - pump, filter and receiver together (the in-band floor without
       detector and divider)
     - 0.179
     - 0.5
   * - regulator and bandgap through vreg
     - 0.086
     - 0.2
   * - total
     - 1.972
     - 1.5 (specification)

The estimate misses the specification's 1.5 ps. The oscillator's share is set
by the bandgap's noise, which reaches the tail through the bias block's
reference current unfiltered (7.4 nA/rtHz on the 4.5 mA tail at 1 MHz) and
turns into frequency at -3.95 MHz/mA of tail current. A separate pair of runs
that moved only the bias block's vbg by +-5 mV gave 38.5 MHz/V, which with the
bandgap's 0.64 uV/rtHz at 1 MHz gives -95.2 dBc/Hz at 1 MHz from the bandgap
alone, in line with the bench's -93.7 dBc/Hz.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Value
   * - free-running L(1 MHz) of the oscillator
     - -93.7 dBc/Hz (budget -108)
   * - of which the tail's low-frequency noise
     - -93.7 dBc/Hz
   * - of which the noise near the carrier (all groups below)
     - -116.2 dBc/Hz
   * - tail pushing
     - -3.95 MHz/mA
   * - tail noise current at 10 kHz, 1 MHz and 50 MHz
     - 14.1, 7.4 and 0.24 nA/rtHz
   * - ISF of tank_p, rms and mean
     - 2.58e11 and 7.0e8 rad/C
   * - miss of the 8 fC kicks
     - 5.1 %
   * - pump output noise at 1 MHz, on and off
     - 13.4 and 1.38 pA/rtHz
   * - pushing from vreg
     - -47.1 MHz/V
   * - vreg noise at 1 MHz
     - 20.0 nV/rtHz
   * - receiver timing noise
     - 87.5 fs rms a reference edge
   * - total L(f) at 10 kHz, 100 kHz, 1 MHz and 10 MHz
     - -107.7, -100.5, -95.1 and -114.8 dBc/Hz

The oscillator's phase noise near the carrier at 1 MHz splits by group of
devices as follows (each group alone, same run).

.. list-table::
   :header-rows: 1

   * - Group
     - L(1 MHz) (dBc/Hz)
   * - core pair (shot noise and base resistance)
     - -121.2
   * - tail, its reference, bias and bandgap
     - -121.3
   * - base feed resistors and coupling capacitors
     - -122.8
   * - coil
     - -127.2
   * - followers, divider stand-in and output buffer
     - -128.5
   * - varactors, their feeds and taps
     - -135.0
   * - capacitor bank and band switches
     - -140.7
   * - all
     - -116.2

The coil's line is a check of the form. A coil of Q 10 at 3 GHz is 302 ohm
across the tank, and with the measured rms ISF of 2.58e11 rad/C at each node
the form gives -127.3 dBc/Hz at 1 MHz, as the bench does.

.. image:: plots/phase_noise.png

What is not modelled
--------------------

- Only the tail group's low-frequency noise is converted through a pushing.
  The flicker of the core pair, the followers and the band switches is left
  out.
- The detector's flip-flops and the divider are not in the estimate. The whole
  detector has no operating point with its clock input balanced, and no
  bias-point deck was built for the flip-flops or the divider's latches. The
  receiver is loaded by the detector's input level shifts only.
- Every oscillator source is read at the carrier. Noise near other harmonics
  is taken to have the same density, which holds for white sources.
- The pump's on-state noise is weighted by the reset pulse's share of the
  cycle. For its flicker noise that is an upper bound, and the switching
  transients of the pump are not in it.
- The varactor gates sit at their DC bias in the bias-point decks, not at
  their instantaneous voltage.
- Noise that reaches the oscillator through the control's common mode, the
  reference clock's own jitter and the logic supply are not in the estimate.
