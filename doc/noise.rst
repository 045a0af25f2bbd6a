Jitter estimate
===============

The integrated jitter of invar-spur from 10 kHz to 50 MHz is an estimate. ngspice
has no periodic noise analysis and its devices are silent in a transient, so
``benches/noise.py`` measures each source's noise with ``.noise`` at the
source's operating point, measures the oscillator's sensitivity with a kicked
transient, and ``model/noise.py`` shapes every source by the linear loop of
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

The oscillator is measured in one transient with its real bandgap, bias and
regulator, its coil, the divider stand-in and the output buffer into 100 ohm.
Trapezoidal integration runs at 200 steps a cycle. The amplitude control
settles about 25 ns after start-up, so the first kick comes at 30 ns. From
there 24 charge kicks of 4 fC into tank_p, each a triangle 8 ps wide, step
through the cycle at 9 cycles and 1/24 of a cycle apart, and 8 kicks of 8 fC
follow at every third phase. The same run then steps the tail current (see
below), so the oscillator starts up once for both.

The kicked run is its own reference. For each kick, the zero crossings of
tank_p - tank_n from 1.2 ns after the previous kick to the kick, and from
1.2 ns after the kick to the next one, are fitted together with a cubic in the
crossing count, an offset of the falling crossings and a step at the kick. The
step is the kick's phase shift. The cubic is needed because the regulated
oscillator wanders by up to 0.2 ps over tens of nanoseconds at tt, which a
straight line would leave in the step. A Fourier series of six harmonics through the 24 small
kicks is the impulse sensitivity function (ISF) in rad/C. The 8 larger kicks
must fall within 10 % of twice the series (scaled to its peak), or the run
fails as not linear. The ISF of tank_n is taken as that of tank_p half a cycle
later, by the symmetry of the core.

The single-run fit was checked against a second transient without kicks, run
outside the bench on the same netlist and kick schedule (before the tail step
was added), whose crossings were subtracted one by one from the kicked run's.
The two gave an rms ISF of 2.82e11 and 2.86e11 rad/C, shifts within 0.04 mrad
rms of each other against a peak shift of 1.6 mrad, and the same 7.2 % miss of
the larger kicks. A straight line in place of the cubic left 0.1 mrad rms and
a 21 % miss.

The noise sources are measured at 16 bias points evenly spaced over the last
cycle before the first kick. At each point a ``.noise`` deck holds tank_p and
tank_n at the point's voltages with sources, holds the core bases and the
amplitude detector's output at theirs through 1 H (so that their feeds,
couplings and the detector stay in the noise at the carrier), and holds vreg
at its value there with a noiseless source. The output is the sum of the
currents into the two tank sources, each weighted by its node's ISF at that
phase, which is the noise of the phase rate. Its density at the carrier,
averaged over the 16 points, is the cycle average of the effective ISF squared
times the source densities, and the free-running phase noise follows from the
form of Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators" (IEEE Journal of Solid-State Circuits, 1998, section III):

.. math::

   L(\Delta f) = \frac{\overline{\Gamma_\mathrm{eff}^2}\, S_i / q_\mathrm{max}^2}{2\,(2\pi\Delta f)^2}

with the ISF kept in rad/C so that q_max drops out. This covers every device of
the oscillator, its coil and its bias at once: the tail and its reference, the
amplitude control, the coil's and the varactors' resistances, the base feeds,
and the base resistance and shot noise of the core pair, whose bias follows
the cycle.

Tail noise and the amplitude control
------------------------------------

Low-frequency noise of the tail current moves the phase mostly through the
amplitude (AM to PM conversion in the varactors), which the kicks see only as
the small DC term of the ISF, so it is carried apart. The amplitude control
senses the tank swing and trims the tail's base, so it also corrects slow tail
noise. The tail's pushing is therefore measured with the control closed: 6 ns
after the last kick has settled, a 300 uA step with a 50 ps edge is drawn from
the tail's collector node, and the crossings of the next 20 ns are fitted,
against the line of the 6 ns before the step, with the response of one pole

.. math::

   K(f) = K_\mathrm{settled}\,\frac{1 + j f / f_z}{1 + j f / f_p},
   \qquad f_z = f_p\,K_\mathrm{settled} / K_\mathrm{initial}

