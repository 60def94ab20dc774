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

Before the change the same runs gave DR 33.2 dB at tt and 32.8 dB at ff_hot, THD 0.82 to 0.97%, and 0.384 uA. The row is 2.0 dB short at ff_hot. The output copy also meets the output compliance row (0.82 to 0.99% against 5%). Not done yet: the mismatch run of Q with this design (it runs in CI), the per-device noise budget of this design at tt and ff_hot, and the second and third attempts of the new design with the analysis of what bounds the row at 0.41 uA.
