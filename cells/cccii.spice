* cccii conveyor
.subckt cccii y x z1 z2t z2b bp cp vdd vss

* A, the X-stage current over I0, is about 1.4: each 8/4 source passes 0.35 I0 against
* the 4/4 units of the bias diode. At tt (thd and noise testbenches, recorded with the
* attempts at the dynamic range row), A of 1.1, 1.3 and 1.4 gave THD of 1.33, 0.98
* and 0.73% and DR of 34.9, 34.2 and 33.5 dB. THD can be bought with A and DR cannot,
* so A is set where THD holds 1% at every corner with some margin.

* follower source, 2 I_X, 256 um2 for matching
XPB1 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB2 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB3 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB4 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB5 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB6 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB7 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB8 pb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPBC f cp pb vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* level-up source, I_X
XPL1 pl bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPL2 pl bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPL3 pl bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPL4 pl bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPLC b cp pl vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* flipped voltage follower, M1 at the density of M4 so Vx = Vy
XM1A f y d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
XM1B f y d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
* shunt kept small and dense: f - d above 4 UT at N = 1, fast and hot
XM1S d f vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* f is the dominant pole of the follower loop. A larger cap lags I_X at f0 and raises Q.
XCF f vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* level-up chain, b decoupled to d
XMD2 m m d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
XMD1 b b m m sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
XCB d b d d sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* x stage
XM3 t b x x sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
XM4 x x d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58

* top mirror, low-voltage cascode
XMT0 tm t vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
* The input cascode is wide and short so that M3 can source far more than conveyor Q
* can sink, which keeps `in` from latching at ground during start-up and overload.
XMTC0 t cp tm vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58
XMT1 tm1 t vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMTC1 z1 cp tm1 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMT2 tm2 t vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMTC2 z2t cp tm2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* bottom replicas of M4
* A replica matches M4 only with its drain near x. Z1 sits near x in the filter, so MR1
* has no cascode. MR2 sinks from the output copy's pfet diode, 0.65 to 1.18 V, and passed
* 2 to 19% more than M4 there. MRC2, a copy of M3 in pocket x with its gate on b, now
* holds MR2's drain at x, because at the standing current it drops exactly the VGS of
* M3. It keeps 0.1 V of VDS at ss_cold and 0.7 V at ff_hot.
XMR1 z1 x d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
XMR2 r2 x d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
XMRC2 z2b b r2 x sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
.ends
