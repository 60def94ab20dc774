# Step tail at Q code 3

The step testbench reports a decay ratio of 0.0062 at tt (`signoff sim signoff/calmbandpass.toml step --corner tt`), about 40 times what a clean second-order ring of Q 3.58 leaves after ten periods. The ring itself is clean. A least-squares fit of the output over each period after the step, to a mean plus a sine at f0, gives an amplitude that falls by 0.41 per period from the first period to the fifteenth, which is exp(-pi/Q) for Q = 3.58. What the envelope measure sees after period 10 is the mean, which settles within eight periods to -3.94 pA for the 0.94 nA step and then stays there.

That level is the filter's DC transmission, not a slow mode. An AC run of the same deck down to 0.1 Hz gives |H| = 4.1e-3 (-47.7 dB, inverted) from 0.1 Hz to 1 Hz, and 4.1e-3 times the step is the -3.94 pA seen. An ideal bandpass passes no DC. Here the second integrator node (`inner`, C2) sees the output conductance of conveyor 2's uncascoded bottom replica MR1, 2.6 to 2.9 nS, against a conveyor transconductance 1/Rx of about 0.7 uS at N = 15. A 3 nS resistor from `inner` to vq, added in a scratch copy, doubled the DC transmission to 8.5e-3. The same resistor at `in` or `out` changed nothing.

The tail costs nothing in use. A DC input current, such as a sensor's leakage, reaches the output at -48 dB. The decay row holds with a margin of 80 at tt. The replica stays uncascoded for the headroom reasons in the Z mirror note.
