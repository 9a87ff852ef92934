* dimpl_latdice_1 D to Q rise at typ, 96.6 ps input slew, 1 fF load, fixed 1 ps steps
.lib cornerMOSlv.lib mos_tt
.temp 25
.include dimpl_latdice_1.spice

xdut d gate q vdd 0 dimpl_latdice_1
vvdd vdd 0 1.2
vgate gate 0 1.2
cq q 0 1f

* a straight ramp of 161 ps is 96.6 ps from 20 to 80 %; its 50 % point is at 0.2805 ns
vd d 0 pwl(0 0 0.2n 0 0.361n 1.2)

.control
set num_threads=1
tran 1p 1.2n 0 1p
meas tran d_q_rise trig v(d) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran q_rise_slew trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1
quit 0
.endc
.end
