* internal level and its buffer
.subckt vref vq vqx bp cp vdd vss

* stack current, twelve quarter units, so vq is quiet
XP1 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP2 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP3 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP4 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP5 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP6 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP7 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP8 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP9 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP10 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP11 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP12 vhs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPC vh cp vhs vdd sky130_fd_pr__pfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58

* vq diode, three narrow long fingers, about 30 times the density of the conveyors' M1,
* so d = vq - VGS(M1) is a PTAT level near 0.13 V at every corner and code
XDQ1 vq vq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDQ2 vq vq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDQ3 vq vq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCQ vss vq vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
* keeps XD3's noise out of conveyor 2's Y
XCQF vq vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* level-up diode for the vqx follower, at its density
XD3 vh vh vq vq sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
* vh filter, a pole near f0/4 against XD3's conductance at every code
XCH vh vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* start-up charger
* A quarter unit pulls start up against a copy of half a vq finger. While vq is more
* than about 25 mV below its level, start rises and the follower XSF charges vh from
* vdd. Once vq is there, start sits a few mV above vss and XSF only leaks.
XSR start bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSM start vq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSF vdd start vh vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* local nfet line
XPN nb bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* folded follower for vqx, eight quarter units into fb
XPF1 fbs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPF2 fbs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPF3 fbs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPF4 fbs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPF5 fbs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPF6 fbs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPF7 fbs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPF8 fbs bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPFC fb cp fbs vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM1 fb vh vqx vqx sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* shunt pfet sources the load, sink of three units (about 4.8 I0 at tt)
XPS vqx fb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* fb carries the dominant pole of the follower loop
XCF vdd fb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
XNS1 vqx nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XNS2 vqx nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XNS3 vqx nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* pocket wells to deep n-well, estimates until drawn
CWQ vq vdd 20f
CWX vqx vdd 40f

* wire estimates until drawn
CWVQ vq vss 10f
CWVQX vqx vss 10f
CWFB fb vss 5f
CWVH vh vss 5f
CWST start vss 2f
.ends
