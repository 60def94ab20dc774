# Attempts at the output compliance row

The project's own row holds the gain at f0 within 5% while `out` is held anywhere from 0.45 V to vdd - 0.25 V (`signoff run signoff/blocks.toml`, compliance testbench). It is 5.4% at tt and 5.6% at ff_hot, because the Z2 replica of M4 has no cascode and its current rises with its drain voltage. The figures below are from scratch runs of the compliance and ac testbenches on 2026-12-24.

| attempt | change | compliance at tt | gain at f0 at tt |
|---|---|---|---|
| 0 | no cascode | 5.4% | 2.06 |
| 1 | cascode on Z2 in its own pocket, gate on m of the level-up chain, ten times diluted | 0.3% | 1.57 |
| 2 | cascode on Z2 in its own pocket, gate on the conveyor's Y, eight times diluted | 0.4% | 1.66 |
| 3 | cascode on Z2 alone in its own pocket, gate on Y, sixteen times diluted, conveyor 1 without Z copies | 0.83% | 1.68 |
| 4 | low-voltage cascode on M4 and both replicas (the same gate on Y, sixteen times diluted, bulks on d) | 1.43% | 2.13 |

Attempt 1 hung 180 um2 of gate on m, which sits inside the translinear loop, and the gain fell with the loop. Attempt 2 put the cascode's gate on Y, which is vq in conveyor 2 but the signal node `inner` in conveyor 1, and Q fell to 1.89 with the gain. A cascode for Z2 needs a gate level of its own, about d plus a VGS plus 0.1 V, that tracks d over the corners.

Attempt 3 kept the rest of the filter as it was, but THD at 0.5 I0 rose to 1.43% (1.40% with conveyor 1 as before), above its 1% row. Its replica drain sat at zc, 74 mV above d, while M4's drain sits at x, 0.36 V above d. An nfet of 12/1.5 at a VGS of 0.36 V passes 0.89, 0.92, 0.96 and 0.98 of its saturated current at a VDS of 75, 100, 200 and 300 mV (tt, scratch DC sweep), so a replica that low loses gain and follows the signal's own swing of zc. Attempt 4 gave M4 the same low drain so that the pair match again. Then M4 leaves saturation at peak current, the sinh law bends, and the filter moved to Q 2.43, f0 8.53 kHz, a conveyor offset of 3.3 mV and THD 1.38% at tt (ac, thd and conveyor_dc testbenches). The figures of attempts 3 and 4 are from scratch runs of the compliance, thd, ac and stability testbenches on 2026-12-24.

A replica matches M4 only with its drain near x. A cascode that holds it there needs `out` at least 4 UT above x, which is 0.56 V at ff_hot against the row's 0.45 V, so no cascode meets the row and THD together in this loop. The row stays listed with its best figure, 5.4% at tt and 5.6% at ff_hot, without a cascode.

The output copy that low-passes conveyor 2's second Z output (see the note on the quiet vqx level and the band-limited output copy) drives `out` from long mirror devices instead of the uncascoded replica, and the row is met: 0.95% at tt, 0.99% at ss_cold and 0.82% at ff_hot (`signoff sim signoff/blocks.toml compliance`, 2026-12-24, schematic). The crossings were not rerun.
