modulator co-simulation smoke test

* 153.8 MHz divider clock with 40 ps edges through 50 ohm
vclock clock_source 0 pulse(0 1.2 3.25n 40p 40p 3.21n 6.5n)
rclock clock_source clock 50
cclock clock 0 20f

* reset released between clock edges, channel request and run held high
vreset reset 0 pwl(0 0 20n 0 20.04n 1.2)
vload load 0 1.2
vrun run 0 1.2

* every XSPICE delay set, the default is 1 ns
ainput [clock reset load run] [clock_d reset_d load_d run_d] logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

amodulator [clock_d reset_d load_d run_d] [p3_d p2_d p1_d p0_d acknowledge_d] modulator
.model modulator d_cosim(simulation="ivlng" delay=1p
+ sim_args=["build/rtl/loop_cosim.vvp" "+nint=23" "+nfrac=4194304"])

aoutput [p3_d p2_d p1_d p0_d acknowledge_d] [p3 p2 p1 p0 acknowledge] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 10p 600n
wrdata build/rtl/cosim_smoke.txt v(clock) v(p3) v(p2) v(p1) v(p0) v(acknowledge)
.endc

.end
