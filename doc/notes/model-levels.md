# The model's first miss: vqx's impedance

The first model filter held vq and vqx with ideal sources and used one set of conveyor parameters for both cccii instances. At tt on the drawn core (N = 15, Q code 2) it gave f0 4.2% above the transistor filter and Q 4.4% below it, against the 3% of the model row.

Scratch runs swapped one conveyor at a time into the transistor filter, with the real bias cells. Each alone moved f0 by under 0.4%, and all three together with the real vref cell by 0.5%. Putting an ideal source on vqx then moved f0 by 3.7%. The vqx buffer's output impedance is mostly inductive near f0 (11.1 + j48.9 kOhm at 9 kHz, tt), 5 to 6% of conveyor Q's Rx, and conveyor Q's X current flows through it. Seen from `in`, that series reactance turns part of conveyor Q's negative conductance into capacitance.

The Q error had two parts. Conveyor 1's Y drives its X with a phase lag (0.85 degrees at 9 kHz) that the first model left out, and that lag raises Q by about 3%. Conveyor Q's Y and Z sit on the same node, where its Z admittance and its feed from Y (with X open) nearly cancel. The first model had the admittance but not the feed, and so damped `in` by 4.3 nS too much.

## Fix

- vqx keeps its measured output impedance in the model filter, as a resistor and an inductor after the level source, from a current driven into vqx in conveyor Q's block testbench.
- Each conveyor is measured where it sits, with its Z terminals held at the levels of their nodes, and gets its own model card.
- The follower's Y-to-X gain carries a first-order lag, and each Z output its feed from Y.

With these, the model testbench gives f0 within 0.04% and Q within 1% at the three sign-off corners (signoff run, 2026-12-24).

## The vref testbench ran its AC analysis at 0 Hz

The vqx impedance above is five times what the vqx_impedance row had reported (1.2% of RxQ at tt). The vref testbench wrote its probe frequency as `{f_probe}` inside `.control`, where braces are not evaluated, so ngspice ran the AC analysis at 0 Hz. It also drove its two AC sources in one analysis, which couples the probe's response into the RxQ measurement through the bias lines. The testbench now passes the frequency through `.csparam`, fails if the analysis runs at 0 Hz, and runs each source alone. The row gives 5.5 to 6.3% over the sign-off corners and the crossings, still within its 10% (`signoff sim signoff/blocks.toml vref`, and the crossings' rerun in `doc/crossings.md`, 2026-12-24).
