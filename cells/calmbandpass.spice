* calmbandpass filter
.include idac.spice
.include bias.spice
.include vref.spice
.include cccii.spice
.include cccii_q.spice
.include cap_c1.spice
.include cap_c2.spice
.include outcopy.spice

.subckt calmbandpass vdd vss iref in out n0 n1 n2 n3 q0 q1

* bias current and lines
Xdac iref n0 n1 n2 n3 bp vdd vss idac
Xbias bp cp vdd vss bias
Xref vq vqx bp cp vdd vss vref

* resonator
* X1 keeps its Z copies, tied to vdd. Their 2 I_X through d loads the follower loop, and
* without them its phase margin at N = 15 fell from 53 to 44.5 degrees (stability testbench,
* tt), under the 45 degrees of the stability row.
X1 inner in vdd vdd vdd bp cp vdd vss cccii
X2 vq in inner z2t z2b bp cp vdd vss cccii
XQ in vqx in q0 q1 bp cp vdd vss cccii_q
XC1 in vss cap_c1
XC2 inner vss cap_c2

* band-limited output
XO z2t z2b out vdd vss outcopy

* wire estimates
CWIN in vss 20f
CWINNER inner vss 20f
CWOUT out vss 10f
.ends
