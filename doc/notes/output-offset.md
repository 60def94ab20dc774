# The standing current at the output

Conveyor 2 splits its second Z output into a top copy (z2t, a pfet) and a bottom replica of M4 (z2b, an nfet), and the output copy low-passes each half through its own diode and MIM capacitor before mirroring it to `out`. With no input, the two halves carry the same standing current I_X and `out` should carry none. The first circuit of the split left up to 2.2 nA on `out` at N = 15, a quarter of the output for 0.5 I0 at f0.

## Cause

The bottom replica MR2 had its drain on the pfet diode of the output copy, up to 1.18 V at ff_hot, while the drain of M4 sits at x, 0.29 to 0.42 V above d (operating point of the filter at N = 15). The replica therefore passed 2 to 19% more than M4 (doc/notes/quiet-output.md), and the pfet half of the copy passed that excess to `out`. Because z2b follows vdd through the pfet diode, the excess also followed vdd, which brought the supply rejection at 1 kHz down to 47 dB.

The output mirrors added a second, smaller error. The drain of each mirror sits on `out` (0.52 to 0.62 V) and the drain of each diode on its own gate, so the plain pfet mirror passed 2 to 5% more than its diode. Its output conductance, about 0.9 nS at N = 15, alone gave 9 pA of output per 10 mV of vdd, which held the rejection near 58 dB once MR2 was cascoded.

## Fix

| cell | device | change |
|---|---|---|
| cccii | MRC2 (new) | nfet cascode between MR2 and z2b, gate on b, bulk x, the same three w 4 l 1.5 fingers as M3 |
| cccii | MR2 | drain on r2, the source of MRC2 |
| outcopy | diodes and mirrors | each a self-cascode: a long device (l 6) on the rail and a short one (l 1.5) between it and the drain, both gates on the diode node |
| outcopy | mirrors | 9 fingers against the diodes' 8, a gain of 9/8 |

MRC2 is a copy of M3 in the same pocket, so at the standing current it drops the VGS of M3 and its source, the drain of MR2, sits at x like the drain of M4. Its fingers alternate with those of M3 in pocket x (M3, MRC2, M3, MRC2, MRC2, M3 between two dummies), and each centroid lies within a sixth of a finger pitch of the row's centre.

The self-cascode holds the upper device at about 3 UT of VDS whatever the voltage on its drain. The mirror current then follows neither `out` nor vdd, and the supply rejection at 1 kHz no longer depends on the mirror.

The gain of 9/8 makes up the loss of the two poles at f0 and the gain that the replica's excess had added. It is drawn as whole fingers, because a ratio of widths on single fingers missed 9/8 by 0.8% in the nfet half and 1.7% in the pfet half, which left 0.4 nA on `out`.

## Figures

Every figure is at N = 15 and Q code 2 with `--samples 0`, on the drawn core with the locked rows (`signoff sim signoff/calmbandpass.toml BENCH --corner C`), except the ripple and overload figures, which come from the schematic (`signoff sim signoff/blocks.toml BENCH --corner C`). The standing current comes from benches/out_dc.sp, run on the drawn core with the locked rows' configuration, at N = 15 and with `--at n_code=1`. All runs were made on 2026-12-24. "Before" is commit 162034d.

