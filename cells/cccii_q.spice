* cccii_q conveyor
.subckt cccii_q y x z q0 q1 bp cp vdd vss

* code inverters
XIP0 q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIN0 q0b q0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XIP1 q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIN1 q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* IQ is counted in sources equal to the main conveyor's, on the same bp line, so Q
* follows from unit counts: four fixed, one switched by q0 and two by q1 (times two
* in the follower source).

* follower source, eight fixed units and six switched
XPB1 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB2 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB3 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB4 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB5 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB6 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB7 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB8 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPBQ01 pb0 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPBQ02 pb0 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPBQ11 pb1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPBQ12 pb1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPBQ13 pb1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPBQ14 pb1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
* long drain switches leak little at 70 C
XSB0 pb q0b pb0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSB1 pb q1b pb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPBC f cp pb vdd sky130_fd_pr__pfet_01v8 w=28 l=1 as=8.12 ad=8.12 ps=56.58 pd=56.58

* level-up source, four fixed units and three switched
XPL1 pl bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPL2 pl bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPL3 pl bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPL4 pl bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPLQ01 pl0 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPLQ11 pl1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPLQ12 pl1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSL0 pl q0b pl0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSL1 pl q1b pl1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPLC b cp pl vdd sky130_fd_pr__pfet_01v8 w=14 l=1 as=4.06 ad=4.06 ps=28.58 pd=28.58

* flipped voltage follower, sized as in cccii
XM1A f y d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
XM1B f y d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
XM1S d f vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCF f vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* level-up chain, b decoupled to d
* MD1 and M3, the pair of the loop that does not sit on d, have four times the area of the
* main conveyor's, because Q moves three times as much as conveyor Q's conductance ratio.
* Their L of 2 rather than 1.5 makes up for the DIBL that their lower density brings, and
* holds that ratio within 0.5% of the code's (conveyor_dc testbench, tt).
XMD2 m m d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
XMD1 b b m m sky130_fd_pr__nfet_01v8 w=36 l=2 nf=3 as=6.96 ad=6.96 ps=49.16 pd=49.16
XCB d b d d sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* x stage
XM3 t b x x sky130_fd_pr__nfet_01v8 w=36 l=2 nf=3 as=6.96 ad=6.96 ps=49.16 pd=49.16
XM4 x x d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58

* top mirror, low-voltage cascode
* The mirror carries half of conveyor Q's Z gain, so MT0 and MT1 are 72 um2 each. The wide
* short cascodes leave them 7 UT of VDS at ss_cold, which keeps the cascodes' own mismatch
* out of the mirror's ratio.
XMT0 tm t vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=4 as=4.35 ad=4.35 ps=31.45 pd=31.45
XMTC0 t cp tm vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58
XMT1 tm1 t vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=4 as=4.35 ad=4.35 ps=31.45 pd=31.45
XMTC1 z cp tm1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58

* bottom replica of M4
* No cascode: one that holds the drain near x (vqx) needs `in` 4 UT above vqx, and at
* ff_hot `in` sits 2 mV below vqx, 0.12 V short.
XMR1 z x d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
.ends
