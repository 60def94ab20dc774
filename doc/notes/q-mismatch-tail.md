# Q in the tail of the mismatch spread

A second draw of 300 mismatch samples (`make crossings`, seed 2, drawn core, cells of commit 08105fe, run on 2026-12-25) puts one part at Q = 2.90 at ss at 1.98 V and 0 C, and another at 1.57 at ss_cold, against 1.6 to 2.6. The first draw of 100 samples a corner holds at every corner.

The cause is the filter's Q = 1/(2 - GQ/G - phi), which turns the mismatch of conveyor Q's conductance against conveyors 1 and 2's into about three times as much spread in Q. Half of that spread comes from devices whose source is d (M4, MD2 and the bottom replicas). Their area is what would narrow it. The same area loads d, the second pole of each follower loop, which has 1.9 degrees of margin at ff_hot.

No fix was kept. Larger devices on d cost the phase margin row, the CF that restores it takes THD at ss_cold over 1%, and larger M3 and MD1 in conveyors 1 and 2 move rx_tuning past 16.5. The row is listed as unmet in `signoff/pending`, and the three attempts and their figures are in `doc/attempts/q_mismatch.md`.
