Block interfaces
================

Every analog block is one subcircuit in ``circuits/``, in a file of the same
name, built from the kit's devices alone (``sg13_lv_nmos``, ``sg13_lv_pmos``,
``sg13_hv_nmos``, ``sg13_hv_pmos``, ``npn13G2``, ``pnpMPA``, ``rppd``,
``cap_cmim``, ``cparasitic`` for estimated wire loads). The subcircuit ports
are listed below in their order. ``mmd`` and the analog top ``invar_spur`` are
levels above the leaf blocks and are included by the benches.

Levels
------

.. list-table::
   :header-rows: 1

   * - Signal class
     - Level
   * - CML between blocks
     - high level at vdda, low level 0.25 to 0.40 V below, each line loaded by
       the next stage and an estimated 20 fF of wire
   * - logic inputs of analog blocks
     - 1.2 V CMOS from the vddl domain, shifted inside the block
   * - reference currents ``iref``
     - 100 uA sourced by ``bias`` from vdda into the block's own input diode,
       node between 0.4 V and vdda - 0.4 V; Icp and every tail are ratios of it
   * - oscillator outputs
     - emitter followers, AC-coupled by cap_cmim inside ``vco``, rebiased to
       about 1.3 V by rppd at each load
   * - control lines
     - in lock, each of ctrl_p, ctrl_n within 0.5 to 1.3 V, common mode 0.9 V

During frequency acquisition the lines leave that range. The line that sinks
the longer pulses falls below it and the other rises above it, while the
pump's common-mode return holds their common mode: released 45 MHz above
3012.5 MHz with fl high at tt, ctrl_p fell to 0.12 V and ctrl_n rose to
1.74 V, and both were back inside 1.2 us after release. That run is the loop
bench's settling deck (transistor receiver, detector, pump and filter, with
the oscillator and divider fitted at tt) started 0.35 V of control off the
channel with fl held high, a scratch run on commit d11266a that the tree does
not keep.

Frequency rises with ctrl_p - ctrl_n. The detector asserts up while the
reference edge leads the divider edge, and up drives ctrl_p - ctrl_n upward.
The pump's outputs meet the filter at pump_p and pump_n, and R3 of the
filter's extra pole lies between them and ctrl_p, ctrl_n at the oscillator.
band = 0 is the lowest band. The division ratio of ``mmd`` is 16 + p, with p0
the least significant bit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports in order
   * - bandgap
     - vdda vssa en vbg
   * - bias
     - vdda vssa vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp
   * - ldo
     - vdda vssa en vbg vreg
   * - coil
     - p n ct vssa
   * - vco
     - vreg vdda vssa tank_p tank_n ctrl_p ctrl_n band0 band1 iref odiv_p odiv_n obuf_p obuf_n
   * - outbuf
     - vdda vssa in_p in_n iref out_p out_n
   * - mmd_cell
     - vdda vssa in_p in_n modin_p modin_n p iref out_p out_n modout_p modout_n
   * - mmd
     - vdda vssa in_p in_n p0 p1 p2 p3 iref out_p out_n
   * - cml2cmos
     - vdda vssa vddl in_p in_n iref clk_div
   * - refrx
     - vdda vssa refclk iref out_p out_n
   * - pfd
     - vdda vssa ref_p ref_n div_p div_n iref up_p up_n dn_p dn_n
   * - cpump
     - vdda vssa up_p up_n dn_p dn_n icp0 icp1 icp2 fl pre iref ctrl_p ctrl_n
   * - lpf
     - vdda vssa fl ctrl_p ctrl_n pump_p pump_n
   * - invar_spur
     - vdda vssa vddl refclk en band0 band1 p0 p1 p2 p3 icp0 icp1 icp2 fl pre clk_div out_p out_n
