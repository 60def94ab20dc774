# Attempts at the dynamic range row

The row asks for 37 dB at every corner: the output sine for an input of 0.5 I0 at f0, against the output noise from .noise over 100 Hz to 100 kHz. Each figure below is from `signoff sim signoff/calmbandpass.toml noise --corner tt --samples 0` on the cells as they stood after the change, on 2026-12-24.

| attempt | change | DR at tt | THD at tt |
|---|---|---|---|
| 0 | first working cells, A about 1.1 | 33.6 dB | 1.30% |
| 1 | A from 0.9 to 1.6 by the width of the conveyor sources | 34.6 dB at A 0.9, 32.4 dB at A 1.6 | 1.58% at A 0.9, 0.74% at A 1.6 |
| 2 | vq stack current from I0 to 4 I0, vqx follower at 3 I0 | 34.9 dB at A 1.1, 33.5 dB at A 1.4 | 1.33% at A 1.1, 0.73% at A 1.4 |
| 3 | b to d decoupling of the level-up chain four times larger | 32.7 dB at A 1.4 | not run |
| 4 | vq taken through a MOS pseudo-resistor onto 3.4 pF, a pole near 0.5 kHz | 33.3 dB at A 1.4 | not run |
| 5 | new design, first attempt: 20 pF on vh and 10 pF on vq, one vqx sink unit less, conveyor 2's second Z output low-passed half by half in the output copy (doc/notes/quiet-output.md) | 35.51 dB on the drawn core | 0.74% on the drawn core |
| 6 | new design, second attempt: the output path and start-up mended, then XCB four times larger in every conveyor (doc/notes/level-up-decoupling.md) | 36.12 dB on the drawn core | 0.74% on the drawn core |
| 7 | new design, third attempt: attempt 6 with A about 3% lower through the bias diode | 36.32 dB on the drawn core | 0.78% on the drawn core, 1.003% at ss_cold (missed), not kept |

The cells now run at A about 1.4 with a stack of 3 I0, at 33.1 dB (tt) and 32.7 dB (ff_hot), so the row is 4.3 dB short at its worst corner. The last 0.3 dB went when Q was brought from 2.11 down to its design value of 2.0 (see the attempts at the Q mismatch row), since the output sine falls with Q.

## Where the noise is
At tt the output noise is 133 pA rms against a 5.99 nA rms sine. Three quarters of its power lies between 3 and 20 kHz, shaped by the resonator, so it is injected at `in` or is in-band. By block: conveyor 2 35%, vref 31%, conveyor Q 13%, the DAC 11% (through the bias line), conveyor 1 8%, bias 2%. Attempt 4 shows that vref's share reaches the output through vqx and conveyor Q, not through vq and conveyor 2, and it also slowed the start-up (inner - vq of 24 mV after 4 ms), so it was taken out. A band-limiting stage near 3 f0 on the output would remove at most the 20% of the power above 30 kHz, about 1 dB.

## Why it is hard
At a fixed f0 the capacitors scale with the bias currents, and the in-band noise of current-mode conveyors then gives a DR that grows only as the square root of the supply current. The conveyors alone contribute about 100 pA, which caps DR near 36 dB even with a silent vq and DAC. Meeting 37 dB with THD under 1% at A about 1.4 therefore needs either more supply current than the 0.41 uA row leaves (0.384 uA is used) or less excess noise per conveyor (a larger I_B in the output conveyor, a conveyor 1 without its unused Z replicas to free 26 nA).

## The new design

Attempt 5 is the first attempt of the change described in the note on the quiet vqx level and the band-limited output copy. Figures on the drawn core, from `signoff sim signoff/calmbandpass.toml ac step thd noise supply tone stability model --corner CORNER --samples 0` on 2026-12-24:

| corner | DR | noise | THD | supply (Q code 3) | Q | f0 | smallest phase margin | model f0 error |
|---|---|---|---|---|---|---|---|---|
| tt | 35.51 dB | 97.1 pA | 0.74% | 0.398 uA | 2.05 | 8.66 kHz | 53.0 deg | 0.20% |
| ss_cold | 35.94 dB | 85.9 pA | 0.78% | 0.391 uA | 1.96 | 8.15 kHz | 54.1 deg | 0.21% |
| ff_hot | 35.04 dB | 106.5 pA | 0.96% | 0.405 uA | 2.08 | 8.81 kHz | 51.9 deg | 0.24% |

Before the change the same runs gave DR 33.2 dB at tt and 32.8 dB at ff_hot, THD 0.82 to 0.97%, and 0.384 uA. The row is 2.0 dB short at ff_hot. The output copy also meets the output compliance row (0.82 to 0.99% against 5%). The faults that a review then found in it (a standing current at `out`, slow start-up at N = 1, the gain at f0, THD under mismatch) were mended before the second attempt, and the mends alone moved DR to 35.76, 36.29 and 35.04 to 35.24 dB (tt, ss_cold, ff_hot), mostly through the 9/8 gain of the output mirrors (doc/notes/output-offset.md, doc/notes/level-startup.md).

