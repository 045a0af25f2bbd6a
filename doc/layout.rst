Drawn charge pump
=================

The charge pump ``cpump`` is the one drawn block. ``layout/cpump.py`` reads
the devices and sizes of ``circuits/cpump.sp``, draws every device as the
kit's own PCell (through KLayout's Python, by ``layout/devices.py``), places
them in rows and wires them on metal with gdstk. ``make layout`` writes
``build/layout/cpump.gds`` and ``build/layout/cpump.sp``, the schematic that
LVS matches, which is ``circuits/cpump.sp`` without its estimated wire loads.
``python3 doc/plots/cpump_layout.py`` draws the figure below from the GDS.

.. image:: plots/cpump_layout.png

Floorplan
---------

Every device of the schematic is drawn. A device with m units is drawn as m
single-finger devices of the schematic's width and length, which LVS merges
back into one. Long rppd resistors are equal segments in series, joined end to
end in Metal1, and every MIM is the kit's cmim with its top plate brought down
through TopVia1 beside the plate. The rows are, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Placement
   * - 0
     - Mref, Mscale, Mbit0 to Mbit3 (1/2 um units)
     - 50 units on one common centroid, a dummy at each end
   * - 1
     - Mfixed, Mamp_tail, Mbleed, Msink_p, Msink_n, Mkeep (1/4 um), the code
       switches, Mpreset_up, Mpreset_dn, the other preset switches,
       Mamp_sense and Mamp_ref; Mfl_in in its own ring
     - 17 sink units on one centroid with Mkeep at its centre, the amplifier
       pair between dummies
   * - 2
     - Ptail_up, Pfast_up, Pscale, Pfast_dn, Ptail_dn, Pfixed, Preference,
       Plevel, Pamp_sense, Pamp_ref
     - the scale, tail and fast-lock mirrors of both sides on one centroid,
       dummies at both ends
   * - 3
     - Psource_p, Preturn_p, Preturn, Preturn_n, Psource_n, Pfast_switch_up,
       Pfast_switch_dn, Pfl_load; Pshort_p and Pshort_inv in their own wells;
       Creference and Clevel
     - Preturn_p and Preturn_n (8 units each) interleaved about Preturn
       (4 units) on one centroid, between the two sources
   * - 4
     - Mtail_up, Mtail_dn, Mdiode_up, Mdiode_dn, Mreturn_up, Mreturn_dn
       (10/2 um units)
     - four blocks of eight tails interdigitated ABBA, each with one side's
       diode and replica units at both ends beside that side's tails; the
       blocks go up, dn, dn, up, a dummy at each end
   * - 5
     - Qup_off, Qup_on, Qdn_on, Qdn_off, the replicas Qup_return_off,
       Qup_return, Qdn_return, Qdn_return_off and the level-shift sinks
     - on devices in the middle, each replica beside the device on its base,
       the dn half mirrored, each input's three sinks beside it
   * - 6
     - level-shift resistors and capacitors, the sense resistors, Rreference,
       Rlevel
     - each input's resistor and capacitor over its own sinks and base

Units of several devices on one centroid are spread evenly, and units that
fall at one place come in one order left of the line's centre and in the
reverse order right of it, so that the line reads the same from both ends but
for the units at its centre. A device with an even number of units then has
its centroid at the centre; the middle units of devices with an odd number
share the centre and sit up to one unit off it.

Every MOS group and the steering row sit inside a tap ring: a ptap ring on
vssa around NMOS and npn13G2 groups, and an ntap ring in one NWell around each
PMOS group, on vdda or, for Pshort_inv, on its own well net ``level``.
Thick-oxide groups get one ThickGateOx over the ring.

Source and drain straps rise in Metal2 from the top of each device and gates
leave downwards from a contact below the channel, so every strap stays within
its own device's width. Each channel between two rows holds one
Metal3 track a net for the row below and one for the row above, in that order
from the bottom, so that no strap crosses another strap's track. A net on more
than one track gets a Metal4 trunk placed near the median of its pins. The
steering pairs are turned over, so that their bases rise towards the
level-shift networks in row 6 and their collectors and emitters go down to
the tails. Each base net then stays within one channel, because every
femtofarad there slows the detector's minimum pulse (see Results).

Matched pairs run side by side between two vssa shield tracks and over the
same length: return_up with return_dn, and ctrl_n with ctrl_p, whose trunks
also span the same height. A net of the up side and one of the dn side never
share a track edge: a vssa shield stands between them, and their trunks keep
three trunk pitches apart.

