# Attempts at the Q mismatch row

The row asks for Q between 1.6 and 2.6 in each of 20 fixed-seed mismatch samples at tt, N = 15 and Q code 2. Each figure below is from `signoff sim signoff/calmbandpass.toml ac --corner tt` (20 samples) on 2026-12-24.

| attempt | change | nominal Q | samples |
|---|---|---|---|
| 0 | cells as they stand | 2.11 | 1.86 to 2.64, one outside |
| 1 | Md1 and M3 four times the area at the same W/L (24/3) | 2.42 | 2.08 to 3.00, four outside |
| 2 | input cascode of the top mirror halved (12/0.5) | 2.12 | 1.86 to 2.65, one outside |
| 3 | compensation of the follower loop in cccii from 16/16 to 10/10 um of MIM | 2.01 | 1.78 to 2.47, all inside |

## Where the spread comes from
Q = 1/(2 - GQ/G - phi), so Q moves about three times as much as the ratio of conveyor Q's conductance to the main conveyors'. Each conductance follows the conveyor's quiescent current, which is set by its pfet sources (about 1.2% sigma) and by the four loop devices of its translinear loop (18 um2 each, about 2% sigma together). The spread of the ratio, about 3%, gives the 10% sigma of Q seen in the samples. The loop devices on node d (M1, M4 and the replicas) are kept small, because their capacitance on d adds excess phase. Attempt 1 moved area onto the devices off d, but the larger M3 added excess phase and raised the nominal Q, which made the row worse.

## What met the row
Most of the excess phase came from the follower loops of conveyors 1 and 2, whose crossing near 150 kHz lagged I_X by about 0.05 rad at f0. Less capacitance on f moved their crossing up and brought the nominal Q to 2.01, the design value, so the 10% spread now fits inside 1.6 to 2.6. Their phase margin fell from about 70 to about 51 degrees at ff_hot, still above the 45 degrees of the stability row. cccii_q keeps its larger capacitor, because its loop drives vqx and fell to 38 degrees with the smaller one.

## After the quiet design's second attempt
The output path mends and the larger XCB add devices to the conveyors, so every seed draws new values. On the first sign-off run of those cells (2026-12-24, drawn core) one of the 20 samples at tt gave Q 2.60014, just past the row, with the nominal Q at 2.015. C1 now has one unit fewer (24 of the array's 28 sites), which lowers Q by about 1.6% and raises f0 by 1.5%. `signoff sim signoff/calmbandpass.toml ac --corner tt --samples 20` then gives 1.644 to 2.558 with the nominal at 1.984, and the Q row at code 3 on the schematic reads 3.018 at ss_cold against its limit of 3. The spread itself is unchanged, and its margin is the subject of the oscillation margin work.
