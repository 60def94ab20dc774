# calmbandpass

calmbandpass is a second-order current-mode bandpass filter for the always-on vibration channel of a machine-condition sensor chip, in SKY130. It takes the signal current of a piezoelectric MEMS accelerometer and hands a bandpass-filtered current to a current comparator. The centre frequency tunes from 0.6 to 9 kHz in proportion to one bias current I0 = N x 0.625 nA, set by a 4-bit code N, and Q is set by a 2-bit code. The filter draws about 0.4 uA from 1.8 V and has no resistor.

Three second-generation current-controlled conveyors (CCCII) and two MIM capacitors make a parallel resonator at the input node `in`. Conveyors 1 and 2 and C2 form a gyrated inductor, and conveyor Q is wired as a negative conductance that sets Q = 1/(2 - IQ/I0). The output is conveyor 2's X current, copied out of its second Z terminal. Each conveyor's class-AB input is an all-NMOS translinear loop in weak inversion around a flipped voltage follower, with every loop device in its own deep-n-well pocket and its bulk on its source, so Rx = n UT / 2 I_X is linear in 1/I0 over the whole tuning range. The filter follows the frequency-agile bandpass of Lakys, Godara and Fabre as presented in H. Kuntman, "Second-Generation Current Controlled Conveyor (CCCII)" (section on filter realizations), moved from bipolar transistors to MOS in weak inversion.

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

## Results

The figures come from `signoff run signoff/calmbandpass.toml` (the specification's rows) and `signoff run signoff/blocks.toml` (the project's own rows), run on 2026-12-24 on the schematic with estimated wiring. Typical is tt, 1.8 V, 27 C. The corners are ss at 1.62 V and 0 C with high capacitance, and ff at 1.98 V and 70 C with low capacitance. Everything is at N = 15 and Q code 2 unless stated.

| figure | typical | corners | limit |
|---|---|---|---|
| f0 at N = 15 | 9.03 kHz | 8.48 to 9.23 kHz | 6 to 13 kHz |
| f0 at N = 1 | 0.558 kHz | | |
| f0 at N = 15 over f0 at N = 1 | 16.18 | 15.71 to 16.18 | 13.5 to 16.5 |
| Q, code 2 | 2.01 | 1.92 to 2.04 | 1.6 to 2.6 |
| Q, code 2, 20 mismatch samples | | 1.78 to 2.47 | 1.6 to 2.6 |
| Q, code 3 | 3.58 | 3.26 to 3.67 | |
| decay ratio after a step, code 3 | 0.0063 | 0.0048 to 0.0069 | 0.5 at most |
| gain at f0, transient | 1.86 | 1.80 to 1.86 | 1.6 to 2.6 |
| rejection at 10 f0 | 26.0 dB | 25.8 to 26.1 dB | 20 dB at least |
| THD, 0.5 I0 at f0 | 0.84% | 0.80 to 0.94% | 1% at most |
| dynamic range, 100 Hz to 100 kHz | 33.1 dB | 32.7 to 33.5 dB | 37 dB at least (missed) |
| supply current, code 3 | 0.384 uA | | 0.41 uA at most |
| inner - vq after start-up | 0.28 mV | 0.23 to 0.49 mV | 50 mV at most |
| smallest phase margin of the local loops | 53.0 deg | 51.2 to 54.6 deg | 45 deg at least |

A 10 mV sine on the supply, with no input, gives an output tone 26.1 dB below the output for 0.5 I0 at f0, and 71.9 dB below it at 1 kHz (tt, N = 15, Q code 2). At the two corners the figures are 26.0 to 26.1 dB and 71.4 to 72.3 dB. They come from the ripple testbench (`signoff sim signoff/blocks.toml ripple --corner C --samples 0`, schematic, 2026-12-24), and the specification sets no limit on them. Most of the tone at f0 enters through the bias line bp, as `doc/notes/supply-ripple.md` shows.

Rows that are not met yet, and the parts of the specification that are not built yet (the Verilog-A model, the layouts of cccii, cccii_q, cap_c1 and cap_c2, and their planted faults), are listed with their figures and reasons in `signoff/pending`. The attempts made at each missed row are recorded in `doc/attempts/`. The review of the plan and how each of its findings is covered are in `doc/design_review.rst`, and each design failure met so far has a short note in `doc/notes/`. The corner crossings that sign-off leaves out were run once by hand (`make crossings`), and `doc/crossings.md` holds their figures.

## Cells

One hand-written SPICE subcircuit a file, in `cells/`.