where K_initial is the pushing just after the step and K_settled the pushing
once the control has acted. The pole is searched on a logarithmic grid from
0.1 MHz to 5 GHz.

The noise current of the tail groups (the tail, its reference, the bias block,
the bandgap and the amplitude control) comes from noise analyses at eight
offsets from 10 kHz to 50 MHz at the bias point where an AC probe current at
the tail's collector node reaches the phase rate most, referred to the tail
current through the probe's transfer. The tail's share of the free-running
phase noise is then

.. math::

   L_\mathrm{tail}(f) = \frac{|K(f)|^2\, S_\mathrm{tail}(f)}{2 f^2}

with K in Hz/A, added in power to the form above.

Two runs outside the bench drew a 300 uA sine from the same node of the
settled oscillator and compared its crossings with a run without the sine. At
5 MHz the pushing was 0.259 MHz/mA against 0.277 MHz/mA from the fit of the
run below. At 20 MHz it was 0.355 MHz/mA against 1.05 MHz/mA, so the one-pole
fit overstates the pushing above about 10 MHz, where the tail's share with the
fit is 5 to 8 dB below the noise near the carrier.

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
       times the pushing from vreg
     - pushing / f and 1 / (1 + G)
   * - common mode
     - common-mode output current noise of the pump with both lines held,
       weighted on and off as for the pump, into one line's capacitance
       (C2 + C3) in parallel with the pump's common-mode output admittance
       from an AC run of the same deck
     - common-mode gain / f and 1 / (1 + G)

The pushing from vreg comes from two transients with vreg held by a source
10 mV below and 10 mV above its mean at the bias points, whose frequencies are
compared from 30 to 40 ns. The frequency still drifts by several kHz/ns there
while the amplitude control settles, much the same in both runs, so the pair
is compared over the same window. In runs outside the bench the pair's figure
stayed within 0.3 MHz/V of -23.9 MHz/V from 20 ns on, while an earlier form of
this bench, which stepped vreg by 20 mV inside one run, read -11.3 MHz/V, most
of it the drift.

Modulator noise uses the density of ``model/loop.py``, the form of Riley et
al., "Delta-Sigma Modulation in Fractional-N Frequency Synthesis" (IEEE
Journal of Solid-State Circuits, 1993). The jitter is the square root of twice
the integral of L(f) from 10 kHz to 50 MHz over 2 pi times the carrier, with L
interpolated in dB on a log offset axis.

Running
-------

``python3 benches/noise.py`` is the bench ``noise`` of the signoff
configuration. It reads the parameters file named as its argument, else the
one named by the environment variable NOISE_PARAMETERS, else
``tests/cases/noise_parameters_tt.json``, and fails when that file's corner is
not the corner that it runs at. The model bench calls it with the parameters
that it has measured at tt. It leaves ``phase_noise.json`` in the run folder,
and ``doc/plots/phase_noise.py`` draws ``phase_noise.png`` from it.

The work is counted in simulated steps. The kicked run is 151 ns at 200 steps
a cycle (about 90,500 steps), the pushing from vreg two runs of 40 ns at 2 ps
(20,000 steps each), and the rest are one-point noise analyses at the 16 bias
points and short decks for the tail, regulator, pump and its common mode,
filter and receiver, run one after another in the run folder on one core.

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
linear, crossings that do not follow one period around a kick, or a tail step
whose crossings do not follow the one-pole response fail the bench and print no
figure.

Results at tt
-------------

Run: bench ``noise`` at tt (``signoff sim signoff/invar_spur.toml noise
--corner tt --out build/signoff/noise_s4f``, with NOISE_PARAMETERS naming the
loop parameters that the model bench had measured at tt on the same
netlists), schematic netlists, one core, 445 s of wall time. The channel is
3.0 GHz in band 2 at -0.360 V, with Kvco 134.4 MHz/V and code 7 (323.5 uA).
The oscillator ran at 3.007 GHz. All figures are estimates from simulated
sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (ps rms)
     - Budget (ps rms)
   * - modulator quantization
     - 0.860
     - 1.0
   * - oscillator
     - 0.144
     - 0.4
   * - pump
     - 0.088
     -
   * - filter resistors
     - 0.138
     -
   * - reference receiver
     - 0.017
     -
   * - regulator and bandgap through vreg
     - 0.043
     - 0.2
   * - common mode of the lines
     - 0.233
     -
   * - total
     - 0.919
     - 1.5 (specification)

