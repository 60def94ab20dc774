# calmbandpass

calmbandpass is a second-order current-mode bandpass filter for the always-on vibration channel of a machine-condition sensor chip, in SKY130. It takes the signal current of a piezoelectric MEMS accelerometer and hands a bandpass-filtered current to a current comparator. The centre frequency tunes from about 0.54 to 8.6 kHz in proportion to one bias current I0 = N x 0.625 nA, set by a 4-bit code N, and Q is set by a 2-bit code. The filter draws about 0.4 uA from 1.8 V and has no resistor.

Three second-generation current-controlled conveyors (CCCII) and two MIM capacitors make a parallel resonator at the input node `in`. Conveyors 1 and 2 and C2 form a gyrated inductor, and conveyor Q is wired as a negative conductance that sets Q = 1/(2 - IQ/I0). The output is conveyor 2's X current, copied out of its second Z terminal and low-passed near 3 f0, half by half, in the output copy, which hands it to `out` inverted. Each conveyor's class-AB input is an all-NMOS translinear loop in weak inversion around a flipped voltage follower, with every loop device in its own deep-n-well pocket and its bulk on its source, so Rx = n UT / 2 I_X is linear in 1/I0 over the whole tuning range. The filter follows the frequency-agile bandpass of Lakys, Godara and Fabre as presented in H. Kuntman, "Second-Generation Current Controlled Conveyor (CCCII)" (section on filter realizations), moved from bipolar transistors to MOS in weak inversion.

```
 iref  n3..n0                                  q1 q0
   |     |                                       |
+--v-----v--+ bp  +--------+ bp cp       +-------v------+
|   idac    |---->|  bias  |------+----->|   cccii_q    |  y=in  x=vqx  z=in
+-----------+     +--------+      |      +--------------+
                                  +----->  X1 cccii  y=inner  x=in  z1,z2t,z2b=vdd
  sensor current -> in            +----->  X2 cccii  y=vq     x=in  z1=inner  z2t,z2b
  C1 on in, C2 on inner           +----->  vref: vq (quiet), vqx (buffered)      |
                                                                                 v
                                                    XO outcopy: low-pass of each half,
                                                    mirrored 9/8, out ---> comparator input
```

## Results

