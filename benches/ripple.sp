calmbandpass supply ripple at the output
.param vdd=1.8
.param n_code=15 q_code=2
.param i0={n_code*0.625n}
.csparam i0={i0}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/calmbandpass.spice
.include fixture.spice

xcode n0 n1 n2 n3 q0 q1 supply code_word n_code={n_code} q_code={q_code}
isignal vmid signal dc 0 ac 1

.control
set num_threads=1

* find f0 and the output for 0.5 I0 there
ac dec 200 100 100k
meas ac f0_hz max_at vm(iout)
meas ac gain_f0 max vm(iout)
let signal_out = 0.5*$&i0*gain_f0

* 10 mV on the supply with no input, at f0 and at 1 kHz
alter isignal acmag = 0
alter vsupply acmag = 0.01
ac lin 1 $&f0_hz $&f0_hz
let ripple_f0 = mag(v(iout))
ac lin 1 1k 1k
let ripple_1k = mag(v(iout))
let reject_f0_db = 20*log10(ac1.signal_out/ac2.ripple_f0)
let reject_1k_db = 20*log10(ac1.signal_out/ripple_1k)
print reject_f0_db reject_1k_db
.endc
.end
