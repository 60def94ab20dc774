# Test inputs

`tian_loop_v.dat` and `tian_loop_i.dat` are generated: ngspice writes them when you run `ngspice -b tian_loop.sp` in this folder. The deck is an ideal two-pole loop with a Tian probe, whose loop gain is known in closed form, and the probe tests in `tests/test_loop.py` read both files.

`budget_run.txt`, `budget_cells.spice` and `budget_codes.txt` were written for these tests: a small noise plot in ngspice's ascii raw format with piecewise-linear densities whose integrals are exact, the netlist that groups its devices, and the codes of the run. `tests/test_budget.py` reads them.

`startup/` holds a short start-up transient written for the test (`startup.dat`, in the layout that wrdata writes) and its stimulus file, in which the output settles after inner does. `tests/test_benches.py` reads it.
