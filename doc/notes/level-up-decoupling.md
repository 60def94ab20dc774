# Decoupling the level-up chain harder

Each conveyor's X stage takes its gate level b from a level-up chain: the source units PL feed I_X into the diodes MD1 and MD2 stacked on d, and the MOS capacitor XCB holds b to d. Any noise on b - d moves M3's gate with M4's source held, so it reaches the X current at the full transconductance of M3. The noise budget of the first attempt of the quiet design (`make budget`, drawn core, N = 15, Q code 2) puts the three level-up chains at 21% of the output noise power at ff_hot: the diodes 3.1% (conveyor 1), 6.0% (conveyor 2) and 4.5% (conveyor Q), and the source units 1.7, 3.4 and 2.5%.

XCB was 10/10 um, about 0.8 pF. Against the chain's conductance, I_X / (2 n UT) for two diodes in series, that is a pole near 36 kHz at N = 15, four times f0, so the chain's noise passed almost unfiltered in band. The change makes XCB 20/20 um in cccii and cccii_q, which puts the pole near f0. The pole scales with I0, so it stays near f0 at every code. By the same estimate b settles with a time constant of about 0.3 ms at N = 1.

An earlier attempt with a four times larger XCB lost 0.8 dB, when vref had no filter on vh. The bias line's noise then reached the output through the conveyors and through vref in opposite senses, and a quiet b broke that cancellation. Now vh is filtered a factor of four below f0, so the path through vref carries little of that noise in band. That is the likely reason why the same lever now helps, and it was not measured apart.

## What the change does

Scratch runs on a copy of the cells at N = 15, Q code 2, noise and thd testbenches of signoff/calmbandpass.toml with `--schematic --samples 0`:

| XCB | DR tt | DR ff_hot | THD tt | THD ff_hot | Q tt |
|---|---|---|---|---|---|
| 10/10 um (as before) | 35.31 dB | 34.83 dB | 0.69% | 0.90% | 1.99 |
| 14/14 um | 35.55 dB | 35.06 dB | 0.71% | 0.84% | |
| 20/20 um | 35.66 dB | 35.19 dB | 0.71% | 0.75% | 1.97 |
| two of 20/20 um | 35.45 dB | 34.96 dB | 0.71% | 0.64% | |

Beyond 20/20 um the output sine falls faster than the noise, because b then lags d at f0 and the loss at `in` rises, so Q and the gain at f0 fall. 20/20 um is the best of the four.

The larger XCB widens pocket d by about 300 um2, which adds about 80 fF of pw2dn junction to d and costs phase margin in the follower loops. A scratch run on the drawn core with the extracted XCB enlarged and the pocket junction raised by that amount gave, at tt: DR 35.82 dB (35.51 dB before), THD 0.75% (0.74%), Q 2.007 (2.05), f0 8.60 kHz (8.66 kHz), and the smallest phase margin 50.2 degrees (53.0), against the 45 degrees of the stability row.

## As drawn

XCB is drawn as four fingers of w 5 l 20 in cccii and two fingers of w 10 l 20 in cccii_q, beside each loop row in pocket d. Pocket d's junction grows from 184 to 317 fF in cccii and from 220 to 324 fF in cccii_q (layout/junctions.py at tt), and the cells from 4803 to 8040 um2 and from 5636 to 7687 um2. Both still end SIGNOFF PASS.

Figures on the drawn core with the output path and start-up mends in place, `signoff sim signoff/calmbandpass.toml ac step thd noise supply tone stability --corner C --samples 0`, 2026-12-24, before (mends alone, from the note on the standing current at the output) and after:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DR | 35.76 to 36.12 dB | 36.29 to 36.67 dB | 35.24 to 35.59 dB |
| THD | 0.72 to 0.74% | 0.86 to 0.97% | 0.84 to 0.63% |
| second, third harmonic after | 0.29%, 0.68% | 0.60%, 0.76% | 0.25%, 0.58% |
| Q | 2.05 to 2.01 | 1.95 to 1.94 | 2.08 to 2.04 |
| f0 | 8.59 to 8.52 kHz | 8.09 to 8.03 kHz | 8.74 to 8.66 kHz |
| smallest phase margin | 52.1 to 48.5 deg | 53.6 to 49.8 deg | 50.6 to 47.1 deg |
| gain at f0 (tone) | 1.90 to 1.86 | 1.84 to 1.82 | 1.90 to 1.86 |

The noise budget (`make budget`) now puts the three level-up chains at 12.2% of the output noise power at ff_hot, against 21% before, and the total at 99.2 pA against 106.5 pA. The second harmonic rises at ss_cold, where the THD margin is now 0.035%, and falls at ff_hot. The phase margin keeps 2 degrees over the stability row at ff_hot, because pocket d is larger.
