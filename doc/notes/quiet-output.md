# A quiet vqx level and a band-limited output copy

The filter's dynamic range was 33.0 dB at tt on the schematic (noise testbench, 5.96 nA rms of output sine against 132.7 pA rms of noise), and 32.8 to 33.6 dB over the sign-off corners on the drawn core. Its noise is spread over several blocks that partly cancel one another, so this change is made as one piece. It has three parts. Each figure below is from a scratch copy of the cells at tt on the schematic (`signoff sim` of the noise, thd and supply testbenches), unless it says otherwise.

## What is changed

| part | cell | change |
|---|---|---|
| vqx level | vref | a 20 pF MIM capacitor on vh, the gate of the vqx follower M1, and a 10 pF MIM capacitor on vq beside its 3.4 pF MOS capacitor |
| vqx sink | vref | three sink units instead of four |
| output split | cccii | the second Z output is split into its top copy (z2t) and its bottom replica (z2b), each its own pin |
| output copy | outcopy (new) | each half of conveyor 2's second Z current drives a diode with a 1.6 pF MIM capacitor on its gate, and a mirror of each diode drives `out` |

Conveyor 1 ties z1, z2t and z2b to vdd, as it tied z1 and z2 before, so its replicas keep loading its follower loop as the top cell explains.

## The vqx level

The noise map of the first circuit put 30% of the output noise in vref, most of it reaching the output through vqx and conveyor Q, and scratch runs with only one capacitor confirm where it enters. With 20 pF on vh alone, DR is 35.21 dB. With 20 pF on vq alone it is 34.79 dB, and with both 35.23 dB (each on top of the output copy below). Node vh is the gate of the vqx follower and draws no current, so the capacitor filters the noise of the stack sources, XD3 and the vq diodes with the conductance of XD3 at 3 I0, a pole near 2 kHz at N = 15. That pole scales with I0, so it stays a factor of about 4 below f0 at every code. At f0 the stack's noise on vh falls by about 12 dB. The 10 pF on vq takes a further 0.1 dB from XD3's noise that reaches conveyor 2 through vq.

The stack current of 3 I0 charges both capacitors from a supply ramp. At N = 15 that takes about 1.5 ms, and the start-up row reads 0.13 mV (inner against vq after 4 ms at tt). At N = 1 the stack carries only 1.9 nA, and a scratch transient of the whole filter took 18 ms at tt to settle against 9.4 ms without the capacitors, 20 ms at ss_cold. When the code falls from 15 to 1, vh settles in 4.5 ms (1.05 ms without the capacitors), while `out` settles in 3.1 ms, no slower than before. A pseudo-resistor filter would have had a pole far below f0 but a settling time set by leakage, which was the fault of the fourth recorded attempt.

The follower's own noise is not filtered, because vqx must stay a low impedance for conveyor Q's X current. M1 carries 2 I0 and is now the largest single source in vref.

## The band-limited output copy

Conveyor 2's X stage makes a noise voltage that its X terminal turns into a current through Rx2. Above f0, C1 holds `in` still, so that current is white and conveyor 2's Z copy carries it straight to `out`. In the noise map it is 59% of conveyor 2's share, and 30% of the output power lies above 20 kHz.

The output copy low-passes each half of the class-AB Z current before it reaches `out`. The top copy of conveyor 2 (a pfet, sourcing I_top) drives an nfet diode XDN, and the bottom replica (an nfet, sinking I_bot) drives a pfet diode XDP. A MIM capacitor on each diode's gate gives each half a pole of I_X / (n UT C), about 25 kHz at N = 15, and it scales with I0, so it tracks f0 at every code and, through UT, over temperature. Mirrors of the two diodes drive `out`, the nfet one sinking and the pfet one sourcing, so `out` carries LP(I_bot) - LP(I_top). The output is therefore conveyor 2's X current inverted and low-passed. The comparator sees the same magnitude, and the inversion is given in the datasheet.

