conveyor DC transfer, offset and X resistance
.param vdd=1.8
.param n_code=15 q_code=3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/idac.spice
.include ../cells/bias.spice
.include ../cells/vref.spice
.include ../cells/cccii.spice
.include ../cells/cccii_q.spice

* supply, reference and codes
vsupply vdd 0 {vdd}
iref_source vdd iref 10n
vn0 n0 0 {vdd*(n_code-2*floor(n_code/2))}
vn1 n1 0 {vdd*(floor(n_code/2)-2*floor(n_code/4))}
vn2 n2 0 {vdd*(floor(n_code/4)-2*floor(n_code/8))}
vn3 n3 0 {vdd*floor(n_code/8)}
vq0 q0 0 {vdd*(q_code-2*floor(q_code/2))}
vq1 q1 0 {vdd*floor(q_code/2)}

* bias chain as in the filter
xdac iref n0 n1 n2 n3 bp vdd 0 idac
xbias bp cp vdd 0 bias
xref vq vqx bp cp vdd 0 vref

* conveyors with Y on vq and X swept about it
ecopy ycopy 0 vq 0 1
vsweep ycopy xdrive 0
vx_main xdrive x_main 0
vx_q xdrive x_q 0
xmain vq x_main zm1 zm2 zm2 bp cp vdd 0 cccii
xq vq x_q zq q0 q1 bp cp vdd 0 cccii_q
ezcopy zhold 0 vq 0 1
vz1 zhold zm1 0
vz2 zhold zm2 0
vzq zhold zq 0

.control
set num_threads=1

* sweep X by 40 mV each side of Y, at N = 15 and N = 1
dc vsweep -0.04 0.04 0.0005
let ix_main = i(vx_main)
let ix_q = i(vx_q)
meas dc sweep_main when ix_main=0
meas dc sweep_q when ix_q=0
let gx_main = -deriv(ix_main)
let gx_q = -deriv(ix_q)
meas dc g_main find gx_main at=sweep_main
meas dc g_q find gx_q at=sweep_q
let offset_mv = -1000*sweep_main
let offset_q_mv = -1000*sweep_q
let rx_mohm = 1e-6/g_main
let rx_q_mohm = 1e-6/g_q
print offset_mv offset_q_mv rx_mohm rx_q_mohm
setplot const
let g_main_n15 = dc1.g_main

alterparam n_code=1
reset
dc vsweep -0.04 0.04 0.0005
let ix_main = i(vx_main)
let ix_q = i(vx_q)
meas dc sweep_main_n1 when ix_main=0
meas dc sweep_q_n1 when ix_q=0
let gx_main = -deriv(ix_main)
meas dc g_main_n1 find gx_main at=sweep_main_n1

* report offsets in mV and X resistances in megohms
let offset_n1_mv = -1000*sweep_main_n1
let offset_q_n1_mv = -1000*sweep_q_n1
let rx_n1_mohm = 1e-6/g_main_n1
let rx_ratio = const.g_main_n15/g_main_n1
print offset_n1_mv offset_q_n1_mv rx_n1_mohm rx_ratio

* conductance of conveyor Q over the main conveyor's, Q codes 0 to 3 at N = 15
alterparam n_code=15
alterparam q_code=0
reset
dc vsweep -0.01 0.01 0.0005
let gq_ratio_0 = deriv(i(vx_q))[20]/deriv(i(vx_main))[20]
print gq_ratio_0
alterparam q_code=1
reset
dc vsweep -0.01 0.01 0.0005
let gq_ratio_1 = deriv(i(vx_q))[20]/deriv(i(vx_main))[20]
print gq_ratio_1
alterparam q_code=2
reset
dc vsweep -0.01 0.01 0.0005
let gq_ratio_2 = deriv(i(vx_q))[20]/deriv(i(vx_main))[20]
print gq_ratio_2
alterparam q_code=3
reset
dc vsweep -0.01 0.01 0.0005
let gq_ratio_3 = deriv(i(vx_q))[20]/deriv(i(vx_main))[20]
print gq_ratio_3
.endc
.end
