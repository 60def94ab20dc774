* noise budget test cells, one drawn-style finger among schematic devices
.subckt cccii y x z1 z2t z2b bp cp vdd vss
XM1A f y d d sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
X7 d y f d sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1.5
XM3 t b x x sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 as=2.32 ad=2.32 ps=18.58 pd=18.58
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8
+ ad=2.32 pd=16.58 as=0 ps=0 w=8 l=4
XCF f vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt vref vq vqx bp cp vdd vss
XM1 fb vh vqx vqx sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends

.subckt outcopy zt zb out vdd vss
XMN out zt vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

.subckt cap_c1 top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Rfloat0 untied_substrate 0 1e15
.ends cap_c1
