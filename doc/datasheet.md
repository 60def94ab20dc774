# calmbandpass datasheet

calmbandpass is a second-order bandpass filter that works on currents. You place it between a piezoelectric MEMS accelerometer and a current comparator in the always-on vibration channel of a machine-condition sensor chip. It picks one band out of the sensor's signal current and hands it on as a current, so the channel needs no amplifier and no resistor. The centre frequency f0 tunes from about 0.54 to 8.6 kHz in proportion to a bias current I0 = N x iref/16, set by a 4-bit code N. A 2-bit code sets Q to about 1.1, 1.4, 1.9 or 3.3. The whole filter draws 0.40 uA from 1.8 V, and N = 0 turns it off.

The filter is three current-controlled conveyors and two MIM capacitors in SKY130. Conveyors 1 and 2 with C2 make a gyrated inductor at the input node `in`, and C1 sits on the same node, so `in` is a parallel resonator. Conveyor Q is wired as a negative conductance on `in` and sets Q = 1/(2 - IQ/I0). The output is conveyor 2's X current, copied out of its second Z terminal and low-passed near 3 f0 half by half in the output copy, which drives `out` inverted through mirrors with a gain of 9/8. Every conveyor's Rx is n UT / 2 I_X, so f0 follows I0 and the Q of each code does not.

```
 iref  n3..n0                                  q1 q0
   |     |                                       |
+--v-----v--+ bp  +--------+ bp cp       +-------v------+
|   idac    |---->|  bias  |------+----->|   cccii_q    |  y=in  x=vqx  z=in
+-----------+     +--------+      |      +--------------+
                                  +----->  X1 cccii  y=inner  x=in  z1,z2=vdd
  sensor current -> in            +----->  X2 cccii  y=vq     x=in  z1=inner  z2=out
  C1 on in, C2 on inner           +----->  vref: vq (quiet), vqx (buffered)
                                                       out ---> comparator input
```

## Where the figures come from

Every figure below names its source and its run. Extracted means the drawn core (cccii, cccii_q, cap_c1 and cap_c2 from their Magic extraction, with the pocket junctions at the PDK's value) with idac, bias, vref and outcopy as schematics. Schematic means every cell as its schematic. Model means the Verilog-A filter of `model/`. The runs are:

| run | what it is |
|---|---|
| sign-off | `signoff run signoff/calmbandpass.toml` on 2026-12-25 at commit 08105fe, extracted, at tt, ss_cold and ff_hot, with the mismatch samples that each row asks for |
| blocks | `signoff run signoff/blocks.toml` at the same commit, schematic, at the same three corners |
| crossings | `make crossings`, 2026-12-24, the same testbenches at the five other corners of `doc/crossings.md`, run before the quiet design and not rerun since; its Q mismatch rows (the first draw at the four cold crossings, and a second draw of 300 samples with seed 2 at the sign-off corners and the cold crossings) were run on 2026-12-25 on the cells of commit 08105fe, and only those rows' figures below use it |
| table | `make table`, 2026-12-25 at commit 08105fe, the model at every code and corner (`doc/tuning-table.md`) |
| behaviour | `make behaviour`, 2026-12-25 at commit 08105fe, extracted, the testbenches of `datasheet/calmbandpass.toml` |
| plots | `make plots`, 2026-12-25 at commit 08105fe, extracted and model, at tt |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high capacitance) and ff_hot (ff, 1.98 V, 70 C, low capacitance). The crossings pair the other ends of process, supply, temperature and capacitance.

## Pins

| pin | direction | range |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 10 nA sourced into the pin, which sits near 0.73 V, so hold the source's node below vdd - 0.4 V |
| in | input | sensor current, returned through the sensor's 1 pF and 10 GOhm to a mid-rail level; `in` itself sits at vq (0.3 to 0.6 V) |
| out | output | Z output current, class AB and inverted, into a diode-connected load held at 0.45 V to vdd - 0.25 V; with no input and without mismatch it carries at most 0.10 nA at N = 15 and 0.010 nA at N = 1 (blocks); mismatch spreads it much wider, over a large part of the comparator's 4 nA threshold |
| n3..n0 | input | static CMOS code N, 1 to 15; N = 0 turns the filter off |
| q1, q0 | input | static CMOS Q code, IQ/I0 = 1, 1.25, 1.5 and 1.75 for codes 0 to 3 |

The comparator input on `out` must carry a standing current of at least 40 nA of its own. Without it the diode turns off on every negative half-cycle and the output is rectified. The peak output current is about 29 nA for 1 I0 at f0 with Q code 3 (gain 3.07 at N = 15, tt, table), so 40 nA leaves margin. Set the comparator's threshold on top of the standing current. The testbenches decide 4 nA above it, with a mirror of the input diode into a source of 44 nA.

