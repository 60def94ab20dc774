# Pocket well capacitance

The kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` gives the expected junction capacitance only with its area in um2. With that area its series resistance scales to a few picoohms, and ngspice 45 then accepts operating points that lose nanoamps at the diode's node: a diode stack fed by 2 nA settled at 0.7 mV instead of 0.36 V in a scratch ngspice deck of one diode-connected nfet and the well diode. The stacks of vref collapsed to ground the same way.

Each pocket therefore carries its well-to-deep-n-well capacitance as an estimate capacitor to vdd, from the estimated drawn area at about 0.26 fF/um2 and 0.3 fF/um of perimeter at 1.2 V of reverse bias. The conveyors are now drawn, and these estimates are gone: their extracted netlists carry each drawn pocket's junction at the kit's pw2dn value instead, as the note on pocket junctions tells.