The steering tails are routed for the least capacitance, because the tail of
a pair that has just switched follows its base through the detector output's
last 200 ps of settling, and the charge of the tail node goes into the line
within the minimum pulse. Each tail's tracks are the nearest to its pins: the
tail row's drain tracks the lowest of their channel, the emitter tracks the
highest, with one shield between tail_up and tail_dn, an empty track on their
other side and a supply track beyond it. Each tail track spans only its own
pins, and the tail trunks keep three pitches from any other trunk.

Ports
-----

Every port is labelled in the top cell, on its Metal4 trunk or, where the net
has no trunk, on its one Metal3 track.

.. list-table::
   :header-rows: 1

   * - Port
     - Label layer
   * - vdda, vssa, iref, ctrl_p, ctrl_n, pre
     - Metal4
   * - up_p, up_n, dn_p, dn_n, fl, icp0 to icp3
     - Metal3

Checks
------

``signoff/cpump.toml`` (kind analog) holds the drawn pump to the
specification's reference-spur limit (row pump_spur) and to the project's
own row pump_curve_bend, on the extracted layout, with the drawn filter, the
bandgap, the bias block, the regulator, the reference receiver and the
detector included as schematics. ``make layout`` must run before it. In the
clean-clone ``.ci/run`` of 396c4cb on 2026-12-23 ``signoff run
signoff/cpump.toml`` ended in SIGNOFF PASS (lock, lef, rebuilt and goals not
applicable), with:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (density and antenna rules not
       run)
   * - lvs
     - 76 devices, after parallel units are merged, and 15 ports match
   * - pex
     - capacitance only, 2159 fF of wiring in all (cpump.wiring_fF)
   * - faults
     - the layout fault below is caught by lvs
   * - spec pump_spur
     - met at tt, ss_hot and ff_cold, worst -69.20 dBc at ff_cold against
       -40 dBc (see Results)
   * - spec pump_curve_bend
     - +0.473, +0.187 and +0.099 % at tt, ss_hot and ff_cold against
       -0.5 to +0.5 % (see Charge curve)

The pump is 173.3 by 229.1 um, 0.040 mm2 (cpump.area_um2 39703).

Extracted wiring against the estimated wire loads of the schematic, from
``signoff extract signoff/cpump.toml cpump`` on the same drawing (total
capacitance of each net, couplings included):

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated in the schematic (fF)
     - Extracted (fF)
   * - ctrl_p, ctrl_n
     - 60, 60
     - 150.6, 140.0
   * - tail_up, tail_dn
     - 20, 20
     - 71.6, 63.4
   * - gate_up, gate_dn
     - 40, 40
     - 221.9, 202.9
   * - return_up, return_dn
     - 10, 10
     - 90.9, 90.8
   * - return
     - 30
     - 93.5
   * - common
     - 10
     - 32.7
   * - source_gate
     - 30
     - 47.6
   * - up_p, up_n, dn_p, dn_n
     - none
     - 4.2 to 4.8
   * - base nodes of the steering pairs
     - none
     - 13.8 to 17.3

ctrl_p carries 10.6 fF more than ctrl_n: 6.6 fF more to vdda, from the
drain straps of the return mirror's output units among the PMOS row's
source straps, 3.6 fF to the bleed node along the drain strap of
Mbleed_switch, which ctrl_n has no counterpart of, and 0.8 fF more to vssa.
Each line carries 51.4 fF to the other. The return mirror's sixteen output
units add a drain strap a unit to the lines. The return node reaches Mkeep in
row 1 through a trunk from the channel over row 1 to the channel under row 5.
gate_up carries 19 fF more than gate_dn because the up blocks are the tail
row's outer ones, so that the up diodes' drain track is the longer; each gate
net also drives the gates of 24 units of 10 by 2 um (16 tails, 4 diode and 4
replica units). The tails differ by 8.2 fF, 9.4 fF of it to vssa, which is
not yet traced (cpump_wire_symmetry).

Charge curve
------------

Bench ``pump_curve`` measures the net charge a reference cycle against the
timing error at the detector's inputs, on the reference receiver, the
detector and the extracted pump with the lines held at 0.9 V, at code 8, as
the model bench measures the schematic's curve. Two runs at -1 and +1 ns of
divider lag give the far chord and its zero, and seven runs 16 ps apart about
that zero give the gain there, the least-squares slope of the points within
50 ps of the curve's zero. Row pump_curve_bend is the gain at the zero
against the far chord, less one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - curve_bend_pct, drawn pump (%)
     - +0.473
     - +0.187
     - +0.099
   * - gain at the zero, far chord (uA)
     - 326.65, 325.11
     - 286.55, 286.02
     - 376.20, 375.83
   * - curve zero (ps)
     - +7.63
     - +6.52
     - +6.61
   * - drawing before, tails side by side and 0.22 pF (%)
     - +13.2
     - +11.5
     - +14.3
   * - schematic, 75 fF (%)
     - -0.63
     - -0.68
     - -1.12

