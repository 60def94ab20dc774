# Crossings

The sign-off corners pair slow transistors with cold, low supply and high capacitance, and fast ones with hot, high supply and low capacitance. The five crossings below are other combinations that the specification's ranges allow:

| crossing | process | supply | temperature | R and C |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 70 C | high |
| ff_cold_low | ff | 1.62 V | 0 C | low |
| ff_hot_low | ff | 1.62 V | 70 C | low |
| ss_cap_low | ss | 1.62 V | 0 C | low |
| ff_cap_high | ff | 1.98 V | 70 C | high |

`make crossings` runs every testbench once at each crossing through `signoff sim`, without mismatch. `crossings/calmbandpass.toml` and `crossings/blocks.toml` are signoff/calmbandpass.toml and signoff/blocks.toml with the crossings of `crossings/corners.toml` added, so the specification's benches run on the drawn core (cccii, cccii_q, cap_c1 and cap_c2 extracted, with the pocket junctions at their tt value; idac, bias and vref as schematics), and the project's benches on the schematic of every cell. The figures below are from that run on 2026-12-24 (5 minutes on 5 processes). N = 15 and Q code 2 unless stated; a star marks a missed row.

## Q under mismatch at the cold crossings

Q at code 2 spreads widest at 0 C, so `make crossings` also runs the row q_mismatch_cold of `crossings/calmbandpass.toml`, 100 fixed-seed mismatch samples at each of four cold crossings, on the drawn core, and a second draw of 300 samples (`--seed 2`) at the same crossings and at tt, ss_cold and ff_hot. Their runs on 2026-12-25, on the cells of commit 08105fe, held every sample of the first draw inside 1.6 to 2.6, and left two samples of the second draw outside at each cold crossing (sample 20237 above, 20055 below). The row stays open in `signoff/pending` (`doc/attempts/q_mismatch.md`).

| crossing | process | supply | temperature | R and C | Q, nominal | Q over 100 samples | Q over 300 samples, seed 2 |
|---|---|---|---|---|---|---|---|
| tt_cold_low | tt | 1.62 V | 0 C | typical | 1.920 | 1.661 to 2.482 | 1.583 to 2.791 |
| tt_cold_high | tt | 1.98 V | 0 C | typical | 1.948 | 1.682 to 2.530 | 1.5997 to 2.863 |
| ss_cold_high | ss | 1.98 V | 0 C | high | 1.950 | 1.680 to 2.541 | 1.596 to 2.901 |
| ff_cold_low | ff | 1.62 V | 0 C | low | 1.924 | 1.668 to 2.485 | 1.591 to 2.769 |

The other figures below come from the earlier run and were not rerun on these cells.

## The specification's rows, drawn core

| row | limit | ss_hot | ff_cold_low | ff_hot_low | ss_cap_low | ff_cap_high |
|---|---|---|---|---|---|---|
| f0 | 6 to 13 kHz | 7.01 kHz | 10.39 kHz | 8.74 kHz | 10.35 kHz | 7.23 kHz |
| f0_ratio | 13.5 to 16.5 | 16.01 | 16.13 | 15.80 | 16.13 | 15.81 |
| q | 1.6 to 2.6 | 1.98 | 2.05 | 2.05 | 2.01 | 2.01 |
| Q, code 3 | | 3.54 | 3.61 | 3.67 | 3.48 | 3.64 |
| decay | 0.5 at most | 0.0056 | 0.0055 | 0.0066 | 0.0056 | 0.0069 |
| thd | 1% at most | 0.89% | 0.99% | 0.86% | 1.01% * | 0.74% |
| dynamic_range | 37 dB at least | 33.3 dB * | 33.3 dB * | 33.1 dB * | 33.3 dB * | 33.1 dB * |
| supply_current | 0.41 uA at most | 0.388 uA | 0.374 uA | 0.380 uA | 0.382 uA | 0.387 uA |
| startup | 50 mV at most | 0.44 mV | 0.22 mV | 0.28 mV | 0.48 mV | 0.25 mV |
| stability | 45 deg at least | 55.5 deg | 50.7 deg | 51.5 deg | 50.6 deg | 55.9 deg |
| function (gain at f0) | 1.6 to 2.6 | 1.86 | 1.87 | 1.87 | 1.84 | 1.88 |
| selectivity | 20 dB at least | 26.1 dB | 26.2 dB | 26.2 dB | 26.1 dB | 26.1 dB |
| model_f0 | 3% at most | 0.11% | 0.16% | 0.02% | 0.17% | 0.12% |

## The project's rows, schematic

