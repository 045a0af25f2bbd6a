* cells of an oscillator bench that lack the regulator
.subckt bandgap vdda vssa en vbg
.ends bandgap
.subckt bias vdda vssa vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp
.ends bias
