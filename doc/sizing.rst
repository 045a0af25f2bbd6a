Sizing tables
=============

The sizing tables give the small-signal figures of the kit's devices and the
delay of a loaded CML gate at the typical corner. Circuits cite them beside the
device they size, by file and row, for example ``sizing/nmos_lv.csv row gm/ID =
12`` or ``sizing/cml_gate.csv row tail 1.5 mA``. Each table is a small csv whose
first line says that it is generated, by which command, and at which corner and
bias.

.. list-table::
   :header-rows: 1

   * - Table
     - Device
     - Rows
     - Bias
   * - ``sizing/nmos_lv.csv``
     - sg13_lv_nmos, l = 0.13, 0.26, 0.52 um
     - gm/ID 5 to 25 /V
     - vds 0.6 V, vsb 0
   * - ``sizing/pmos_lv.csv``
     - sg13_lv_pmos, l = 0.13, 0.26, 0.52 um
     - gm/ID 5 to 25 /V
     - vsd 0.6 V, vbs 0
   * - ``sizing/nmos_hv.csv``
     - sg13_hv_nmos, l = 0.45, 0.9, 1.8 um
     - gm/ID 5 to 25 /V
     - vds 1.2 V, vsb 0
   * - ``sizing/pmos_hv.csv``
     - sg13_hv_pmos, l = 0.4, 0.8, 1.6 um
     - gm/ID 5 to 25 /V
     - vsd 1.2 V, vbs 0
   * - ``sizing/npn.csv``
     - npn13G2, Nx = 1
     - Ic 10 uA to 3 mA
     - vce 1.0 V
   * - ``sizing/cml_gate.csv``
     - npn13G2 pair with rppd loads
     - tail 0.1 to 4 mA
     - vdda 1.8 V, 300 mV swing

Operation
---------

``make tables`` runs ``sizing/sweep.py``. The script writes its decks, logs and
a start-up file that loads the kit's OSDI models and holds ngspice to one
thread into ``build/sizing/``, runs each deck in turn, and rewrites the tables
in ``sizing/``. The whole sweep takes about 1.5 minutes on one core. Every deck
loads ``mos_tt``, ``hbt_typ``, ``res_typ`` and ``cap_typ`` and runs at 27 C. A
failed or incomplete run stops the script with a non-zero exit and leaves the
tables not yet written as they were: an ngspice error, a NaN in the log, a
tagged result line with a missing or non-numeric field, or no result lines at
all.

MOS tables
----------

Each device is a 10 um wide transistor in four fingers, with the junction areas
and perimeters that the kit's pre-layout model computes for that finger count.
The gate is stepped in 10 mV steps from 0 to 1.2 V (lv) or 3.0 V (hv). At each
step an operating point gives ID, an AC analysis at 1 MHz with the gate driven
gives gm (real part of the drain current) and Cgg (imaginary part of the gate
current over 2 pi f), and a second AC analysis with the drain driven gives gds.
Cgg is the whole gate capacitance, Cgs + Cgd + Cgb including the overlaps, so

    fT = gm / (2 pi Cgg)

The figures are then interpolated onto integer gm/ID, linearly for vgs and on a
log scale for ID/W, fT and gm/gds, along the branch where gm/ID falls steadily
with bias. The hv devices show a second rise of gm/ID below about 0.2 V from
leakage; that part of the sweep is left out.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - ``gm_id_per_v``
     - 1/V
     - gm/ID of the row
   * - ``vgs_v_lL``
     - V
     - gate-source voltage magnitude at length L (``l0p13`` is 0.13 um)
   * - ``id_w_ua_um_lL``
     - uA/um
     - drain current density
   * - ``ft_ghz_lL``
     - GHz
     - transit frequency
   * - ``gm_gds_lL``
     - 1
     - intrinsic gain

To size a device, pick gm/ID and length, take gm from the noise or bandwidth
budget, and set W = (gm / (gm/ID)) / (ID/W). An empty cell means that gm/ID was
not reached in the sweep. Rows within about 1 /V of the largest gm/ID reached
sit where gm/ID hardly changes with vgs, so their ID/W and fT move fast from
row to row. Intrinsic gains of several hundred (long hv devices) are the model's
figure; do not size on them without a margin.

NPN table
---------

A Gummel sweep at vce 1.0 V (Vbe 0.60 to 1.00 V in 2 mV steps) sets the Vbe of
each listed collector current. At each Vbe an AC analysis from 1 MHz to 1 THz,
20 points a decade, drives the base with the collector held at AC ground and
gives the short-circuit current gain h21 as the ratio of collector to base
current. fT is five times the frequency at which abs(h21) falls through 5,
which extrapolates the single-pole roll-off to unity gain. beta is the DC ratio
Ic/Ib. Self-heating is on, as in the kit's default.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - ``ic_ma``
     - mA
     - collector current of one Nx = 1 device
   * - ``ic_ma_per_um``
     - mA/um
     - current per um of emitter length (0.9 um a unit of Nx)
   * - ``vbe_v``
     - V
     - base-emitter voltage
   * - ``beta``
     - 1
     - DC current gain
   * - ``ft_ghz``
     - GHz
     - transit frequency

For Nx > 1 read the row at Ic / Nx, or at the same current per um. fT peaks at
about 349 GHz near 2.5 mA (2.8 mA/um) and is within 10 % of that from 1.2 mA.

CML gate table
--------------

The gate is an npn13G2 pair whose tail is a 1:1 npn mirror of a reference
current, with rppd loads of 0.3 V / Itail so that the low level sits 300 mV
below vdda (the CML level of the block interfaces). The pair and tail use as
many emitters as keep the full tail at or below the current of peak fT in the
npn table. The loads are 1 um wide up to 1 mA, 2 um up to 2 mA and 4 um above,
so that the contact resistance (about 35 ohm um at each end) stays small beside
the load, and their length follows from the 260 ohm sheet resistance.

Four identical gates run in a chain from a 500 MHz clock at CML levels with
40 ps edges through 50 ohm: a shaping gate, the gate under test, its fan-out,
and a gate that loads the fan-out. Every line between gates carries 20 fF of
wire (cparasitic). The transient uses trap integration with a 0.5 ps step.
The delay is the mean of the rising and falling differential zero crossings
from the input to the output of the gate under test, in the second cycle.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - ``tail_ma``
     - mA
     - tail current
   * - ``pair_nx``
     - 1
     - emitters of each pair and tail device
   * - ``load_ohm``
     - ohm
     - load resistance aimed at, 0.3 V / Itail
   * - ``load_w_um``, ``load_l_um``
     - um
     - rppd width and length of each load
   * - ``swing_mv``
     - mV
     - settled single-ended swing at the output of the gate under test
   * - ``delay_ps``
     - ps
     - propagation delay, mean of both edges
   * - ``edge_ps``
     - ps
     - differential 20 to 80 % rise time at the output

The swing comes out 2 to 4 % under 300 mV because the load length is set from
the nominal sheet and contact resistance and the mirror loses the base
currents. A gate whose fan-out is larger than one, or whose wire is longer,
scales its delay roughly with the total load capacitance.

Limits
------

The tables hold the typical corner at 27 C only. Size with a margin for ss at
125 C, and confirm every block at ss_hot and ff_cold with its own bench.
