calmbandpass overload recovery
.param vdd=1.8
.param n_code=15 q_code=2
.param i0={n_code*0.625n}
.param f_signal=9k overload_periods=18 t_overload=500u
.param overload_level=10
.param t_release={t_overload + overload_periods/f_signal}
.csparam t_overload={t_overload}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/calmbandpass.spice
.include fixture.spice

xcode n0 n1 n2 n3 q0 q1 supply code_word n_code={n_code} q_code={q_code}
isignal vmid signal dc 0 ac 1

* Switch the amplitude from overload_level x I0 to 0.1 I0 at a zero crossing.
boverload vmid signal i = time < t_overload ? 0 : (time < t_release ? {overload_level} : 0.1) * i0 * sin(2*pi*f_signal*(time - t_overload))
.option noinit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find f0
ac dec 200 100 100k
meas ac f0_hz max_at vm(iout)
wrdata ac.dat v(iout)

* overload for 2 ms in whole periods, then run 3 ms at 0.1 I0
let periods = floor(2m*f0_hz + 0.5)
alterparam f_signal = $&f0_hz
alterparam overload_periods = $&periods
reset
let t_release = t_overload + periods/f0_hz
let t_stop = t_release + 3m
let t_max = 1/(f0_hz*200)
echo "frequency = $&f0_hz" > stimulus.txt
echo "release = $&t_release" >> stimulus.txt
save v(iout) i(vsignal_sense)
tran $&t_max $&t_stop 0 $&t_max
wrdata overload.dat v(iout) i(vsignal_sense)
.endc
.end
