# Start-up of the quiet levels

vref makes the internal level vq from a stack current of 3 I0 that flows through the cascode into vh, through the level-up diode XD3 into vq, and through the three vq diodes to vss. The 20 pF MIM capacitor on vh and the 10 pF MIM capacitor on vq (see the note on the quiet vqx level) are charged by that stack current alone. At N = 1 it is only 1.9 nA, so the levels took about 12 ms to come up after the bias line bp had settled.

## What was seen

The slow levels showed in every testbench that starts from the supply ramp or from N = 0:

- From the ramp at N = 1, inner stayed within 5 mV of vq only after 17.6 ms at tt and 21.2 ms at ss_cold (schematic, startup testbench).
- The `switch_on` testbench stopped on its measurement, because the supply current at N = 0 still drifted between 0.5 and 1.5 s (0.53 nA, then 0.46 nA at tt). In its second run, inner was still 265 mV from vq at the end of the 12 ms phase at N = 1.
- At N = 15, the levels were still moving when the `step` and `supply` testbenches measured. The decay ratio at ss_cold was 0.144 and settle_mv was 1.14 mV.

## Cause

The stack current is the only current that charges the two capacitors, and it scales with I0. The capacitors must stay, because the one on vh is worth 0.85 dB of dynamic range.

## Fix

A start-up charger in vref charges vh from vdd while vq is below its level, and is off once vq is there:

| device | size | role |
|---|---|---|
| XSR | pfet 4/4, gate bp | quarter unit, pulls the node start up with I0/4 |
| XSM | nfet 0.42/8, gate vq | copy of half a vq finger, pulls start down with about I0/2 at the level |
| XSF | nfet 0.42/1, drain vdd, gate start, source vh | follower that charges vh while start is high |

While vq is more than about 25 mV below its level, XSM carries less than XSR and start rises. XSF then lifts vh, and its current reaches vq through XD3. When vq comes within 25 mV, start falls and XSF turns off. At every code and corner start sits 12 to 22 mV above vss (ten mismatch samples at tt, N = 1 and N = 15, and the nominal ss_cold and ff_hot runs), so XSF has about -0.65 V from gate to source and only leaks. The vqx offset changes by less than 2 uV, and the dynamic range not at all. The branch costs I0/4 of supply current.

Note that the charger only works upward. Above its level, vq is pulled down by its own diodes, which conduct exponentially more than 3 I0, so the levels come down quickly from vdd and after a code change from N = 15 to 1. Most of the remaining start-up time at N = 1 is the bias line, which takes about 5 ms to come down, followed by a stack surge when bp undershoots. That surge lifts vq by about 40 mV above its level, and vq then needs about 2.5 ms to settle.

The `switch_on` testbench now integrates with Gear. With the trapezoidal rule, the step that ends on the code edge at 6 ms rang by 7 nA on the output one sample before the edge. At tt_cold the sample read 4.6 nA, so the output fell below the 4 nA threshold only 0.1 us before the end of the window and the measurement stopped.

## Results

Each figure is from `signoff sim CONFIG BENCH --corner CORNER --samples 0` on 2026-12-24, before and after the charger. The startup testbench (`benches/startup.sp`) was run on the schematic through a configuration that adds it to `signoff/blocks.toml`, and through one that adds it to `signoff/calmbandpass.toml` for the drawn core.

| figure | config | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| startup_ms, schematic | blocks | 17.59 to 8.36 | 21.24 to 9.33 | 13.50 to 7.41 |
| startup_ms, drawn core | calmbandpass | 18.18 to 9.19 | 21.99 to 10.24 | 13.80 to 8.09 |
| noise dr_db | calmbandpass | 35.51 to 35.51 | 35.94 to 35.94 | 35.04 to 35.04 |
| supply idd_ua | calmbandpass | 0.398 to 0.401 | 0.391 to 0.394 | 0.405 to 0.407 |
| supply settle_mv | calmbandpass | 0.157 to 0.016 | 1.135 to 0.015 | 0.051 to 0.038 |
| step decay_ratio | calmbandpass | 0.0295 to 0.0025 | 0.144 to 0.0066 | 0.0045 to 0.0063 |
| stability pm_deg | calmbandpass | 53.04 to 53.04 | 54.11 to 54.11 | 51.87 to 51.87 |
| vref offset_mv | blocks | 0.667 to 0.666 | -2.628 to -2.629 | 4.093 to 4.092 |
| vref theta_pct | blocks | 8.047 to 8.048 | 7.623 to 7.624 | 8.712 to 8.712 |
| code_change settle_after_ms_1 | blocks | 2.20 to 2.20 | 1.90 to 2.35 | 2.26 to 2.26 |
| code_change settle_after_ms_2 | blocks | 0.381 to 0.215 | 0.355 to 0.258 | 0.380 to 0.230 |
| code_change gain_after_1 | blocks | 0.0140 to 0.0141 | 0.0134 to 0.0130 | 0.0135 to 0.0136 |
| code_change gain_after_2 | blocks | 1.239 to 1.239 | 1.174 to 1.174 | 1.286 to 1.286 |

The settling after N = 15 to 1 at ss_cold grew by 0.45 ms, because before the change the levels had not finished rising when N fell at 1.5 ms (inner was still 280 mV below vq), so they had less to fall. For the same reason the gain before the first code change (gain_start) was 9.6 to 11.8 before the change and is now 1.78 to 1.85.

`make behaviour` runs through at tt_cold, tt and tt_hot (2026-12-24, drawn core):

| figure | tt_cold | tt | tt_hot |
|---|---|---|---|
| idd_off_na, N = 0 after 1.5 s | 0.415 | 0.466 | 0.596 |
| on15_ignore_ms, N from 0 to 15 | 0.63 | 0.61 | 0.57 |
| on1_settle_ms, N from 0 to 1 | 8.20 | 8.50 | 8.27 |
| down_settle_ms, N from 15 to 1 | 1.86 | 2.09 | 2.50 |
| late_ignore_ms, N from 0 to 15 after 1.5 s | 0.39 | 0.42 | 0.46 |

At tt, before the charger and with the trapezoidal rule, the same testbench gave on15_ignore_ms 1.26 and down_settle_ms 2.09 (figures read from its files, because its measurement stopped on the idle drift).

Scratch copies of the startup testbench with vh, vq, vqx and start set to vss or to vdd at the start of the ramp settled in 8.36 and 7.60 ms at tt, 9.33 and 8.43 ms at ss_cold, and 7.41 and 6.65 ms at ff_hot (schematic). These scratch decks are not kept.