The figures come from `signoff run signoff/calmbandpass.toml` (the specification's rows) on 2026-12-25 at commit 08105fe, with the core drawn: cccii, cccii_q, cap_c1 and cap_c2 are simulated from their extracted netlists (Magic, capacitance only, with each pocket's junction at the kit's pw2dn value at tt), and idac, bias, vref and outcopy from their schematics with estimated wiring. Typical is tt, 1.8 V, 27 C. The corners are ss at 1.62 V and 0 C with high capacitance, and ff at 1.98 V and 70 C with low capacitance. Everything is at N = 15 and Q code 2 unless stated.

| figure | typical | corners | limit |
|---|---|---|---|
| f0 at N = 15 | 8.62 kHz | 8.15 to 8.75 kHz | 6 to 13 kHz |
| f0 at N = 1 | 0.543 kHz | 0.513 to 0.565 kHz | |
| f0 at N = 15 over f0 at N = 1 | 15.90 | 15.48 to 15.90 | 13.5 to 16.5 |
| Q, code 2 | 1.94 | 1.91 to 1.94 | 1.6 to 2.6 |
| Q, code 2, 100 mismatch samples at each corner | 1.69 to 2.45 | 1.65 to 2.46 at ss_cold, 1.72 to 2.37 at ff_hot | 1.6 to 2.6 |
| Q, code 2, second draw of 300 mismatch samples (missed) | 1.61 to 2.77, 1 outside | 1.57 to 2.78 at ss_cold (2 outside), 1.63 to 2.66 at ff_hot (1 outside) | 1.6 to 2.6 |
| Q, code 3 | 3.30 | 3.20 to 3.30 | |
| decay ratio after a step, code 3 | 0.0033 | 0.0033 to 0.0075 | 0.5 at most |
| decay ratio, 10 mismatch samples at tt | | 0.0009 to 0.0089 | 0.5 at most |
| gain at f0, transient | 1.82 | 1.80 to 1.82 | 1.6 to 2.6 |
| rejection at 10 f0 | 36.1 dB | 35.6 to 36.3 dB | 20 dB at least |
| THD, 0.5 I0 at f0 | 0.72% | 0.72 to 0.88% | 1% at most |
| THD, comparator input held at 0.45 V | 0.72% | 0.72 to 0.90% | 1% at most |
| THD, comparator input held at vdd - 0.25 V | 0.75% | 0.75 to 0.87% | 1% at most |
| THD, 10 mismatch samples at ff_hot (stretch, printed) | | 0.62 to 1.39%, 2 above 1% | |
| output noise, 100 Hz to 100 kHz | 92.6 pA | 85.6 to 97.9 pA | |
| dynamic range, 100 Hz to 100 kHz | 36.02 dB | 35.43 to 36.67 dB | 37 dB at least (missed) |
| supply current, code 3 | 0.397 uA | | 0.41 uA at most |
| inner - vq after start-up | 0.43 mV | 0.39 to 0.65 mV | 50 mV at most |
| smallest phase margin of the local loops | 48.4 deg | 46.9 to 49.7 deg | 45 deg at least |
| model f0 against the transistor filter's (model against extracted) | 0.115% | 0.083 to 0.115% | 3% at most |

The THD testbench places its tone at f0 from a fine sweep around the AC peak, and the two rows with the comparator input held at either end of its range move the return of the testbench's input diode. At the four cold crossings (tt at 1.62 and 1.98 V, ss at 1.98 V and ff at 1.62 V, all at 0 C), `make crossings` gives Q from 1.66 to 2.54 over 100 mismatch samples each (`doc/crossings.md`). The second draw of Q comes from `make crossings` as well, 300 samples with seed 2 at the sign-off corners and the cold crossings on the cells of commit 08105fe, run on 2026-12-25. At the cold crossings it gives 1.58 to 2.90, with two samples outside at each.

The Q mismatch row is open. The first draw holds at every corner, but in the second one part (sample 20237) lies above 2.6 at every corner, up to 2.90 at ss at 1.98 V and 0 C, and another lies just below 1.6 at every corner at 0 C. Three attempts and the analysis in `doc/attempts/q_mismatch.md` show that the area which would narrow the spread enough costs the follower loops' phase margin, or THD when CF restores it, so the row is listed in `signoff/pending` as unmet with the figures of both draws.

The dynamic range row is open. Seven attempts, the last three on the quiet design, and the analysis of what bounds it at 0.41 uA are in `doc/attempts/dynamic_range.md`. The output is conveyor 2's X current inverted.

The project's own rows (`signoff run signoff/blocks.toml` at the same commit, on the schematic of every cell) ended SIGNOFF OPEN with only the rows in `signoff/pending` open and its two planted faults caught. Among them:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| DC current at `out` with no input, over the output for 0.5 I0, N = 15 | 0.38% | 1.15% | 0.31% | 10% at most |
| the same at N = 1 | 0.54% | 1.60% | 0.69% | 10% at most |
| output for 0.5 I0 over the output for 10 mV on vdd at 1 kHz, with the sensor returned to a mid-rail from two 4 MOhm resistors and 100 pF | 76.5 dB | 81.1 dB | 75.3 dB | 60 dB at least |
| the same at f0, with the same mid-rail (printed) | 37.7 dB | 37.7 dB | 37.3 dB | |
| start-up at N = 1 from the supply ramp | 8.6 ms | 9.6 ms | 7.7 ms | 12 ms at most |
| gain at f0 after a 10 I0 overload | 1.79 | 1.79 | 1.77 | 1.6 to 2.6 |
| THD at N = 1 | 1.15% | 1.26% | 1.29% | 1% at most (missed) |

A mid-rail that follows the supply unfiltered passes its ripple to `in` through the sensor's 1 pF, and the rejection at f0 is then much lower.

With no input the comparator testbench made no decision in any of 10 mismatch samples at ff_hot. The conveyors' pocket junctions stand at their tt value at every corner in the netlist that sign-off simulates; `make junction-corners` reruns the benches with each corner's own junction (`doc/notes/pocket-junctions.md`), and it was not rerun after the level-up decoupling grew pocket d.

The datasheet, `doc/datasheet.md`, gives the filter's characteristics with minimum, typical and maximum over the corners and crossings, its curves, the tuning table of every code (`doc/tuning-table.md`) and the behaviour that you must design around. Rows that are not met yet are listed with their figures and reasons in `signoff/pending`. The attempts made at each missed row are recorded in `doc/attempts/`. The review of the plan and how each of its findings is covered are in `doc/design_review.rst`, and each design failure met so far has a short note in `doc/notes/`. The corner crossings that sign-off leaves out were run once by hand (`make crossings`, the specification's benches on the drawn core), and `doc/crossings.md` holds their figures.