The code pins are static levels. They drive the DAC's switches directly and conveyor Q's through two transistor inverters, so the filter has no clocked or sequential logic.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply voltage | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| reference current iref | | 10 | | nA |
| sensor source | | 1 pF and 10 GOhm | | |
| signal current at `in` for 1% THD at f0, N = 15 | | 0.5 I0 | | |
| standing current of the comparator input | 40 | | | nA |

## Electrical characteristics

At N = 15 and Q code 2 unless stated. Typical is tt. Minimum and maximum are taken over the three sign-off corners, except where the conditions say otherwise. The crossings were not rerun after the quiet design.

| parameter | conditions | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| centre frequency f0 | N = 15 | 8.15 | 8.62 | 8.75 | kHz | extracted; sign-off |
| centre frequency f0 | N = 1 | 0.513 | 0.543 | 0.565 | kHz | extracted; sign-off |
| tuning ratio f0(N = 15) / f0(N = 1) | | 15.48 | 15.90 | 15.90 | | extracted; sign-off |
| quality factor | Q code 2 | 1.91 | 1.94 | 1.94 | | extracted; sign-off |
| quality factor | Q code 2, 100 mismatch samples at tt | 1.69 | | 2.45 | | extracted; sign-off |
| quality factor | Q code 2, 100 mismatch samples at ss_cold | 1.65 | | 2.46 | | extracted; sign-off |
| quality factor | Q code 2, 100 mismatch samples at ff_hot | 1.72 | | 2.37 | | extracted; sign-off |
| quality factor | Q code 2, 100 mismatch samples at each of the four cold crossings | 1.66 | | 2.54 | | extracted; crossings |
| quality factor | Q code 2, second draw of 300 mismatch samples at tt (1 outside, missed) | 1.61 | | 2.77 | | extracted; crossings |
| quality factor | Q code 2, second draw of 300 mismatch samples at ss_cold (2 outside, missed) | 1.57 | | 2.78 | | extracted; crossings |
| quality factor | Q code 2, second draw of 300 mismatch samples at ff_hot (1 outside, missed) | 1.63 | | 2.66 | | extracted; crossings |
| quality factor | Q code 2, second draw of 300 mismatch samples at each of the four cold crossings (2 outside at each, missed) | 1.58 | | 2.90 | | extracted; crossings |
| quality factor | Q code 3 | 3.20 | 3.30 | 3.30 | | extracted; sign-off |
| quality factor | Q codes 0 and 1, tt | | 1.08, 1.38 | | | model; table |
| gain at f0, output over input current | transient | 1.80 | 1.82 | 1.82 | | extracted; sign-off |
| rejection at 10 f0 | gain at f0 over gain at 10 f0 | 35.6 | 36.1 | 36.3 | dB | extracted; sign-off |
| THD | 0.5 I0 at f0 | 0.72 | 0.72 | 0.88 | % | extracted; sign-off |
| THD | 0.5 I0 at f0, comparator input held at 0.45 V | 0.72 | 0.72 | 0.90 | % | extracted; sign-off |
| THD | 0.5 I0 at f0, comparator input held at vdd - 0.25 V | 0.75 | 0.75 | 0.87 | % | extracted; sign-off |
| THD | 0.5 I0 at f0, 10 mismatch samples at ff_hot | 0.62 | | 1.39 | % | extracted; sign-off (stretch row, printed) |
| THD | 0.5 I0 at f0, N = 1 | 1.15 | 1.15 | 1.29 | % | schematic; blocks |
| output noise | 100 Hz to 100 kHz | 85.6 | 92.6 | 97.9 | pA rms | extracted; sign-off |
| dynamic range | 0.5 I0 at f0 over the output noise | 35.43 | 36.02 | 36.67 | dB | extracted; sign-off |
| supply current | Q code 3, reference excluded | 0.393 | 0.397 | 0.401 | uA | extracted; sign-off |
| DC current at `out`, no input | N = 15 | -0.10 | -0.03 | 0.03 | nA | schematic; blocks |
| start-up at N = 1 | supply ramp, inner within 5 mV of vq and `out` within 0.1 nA | 7.7 | 8.6 | 9.6 | ms | schematic; blocks |
| inner - vq after start-up | Q code 3, supply ramp | 0.39 | 0.43 | 0.65 | mV | extracted; sign-off |
| decay after a current step | Q code 3, periods 11 to 15 over 1 to 5 | 0.0033 | 0.0033 | 0.0075 | | extracted; sign-off |
| phase margin of the local loops | N = 1 and 15 | 46.9 | 48.4 | 49.7 | deg | extracted; sign-off |
| supply ripple at the output | 10 mV at 1 kHz, below the output for 0.5 I0, with the sensor returned to a mid-rail from two 4 MOhm resistors and 100 pF | 75.3 | 76.5 | 81.1 | dB | schematic; blocks |
| supply ripple at the output | 10 mV at f0, below the output for 0.5 I0, with the same mid-rail | 37.3 | 37.7 | 37.7 | dB | schematic; blocks |
| model f0 against the transistors | N = 15, Q code 2 | 0.083 | 0.115 | 0.115 | % | model and extracted; sign-off |
| model f0 against the transistors | N = 1, 4, 15 and Q codes 0, 3, tt | 0.05 | | 0.58 | % | model and extracted; table |

