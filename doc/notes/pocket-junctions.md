# Pocket junctions of the drawn conveyors

Each conveyor keeps its loop devices in p-well pockets inside deep n-wells at vdd: pocket d under the loop row, m under MD1 and x under M3. The schematic carried each pocket's junction to vdd as an estimate of 130 fF (d), 40 fF (m) and 40 fF (x). The drawn cells replace those estimates.

## What Magic extracts and what the kit gives
Magic extracts a pocket's p-well to deep n-well junction as a plain capacitor to vdd of 120 aF/um2 of p-well area, with no perimeter term and no bias. The kit's pw2dn diode model gives about three times more. signoff takes an extracted netlist of the project's own (`extracted = "path"`) as long as it matches the schematic and keeps Magic's capacitance, but it refuses a diode that the schematic does not have and a value written as an expression. So layout/junctions.py takes Magic's area term off each pocket's capacitor to vdd and adds a plain capacitor at the kit's value. It computes that value from the drawn area and perimeter, which each layout script writes beside its GDS, with each pocket reverse biased from vdd to its level in the filter's operating point at N = 15 (d near 0.14 V, m and x near vq, 0.50 V).

The formula was checked against the kit's own model: a scratch ngspice AC run (not kept in the project) of `sky130_fd_pr__model__parasitic__diode_pw2dn` with the area and perimeter of cccii_q's pocket d, at 1.66 V of reverse bias, gave 219.9 fF at tt, 260.0 fF at ss and 179.8 fF at ff, all at 1.8 V. The script gives 219.9 fF at tt. Its first version left the kit's tt perimeter multiplier (0.963) out and gave 221.4 fF, 0.7% high; this check found it, and the multipliers of every corner are now written out in the script. Its ss and ff values below differ from that run because they use each sign-off corner's own supply.

| cell | pocket | drawn area | perimeter | Magic | kit at tt | kit at ss, 1.62 V | kit at ff, 1.98 V | estimate |
|---|---|---|---|---|---|---|---|---|
| cccii | d | 568.1 um2 | 177.2 um | 68.2 fF | 183.6 fF | 220.6 fF | 148.8 fF | 130 fF |
| cccii | m | 91.5 um2 | 42.6 um | 11.0 fF | 35.1 fF | 41.8 fF | 28.7 fF | 40 fF |
| cccii | x | 91.5 um2 | 42.6 um | 11.0 fF | 35.1 fF | 41.8 fF | 28.7 fF | 40 fF |
| cccii_q | d | 748.0 um2 | 149.0 um | 89.8 fF | 219.9 fF | 267.1 fF | 175.4 fF | 130 fF |
| cccii_q | m | 43.0 um2 | 26.3 um | 5.2 fF | 18.2 fF | 21.5 fF | 15.1 fF | 40 fF |
| cccii_q | x | 43.0 um2 | 26.3 um | 5.2 fF | 18.2 fF | 21.5 fF | 15.1 fF | 40 fF |

Pocket d came out larger than its estimate: it holds the whole interleaved loop row with its dummies, and in cccii_q also the source of every switched Q unit's loop. Pockets m and x hold three fingers and two dummies each and came out smaller.

## What stays at tt
signoff reads one extracted netlist for every corner and takes no corner in its path, so the netlist that `signoff run` simulates holds the tt value at ss_cold and ff_hot too, 17 to 20% off the kit's value there. Temperature's effect on the junction is left out at every corner. `make junction-corners` stands in: it writes the conveyors' netlists with the ss and ff values and reruns the locked rows' benches at ss_cold and ff_hot through `signoff sim` (no mismatch). Its run on 2026-12-24 against the `signoff run` of the same day, with the tt value:

| row | ss_cold, tt junctions | ss_cold, ss junctions | ff_hot, tt junctions | ff_hot, ff junctions |
|---|---|---|---|---|
| f0 | 8.309 kHz | 8.303 kHz | 9.004 kHz | 9.011 kHz |
| f0_ratio | 16.204 | 16.204 | 15.739 | 15.738 |
| q | 1.943 | 1.946 | 2.079 | 2.075 |
| decay | 0.00525 | 0.00519 | 0.00692 | 0.00712 |
| thd | 0.972% | 0.976% | 0.821% | 0.818% |
| stability | 54.6 deg | 53.3 deg | 51.9 deg | 53.2 deg |

Every row stays met with the corner's own junction, and f0, f0_ratio and q move by less than 0.2%. The pockets' junctions sit on low-impedance nodes (the loop's common source and the diode nodes), so their value reaches f0 and Q only weakly. THD at ss_cold is the row with the least room, 0.976% against 1%.
