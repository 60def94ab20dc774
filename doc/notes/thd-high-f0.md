# THD at the highest f0

At the crossing ss_cap_low (ss, 1.62 V, 0 C, low R and C) the drawn core gives 1.01% THD at 0.5 I0 and f0 = 10.35 kHz, against the specification's 1% (`make crossings`, 2026-12-24). The same crossing gave 0.98% at 10.61 kHz on the schematic with the conveyors' wiring and pocket estimates, in the earlier crossings run of that day, and the sign-off corners give 0.82 to 0.97% on the drawn core.

The output's second harmonic is 0.73% and its third 0.70% (harmonics read from the thd bench's record with the project's own spectrum code). The third harmonic stays at 0.68 to 0.72% at every corner, so it belongs to the class-AB X stage at 0.5 I0 in with Q = 2. The second grows where the transistors are slow against f0.

Scratch runs at this crossing, with netlists edited in a copy outside the project:

| change | THD | second harmonic |
|---|---|---|
| none (drawn core) | 1.014% | 0.73% |
| every pocket junction taken out of the conveyors' netlists | 0.988% | 0.69% |
| pocket d's junction alone taken out | 1.014% | 0.73% |
| vqx moved up 2.91 mV by a source in series (its offset here cancelled) | 1.47% | 1.27% |
| vqx moved down 2.91 mV | 1.54% | 1.39% |

So the drawn pockets (m and x) cost about 0.03%, and the vqx offset is not what leaves the second harmonic: the present vqx sits near the second harmonic's minimum. The remainder needs a more linear or faster X stage, which is the conveyors' redesign for dynamic range; no fix is made here, and the row is listed in signoff/pending with its figure.
