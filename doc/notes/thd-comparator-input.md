# THD with the comparator input low

The output current leaves `out` into the comparator's diode-connected input, which may sit anywhere from 0.45 V to vdd - 0.25 V. With the output copy as it stood at commit 5dce8b3, THD for 0.5 I0 at f0 reached 1.01% at ss_cold with `out` held at 0.45 V, against the specification's 1%. The testbench fixture's diode (W/L 0.5/5) holds `out` at 0.62 V at ss_cold, and the THD testbench then put its tone on the AC sweep's grid point, 0.3% below f0, so the THD row read 0.96% and passed.

## Testbench

The THD testbench now finds f0 on a fine linear sweep around the grid's peak, and it can hold `out` at a set level by moving the return of the fixture's diode (`out_level` in volts, `out_headroom` in volts below vdd). It prints the level that `out` averaged over the window, and the measurement fails when that level misses the one asked for by more than 5 mV. The rows thd_out_low and thd_out_high of `signoff/calmbandpass.toml` hold THD to 1% at both ends of the range at every corner.

## Cause

The output copy adds two class-AB halves, each of which carries a second harmonic of about 7.5% of its own fundamental, so the output's second harmonic is what is left of their cancellation. The nfet half is a self-cascode whose upper device had four times the W/L of its lower one. That held the lower device at only 1.5 UT of VDS at ss_cold, the output resistance of the half was about 0.5 GOhm, and its current fell 1.8% as `out` went from 0.62 to 0.45 V. The balance of the halves moved with it, and the second harmonic rose from 0.59 to 0.65% on a third harmonic of 0.77%. Harmonics, comparator input level and operating points come from scratch runs of the THD testbench on the drawn core.

## Fix

The nfet half's lower devices (XDNA, XMNA) go from l 6 to l 12 and its upper devices (XDNB, XMNB) from l 1.5 to l 0.5. The ratio of 24 holds the lower device at 2 UT at ss_cold, and the half's current now moves 0.7% over the same range of `out`. The longer lower devices also add gate capacitance on zt, and XCN goes from 28 to 27 um so that the nfet half's pole sits at 24.5 to 25.5 kHz, against 18 to 20 kHz for the pfet half. That pole sets the balance of the halves' second harmonics over the corners. One kilohertz lower, THD reached 0.95% at ff_hot, and one kilohertz higher, 0.92% at ss_cold, with `out` at either end of its range.

## Figures

THD for 0.5 I0 at f0, N = 15 and Q code 2, drawn core, the tone at f0 from the fine sweep. Before is the cells of commit 5dce8b3 through the new testbench (`signoff sim signoff/calmbandpass.toml thd`, 2026-12-25). After is `signoff run signoff/calmbandpass.toml` at commit 08105fe (2026-12-25), which also holds the change of C1 and conveyor Q for the Q mismatch row.

| `out` | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| 0.45 V | 0.76% | 0.72% | 1.01% | 0.90% | 0.65% | 0.82% |
| the fixture's diode (0.58, 0.62 and 0.52 V) | 0.75% | 0.72% | 0.97% | 0.88% | 0.66% | 0.83% |
| vdd - 0.25 V | 0.80% | 0.75% | 0.89% | 0.86% | 0.79% | 0.87% |

THD at ff_hot rises, partly with the centring of Q and partly because the nfet pole was set to even out ss_cold and ff_hot. The other rows that the output copy reaches stay met (`signoff run signoff/blocks.toml` at 08105fe, schematic): the standing current at `out` is -0.10 to 0.03 nA at N = 15, the rejection of 10 mV of supply ripple at 1 kHz is 75.3 to 81.1 dB, the output's deviation over the compliance range is 0.40 to 0.84%, and THD at N = 1 is 1.15 to 1.29% (open, as before). The dynamic range at ff_hot is 35.43 dB against 35.56 dB before, most of it from the lower Q.
