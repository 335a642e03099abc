* A pair of transconductance stages, each with shunt feedback Rf from its output to its input,
* a source of Rs and Cs and a load of Ro and Co. The resistor between the outputs loads the
* differential loop only. The loop gains are found from the pins alone.

.subckt stage in out
g1 out 0 in 0 GM_S
ro out 0 RO_OHM
co out 0 CO_F
rf out in RF_OHM
rs in 0 RS_OHM
cs in 0 CS_F
.ends

xp in_p out_p stage
xn in_n out_n stage
rcouple out_p out_n COUPLE_OHM
ixp 0 in_p dc 0
ixn 0 in_n dc 0
iyp 0 out_p dc 0
iyn 0 out_n dc 0

.control
op
set operating = $curplot
set loop_x_p = ixp
set loop_x_n = ixn
set loop_y_p = iyp
set loop_y_n = iyn
set loop_in_p = in_p
set loop_in_n = in_n
set loop_out_p = out_p
set loop_out_n = out_n

let loop_sign = -1
.include ROOT/benches/loop_ports.ctl
echo "differential_pm_deg = $&loop_pm_deg"
echo "differential_peak = $&loop_peak"

setplot $operating
let loop_sign = 1
.include ROOT/benches/loop_ports.ctl
echo "common_pm_deg = $&loop_pm_deg"
echo "common_peak = $&loop_peak"
.endc
.end