| figure | corner | before | after |
|---|---|---|---|
| DC at `out`, N = 15 | tt | +1.137 nA (13.4%) | -0.150 nA (1.7%) |
| | ss_cold | +0.084 nA (1.1%) | -0.225 nA (2.6%) |
| | ff_hot | +2.226 nA (25.3%) | -0.071 nA (0.8%) |
| DC at `out`, N = 1 | tt | +0.115 nA (18.9%) | -0.015 nA (2.3%) |
| | ss_cold | +0.047 nA (8.0%) | -0.022 nA (3.5%) |
| | ff_hot | +0.196 nA (31.5%) | -0.005 nA (0.8%) |
| supply rejection at 1 kHz, at f0 | tt | 47.0 dB, 33.1 dB | 78.3 dB, 34.7 dB |
| | ss_cold | 46.4 dB, 33.2 dB | 73.7 dB, 34.6 dB |
| | ff_hot | 47.6 dB, 32.8 dB | 77.7 dB, 34.3 dB |
| THD (second, third harmonic) | tt | 0.739% (0.33%, 0.66%) | 0.721% (0.15%, 0.71%) |
| | ss_cold | 0.784% (0.29%, 0.73%) | 0.857% (0.37%, 0.77%) |
| | ff_hot | 0.958% (0.79%, 0.55%) | 0.838% (0.59%, 0.60%) |
| dynamic range | tt | 35.51 dB | 35.76 dB |
| | ss_cold | 35.94 dB | 36.29 dB |
| | ff_hot | 35.04 dB | 35.24 dB |
| tone gain at f0 | tt | 1.802 | 1.896 |
| | ss_cold | 1.677 | 1.838 |
| | ff_hot | 1.876 | 1.903 |
| gain after overload | tt | 1.760 | 1.850 |
| | ss_cold | 1.643 | 1.801 |
| | ff_hot | 1.826 | 1.853 |
| Q | tt, ss_cold, ff_hot | 2.047, 1.957, 2.079 | 2.046, 1.954, 2.080 |
| f0 | tt, ss_cold, ff_hot | 8.661, 8.155, 8.811 kHz | 8.594, 8.093, 8.742 kHz |
| smallest phase margin | tt, ss_cold, ff_hot | 53.0, 54.1, 51.9 deg | 52.1, 53.6, 50.6 deg |
| supply current, Q code 3 | tt | 0.398 uA | 0.394 uA |
| start-up (settle_mv) | tt, ss_cold, ff_hot | 0.16, 1.14, 0.05 mV | 0.16, 1.10, 0.06 mV |

The harmonics were read from each THD run's own record with the measure package's spectrum.

The supply current falls even though the mirrors carry an eighth more, because neither MR2 of conveyor 2 nor that of conveyor 1 (its z2b on vdd) passes an excess any more. The phase margin of conveyor 1's follower loop falls by about 1.5 degrees for the same reason, as conveyor 1's MR2 no longer loads d with its excess.

## The two poles of the copy

Each half's pole, from a scratch AC testbench of the output copy alone with 13 nA in each half and `out` held at 0.55 V (2026-12-24), is 25.4 to 26.2 kHz for the nfet half and 17.7 to 19.7 kHz for the pfet half (28.1 to 28.7 kHz and 18.9 to 20.6 kHz before). They were left apart. With the pfet capacitor cut to 22.2 um so that the two poles agreed within 4% at all three corners, the second harmonic at ff_hot rose from 0.6% to 1.3% and THD to 1.43% (schematic). Raising the nfet capacitor to 33.5 um to bring its pole down to the pfet half's did the same (1.40%). The even distortion therefore cancels best with the pfet half slower, and the cause of that asymmetry has not been found.

## Headroom of MRC2

MRC2 has 0.1 V of VDS at ss_cold (z2b at 0.65 V against x at 0.55 V), about 4 UT, and 0.4 V at tt and 0.7 V at ff_hot. At ss_cold the second harmonic rises from 0.29% to 0.37% and THD to 0.857%, under the THD row's 1% but with less margin than before. Headroom is not the cause. A scratch copy with pfet diodes and mirrors twice as wide and half as long, which lowers their VSG by about 45 mV and raises z2b by as much, gave 0.906% at ss_cold on the schematic against 0.854% for the chosen sizes, and 0.938% at ff_hot.

## Mismatch

Over 10 mismatch samples at ff_hot (`signoff sim signoff/calmbandpass.toml thd --corner ff_hot --samples 10`, 2026-12-24), THD spreads from 0.57% to 1.18% with a sigma of 0.24%, and three samples exceed 1%. In those three the second harmonic is 0.84 to 1.01% and the third 0.59 to 0.76%, so the spread comes from the even distortion that the two halves fail to cancel. With the same seeds, commit 162034d spread from 0.62% to 1.59% with a sigma of 0.35%, six samples above 1%.