A mid-rail that follows the supply unfiltered passes its ripple to `in` through the sensor's 1 pF, and the supply rejection at f0 is then much lower than in the table.

The specification asks for at least 37 dB of dynamic range. The filter gives 35.43 to 36.67 dB at the sign-off corners, 1.6 dB short at ff_hot. No device group holds more than 13% of the output noise, and THD at 0.5 I0 limits how far A can fall (`doc/attempts/dynamic_range.md`). THD at N = 1 is 1.15 to 1.29%, and at ff_hot 2 of 10 mismatch samples exceed 1% at N = 15. Q stays within 1.6 to 2.6 in the first draw of mismatch samples, but not in the second, where one part reaches 2.90 at ss at 1.98 V and 0 C. Narrowing the spread enough takes more area on the follower loops' low-impedance node than their phase margin and THD allow (`doc/attempts/q_mismatch.md`). All are listed as open in `signoff/pending` or printed as stretch rows.

## Tuning

f0 is set by N. Q is set by the Q code and stays within a few percent over N. `doc/tuning-table.md` lists the model's f0, Q and gain at f0 for every N and Q code at each sign-off corner. At tt, f0 at Q code 2 runs from 0.543 kHz at N = 1 to 8.64 kHz at N = 15 in the model, about 0.58 kHz a step, and a higher Q code lowers f0 slightly (0.8% from code 2 to code 3 at N = 15). The gain at f0 follows Q: 0.99, 1.28, 1.82 and 3.07 for codes 0 to 3 at N = 15.

f0 follows iref. Use a reference that is flat over temperature if f0 must be, because the filter's own f0 drifts with temperature at a flat iref (see below).

## Typical curves

| | |
|---|---|
| ![AC response over N](plots/ac_response.png) | ![Q codes](plots/q_codes.png) |
| ![f0 against N](plots/f0_vs_n.png) | ![THD against amplitude](plots/thd_vs_amplitude.png) |
| ![output noise density](plots/noise_density.png) | ![start-up](plots/startup.png) |

## Behaviour to design around

The figures in this section come from the behaviour run (`make behaviour`, 2026-12-25 at commit 08105fe), which runs the testbenches of `datasheet/calmbandpass.toml` on the drawn core at tt and at tt_cold and tt_hot (tt at 0 C and 70 C). N = 15 and Q code 2 unless stated. The output current is counted positive into the comparator input.

### Temperature and reference current

At a flat iref of 10 nA, f0 falls with temperature by -0.24%/K of its value at 27 C (9.24, 8.63 and 7.77 kHz at 0, 27 and 70 C, `ac` testbench). f0 follows iref closely. At 5, 10 and 15 nA it is 4.30, 8.63 and 12.89 kHz at tt, so a change of iref moves f0 by 0.996 times as much in proportion (0.986 at 0 C, 1.001 at 70 C, `iref_tracking` testbench). If f0 must hold over temperature, give the filter a reference current that rises by about 0.24%/K.

### Switch-on and code changes

A code change is a large step of every bias current, and the resonator answers it with a decaying tone at the new f0 before it settles. The comparator must be ignored until then. The `switch_on` testbench applies each change with no input current.

| change | peak output current | peak at | output stays within the comparator's 4 nA threshold after | inner within 5 mV of vq after |
|---|---|---|---|---|
| N from 0 to 15, 3 ms after the supply ramp | 3.2 I0 (2.5 to 5.3) | 0.49 ms | 0.63 ms (0.59 to 0.65) | 0.60 ms (0.57 to 0.63) |
| N from 0 to 15, after 1.5 s at N = 0 | 5.4 I0 (5.0 to 5.7) | 0.23 ms | 0.42 ms (0.39 to 0.46) | 0.39 ms (0.36 to 0.45) |
| N from 0 to 1, 3 ms after the supply ramp | 5.0 I0 at N = 1 (3.9 to 5.7) | 6.2 ms | never above the threshold | 8.8 ms (8.5 to 9.2) |
| N from 15 to 1 | 6.5 I0 at N = 1 (5.9 to 6.5) | 0.07 ms | 0.08 ms (never above the threshold at 70 C) | 2.0 ms (1.8 to 2.2) |
| N from 1 to 15 | 4.3 I0 (4.0 to 4.5) | 0.13 ms | 0.27 ms (0.25 to 0.31) | 0.25 ms (0.23 to 0.28) |