## The second attempt

The mends of the first attempt's faults went in first: a cascode on conveyor 2's split bottom replica and self-cascoded output mirrors with a gain of 9/8 (the note on the standing current at the output), and a start-up charger on vh (the note on level start-up). The noise budget of the mended design put the three conveyors' level-up chains at 21% of the output noise power at ff_hot, with 0.8 pF of XCB holding b to d only four times above f0. The second attempt makes XCB 20/20 um in cccii and cccii_q, which puts that pole near f0 (the note on decoupling the level-up chain, which also gives the scratch runs that chose the size).

## The third attempt

The second attempt leaves THD at 0.63% at ff_hot, where the second harmonic had set the limit, so A could fall there. The third attempt widens the four units of the bias diode from 4 to 4.3 um, which lowers every bp current, A included, by about 3% (f0 falls by 2.6%). It gains about 0.2 dB at every corner, but THD at ss_cold reaches 1.003% against the 1% row, so it was not kept. Its mismatch runs were not made.

## Record of the new design

Drawn core, N = 15, Q code 2 (supply at Q code 3), `signoff sim signoff/calmbandpass.toml ac thd noise supply --corner C --samples 0` on 2026-12-24. The output's DC current comes from the out_dc testbench of signoff/blocks.toml (schematic). Attempt 5 is the first attempt as it landed, and attempt 6 is what the cells hold now.

| attempt | corner | DR | THD (H2, H3) | supply | Q | f0 | DC at out |
|---|---|---|---|---|---|---|---|
| 5 | tt | 35.51 dB | 0.74% (0.33, 0.66) | 0.398 uA | 2.05 | 8.66 kHz | +1.14 nA |
| 5 | ss_cold | 35.94 dB | 0.78% (0.29, 0.73) | 0.391 uA | 1.96 | 8.15 kHz | +0.08 nA |
| 5 | ff_hot | 35.04 dB | 0.96% (0.79, 0.55) | 0.405 uA | 2.08 | 8.81 kHz | +2.23 nA |
| 6 | tt | 36.12 dB | 0.74% (0.29, 0.68) | 0.396 uA | 2.01 | 8.52 kHz | -0.15 nA |
| 6 | ss_cold | 36.67 dB | 0.97% (0.60, 0.76) | 0.392 uA | 1.94 | 8.03 kHz | -0.23 nA |
| 6 | ff_hot | 35.59 dB | 0.63% (0.25, 0.58) | 0.401 uA | 2.04 | 8.66 kHz | -0.07 nA |
| 7 | tt | 36.32 dB | 0.78% | 0.386 uA | 2.02 | 8.30 kHz | not run |
| 7 | ss_cold | 36.86 dB | 1.003% | 0.383 uA | 1.94 | 7.84 kHz | not run |
| 7 | ff_hot | 35.81 dB | 0.67% | 0.389 uA | 2.04 | 8.41 kHz | not run |

The harmonics were read from each THD run's own record with the measure package's spectrum. After these runs C1 lost one unit to keep every mismatch sample's Q under 2.6 (the attempts at the Q mismatch row). On the cells as they now stand the clean-clone CI run gives DR 36.07, 36.62 and 35.56 dB, THD 0.75, 0.96 and 0.66%, Q 1.98, 1.91 and 2.01 and f0 8.64, 8.15 and 8.78 kHz (tt, ss_cold, ff_hot), 0.397 uA at tt, Q from 1.64 to 2.56 over 20 mismatch samples at tt, and THD from 0.48 to 1.48% over 10 mismatch samples at ff_hot, two of them above 1%.

## Noise budget as the design ends

`make budget` on the cells of attempt 6 (drawn core, N = 15, Q code 2, 2026-12-24). Shares of the output noise power from 100 Hz to 100 kHz:

| block | tt | ff_hot |
|---|---|---|
| conveyor 2 | 32.6% | 32.9% |
| vref | 21.5% | 21.4% |
| conveyor Q | 19.9% | 19.6% |
| conveyor 1 | 11.7% | 11.5% |
| output copy | 10.8% | 10.6% |
| DAC | 3.1% | 3.3% |
| bias | 0.5% | 0.7% |
| total | 93.5 pA | 99.2 pA |

The largest device groups at ff_hot are vref's follower M1 (13.0%), conveyor 2's follower M1 (9.1%), the output copy's nfet half (8.0%), conveyor Q's follower M1 (5.6%) and conveyor 2's M3 (5.2%); at tt the same five in the same order (13.5, 9.2, 8.3, 5.9 and 5.5%). 19.5% of the power at ff_hot lies above 20 kHz and 9.9% is flicker noise.

## Levers tried on the way

Scratch runs on copies of the cells, noise and thd testbenches at N = 15, Q code 2, 2026-12-24. Schematic runs use `--schematic`, whose DR reads about 0.2 dB below the drawn core's.

