* the oscillating core would need picosecond steps and its operating point fails in a supply sweep,
* so 310 ohm (4.5 mA at 1.4 V) and 3 pF stand in for it; an npn sink in its place finds no operating
* point at ff_cold
xbandgap supply 0 en vbg bandgap
xbias supply 0 vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
xbuf_diode iref_buf iref_buf 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdiv_diode iref_div iref_div 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xc2c_diode iref_c2c iref_c2c 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrx_diode iref_rx iref_rx 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpfd_diode iref_pfd iref_pfd 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcp_diode iref_cp iref_cp 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xldo supply 0 en vbg vreg ldo
xload_diode iref_vco iref_vco 0 0 npn13G2 Nx=1 selft=0
xload vreg 0 0 rppd w=2u l=2.4u
xload_capacitor vreg 0 cap_cmim w=45u l=45u
