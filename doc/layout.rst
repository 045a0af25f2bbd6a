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
     - Mfixed, Mamp_tail, Mbleed, the code and preset switches, Mamp_sense
       and Mamp_ref; Mfl_in in its own ring
     - sinks on one centroid, the amplifier pair between dummies
   * - 2
     - Pscale, Ptail, Pfast, Pfixed, Preference, Plevel, Pamp_sense, Pamp_ref
     - the scale, tail and fast-lock mirrors on one centroid, dummies at
       both ends
   * - 3
     - common-mode sources and switches, Pfast_switch, Pfl_load; Pshort_p and
       Pshort_inv in their own wells
     - p and n sources mirrored about the row's centre
   * - 4
     - Mtail_up, Mtail_dn, Mtail_diode (10/2 um units)
     - up and down tails interdigitated ABBA about the tail diode, a dummy
       at each end
   * - 5
     - Qup_off, Qup_on, Qdn_on, Qdn_off and the level-shift sinks
     - on devices in the middle, the dn half mirrored, each device's three
       sinks beside it
   * - 6
     - level-shift resistors and capacitors, the sense resistors, Rreference,
       Rlevel, Creference, Clevel
     - each input's resistor and capacitor over its own sinks and base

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
same length: tail_up with tail_dn, and ctrl_n with ctrl_p, whose trunks also
span the same height.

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

``signoff/cpump.toml`` (kind analog) holds the pump to the specification's
reference-spur limit (row pump_spur) on the extracted layout, with the
drawn filter, the bandgap, the bias block and the detector included as
schematics. ``make layout`` must run before it. ``signoff run
signoff/cpump.toml`` ended in SIGNOFF PASS (lef, rebuilt and goals not
applicable) with:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (density and antenna rules not
       run)
   * - lvs
     - 63 devices, after parallel units are merged, and 15 ports match
   * - pex
     - capacitance only, 512 capacitors, 1389 fF of wiring in all
       (cpump.wiring_fF)
   * - faults
     - the layout fault below is caught by lvs
   * - spec pump_spur
     - met at tt, ss_hot and ff_cold, worst -73.42 dBc at ff_cold against
       -40 dBc (see Results)

The pump is 202.5 by 208.8 um, 0.042 mm2.

Extracted wiring against the estimated wire loads of the schematic, from
``signoff extract signoff/cpump.toml cpump`` (total capacitance of each net,
couplings included):

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated in the schematic (fF)
     - Extracted (fF)
   * - ctrl_p, ctrl_n
     - 60, 60
     - 79, 63
   * - tail_up, tail_dn
     - 20, 20
     - 68, 78
   * - tail_gate
     - 40
     - 195
   * - common
     - 10
     - 32
   * - source_gate
     - 30
     - 64
   * - up_p, up_n, dn_p, dn_n
     - none
     - 5.5 to 6.6
   * - base nodes of the steering pairs
     - none
     - 11.7 to 13.7

ctrl_p carries 16 fF more than ctrl_n, 14 fF of it to vssa, and tail_dn 10 fF
more than tail_up, also to vssa. The track and trunk metal of the two nets of
each pair is equal in area, so the difference lies elsewhere in the extraction
and has not been traced.

Results
-------

Bench ``pump_alone`` drives up and dn at the detector's minimum pulse from
50 ohm CML sources with 40 ps edges. The minimum pulse is measured first, with
ref and div rising together into the detector, which drives the pump under
test. Both pulses end together, and the leading one is widened until the net
charge a cycle crosses zero, found from two pilot runs. The pump takes its
reference current from the bias block on the bandgap and drives the drawn
filter with the oscillator's control port as 2.9 pF a line (its value at the
vco bench at tt). After 64 cycles with the common mode settled, the 125 MHz
ripple of the last six cycles goes through 150 MHz/V differential and 10 MHz/V
common-mode gain, at both ends of the control range (C1 charged to 0.66 V
across the lines at the start), and the worse end is the figure. The up and down currents and their
mismatch come from operating points at the centre code with both lines at
0.9 V, and the pulse charge is that current times the measured minimum pulse.
Every run starts from node sets taken from an operating point with up and dn
held off and the lines held at their start. At ff_cold ngspice finds no
operating point of the extracted pump from its own start, and the bench then
takes the schematic pump's operating point, whose nets carry the same names,
as node sets for the extracted one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - ss_hot, extracted
     - ff_cold, extracted
   * - ref_spur_dbc
     - -76.00
     - -76.43
     - -80.47
     - -73.42
   * - detector minimum pulse (ps)
     - 181.9
     - 164.1
     - 214.3
     - 123.0
   * - Icp (uA)
     - 334.9
     - 334.6
     - 289.9
     - 391.5
   * - up/down mismatch (%)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - minimum pulse charge (fC)
     - 60.92
     - 54.91
     - 62.12
     - 48.17
   * - up pulse ahead at lock, high and low end (ps)
     - 65.6, -65.2
     - 62.1, -62.8
     - 71.5, -69.4
     - 56.3, -57.9
   * - ripple, differential and common (uV)
     - 218, 697
     - 212, 599
     - 123, 518
     - 308, 714

The schematic column is ``signoff sim signoff/cpump.toml pump_alone --corner
tt --schematic``, which simulates ``circuits/cpump.sp`` with its estimated wire
loads. The extracted columns are the corners of ``signoff run
signoff/cpump.toml``. The mismatch is that of the drawn devices without
random mismatch, which no run here includes. The figure ahead at lock is how far the
up pulse must run ahead for zero net charge a cycle. It is about 60 ps at each end
of the range, of opposite sign, on the schematic and the extracted pump alike,
so it comes from the line levels and not from the layout. The common mode
settles at 0.83 V at ss_hot and 0.97 V at ff_cold, which leaves the low line
at 0.505 V and the high line at 1.294 V, within 5 and 6 mV of the control
range.

The extracted pump shortens the detector's minimum pulse by 18 ps at tt,
because the detector's outputs drive the pump's inputs and, through the
0.22 pF shift capacitors, its base nodes. A first floorplan, with the level
shift far from the steering pairs and every net on a full-height trunk,
loaded each base node with 33 to 41 fF and each input with 10 to 18 fF. The
detector then gave a runt pulse of 61 ps that never reached full swing, and a
pilot run left the 0.5 to 1.3 V range. Putting each input's resistor,
capacitor and sinks beside its own base brought the base nodes to 12 to 14 fF.

Layout fault
------------

``tests/faults/layout_missing_tail_via.patch`` leaves out the Via2 that joins
one tail_dn finger's drain strap to its track. That finger's drain floats, and
lvs finds an extra device and net against the schematic.