## Cells

One hand-written SPICE subcircuit a file, in `cells/`.

| cell | file | function |
|---|---|---|
| calmbandpass | cells/calmbandpass.spice | top cell, pins `vdd vss iref in out n0 n1 n2 n3 q0 q1` |
| idac | cells/idac.spice | binary-weighted, drain-switched, cascoded sink of N x iref/16 from the bias line |
| bias | cells/bias.spice | pfet bias line bp (the DAC's load) and cascode line cp |
| vref | cells/vref.spice | internal level vq, with no load current, and its buffered copy vqx |
| cccii | cells/cccii.spice | conveyors 1 and 2, X stage at A x I0 with A about 1.4, Z output z1 and a second Z output split into its top copy z2t and its cascoded bottom replica z2b |
| cccii_q | cells/cccii_q.spice | conveyor Q, X stage at A x IQ, IQ/I0 from switched units, one Z output |
| cap_c1, cap_c2 | cells/cap_c1.spice, cells/cap_c2.spice | MIM arrays of 14/14 um units, bottom plate on vss |
| outcopy | cells/outcopy.spice | output copy: low-passes each half of conveyor 2's second Z output near 3 f0 and drives `out`, inverted, through self-cascoded mirrors with a gain of 9/8 |

The Verilog-A models of the two conveyor cells, for OpenVAF, are `model/cccii.va` and `model/cccii_q.va`. The Python package `model` measures their parameters with block testbenches, writes the model filter and runs it beside the transistor filter. The datasheet describes the model and how to use it.

idac, bias, vref, outcopy and the top cell carry their estimated wiring as capacitors that say so. cccii, cccii_q, cap_c1 and cap_c2 are drawn, and carry none.

## Layout

Each drawn cell is a short Magic Tcl script in `layout/`, which places the kit's devices and wires them; `make layout` writes the GDS into `build/layout`. Each has its own sign-off configuration of kind analog, `signoff/CELL.toml`: DRC in Magic and KLayout, LVS, extraction, and one row on the cell alone from a short testbench on its extracted netlist. Figures from `signoff run signoff/CELL.toml` on 2026-12-25 at commit 08105fe, each ending SIGNOFF PASS:

| cell | script | size | area | extracted capacitance | row on the cell alone |
|---|---|---|---|---|---|
| cccii | layout/cccii.tcl | 150.5 x 53.4 um | 8040 um2 | 1156 fF | Rx at N = 15: 1.375 to 1.598 MOhm over the three corners (1.450 at tt) |
| cccii_q | layout/cccii_q.tcl | 115.0 x 67.7 um | 7789 um2 | 1382 fF | Rx at N = 15: 0.912 to 1.063 MOhm (0.964 at tt) |
| cap_c1 | layout/cap_c1.tcl | 144.0 x 96.0 um | 13824 um2 | 382 fF | C: 7.88 to 10.10 pF (8.96 pF at tt) |
| cap_c2 | layout/cap_c2.tcl | 144.0 x 96.0 um | 13824 um2 | 424 fF | C: 10.03 to 12.86 pF (11.40 pF at tt) |

The extracted capacitance of a conveyor includes its pockets' junctions at the kit's value. The matching drawn:

- The translinear loop of each conveyor is one row of single fingers (W/L 4/1.5) in pocket d, interleaved finger by finger, with a dummy at each end. In cccii the row holds M1A, M1B, MD2, M4, MR1 and MR2, three fingers each, and every device's centroid lies within a sixth of a finger pitch of the row's centre. MD1 has a pocket of its own (m), with a dummy finger at each end. In cccii, M3 shares pocket x with MRC2, the cascode of the second bottom replica, their fingers interleaved (M3, MRC2, M3, MRC2, MRC2, M3) between two dummies; in cccii_q M3 has pocket x to itself, and MD1 and M3 (three fingers of W/L 12/2 each) are drawn alike in their own pockets.
- In cccii_q the top mirror's MT0 and MT1 (four fingers of W/L 6/3 each) are interleaved as MT0, MT1, MT1, MT0, MT1, MT0, MT0, MT1 between two dummies, which gives both devices the same centroid and the same spread about it, so a linear or parabolic gradient along the row moves them alike.
- XCB, the 20/20 um capacitor that holds b to d, stands beside the loop row in pocket d.
- The pfet source units (PB, PL, and in cccii_q the switched Q units) stand in one array of W/L 8/4 units inside a ring of dummy units.
- Each pocket is its own p-well inside a deep n-well at vdd, with its p-tap ring and the deep n-well's n-well ring. The pockets' drawn areas and junctions are in `doc/notes/pocket-junctions.md`.
- C1 and C2 are arrays of unit MIMs inside a ring of dummy units, drawn alike so that they stand side by side with the same surroundings. C1 has six inner sites as dummies, a block of two rows by three columns in the middle of the array.

`layout/junctions.py` writes the conveyors' extracted netlists that sign-off simulates: Magic's extraction, with each pocket's plain p-well capacitance replaced by the kit's pw2dn junction for its drawn area and perimeter. `make pictures` draws the pictures below from the GDS through KLayout (`layout/png.py`); they are committed, generated, in `doc/layout/`.

| cccii | cccii_q |
|---|---|
| ![cccii](doc/layout/cccii.png) | ![cccii_q](doc/layout/cccii_q.png) |
| **cap_c1** | **cap_c2** |
| ![cap_c1](doc/layout/cap_c1.png) | ![cap_c2](doc/layout/cap_c2.png) |

One planted layout fault, `tests/faults/pocket_ring_gap.patch`, leaves a gap in the n-well ring of a pocket in cccii_q; DRC catches it. Two planted slips in the conveyors' schematics are run in `signoff/blocks.toml`: `tests/faults/m4_bulk_on_vss.patch` ties conveyor 2's M4 pocket to vss and fails the Q row at N = 1, and `tests/faults/q_replica_short.patch` enters conveyor Q's Z replica with two fingers of three, which drops the model's Q at code 2 from 1.87 to 1.90 over the corners to 1.32 to 1.36 (blocks run at commit 08105fe) and fails the model's Q row. A slip of this kind in a drawn cell never reaches the simulation, because `signoff extract` refuses a layout that does not match its schematic (a scratch run with the replica a finger short in layout/cccii_q.tcl: "XMR1 is nfet_01v8 W=12 L=1.5 in the schematic and W=8 L=1.5 in the layout").

## Pins

| pin | direction | range |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| iref | input | 10 nA sourced into the pin, held below vdd - 0.4 V |
| in | input | sensor current, returned through the sensor's 1 pF and 10 GOhm to a mid-rail level; `in` itself sits at vq (0.3 to 0.6 V) |
| out | output | Z output current, class AB, with no standing current but what mismatch leaves, into a diode-connected load held at 0.45 V to vdd - 0.25 V that carries a standing current of at least 40 nA |
| n3..n0 | input | static CMOS code N, 1 to 15; N = 0 turns the filter off |
| q1, q0 | input | static CMOS Q code, IQ/I0 = 1, 1.25, 1.5 and 1.75 for codes 0 to 3 |

The load on `out` must carry its own standing current, larger than the largest current that `out` sinks. Without it the diode turns off on every negative half-cycle and the filter's output is rectified. The peak output current is about 29 nA for 1 I0 at f0 with Q code 3 (gain 3.10 at N = 15, tt, AC run of `make plots` at commit 08105fe), so 40 nA is the least standing current to use. Set the comparator's threshold on top of the standing current, as the comparator testbench does with a mirror of the input diode into a source of the standing current plus the threshold.

## Testbenches

Each testbench is a plain ngspice deck in `benches/`. The filter is driven as its user would drive it (`benches/fixture.spice`): the sensor is a current source with 1 pF and 10 GOhm to a mid-rail level from a resistive divider, iref is 10 nA, the code pins rise with a supply ramp, and `out` feeds a diode-connected nfet of W/L 0.5/5 biased at 40 nA by a pfet source, whose return a testbench can move to set the level of `out`. The output current is read through a 0 V source, and through a current-controlled voltage source for .noise. Each testbench finds its own f0 with an AC pass first. The figures are computed by the Python package `measure` from the files that the decks write.

| testbench | analysis | figures |
|---|---|---|
| ac | AC at N = 15 and 1, Q codes 2 and 3 | f0_khz, q, f0_ratio, f0_n1_khz, q_n1, q3, q3_n1 |
| step | transient, current step at Q code 3 | decay_ratio |
| thd | transient, 0.5 I0 at f0 (f0 from a fine sweep), with `out` where the fixture's diode puts it or held at 0.45 V or vdd - 0.25 V | thd_pct, out_v |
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
| out_dc | AC, then a transient from the supply ramp with no input | out_dc_na, out_dc_pct of the output for 0.5 I0 |
| startup | transient from the supply ramp at N = 1 | startup_ms |
| comparator | transient, 0.5 I0 at f0 and no input, into a mirror-and-inverter decision stage with a 4 nA threshold | edges_signal, edges_quiet |
| cccii_rx, cccii_q_rx | DC sweep of X about Y on the drawn conveyor alone, at N = 15 (signoff/cccii.toml, signoff/cccii_q.toml) | rx_mohm |
| cap_c1, cap_c2 | AC at 10 kHz on the drawn capacitor alone (signoff/cap_c1.toml, signoff/cap_c2.toml) | c_pf |
| iref_tracking | AC at iref = 5, 10 and 15 nA (datasheet/calmbandpass.toml) | f0 at each, tracking |
| switch_on | transient through switch-on from N = 0 and code changes, no input (datasheet/calmbandpass.toml) | peaks, times to ignore the comparator, settling, idle current at N = 0 |
| noise_budget | .noise with every device's contribution (datasheet/budget.toml, `make budget`) | total_pa, each block's share, and a table of device groups |
| model | block testbenches of each conveyor at N = 1 and 15 and each Q code, then AC of the model filter and the transistor filter at N = 15, Q code 2 | f0_error_pct, model_f0_khz, model_q, the conveyors' Rx and current gains |

## Running

You need ngspice 45, OpenVAF, Magic with the SKY130 PDK under `$PDK_ROOT` (sky130A), KLayout's Python module for the pictures, Python 3 with numpy and pytest (and matplotlib for the plots), and the sign-off command `signoff`, which runs the testbenches over the corners and mismatch samples and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. At present signoff/calmbandpass.toml and signoff/blocks.toml end SIGNOFF OPEN, because the rows in `signoff/pending` are still open, and the four drawn cells' configurations end SIGNOFF PASS.

To run the filter at typical and print its main figures:

    make typical

To run the tests, the measurement tests with pytest, the layouts, and then `signoff run` on each configuration in `signoff/`:

    make test

`make table` writes the tuning table, `make plots` the datasheet's curves and `make behaviour` the datasheet's runs of switch-on, code changes, temperature and bursts. None of them runs in CI.

The filter holds no logic that acts during a run, because its code pins are static levels that drive the DAC's switches directly and conveyor Q's through two transistor inverters, so it has no RTL, no reset test and no OpenROAD flow.

`make pending` prints the open items. The locked limits in `signoff/calmbandpass.limits.toml` are a copy of the project's shared lock, refreshed with `make lock`, and are never edited here.
