calmbandpass start-up from the supply ramp at N = 1
.param vdd=1.8
.param n_code=1 q_code=2
.param t_end=40m
.csparam t_end={t_end}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/calmbandpass.spice
.include fixture.spice

xcode n0 n1 n2 n3 q0 q1 supply code_word n_code={n_code} q_code={q_code}
.option noinit

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iout) v(xdut.inner) v(xdut.vq)

* run from the ramp, no input, long past the start-up
echo "stop = $&t_end" > stimulus.txt
tran 5u $&t_end 0 5u
wrdata startup.dat v(iout) v(xdut.inner) v(xdut.vq)
.endc
.end