The first figure is at tt and the range in parentheses spans 0 to 70 C. I0 is that of the new code. After a switch-on to N = 15 the output also swings to -48 nA, past the 40 nA standing current of the comparator input, so the input diode turns off for a moment. Ignore the comparator for 0.7 ms after N goes up from 0 to 15 and for 0.35 ms after any other step up. When N falls from 15 to 1 the output peaks at 4.03 nA at tt, just over the threshold, for 0.08 ms, and a review run with a longer time at N = 15 before the change saw 4.45 nA at tt and 5.33 nA at ff_hot for 46 to 70 us on the cells of that time, so ignore the comparator for 0.1 ms after N falls as well. A start-up charger in vref brings the filtered levels up from either rail, so the start at N = 1 takes about 9 ms from the supply ramp.

At power-up with N = 15 and Q code 3 (a 50 us supply ramp, as the supply testbench runs it), inner is within 5 mV of vq from 0.83 ms after the ramp begins (plots run, `startup.png` above, which also shows the supply current's surge at wake-up).

### Supply current with the filter off

At N = 0 the supply current is 0.45 nA at tt (0.41 nA at 0 C, 0.54 nA at 70 C), reference current excluded. It settles only after about 0.7 s, while the bias line bp drifts down from 1.78 V to 1.23 V with no DAC current to hold it. That drift also sets the state the filter starts from, which is why the switch-on after 1.5 s differs from the one after 3 ms.

### Recovery after a burst

After 2 ms of an input of 5 I0 at f0, which drives the filter far beyond its linear range, the output at f0 for 0.1 I0 is back within 10% of its final level in 0.35 ms (0.33 to 0.39 ms over 0 to 70 C), and the gain after is 1.82 (`overload` testbench with `--at overload_level=5`). The project's overload row, with 10 I0, is met at every corner of the blocks run.

## Verilog-A model

`model/cccii.va` and `model/cccii_q.va` are behavioural models of the two conveyor cells for OpenVAF. Each writes the conveyor as its equations. X follows Y through Rx, with a small lag in the follower and the reactance of Zx. Each Z output copies the X current with its current gain after a first-order lag, in parallel with its own conductance and capacitance. Rx, the gains, the conductances and the pole frequencies are given at N = 1 and N = 15 and are placed linearly in N between them, as the bias current is. The model uses only `ddt()`.

The model filter is the same network as the transistor filter: three conveyor instances, C1 and C2 (the PDK's MIM arrays), the top cell's wiring estimates, the sensor and the comparator input. vq and vqx are held by sources at their levels, and vqx keeps the buffer's output impedance, because that impedance moves f0 by about 4% through conveyor Q.

The parameters come from block testbenches. `benches/model.py` measures each conveyor where it sits in the filter, biased by the real DAC, bias and vref cells at the corner it runs at, with its Z terminals held at the levels of their nodes, at N = 1 and 15 and at each Q code. It then compiles the model, runs the model filter and the transistor filter through the same fixture, and prints the model's f0 error. To use the model in your own simulation, run `signoff sim signoff/calmbandpass.toml model --corner C` and take the `.model` cards that the model filter's deck holds (`filter_model.sp` in the run folder).

The model is linear. It gives f0, Q and gain but no distortion, noise or large-signal behaviour, and it holds vq and vqx as ideal levels apart from vqx's impedance.

## Layout

| cccii | cccii_q |
|---|---|
| ![cccii](layout/cccii.png) | ![cccii_q](layout/cccii_q.png) |
| **cap_c1** | **cap_c2** |
| ![cap_c1](layout/cap_c1.png) | ![cap_c2](layout/cap_c2.png) |

| cell | size | area |
|---|---|---|
| cccii (two instances) | 150.5 x 53.4 um | 8040 um2 |
| cccii_q | 115.0 x 67.7 um | 7789 um2 |
| cap_c1 | 144.0 x 96.0 um | 13824 um2 |
| cap_c2 | 144.0 x 96.0 um | 13824 um2 |

idac, bias, vref and outcopy are not drawn yet.
