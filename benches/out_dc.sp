calmbandpass standing current at the output
.param vdd=1.8
.param n_code=15 q_code=2
.param i0={n_code*0.625n}
.csparam i0={i0}

* The levels settle with I0, about 18 ms at N = 1, so the run scales as 1/N.
.param t_stop={6m + 24m/n_code}
.csparam t_stop={t_stop}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/calmbandpass.spice
.include fixture.spice

xcode n0 n1 n2 n3 q0 q1 supply code_word n_code={n_code} q_code={q_code}
isignal vmid signal dc 0 ac 1
.option noinit method=gear

.control
set num_threads=1
save v(iout)

* take the output for 0.5 I0 at f0 from the peak gain
ac dec 200 100 100k
meas ac gain_peak max vm(iout)
let amplitude = 0.5*$&i0*gain_peak

* run from the supply ramp with no input and average the last two milliseconds
tran 10u $&t_stop 0 10u
let t_mid = $&t_stop - 1m
let t_early = $&t_stop - 2m
meas tran dc_early avg v(iout) from=$&t_early to=$&t_mid
meas tran dc_late avg v(iout) from=$&t_mid to=$&t_stop

* report the level and how far it still moved over the last millisecond
let out_dc_na = dc_late*1e9
let out_dc_pct = 100*abs(dc_late)/ac1.amplitude
let out_drift_pct = 100*abs(dc_late - dc_early)/ac1.amplitude
let amplitude_na = ac1.amplitude*1e9
print out_dc_na out_dc_pct out_drift_pct amplitude_na
.endc
.end