The drawn pump's rows are from the CI of 396c4cb; ``signoff sim
signoff/cpump.toml pump_curve`` gave the same figures before it. The tt
figure of the drawing before is the same bench (signoff sim); its
ss_hot and ff_cold figures and the schematic's are hand runs of the bench's
decks with the netlist swapped (Design failures, Drawn pump's charge curve
bent at lock).

Results
-------

Bench ``pump_alone`` drives up and dn at the detector's minimum pulse from
50 ohm CML sources with 40 ps edges. The minimum pulse is measured first, with
ref and div rising together into the detector, which drives the pump under
test. Both pulses end together, and the leading one is widened until the net
charge a cycle crosses zero, found from two pilot runs. The pump takes its
reference current from the bias block on the bandgap and drives the drawn
filter with the oscillator's control port as 2.9 pF a line (its value at the
vco bench at tt). After 32 cycles, or 64 where the common mode has not
settled or the net charge is not in lock by then, the 125 MHz ripple of the
last six cycles goes through 150 MHz/V differential and 10 MHz/V
common-mode gain, at both ends of the control range (C1 charged to 0.66 V
across the lines at the start), and the worse end is the figure. The up and down currents and their
mismatch come from operating points at the centre code with both lines at
0.9 V, and the pulse charge is that current times the measured minimum pulse.
Every run starts from node sets taken from an operating point with up and dn
held off and the lines held at their start. Because ngspice found no
operating point of the extracted pump at ff_cold from its own start, the
bench takes the schematic pump's operating point, whose nets carry the same
names, as node sets for the extracted one at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - ss_hot, extracted
     - ff_cold, extracted
   * - ref_spur_dbc
     - -72.06
     - -72.63
     - -75.90
     - -69.20
   * - detector minimum pulse (ps)
     - 347.5
     - 346.1
     - 431.1
     - 276.3
   * - Icp (uA)
     - 334.6
     - 334.3
     - 289.2
     - 391.4
   * - up/down mismatch (%)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - minimum pulse charge (fC)
     - 116.30
     - 115.72
     - 124.66
     - 108.14
   * - up pulse ahead at lock, high and low end (ps)
     - 106.2, -105.0
     - 105.7, -105.2
     - 109.2, -109.0
     - 103.1, -102.3
   * - ripple, differential and common (uV)
     - 338, 1170
     - 320, 1041
     - 209, 874
     - 490, 1308
   * - bench time, wall and CPU (s)
     - 32, 71
     - 697, 211
     - 1262, 231
     - 841, 208

The schematic column is ``signoff sim signoff/cpump.toml pump_alone --corner
tt --schematic`` on 2026-12-23, after the CI run, which simulates
``circuits/cpump.sp`` with its estimated wire loads. The extracted columns are
the corners of ``signoff run signoff/cpump.toml`` in the CI of 396c4cb.
Bench times are those that each bench run wrote, with other runs sharing the
machine. The mismatch is that of the drawn devices without random mismatch,
which no run here includes. The figure ahead at lock is how far the up pulse
must run ahead for zero net charge a cycle. It is 102 to 110 ps at each end
of the range, of opposite sign, on the schematic and the extracted pump
alike, so it comes from the line levels and not from the layout. With the
return in place the common mode settles at 0.89 V at tt, 0.88 V at ss_hot
and 0.93 V at ff_cold, which leaves the low line at 0.551 V (ss_hot) and the
high line at 1.255 V (ff_cold), 51 and 45 mV inside the control range.

On that drawing the extracted pump shortened the detector's minimum pulse by
2.3 ps at tt, because the detector's outputs drive the pump's inputs and,
through the 0.22 pF shift capacitors, its base nodes. A first floorplan, with the level
shift far from the steering pairs and every net on a full-height trunk,
loaded each base node with 33 to 41 fF and each input with 10 to 18 fF. The
detector then gave a runt pulse of 61 ps that never reached full swing, and a
pilot run left the 0.5 to 1.3 V range. Putting each input's resistor,
capacitor and sinks beside its own base brought the base nodes to 12 to 14 fF;
with the replicas beside the steering pairs they carried 12.9 to 15.7 fF, and
on the present drawing 13.8 to 17.3 fF.

Layout fault
------------

``tests/faults/layout_missing_tail_via.patch`` leaves out the Via2 that joins
one tail_dn finger's drain strap to its track. That finger's drain floats, and
lvs finds an extra device and net against the schematic.
