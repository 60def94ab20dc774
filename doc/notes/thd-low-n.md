# Distortion at N = 1

THD for 0.5 I0 at f0 is 1.79% at N = 1 against 0.84% at N = 15 (tt, Q code 2, thd testbench, `signoff sim signoff/blocks.toml thd --at n_code=1`), and most of it is second harmonic. A class-AB translinear loop makes second harmonic in proportion to the standing imbalance between its two X-stage devices, M3 and M4, relative to I_X. At N = 1 every imbalance that does not scale with I0 grows 15 times against I_X.

The sensor is the first such imbalance. Returned to vdd/2 through 10 GOhm, it feeds 51 pA into `in`, which conveyor 1's X input takes as DC. Scratch runs of the thd testbench at N = 1 and tt, with an ideal DC source at `in` added, gave:

| DC into `in` | THD |
|---|---|
| -37 pA | 1.31% |
| 0 (sensor returned to the level of `in`, or its 51 pA cancelled) | 1.50% |
| +37 pA | 1.70% |
| +51 pA (sensor returned to vdd/2) | 1.79% |

The rest comes from conveyors 2 and Q. The vqx buffer sits 2.1 mV above `in` at N = 1 (0.7 mV at N = 15), and conveyor Q turns that into a DC current that conveyor 2 absorbs. At the operating point of the filter with no sensor current, M3 and M4 of conveyor 2 differ by 4.8% of I_X at N = 1 and by 2.6% at N = 15 (scratch operating points at tt). A longer settling time before the THD window (40 periods instead of 12) changed nothing, so no slow tail takes part.

The project's thd_n1 row (1% at most) is open. Its mend is the vqx offset, which is listed with its own attempts, and a quieter DC path for the sensor's current. A user can take 0.3 points off by returning the sensor near the level of `in` (0.4 to 0.5 V) instead of vdd/2.
