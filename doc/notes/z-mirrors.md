# Z mirrors without bottom cascodes

The top copies of every conveyor are cascoded. The bottom replicas of M4 are not, because a replica copies M4 only while its drain sits near M4's drain, which is x. A cascode that holds it there needs its Z node at least 4 UT (0.12 V at 70 C) above x, and no Z node has that room at ff_hot:

| replica | Z node | x of the conveyor | room at ff_hot |
|---|---|---|---|
| conveyor 2, Z1 | inner, 0.440 V | in, 0.442 V | 0.12 V short |
| conveyor 2, Z2 | out, down to 0.45 V (compliance row) | in, 0.442 V | 0.11 V short |
| conveyor Q, Z | in, 0.442 V | vqx, 0.444 V | 0.12 V short |

The node voltages are from an operating point of the filter at N = 15 and Q code 2, ff_hot (scratch deck on the bench fixture, 2026-12-24). The four attempts at a cascode for Z2 are in doc/attempts/out_compliance.md.

The replicas' output conductance is 2.6 to 2.9 nS in conveyor 2 and 4.3 nS in conveyor Q at tt, N = 15 (over 0.45 to 0.70 nS for the cascoded top copies). Added once more as ideal resistors at in, inner and out (200, 300 and 300 MOhm to vq), it moved Q from 1.99 to 1.94 and the gain at f0 from 1.86 to 1.80 (tt, same scratch deck). The replicas' conductance therefore costs Q about 2.5%, which the Q code's unit counts already absorb, and it scales with I0, so the share is the same at N = 1.
