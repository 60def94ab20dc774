* outcopy output low-pass
.subckt outcopy zt zb out vdd vss

* Each half of conveyor 2's class-AB Z current is low-passed by its own diode and gate
* capacitor, a pole of I_X / (n UT C) near 3 f0 that scales with I0. The two halves are
* one waveform half a period apart, so the even distortion of the moving pole cancels.

* Every diode and mirror is a self-cascode: the short upper device holds the long lower
* one at 2 to 3 UT of VDS, so the mirror's current barely follows the voltage on out or
* vdd. A plain pfet mirror passed 2 to 5% more than its diode and 9 pA per 10 mV of vdd
* at N = 15, which left 58 dB of supply rejection at 1 kHz. The nfet half needs a W/L
* ratio of 24 between its upper and lower devices, against 4 in the pfet half, to hold
* its lower device at 2 UT at ss_cold. At a ratio of 4 it held 1.5 UT, its current fell
* 1.8% (0.7% now) as out went from 0.62 to 0.45 V, and THD at ss_cold reached 1.01%.

* The mirrors have 9 fingers against the diodes' 8, a gain of 9/8 that makes up the
* poles' loss at f0 and brings the gain at f0 above 1.7 at every corner. A ratio of
* widths on single fingers missed 9/8 by 0.8% in one half and 1.7% in the other.

* top half, sourced by the top copy, sinks at out
XDNA qdn zt vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=8 as=0.725 ad=0.58 ps=7.9 pd=6.32
XDNB zt zt qdn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=8 as=0.725 ad=0.58 ps=7.9 pd=6.32
XCN zt vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XMNA qmn zt vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=12 nf=9 as=0.725 ad=0.725 ps=7.9 pd=7.9
XMNB out zt qmn vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=9 as=0.725 ad=0.725 ps=7.9 pd=7.9

* bottom half, sunk by the bottom replica, sources into out
* The pfet half's pole, 18 to 20 kHz at N = 15, is left below the nfet half's, 24.5 to
* 25.5 kHz, because the halves' second harmonics cancel best with the poles apart. The
* nfet half's pole sets that balance over the corners: 1 kHz lower, THD reached 0.95% at
* ff_hot, and 1 kHz higher, 0.92% at ss_cold, with out at either end of its range.
XDPA qdp zb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=8 as=1.45 ad=1.16 ps=12.9 pd=10.32
XDPB zb zb qdp vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=8 as=1.45 ad=1.16 ps=12.9 pd=10.32
XCP vdd zb sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XMPA qmp zb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=6 nf=9 as=1.45 ad=1.45 ps=12.9 pd=12.9
XMPB out zb qmp vdd sky130_fd_pr__pfet_01v8 w=9 l=1.5 nf=9 as=1.45 ad=1.45 ps=12.9 pd=12.9

* wire estimates until drawn
CWZT zt vss 10f
CWZB zb vss 10f
.ends
