# Attempts at the Q mismatch row

The row asks for Q between 1.6 and 2.6 in each of 100 fixed-seed mismatch samples at each of tt, ss_cold and ff_hot, at N = 15 and Q code 2, on the drawn core. The row q_mismatch_cold of `crossings/calmbandpass.toml` asks the same at four cold crossings (tt at 1.62 and 1.98 V, ss at 1.98 V and ff at 1.62 V, all at 0 C), and `make crossings` runs it, together with a second draw of 300 samples (seed 2) at the three sign-off corners and the four cold crossings. The first draw holds at every corner, and the second does not. After three attempts (5 and 6 against the first draw, 7 against the second) the specification's "every mismatch seed" is out of reach within its other rows, and the row is listed in `signoff/pending` as unmet. Until 2026-12-25 the row ran 20 samples at tt alone, and the attempts of the first section were made against that row. Each figure comes from `signoff sim signoff/calmbandpass.toml ac` (or `crossings/calmbandpass.toml`) with the samples given, on the date given.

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

## Against a second draw of 300 samples (2026-12-25)

The first draw's samples all stay 2.3% inside, but Q = 1/(2 - GQ/G - phi) turns a rare conductance ratio into a miss. `make crossings` now also runs 300 samples of a second draw (`--seed 2`) at the three sign-off corners and the four cold crossings. On the cells of commit 08105fe:

| corner | Q over 300 samples, seed 2 | outside 1.6 to 2.6 |
|---|---|---|
| ss_cold | 1.571 to 2.781 | 2 (samples 20055 and 20237) |
| tt | 1.609 to 2.770 | 1 (sample 20237) |
| ff_hot | 1.628 to 2.660 | 1 (sample 20237) |
| tt_cold_low | 1.583 to 2.791 | 2 |
| tt_cold_high | 1.5997 to 2.863 | 2 |
| ss_cold_high | 1.596 to 2.901 | 2 |
| ff_cold_low | 1.591 to 2.769 | 2 |

Sample 20237 is the highest at every corner and sample 20055 the lowest. The next highest sample reaches only 2.41 (ss_cold_high), so 20237 lies far out in the tail. Its deck at ss_cold, run again with the mismatch switched on in one cell only (MC_MM_SWITCH set to 1 on that cell's subcircuit line and to 0 elsewhere, which leaves every draw in place), gives 2.24 with conveyor Q's devices alone, 2.26 with those of conveyors 1 and 2 alone and 1.91 with none, so both shares must fall. The window of the row is 0.385 to 0.625 in 1/Q, centred at Q = 1.98.

### Where the spread comes from now

The sensitivity study of the section above, rerun on the schematic of these cells at ss_cold (a 2 mV step of each device's threshold, weighted by the kit's sigma for its area), gives a sigma of 0.038 for 1/Q:

| device group | share of the variance of 1/Q |
|---|---|
| conveyor Q's bottom replica MR1 | 17% |
| conveyor Q's level-up diodes MD2 and MD1 | 16% |
| conveyor 2's loop devices M3, M4, MD1, MD2 | 22% |
| conveyor 1's loop devices | 14% |
| conveyor Q's top mirror MT0, MT1 | 9% |
| the level-up source units PL of the three conveyors | 14% |
| conveyor Q's M3, conveyor 2's top mirror and the rest | 8% |

Half of the variance sits in devices whose source is d (M4, MD2 and the replicas, with M1 at their density). Their gate capacitance to x and y, which are held by C1, C2 and vq, loads d, the second pole of each conveyor's follower loop, and the loop has 1.9 degrees of margin at ff_hot on the drawn core.

### Attempt 7

The scratch runs below used the schematic with each pocket's junction added as a capacitor at its drawn size, which gives phase margins about 4 degrees below the drawn core's (43.0 against 46.9 degrees at ff_hot for the present cells). Each variant ran the ac, stability, THD and conveyor_dc testbenches at tt, ss_cold and ff_hot.

| variant | sigma of 1/Q, ss_cold | result |
|---|---|---|
| 7a: every device on d of the three conveyors twice as wide (24/1.5), conveyors 1 and 2's M3, MD1 and MRC2 at conveyor Q's 36/2, conveyor Q's top mirror 48/3, CF 15 and 19 um | 0.027 | 300 samples of the second draw at ss_cold 1.77 to 2.48 with the nominal at 2.10; rx_tuning 16.51 at tt and 16.60 at ss_cold against 16.5; THD 1.06 to 1.30% against 1% |
| 7b: as 7a with the devices on d at 12/3 and C1 at 19 units | 0.028 | rx_tuning 16.46; THD 1.08 to 1.11% at ff_hot; phase margin 41.6 degrees |
| 7c: as 7b with the devices on d at 16/2 | 0.029 | rx_tuning 16.55 at ss_cold; THD 1.14% at ff_hot |
| 7d: every device on d at 24/3 (four times the area), conveyors 1 and 2's M3 and MD1 unchanged, conveyor Q's top mirror 48/3, CF 15 and 19 um | 0.028 | Q 1.96 to 1.98 and THD 0.67 to 0.99%, but the phase margin 35.2 degrees at ff_hot |

The same runs, one change at a time on the present cells at ff_hot and ss_cold, show where each failure comes from:

| change alone | THD, ss_cold / ff_hot | smallest phase margin | Q, ff_hot |
|---|---|---|---|
| none | 0.87 / 0.86% | 43.0 deg | 1.90 |
| conveyors 1 and 2's M3, MD1 and MRC2 at 36/2 | not run / 1.29% | not run | 2.10 |
| CF 15 and 19 um | 1.01 / 0.82% | 54.5 deg | 1.97 |
| devices on d at 24/3 | 0.83 / 0.71% | 19.9 deg | 1.89 |
| devices on d at 16/2 | 0.86 / 0.89% | 33.8 deg | 1.90 |
| conveyor Q's top mirror 48/3 | 0.89 / 0.84% | 43.0 deg | 1.92 |

The level-up source units were also tried as stacked pairs of the same 8/4 units, four times the area without a change of length. The pairs passed 12.6% more current than single units against the follower sources, and conveyor 1's loop lost its operating point. The layouts of attempt 7a were drawn (cccii 222.9 x 52.4 um, cccii_q 116.6 x 68.0 um, both SIGNOFF PASS), and not kept.

### Why the row is out of reach

At ss_cold_high the second draw spans 0.345 to 0.627 in 1/Q (samples 20237 and 20055), against a window 0.240 wide, and the nominal 1/Q moves by 0.012 between the corners. Both samples fit at every corner only if the spread narrows by about 20% and Q sits exactly between them, and with 2% of margin in Q on each side only if it narrows by about 26%. Attempts 7a and 7d narrow it by 27 to 28%, with two to four times the area of the devices on d.

That area moves the follower loops' second pole down by more than the loops' margin. A larger CF restores the margin but slows the loops against f0, and THD at ss_cold passes 1% (the CF row above). A faster loop needs more current through d, and the supply row leaves 3% (0.397 of 0.41 uA at tt). The devices off d hold about a third of the variance. Conveyor Q's top mirror can grow, but M3 and MD1 of conveyors 1 and 2 at a lower density move rx_tuning past 16.5 and raise Q and THD, and the source units could not be stacked. By the study's shares and the runs above, the changes that keep every other row (the larger top mirror, and the area on d whose margin a larger CF can buy back before THD at ss_cold reaches 1%) narrow the spread by about 10% at most.

The cells therefore stay as attempt 6 left them, and the row is listed in `signoff/pending` with the figures of both draws.