Each half's pole follows its own instantaneous current, so each half is low-passed with a little distortion. The two halves are the same waveform half a period apart, so the even part cancels at `out` as far as the nfet and pfet halves match, and the odd part adds. The capacitor sets the trade: 1.5 pF gave DR 33.59 dB and THD 0.79%, 2 pF 33.78 dB and 0.86%, 3 pF 33.95 dB and 0.97%, against 33.04 dB and 0.81% without the copy (all without the vqx changes). The copy adds noise of its own rather than replacing that of conveyor 2's Z copy. Its four devices hold 13% of the output noise power at tt, the nfet mirror alone 7.5% (most of it above 20 kHz, because the mirror's own noise reaches `out` unfiltered), and conveyor 2's split replica and top copy, which still carry the second Z current into the copy, add another 3.8% in band. Net of its own noise, the copy buys about 0.8 dB of dynamic range for 28.5 nA of supply current (device-by-device .noise of the drawn core at tt, N = 15, Q code 2). Long devices (L = 6 um) keep its flicker noise down.

## Where the current comes from

The copy costs 2 I_X (28.6 nA at N = 15 and tt), because each half now flows in its own branch and the mirrors carry a third. Each vqx sink unit carries about 1.6 I0, so one unit less saves 15 nA. The shunt pfet then carries 2.9 I0, and the output impedance that conveyor Q sees at vqx rises from about 5.5% to 8% of its Rx at f0 (vref testbench, 7.6 to 8.7% over the corners, 10% at most). Conveyor 1's unused Z copies were not taken out, because they hold the phase margin of its follower loop.

## Budgets at the corners

Scratch runs of the whole change (schematic, N = 15, Q code 2; supply at Q code 3):

| corner | DR | THD | second, third harmonic | supply current |
|---|---|---|---|---|
| tt | 35.32 dB | 0.70% | 0.23%, 0.66% | 0.398 uA |
| ss_cold | 35.78 dB | 0.78% | 0.28%, 0.73% | 0.391 uA |
| ff_hot | 34.84 dB | 0.89% | 0.70%, 0.55% | 0.404 uA |

At tt the output noise is 96.8 pA rms, of which conveyor 2 holds about 32%, vref 20% (the vqx follower M1 alone 11.5%), conveyor Q 19%, the output copy 15% and conveyor 1 12%. The worst corner for DR is ff_hot, and for THD too, where the second harmonic is 0.70% against 0.23% at tt. The vqx offset is not its cause, because trimming the offset to zero in a scratch run raised it. The change leaves every corner short of 37 dB, ff_hot by 2.2 dB.

## Known faults of the change

Both faults below were mended later, the replica's offset by a cascode and the gain by the output mirrors' 9/8 ratio (the note on the standing current at the output).

The split bottom replica XMR2 of conveyor 2 has its drain on the pfet diode of the output copy, 0.65 to 1.17 V, far from x, where M4's drain sits. With no cascode it passes 8 to 13% more current than M4 (19% at N = 1, ff_hot), which puts a DC offset of 1.1 nA at tt and 2.2 nA at ff_hot on `out` (2.7 nA with `out` at 0.3 V), and lets the gain at f0 move by 9% with the supply at ss. A cascode on XMR2 with its gate on b cuts the offset to 0.35 nA but takes THD at ss_cold to 0.90%, so the mend still has to be designed.

The nfet half of the output copy has its pole at 26 to 30 kHz and the pfet half at 20.5 to 21.6 kHz, so the even distortion cancels only in part. Without the copy, the sink unit that was taken out would have raised THD to 1.07% at tt, so the THD row now depends on the copy.

Two scratch variants failed and were dropped. Halving conveyor 2's second Z copies and mirroring them out at twice the gain (to save 13 nA) raised the second harmonic to 1.74%, because the half-width replica no longer matched M4. A stack of 2 I0 with 30 pF on both levels did not start up within the 4 ms of the supply testbench (inner 367 mV from vq).

The figures in this section are from scratch runs on the schematic, not from the project's testbenches.
