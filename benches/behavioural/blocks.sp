* behavioural stand-ins of the loop's blocks, for loop development and the settling run
* Ports follow the blocks they replace. CML outputs swing from vdda down by swing
* through a 200 ohm source, and CML inputs are read as the sign of p - n.

.model sense adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.model ramp dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=30e-12 t_fall=30e-12
.model inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
.model high d_pullup load=0
.model low d_pulldown load=0

.subckt cml_driver vdda vssa in out_p out_n swing=0.3
ainvert in in_bar inverter
aramp [in in_bar] [level_p level_n] ramp
bout_p drive_p vssa v = v(vdda) - {swing} * (1 - v(level_p))
bout_n drive_n vssa v = v(vdda) - {swing} * (1 - v(level_n))
rout_p drive_p out_p 200
rout_n drive_n out_n 200
.ends cml_driver

.subckt cml_receiver in_p in_n out
bsense difference 0 v = v(in_p) - v(in_n)
asense [difference] [out] sense
.ends cml_receiver

* reference receiver
.subckt refrx_behavioural vdda vssa refclk iref out_p out_n delay=100e-12
.model receive adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay={delay} fall_delay={delay}
areceive [refclk] [reference] receive
xdrive vdda vssa reference out_p out_n cml_driver
rload iref vssa 5k
.ends refrx_behavioural

* phase-frequency detector
* The reset path sets the minimum pulse: flop clear delay plus gate delay.
.subckt pfd_logic reference divider up down clock_delay=40e-12 reset_delay=145e-12
.model flop d_dff clk_delay={clock_delay} set_delay=30e-12 reset_delay=30e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
.model gate d_and rise_delay={reset_delay} fall_delay=20e-12
aone one high
azero zero low
aup one reference zero clear up up_bar flop
adown one divider zero clear down down_bar flop
aclear [up down] clear gate
.ends pfd_logic

.subckt pfd_behavioural vdda vssa ref_p ref_n div_p div_n iref up_p up_n dn_p dn_n
xreference ref_p ref_n reference cml_receiver
xdivider div_p div_n divider cml_receiver
xlogic reference divider up down pfd_logic
xup vdda vssa up up_p up_n cml_driver
xdown vdda vssa down dn_p dn_n cml_driver
rload iref vssa 5k
.ends pfd_behavioural

* charge pump
* up sinks the scaled current from ctrl_n and down from ctrl_p; when off, the
* current goes to the rail. Icp is (offset + code) units, four times while fl is
* high. A proportional common-mode source tops both lines up, and pre ties them
* to 0.9 V through 2 kohm.
.subckt cpump_behavioural vdda vssa up_p up_n dn_p dn_n icp0 icp1 icp2 icp3 fl pre iref ctrl_p ctrl_n unit=12.5e-6 offset=19 common=0.9 cm_gain=2e-3
bscale scale 0 v = {unit} * ({offset} + (v(icp0) > 0.6) + 2 * (v(icp1) > 0.6) + 4 * (v(icp2) > 0.6) + 8 * (v(icp3) > 0.6)) * (1 + 3 * (v(fl) > 0.6))
bup ctrl_n vssa i = v(scale) * 0.5 * (1 + tanh((v(up_p) - v(up_n)) / 0.03))
bdown ctrl_p vssa i = v(scale) * 0.5 * (1 + tanh((v(dn_p) - v(dn_n)) / 0.03))
bcommon_p vdda ctrl_p i = {cm_gain} * ({common} - (v(ctrl_p) + v(ctrl_n)) / 2)
bcommon_n vdda ctrl_n i = {cm_gain} * ({common} - (v(ctrl_p) + v(ctrl_n)) / 2)
bpreset_p ctrl_p vssa i = (v(pre) > 0.6) * (v(ctrl_p) - {common}) / 2k
bpreset_n ctrl_n vssa i = (v(pre) > 0.6) * (v(ctrl_n) - {common}) / 2k
rload iref vssa 5k
.ends cpump_behavioural

* oscillator and divider
* The oscillator's frequency is a table over ctrl_p - ctrl_n, fitted to the
* oscillator bench at the corner, plus its common-mode gain. The divider is folded
* into it: a controlled oscillator runs at that frequency over the ratio, so its
* rising edges fall exactly where the count of oscillator cycles completes. The
* deck's d_cosim model modulator sets the ratio on each divider edge. c3 is the
* control port's capacitance a line as measured on the oscillator at the corner.
.subckt vco_divider_behavioural vdda vssa ctrl_p ctrl_n out_p out_n
+ control0=-0.8 control1=-0.4 control2=0 control3=0.4 control4=0.8
+ frequency0=2.916e9 frequency1=2.958e9 frequency2=3.0e9 frequency3=3.042e9 frequency4=3.084e9
+ divider_delay=140e-12 c3=2.6e-12 common_gain=0 common=0.9
.model divided_oscillator d_osc cntl_array=[0 1] freq_array=[0 1e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.model divider_out d_buffer rise_delay={divider_delay} fall_delay={divider_delay}
.model bits dac_bridge out_low=0 out_high=1 out_undef=0 input_load=1e-15 t_rise=1e-12 t_fall=1e-12
.model reset_sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
.model high d_pullup load=0
cport_p ctrl_p vssa {c3}
cport_n ctrl_n vssa {c3}
* oscillator frequency and divided rate in units of 1 GHz
* ngspice takes a table only as the whole expression of a source, so the common-mode term is added in the next one
bfrequency frequency 0 v = pwl(v(ctrl_p) - v(ctrl_n), {control0}, {frequency0 / 1e9}, {control1}, {frequency1 / 1e9},
+ {control2}, {frequency2 / 1e9}, {control3}, {frequency3 / 1e9}, {control4}, {frequency4 / 1e9})
brate rate 0 v = (v(frequency) + {common_gain / 1e9} * ((v(ctrl_p) + v(ctrl_n)) / 2 - {common})) / v(ratio)
aoscillator rate divided divided_oscillator
* modulator, reset pulsed in the first nanosecond
vreset reset_level 0 pwl(0 1 10p 1 20p 0 1n 0 1.01n 1)
areset [reset_level] [rst_n] reset_sense
aone one high
amodulator [divided rst_n one one] [p3 p2 p1 p0 acknowledge] modulator
abits [p3 p2 p1 p0] [bit3 bit2 bit1 bit0] bits
bratio ratio 0 v = 16 + 8 * v(bit3) + 4 * v(bit2) + 2 * v(bit1) + v(bit0)
adelay divided divided_late divider_out
xdrive vdda vssa divided_late out_p out_n cml_driver
.ends vco_divider_behavioural