| row | limit | ss_hot | ff_cold_low | ff_hot_low | ss_cap_low | ff_cap_high |
|---|---|---|---|---|---|---|
| conveyor offset, N = 15 | -5 to 5 mV | -0.02 mV | -0.61 mV | 0.62 mV | -1.30 mV | 1.96 mV |
| conveyor offset, N = 1 | -5 to 5 mV | 1.72 mV | 0.82 mV | 2.38 mV | 0.22 mV | 3.58 mV |
| conveyor Q offset | -5 to 5 mV | -0.14 mV | -0.75 mV | 0.52 mV | -1.50 mV | 1.88 mV |
| rx_tuning | 13.5 to 16.5 | 15.79 | 16.48 | 15.74 | 16.43 | 15.72 |
| Q-code conductance ratios, codes 0 to 3 | 1, 1.25, 1.5, 1.75, each within 5% | 1.010, 1.250, 1.486, 1.719 | 1.007, 1.247, 1.483, 1.716 | 1.009, 1.249, 1.486, 1.720 | 1.008, 1.246, 1.481, 1.713 | 1.008, 1.249, 1.486, 1.720 |
| vqx_offset | -1 to 1 mV | -0.19 mV | -1.33 mV * | 1.20 mV * | -2.91 mV * | 3.93 mV * |
| vqx_impedance | 10% at most | 5.79% | 6.06% | 6.35% | 5.51% | 6.29% |
| out_compliance | 5% at most | 4.21% | 4.87% | 4.19% | 4.89% | 5.63% * |
| dac_codes | 10% at most | 0.86% | 0.67% | 1.07% | 0.65% | 1.45% |
| dac_leak | 20 pA at most | 4.4 pA | 3.3 pA | 6.0 pA | 3.3 pA | 7.6 pA |
| q_n1 | 1.6 to 2.6 | 1.89 | 1.98 | 1.92 | 1.99 | 1.90 |
| q_code3 | 3 to 6 | 3.39 | 3.44 | 3.50 | 3.32 | 3.48 |
| q_code3_n1 | 3 to 6 | 3.35 | 3.61 | 3.41 | 3.63 | 3.42 |
| overload_recovery | 1 ms at most | 0.42 ms | 0.28 ms | 0.33 ms | 0.28 ms | 0.40 ms |
| overload_gain | 1.6 to 2.6 | 1.82 | 1.82 | 1.83 | 1.80 | 1.84 |
| code_settle_down | 5 ms at most | 5.42 ms * | 0.85 ms | 2.56 ms | 0.96 ms | 5.32 ms * |
| code_settle_up | 5 ms at most | 0.21 ms | 0.15 ms | 0.22 ms | 0.15 ms | 0.21 ms |
| code_gain_away | 0.2 at most | 0.058 | 0.057 | 0.053 | 0.057 | 0.047 |
| code_gain_q1 | 1.1 to 1.6 | 1.27 | 1.28 | 1.27 | 1.27 | 1.28 |
| thd_n1 | 1% at most | 2.51% * | 1.53% * | 2.05% * | 1.70% * | 2.05% * |
| comparator decisions in 10 periods | 10 | 10 | 10 | 10 | 10 | 10 |
| comparator decisions with no input | 0 | 0 | 0 | 0 | 0 | 0 |
| ripple at f0, no limit | | 26.5 dB | 25.7 dB | 26.1 dB | 25.1 dB | 27.1 dB |
| ripple at 1 kHz, no limit | | 69.2 dB | 73.2 dB | 71.8 dB | 73.7 dB | 70.0 dB |

The model_f0 figures are from the model testbench, added after that run and run alone at each crossing (`signoff sim crossings/calmbandpass.toml model --corner C`, 2026-12-24). The vqx_impedance figures are from a rerun of the vref testbench alone at each crossing (`signoff sim crossings/blocks.toml vref --corner C`, 2026-12-24), after its AC analysis was found to run at 0 Hz and was corrected. The first run had given 1.07 to 1.89%.

The mismatch rows (the offsets and the Q-code ratios) are judged at the crossings on their nominal figure only, as the run has no samples; the Q-code ratios meet their rows there.

## What misses, and why

- **thd at ss_cap_low, 1.01%.** Slow transistors with low capacitance give the highest f0 against the transistors' speed. The output's second harmonic is 0.73% and its third 0.70%. Cause and the runs that traced it are in the note on THD at the highest f0; it is listed in signoff/pending.
- **dynamic_range**, **vqx_offset**, **out_compliance**, **thd_n1** and **code_settle_down** miss as they do at the sign-off corners or as listed in signoff/pending, each with its attempts or its cause.
- Everything else meets its row at every crossing. The follower loops have the least margin with fast or slow transistors at 1.62 V and low capacitance (50.6 degrees), and f0 spans 7.01 to 10.39 kHz.

Not run at the crossings: mismatch samples, the ripple bench's rows (it has none), and the cells' own Rx and capacitance rows.
