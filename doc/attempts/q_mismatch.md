# Attempts at the Q mismatch row

The row asks for Q between 1.6 and 2.6 in each of 100 fixed-seed mismatch samples at each of tt, ss_cold and ff_hot, at N = 15 and Q code 2, on the drawn core. The row q_mismatch_cold of `crossings/calmbandpass.toml` asks the same at four cold crossings (tt at 1.62 and 1.98 V, ss at 1.98 V and ff at 1.62 V, all at 0 C), and `make crossings` runs it. Until 2026-12-25 the row ran 20 samples at tt alone, and the attempts of the first section were made against that row. Each figure comes from `signoff sim signoff/calmbandpass.toml ac` (or `crossings/calmbandpass.toml`) with the samples given, on the date given.

## Against 20 samples at tt (2026-12-24)

| attempt | change | nominal Q | samples |
|---|---|---|---|
| 0 | cells as they stand | 2.11 | 1.86 to 2.64, one outside |
| 1 | Md1 and M3 four times the area at the same W/L (24/3) | 2.42 | 2.08 to 3.00, four outside |
| 2 | input cascode of the top mirror halved (12/0.5) | 2.12 | 1.86 to 2.65, one outside |
| 3 | compensation of the follower loop in cccii from 16/16 to 10/10 um of MIM | 2.01 | 1.78 to 2.47, all inside |

### What met that row
Most of the excess phase came from the follower loops of conveyors 1 and 2, whose crossing near 150 kHz lagged I_X by about 0.05 rad at f0. Less capacitance on f moved their crossing up and brought the nominal Q to 2.01, the design value, so the 10% spread now fits inside 1.6 to 2.6. Their phase margin fell from about 70 to about 51 degrees at ff_hot, still above the 45 degrees of the stability row. cccii_q keeps its larger capacitor, because its loop drives vqx and fell to 38 degrees with the smaller one.

### After the quiet design's second attempt
The output path mends and the larger XCB add devices to the conveyors, so every seed draws new values. On the first sign-off run of those cells (2026-12-24, drawn core) one of the 20 samples at tt gave Q 2.60014, just past the row, with the nominal Q at 2.015. C1 now has one unit fewer (24 of the array's 28 sites), which lowers Q by about 1.6% and raises f0 by 1.5%. `signoff sim signoff/calmbandpass.toml ac --corner tt --samples 20` then gives 1.644 to 2.558 with the nominal at 1.984, and the Q row at code 3 on the schematic reads 3.018 at ss_cold against its limit of 3. The spread itself was unchanged.

## Against 100 samples at every corner (2026-12-25)

On the cells of commit 5dce8b3 the row, at 100 samples a corner, gave 1.611 to 2.634 at tt (sample 59 above 2.6), 1.534 to 2.564 at ss_cold (samples 4, 90 and 93 below 1.6) and 1.667 to 2.571 at ff_hot. The sigma of 1/Q was 0.050 at tt and 0.054 at ss_cold, and the window of the row in 1/Q (0.385 to 0.625) is only 4.5 sigma wide on each side of its centre.

### Where the spread comes from

Q = 1/(2 - GQ/G - phi), so 1/Q moves with the ratio of conveyor Q's effective conductance, its Z gain over its Rx, to that of the main conveyors, weighted by IQ/I0 = 1.5. A scratch study on the schematic at tt shifted the threshold of each transistor by 1 mV in turn and weighted the change of 1/Q by the kit's mismatch sigma for that device (3.36 mV um over the square root of the area for nfets, 5.86 mV um for pfets). It gave a sigma of 0.046 for 1/Q, shared as follows:

| device group | share of the variance of 1/Q |
|---|---|
| conveyor Q's top mirror MT0, MT1 (pfet, 9 um2 each, 3 UT of VDS at ss_cold) | 36% |
| conveyor Q's MD1, MD2, M3 (translinear loop, 18 um2 each) | 22% |
| conveyor Q's bottom replica MR1 | 9% |
| conveyor 2's loop devices | 12% |
| conveyor 1's loop devices | 8% |
| the three conveyors' level-up units PL | 10% |
| conveyor Q's top cascodes MTC0, MTC1 | 2% |

M4 of conveyor Q does not appear, because its shift moves the loop and the replica in opposite directions. The devices with their source on d (M1, MD2, M4, MR1) also load the node that sets the follower loop's phase margin, so area can be added cheaply only to the top mirror and to MD1 and M3.

### Attempts

| attempt | change | nominal Q, tt / ss_cold / ff_hot | 100 samples a corner | cold crossings |
|---|---|---|---|---|
| 5 | conveyor Q: MT0, MT1 24/3 in four fingers, MTC0, MTC1 24/0.5, MD1 and M3 36/2 | 2.003 / 1.970 / 1.998 | 1.747 to 2.540, 1.701 to 2.546, 1.770 to 2.457 | 1.714 to 2.632, sample 7 above 2.6 at tt and ss at 1.98 V |
| 6 | attempt 5 with C1 at 22 units instead of 24, and the output copy's nfet half reworked for THD | 1.938 / 1.906 / 1.934 | 1.692 to 2.454, 1.648 to 2.459, 1.715 to 2.375 | 1.661 to 2.541 |

In attempt 5 the sensitivity study gives a sigma of 0.034 for 1/Q. The wide short cascodes hold the larger mirror at 7 UT of VDS at ss_cold, and MD1 and M3 at L 2 keep conveyor Q's conductance ratio within 0.5% of its code, where L 1.5 at the same area raised it by 1% through DIBL. The samples' spread of 1/Q fell to 0.034 to 0.040 on the drawn core, but the centre of the spread sat at a Q of about 2.0 and the tail above 2.6. Attempt 6 lowers Q and raises f0 by about 3% each through C1, which brings f0 at N = 15 back to 8.63 kHz at tt.

Scratch variants that were not kept:

| variant (schematic) | sigma of 1/Q | why it was dropped |
|---|---|---|
| every loop device of conveyor Q at 24/2.5 | 0.031 | conveyor Q's follower loop fell to 45.1 degrees at ff_hot on the schematic, and the drawn pocket adds about 19 degrees of loss |
| MT0, MT1 at W/L 1/20 or 1 (long, for a lower gm/I) | 0.041 | the mirror lost its headroom at ss_cold, where Q fell to 0.91 and 1.62 |
| MD1 and M3 48/1.5 | 0.035 | conveyor Q's conductance ratio rose 1.5% through DIBL, which left the Q code 0 row one sample from its limit |

Attempt 6 holds the row and the crossings row, with every sample at least 2.3% inside its limits (the highest is 2.541, at ss at 1.98 V and 0 C, and the lowest 1.648, at ss_cold).