The estimate meets the specification's 1.5 ps with 0.58 ps to spare, and the
modulator's quantization is most of it. The pump's common-mode noise comes
next. Its feedback holds the lines' common mode with 58.4 uS against 6.08 pF a
line, and the oscillator turns it into frequency at 8.4 MHz/V, so its share
peaks near 1 MHz, where the feedback's corner (1.5 MHz) meets the loop's
bandwidth. A one-point analysis of the same deck outside the bench put about
95 % of that current noise at 1 MHz in the bandgap, which reaches the pump
through the bias block's reference currents.

The amplitude control keeps the oscillator's share small. With the tail's
pushing taken as its value just after the step (-3.50 MHz/mA, close to the
-3.95 MHz/mA of the oscillator before the control) at every offset, the same
run gives 1.71 ps for the oscillator and 1.94 ps in all. With the pushing taken
from the two sine runs instead of the step fit (0.037 MHz/mA settled,
0.37 MHz/mA above a 5 MHz pole), it gives 0.919 ps, and with 1 MHz/mA at every
offset, about three times the largest that the sine runs showed, 1.04 ps.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Value
   * - free-running L(1 MHz) of the oscillator
     - -116.9 dBc/Hz (budget -108)
   * - of which the tail's low-frequency noise
     - -128.5 dBc/Hz
   * - tail pushing just after the step, settled, and pole
     - -3.50 MHz/mA, 0.037 MHz/mA, 63.5 MHz
   * - tail noise current at 10 kHz, 1 MHz and 50 MHz
     - 16.4, 8.0 and 0.37 nA/rtHz
   * - ISF of tank_p, rms and mean
     - 2.79e11 and 1.4e10 rad/C
   * - miss of the 8 fC kicks
     - 2.8 %
   * - pump output noise at 1 MHz, on and off
     - 13.2 and 1.38 pA/rtHz
   * - pump common-mode current noise and line voltage at 1 MHz
     - 32.1 pA/rtHz and 482 nV/rtHz
   * - pushing from vreg
     - -23.9 MHz/V
   * - vreg noise at 1 MHz
     - 20.0 nV/rtHz
   * - receiver timing noise
     - 87.5 fs rms a reference edge
   * - total L(f) at 10 kHz, 100 kHz, 1 MHz and 10 MHz
     - -110.3, -113.1, -110.6 and -113.1 dBc/Hz

The oscillator's phase noise near the carrier at 1 MHz splits by group of
devices as follows (each group alone, same run).

.. list-table::
   :header-rows: 1

   * - Group
     - L(1 MHz) (dBc/Hz)
   * - tail, its reference, bias and bandgap
     - -121.0
   * - core pair (shot noise and base resistance)
     - -123.7
   * - base feed resistors and coupling capacitors
     - -124.3
   * - coil
     - -126.4
   * - varactors, their feeds and taps
     - -134.3
   * - amplitude control
     - -139.5
   * - capacitor bank and band switches
     - -139.7
   * - followers, divider stand-in and output buffer
     - -150.0

.. image:: plots/phase_noise.png

What is not modelled
--------------------

- Flicker of the core pair, the followers and the band switches is left out.
  Their slow noise moves the frequency through bias-dependent capacitance,
  which a deck with the tank held cannot show. A form of the bench that read
  the bias-point decks at low offsets was dropped, because the coil shorts the
  tank nodes to vreg at low frequency and its thermal noise alone read as
  -67.6 dBc/Hz at 10 kHz there.
- The tail's pushing is a one-pole fit of a 300 uA step. It overstates the
  pushing above about 10 MHz (see above), and its settled value of
  0.037 MHz/mA is known only to about 0.1 MHz/mA, because of the oscillator's
  wander over the 20 ns after the step.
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
- The common mode of the lines carries the pump's noise only. The filter
  resistors' common-mode noise is left out.
- The reference clock's own jitter and noise on the logic supply are not in
  the estimate. The specification gives no phase noise for the reference.
