* Output buffer block bench
.param vcm=1.38 rsrc=1.8k trip=0

vsup vdd 0 {vdd}
vref vref 0 {vdd}
iib vref ib 10u
x1 inp inn ib cal_done sign detect hold vdd 0 output_buffer
chold hold 0 20f

* limiter output resistance on each side, differential drive about vcm. The last step goes 200 mV
* below the trip: while detect is high, hold pulls the buffer's first stage down (the fast
* hysteresis, 50 to 100 mV at this input at tt), and a 50 mV step no longer releases detect
vcm cm 0 {vcm}
vd d 0 dc 0 pwl(0 -0.1 20n -0.1 21n {trip-0.03} 620n {trip+0.03} 640n {trip+0.03} 641n {trip-0.05}
+ 800n {trip-0.05} 800.1n {trip+0.05} 850n {trip+0.05} 850.1n {trip-0.2})
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rsp sp inp {rsrc}
rsn sn inn {rsrc}

* cal_done from a logic driver, asserted at 700 ns
vcal calsrc 0 pwl(0 0 700n 0 700.1n {vdd})
rcal calsrc cal_done 50

* loads: TDC input buffer plus wire on detect, bridge on sign
x2 detect 0 0 vdd vdd tdc_in sky130_fd_sc_hd__buf_2
cdet detect 0 20f
csign sign 0 10f

.control
* trip point from a DC sweep, then every step is placed about it
dc vd -0.03 0.03 0.0001
meas dc vd_dc when v(sign)=0.9 rise=1
let stage_slope = abs(deriv(v(x1.stage)))
meas dc slope_max max stage_slope
let stage_gain_db = db(slope_max)
echo "stage_gain_db = $&stage_gain_db"
alterparam trip = $&vd_dc
reset

tran 20p 900n
meas tran t_trip when v(sign)=0.9 rise=1 from=20n to=640n
meas tran vd_trip find v(d) at=t_trip
let trip_mv = vd_trip * 1000
echo "trip_mv = $&trip_mv"

* detect must stay low before cal_done, while sign toggles
meas tran sign_early_v max v(sign) from=20n to=690n
meas tran detect_early_v max v(detect) from=0 to=700n

* idle current in the dark, cal_done high
meas tran idd avg i(vsup) from=720n to=790n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* delay of a 50 mV overdrive step to detect, and detect edges
meas tran t_on when v(detect)=0.9 rise=1 from=790n
meas tran t_off when v(detect)=0.9 fall=1 from=840n
let delay_ns = (t_on - 800.05n) * 1e9
let release_ns = (t_off - 850.05n) * 1e9
echo "delay_ns = $&delay_ns"
echo "release_ns = $&release_ns"
meas tran t_10 when v(detect)=0.18 rise=1 from=790n
meas tran t_90 when v(detect)=1.62 rise=1 from=790n
let rise_ps = (t_90 - t_10) * 1e12
echo "rise_ps = $&rise_ps"
.endc
.end
