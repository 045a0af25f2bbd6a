.subckt lpf vdda vssa fl ctrl_p ctrl_n pump_p pump_n
r1 ctrl_p ctrl_n 1k
.ends lpf

.subckt bias vdda vssa vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp
r1 vdda vssa 1k
.ends bias
