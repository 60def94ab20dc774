conveyor Q X resistance
.param vdd=1.8
.param q_code=2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cccii_q.spice

* supply and codes
vsupply vdd 0 {vdd}
vq0 q0 0 {vdd*(q_code-2*floor(q_code/2))}
vq1 q1 0 {vdd*floor(q_code/2)}

* I0 of the DAC at N = 15 and iref = 10 nA (15/16 of iref)
ibias bp 0 9.375n

* bp and cp lines, the devices of the bias cell written out
XBP1 s0 bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XBP2 s0 bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XBP3 s0 bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XBP4 s0 bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XBPC bp cp s0 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XBCP vdd bp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
XBP5 nl bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XBN5 nl nl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBN6 cp nl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBP6 cp cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
XBCC vdd cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58

* internal level
* The vref cell gives 0.50 V at tt, 0.56 V at ss_cold and 0.44 V at ff_hot. This source holds
* 0.50 V at every corner, so only the conveyor and its bias lines move between corners.
vlevel vq 0 0.5

* conveyor with Y on vq, X swept about it and Z held at vq
ecopy ycopy 0 vq 0 1
vsweep ycopy xdrive 0
vx xdrive x 0
xq vq x z q0 q1 bp cp vdd 0 cccii_q
ezcopy zhold 0 vq 0 1
vz zhold z 0

.control
set num_threads=1

* slope of the X current where it crosses zero
dc vsweep -0.04 0.04 0.0005
let ix = i(vx)
meas dc sweep_zero when ix=0
let gx = -deriv(ix)
meas dc g_x find gx at=sweep_zero

* report in megohms
let rx_mohm = 1e-6/g_x
print rx_mohm
.endc
.end
