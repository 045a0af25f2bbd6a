* control lines through 100 ohm, metered at the oscillator's pins
xrcp cp ctrl_line_p 0 rppd w=1u l=0.13u
xrcn cn ctrl_line_n 0 rppd w=1u l=0.13u
xccp ctrl_line_p 0 cap_cmim w=20u l=20u
xccn ctrl_line_n 0 cap_cmim w=20u l=20u
vmeter_p ctrl_line_p ctrl_p 0
vmeter_n ctrl_line_n ctrl_n 0

* band bits from 1.2 V CMOS
vb0 band0 0 {vddl*(band-2*floor(band/2))}
vb1 band1 0 {vddl*floor(band/2)}

* start-up kick through 20 fF, gone after 150 ps
vkick kick 0 pulse(0 1 100p 50p 50p 1 2)
xkick kick tank_p cparasitic c=20f

xcoil tank_p tank_n vreg 0 coil
xvco vreg vdda 0 tank_p tank_n ctrl_p ctrl_n band0 band1 iref odiv_p odiv_n obuf_p obuf_n vco

.include "equivalent_divider.sp"

* output buffer into the off-chip 100 ohm load, with pad and ESD capacitance estimated at 150 fF a side
xbuf vdda 0 obuf_p obuf_n bufref out_p out_n outbuf
xpadp out_p 0 cparasitic c=150f
xpadn out_n 0 cparasitic c=150f
xload out_p out_n Rparasitic r=100 tc1=0
