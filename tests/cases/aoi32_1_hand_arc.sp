* aoi32_1, A1 to Y at an input slew of 329.4 ps and a load of 39 fF, every side state
.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/aoi32_1.spice
.temp 25
VDD vdd 0 1.2
VSS vss 0 0
VHI hi 0 1.2
VLO lo 0 0

* A1 rises from 0.1 ns over 329.4 ps / 0.6, so Y falls
VR a1r 0 pwl(0 0 0.1n 0 0.649n 1.2)
XR1 yr1 a1r hi hi lo lo vdd vss aoi32_1
XR2 yr2 a1r hi hi hi lo vdd vss aoi32_1
XR3 yr3 a1r hi hi lo hi vdd vss aoi32_1
CR1 yr1 0 39f
CR2 yr2 0 39f
CR3 yr3 0 39f

* A1 falls, so Y rises
VF a1f 0 pwl(0 1.2 0.1n 1.2 0.649n 0)
XF1 yf1 a1f hi hi lo lo vdd vss aoi32_1
XF2 yf2 a1f hi hi hi lo vdd vss aoi32_1
XF3 yf3 a1f hi hi lo hi vdd vss aoi32_1
CF1 yf1 0 39f
CF2 yf2 0 39f
CF3 yf3 0 39f

.control
set num_threads=1
tran 0.5p 4n 0 0.5p
meas tran fall_delay_1 trig v(a1r) val=0.6 rise=1 targ v(yr1) val=0.6 fall=1
meas tran fall_delay_2 trig v(a1r) val=0.6 rise=1 targ v(yr2) val=0.6 fall=1
meas tran fall_delay_3 trig v(a1r) val=0.6 rise=1 targ v(yr3) val=0.6 fall=1
meas tran fall_slew_1 trig v(yr1) val=0.96 fall=1 targ v(yr1) val=0.24 fall=1
meas tran fall_slew_2 trig v(yr2) val=0.96 fall=1 targ v(yr2) val=0.24 fall=1
meas tran fall_slew_3 trig v(yr3) val=0.96 fall=1 targ v(yr3) val=0.24 fall=1
meas tran rise_delay_1 trig v(a1f) val=0.6 fall=1 targ v(yf1) val=0.6 rise=1
meas tran rise_delay_2 trig v(a1f) val=0.6 fall=1 targ v(yf2) val=0.6 rise=1
meas tran rise_delay_3 trig v(a1f) val=0.6 fall=1 targ v(yf3) val=0.6 rise=1
meas tran rise_slew_1 trig v(yf1) val=0.24 rise=1 targ v(yf1) val=0.96 rise=1
meas tran rise_slew_2 trig v(yf2) val=0.24 rise=1 targ v(yf2) val=0.96 rise=1
meas tran rise_slew_3 trig v(yf3) val=0.24 rise=1 targ v(yf3) val=0.96 rise=1
.endc
.end
