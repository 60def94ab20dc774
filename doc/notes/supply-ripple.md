# Supply ripple

The ripple testbench puts 10 mV on the supply at f0 and at 1 kHz with no input, and compares the output tone with the output for 0.5 I0 at f0 (N = 15, Q code 2). On the schematic it gives:

| corner | at f0 | at 1 kHz |
|---|---|---|
| tt | 26.1 dB | 71.9 dB |
| ss_cold | 26.0 dB | 71.4 dB |
| ff_hot | 26.1 dB | 72.3 dB |

Run: `signoff sim signoff/blocks.toml ripple --corner C --samples 0`, schematic with the bias lines' estimated wiring capacitance.

The path at f0 runs through the bias line bp. The bias diode that sets bp has an impedance of about 3.6 MOhm at N = 15, and every capacitance from bp to vss (the 50 fF wiring estimate, the drain junctions of the DAC's output) divides the ripple, so vdd - bp carries about 1.4% of it at f0 (0.14 mV for 10 mV in a scratch AC run at tt). That moves the current of every pfet source in the conveyors and the vref cell by about 0.4%. Scratch runs at ff_hot with 1 F from a node to its rail, which holds that node ideal at AC and leaves the operating point alone, gave:

| node held | at f0 | at 1 kHz |
|---|---|---|
| none | 26.2 dB | 72.3 dB |
| bp to vdd | 34.9 dB | 76.5 dB |
| cp to vdd | 27.9 dB | 72.9 dB |
| bp and cp to vdd | 37.3 dB | 74.6 dB |
| vq and vqx to vss | 31.8 dB | 60.8 dB |
| bp's 50 fF estimate to vss removed | 30.2 dB | 75.7 dB |
| bp's decoupling gate four times larger | 26.9 dB | 72.5 dB |

No cheap mend was found. A larger decoupling gate buys under a decibel, because the gate capacitance of the sources already dominates bp. The drawn bias line should run over n-well or under a vdd shield, so that its wiring capacitance goes to vdd and not to vss. A low-impedance buffer for bp would cost supply current that the noise work needs.