| lever | run | DR tt | DR ff_hot | THD | kept |
|---|---|---|---|---|---|
| none (attempt 5) | schematic | 35.31 dB | 34.83 dB | 0.69% tt, 0.90% ff_hot | |
| A about 11% lower through the bias diode, C1 and C2 smaller by area | schematic | 36.46 dB | 35.94 dB | 1.02% tt, 1.26% ff_hot | no, THD |
| A about 17% lower (f0 7.16 kHz) | drawn | 36.93 dB | | 1.01% tt | no, THD |
| output copy's devices long and narrow, in moderate inversion | drawn | 35.50 dB | 35.03 dB | 0.76% tt, 0.96% ff_hot | no, its lower noise is lost with the signal that its lower pole takes |
| XCB 20/20 um with A about 9% lower | schematic | 35.93 dB | 35.47 dB | 0.90% ss_cold | no, THD margin |
| vqx follower at 3 I0 from four more source units | drawn | 32.52 dB | 30.19 dB | 11.5% tt | no, the follower's shunt starves (vqx offset -13 mV, its impedance 49% of RxQ) |

## What bounds the row at 0.41 uA

The output sine is fixed by the specification's input of 0.5 I0 and by Q, so DR moves only with the output noise. No group holds more than 13% of it, and 37 dB at ff_hot needs 28% of the noise power of attempt 6 removed at the same signal. The floor is set by the translinear loops of the three conveyors together (conveyor 2, conveyor Q and conveyor 1 hold 64%), and by the vqx follower.

**A.** At a fixed f0 the capacitors scale with A, the conveyors' shot noise scales with I_X and the bandwidth stays, so the noise power goes as A and DR rises as 10 log(1/A). The third harmonic comes from conveyor 2's own sinh law in the output path, whose argument at `in` is I0 Rx / (n UT) = 1/(2 A), so it goes as 1/A^2 (0.68% at A 1.4 in attempt 6). With THD held to 1%, A can fall by about 3% (attempt 7 reached 1.003% at ss_cold), worth 0.2 dB. Reaching 37 dB at ff_hot through A alone would take A near 1.0 and a third harmonic near 1.3%.

**Capacitors.** At fixed currents, larger capacitors lower f0, and the noise bandwidth with it. The f0 row allows down to 6 kHz, but the filter is meant to tune to about 9 kHz, so the capacitors are held to f0 and change only with A.

**Current at a fixed f0.** Scaling every conveyor current and both capacitors by k leaves f0, Q and THD alone and multiplies the noise power by k, because the signal is set by I0 and not by I_X. More current in the signal path therefore costs DR. Current buys DR only in the circuits that add noise on top of the loops: the follower sources (I_B) and the vqx follower. Doubling the vqx follower's current with its sink would take about 2 I0 plus 1.6 I0 (34 nA at N = 15) for about 6% of the noise power (0.3 dB), and the 12 nA left under the supply row does not buy it; the scratch run above with a third of that extra current starved the buffer. Doubling I_B in conveyor 2 costs 2 I_X (26 nA) for about 5% (0.2 dB).

**The cancellation that sets Q.** At Q code 2 the damping at `in` is G1 + G2 - GQ = 0.5 G, while conveyors 1, 2 and Q together present 3.5 G, and each adds noise in proportion to its conductance. Conveyor 1, conveyor Q and vref (which reaches `in` through conveyor Q) inject 52.5% of the output noise at ff_hot. If the same Q came from a single damping conductance of 0.5 G with the shot noise of a conveyor of that size, those 52.5% would fall to about a seventh, a gain near 2.6 dB (an estimate from the budget's shares, not simulated). The cancellation is the price of setting Q by a negative conductance in this architecture.

**What it would take.** 37 dB at every corner with THD under 1% needs one of: an output path whose linearity does not rest on conveyor 2's sinh law, so that A can fall to about 0.9; a resonator that sets Q without cancelling a larger loss at `in`; or, within this architecture, about 0.1 uA more for the vqx follower and the follower sources of conveyors 2 and Q. By the estimates above that buys about 0.7 dB, still short of the 1.4 dB missing at ff_hot, and the 0.41 uA row does not leave that current. The row therefore stays open with its best figure, 35.56 dB at ff_hot, 36.07 dB at tt and 36.62 dB at ss_cold (attempt 6 with C1 one unit smaller).

## After Q was centred for mismatch (2026-12-25)

The Q mismatch row now runs 100 samples at each corner, and C1 went from 24 to 22 units to centre Q in its range (`doc/attempts/q_mismatch.md`). Q at code 2 fell from 1.98 to 1.94 at tt, the signal at f0 fell with it, and `signoff run signoff/calmbandpass.toml` at commit 08105fe gives 35.43 dB at ff_hot, 36.02 dB at tt and 36.67 dB at ss_cold, against 35.56, 36.07 and 36.62 dB before. The row's best figure stays 35.56 dB at ff_hot.