| cell | file | function |
|---|---|---|
| calmbandpass | cells/calmbandpass.spice | top cell, pins `vdd vss iref in out n0 n1 n2 n3 q0 q1` |
| idac | cells/idac.spice | binary-weighted, drain-switched, cascoded sink of N x iref/16 from the bias line |
| bias | cells/bias.spice | pfet bias line bp (the DAC's load) and cascode line cp |
| vref | cells/vref.spice | internal level vq, with no load current, and its buffered copy vqx |
| cccii | cells/cccii.spice | conveyors 1 and 2, X stage at A x I0 with A about 1.4, two Z outputs |
| cccii_q | cells/cccii_q.spice | conveyor Q, X stage at A x IQ, IQ/I0 from switched units, one Z output |
| cap_c1, cap_c2 | cells/cap_c1.spice, cells/cap_c2.spice | MIM arrays of 14/14 um units, bottom plate on vss |

The cells carry their estimated wiring and pocket-well capacitance as capacitors that say so. They have not been drawn yet.

## Pins

| pin | direction | range |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| iref | input | 10 nA sourced into the pin, held below vdd - 0.4 V |
| in | input | sensor current, returned through the sensor's 1 pF and 10 GOhm to a mid-rail level; `in` itself sits at vq (0.3 to 0.6 V) |
| out | output | Z output current, class AB with no standing current, into a diode-connected load held at 0.45 V to vdd - 0.25 V that carries a standing current of at least 40 nA |
| n3..n0 | input | static CMOS code N, 1 to 15; N = 0 turns the filter off |
| q1, q0 | input | static CMOS Q code, IQ/I0 = 1, 1.25, 1.5 and 1.75 for codes 0 to 3 |

The load on `out` must carry its own standing current, larger than the largest current that `out` sinks. Without it the diode turns off on every negative half-cycle and the filter's output is rectified. The peak output current is about 31 nA for 1 I0 at f0 with Q code 3 (gain 3.27 at N = 15, tt, AC run), so 40 nA is the least standing current to use. Set the comparator's threshold on top of the standing current, as the comparator testbench does with a mirror of the input diode into a source of the standing current plus the threshold.

## Testbenches

Each testbench is a plain ngspice deck in `benches/`. The filter is driven as its user would drive it (`benches/fixture.spice`): the sensor is a current source with 1 pF and 10 GOhm to a mid-rail level from a resistive divider, iref is 10 nA, the code pins rise with a supply ramp, and `out` feeds a diode-connected nfet of W/L 0.5/5 biased at 40 nA by a pfet source. The output current is read through a 0 V source, and through a current-controlled voltage source for .noise. Each testbench finds its own f0 with an AC pass first. The figures are computed by the Python package `measure` from the files that the decks write.

| testbench | analysis | figures |
|---|---|---|
| ac | AC at N = 15 and 1, Q codes 2 and 3 | f0_khz, q, f0_ratio, f0_n1_khz, q_n1, q3, q3_n1 |
| step | transient, current step at Q code 3 | decay_ratio |
| thd | transient, 0.5 I0 at f0 | thd_pct |
| noise | transient fundamental over .noise | dr_db, signal_na, noise_pa |
| supply | transient from a supply ramp, Q code 3 | idd_ua, settle_mv |
| tone | transient, tones at f0 and 10 f0 | gain_f0, reject_db |
| stability | Tian probe in each follower loop, N = 1 and 15 | pm_deg and one figure a loop |
| conveyor_dc | DC sweep of X about Y | offsets, Rx, Rx ratio, conductance ratio at each Q code |
| vref | operating point and AC | offset_mv, z_kohm, theta_pct |
| compliance | AC at f0 with out held from 0.45 V to vdd - 0.25 V | compliance_err_pct |
| dac_codes | DC at all 16 codes | i0_na_N, err_max_pct, leak_off_pa |
| overload | transient, 10 I0 for 2 ms | recovery_ms, gain_after |
| code_change | transient through two code changes | settling times and gains |
| ripple | AC, 10 mV on the supply at f0 and 1 kHz | reject_f0_db, reject_1k_db |
| comparator | transient, 0.5 I0 at f0 and no input, into a mirror-and-inverter decision stage with a 4 nA threshold | edges_signal, edges_quiet |

## Running

You need ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with numpy and pytest, and the sign-off command `signoff`, which runs the testbenches over the corners and mismatch samples and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. At present both configurations end SIGNOFF OPEN, because the rows in `signoff/pending` are still open.

To run the filter at typical and print its main figures:

    make typical

To run the tests, the measurement tests with pytest and then `signoff run` on each configuration in `signoff/`:

    make test

`make pending` prints the open items. The locked limits in `signoff/calmbandpass.limits.toml` are a copy of the project's shared lock, refreshed with `make lock`, and are never edited here.
