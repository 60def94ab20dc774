cccii X resistance at N = 15
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cccii.spice

* supply
vsupply vdd 0 {vdd}

* I0 at N = 15 with iref = 10 nA, which the DAC gives as 15/16 of iref
ibias bp 0 9.375n

* bias lines, with the devices of the bias cell written out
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
* An ideal 0.50 V stands in for the vref cell at every corner (the cell gives 0.44 to
* 0.56 V), so the figure moves only with the conveyor and its bias lines.
vlevel vq 0 0.5

* Y on vq, X swept about it, both Z outputs held at vq
ecopy ycopy 0 vq 0 1
vsweep ycopy xdrive 0
vx xdrive x 0
xdut vq x z1 z2 z2 bp cp vdd 0 cccii
ezcopy zhold 0 vq 0 1
vz1 zhold z1 0
vz2 zhold z2 0

.control
set num_threads=1

* conductance where the X current crosses zero, over 40 mV each side of Y
dc vsweep -0.04 0.04 0.0005
let ix = i(vx)
meas dc sweep_zero when ix=0
let gx = -deriv(ix)
meas dc g_zero find gx at=sweep_zero

* report in megohms
let rx_mohm = 1e-6/g_zero
print rx_mohm
.endc
.end
