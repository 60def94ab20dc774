* outcopy output low-pass
.subckt outcopy zt zb out vdd vss

* Each half of conveyor 2's class-AB Z current is low-passed by its own diode and gate
* capacitor, a pole of I_X / (n UT C) near 3 f0 that scales with I0. The two halves are
* one waveform half a period apart, so the even distortion of the moving pole cancels.

* top half, sourced by the top copy, sinks at out
XDN zt zt vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCN zt vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XMN out zt vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bottom half, sunk by the bottom replica, sources into out
XDP zb zb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 as=2.32 ad=2.32 ps=16.58 pd=16.58
XCP vdd zb sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XMP out zb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 as=2.32 ad=2.32 ps=16.58 pd=16.58

* wire estimates until drawn
CWZT zt vss 10f
CWZB zb vss 10f
.ends
