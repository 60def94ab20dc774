calmbandpass switch-on and code changes with no input
.param vdd=1.8
.param q_code=2
.param n_first=0 n_second=15 n_third=1
.param t_second=3m t_third=6m t_end=12m
.csparam t_second={t_second}
.csparam t_third={t_third}
.csparam t_end={t_end}
.csparam n_second={n_second}
.csparam n_third={n_third}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/calmbandpass.spice
.include fixture.spice

xcode n0 n1 n2 n3 q0 q1 supply code_sequence n_first={n_first} q_first={q_code}
+ t_second={t_second} n_second={n_second} q_second={q_code}
+ t_third={t_third} n_third={n_third} q_third={q_code}
.option noinit

* Gear integration, because a trapezoidal step cut short at a code edge rang on
* the output by 7 nA, past the comparator threshold, one sample before the edge.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iout) i(vdd_sense) v(xdut.inner) v(xdut.vq)

* run off, then N = 15, then N = 1
echo "on15_change = $&t_second" > stimulus.txt
echo "on15_code = $&n_second" >> stimulus.txt
echo "down_change = $&t_third" >> stimulus.txt
echo "down_code = $&n_third" >> stimulus.txt
echo "down_stop = $&t_end" >> stimulus.txt
tran 1u $&t_end 0 1u
wrdata switch_on.dat v(iout) i(vdd_sense) v(xdut.inner) v(xdut.vq)

* Run off, then N = 1, then N = 15. The bias line slews at I0, so N = 1
* takes several ms to start and gets a long second phase.
alterparam n_second=1
alterparam n_third=15
alterparam t_third=15m
alterparam t_end=18m
reset
echo "on1_change = 3e-3" >> stimulus.txt
echo "on1_code = 1" >> stimulus.txt
echo "up_change = 15e-3" >> stimulus.txt
echo "up_code = 15" >> stimulus.txt
echo "up_stop = 18e-3" >> stimulus.txt
tran 1u 18m 0 1u
wrdata code_up.dat v(iout) i(vdd_sense) v(xdut.inner) v(xdut.vq)

* Run off for 1.5 s, then N = 15. At N = 0 the bias line drifts down for
* about 0.7 s, which sets both the idle current and the state the filter
* starts from. Steps may reach 1 ms, and the code edges shrink them again.
alterparam n_first=0
alterparam n_second=15
alterparam n_third=15
alterparam t_second=1.5
alterparam t_third=2
reset
echo "late_change = 1.5" >> stimulus.txt
echo "late_code = 15" >> stimulus.txt
echo "late_stop = 1.505" >> stimulus.txt
tran 10u 1.505 0 1m
wrdata late_on.dat v(iout) i(vdd_sense) v(xdut.inner) v(xdut.vq)
.endc
.end
