calmbandpass into a current comparator
.param vdd=1.8
.param n_code=15 q_code=2
.param i0={n_code*0.625n}
.param amplitude=0.5
.param f_signal=9k t_signal=1m
.csparam t_signal={t_signal}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/calmbandpass.spice
.include fixture.spice

xcode n0 n1 n2 n3 q0 q1 supply code_word n_code={n_code} q_code={q_code}
isignal vmid signal dc 0 ac 1 sin(0 {amplitude*i0} {f_signal} {t_signal})
.option noinit

* decision stage on the fixture's input diode: a mirror of the diode into a
* threshold source of the 40 nA bias plus 4 nA, then an inverter
ithreshold_ref tbias 0 dc 4n pwl(0 0 {t_ramp} 4n)
xptdiode tbias tbias supply supply sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpbias_copy sense pbias supply supply sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpthreshold sense tbias supply supply sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnmirror sense load 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xinvp decision sense supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn decision sense 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find f0
ac dec 200 100 100k
meas ac f0_hz max_at vm(iout)
wrdata ac.dat v(iout)

* retune the sine and let it settle for 12 periods
alterparam f_signal = $&f0_hz
reset
let t_start = t_signal + 12/f0_hz
let t_stop = t_start + 11/f0_hz
let t_max = 1/(f0_hz*500)
echo "frequency = $&f0_hz" > stimulus.txt
echo "start = $&t_start" >> stimulus.txt
echo "periods = 10" >> stimulus.txt
save v(decision) v(supply)
tran $&t_max $&t_stop 0 $&t_max
wrdata comparator_signal.dat v(decision) v(supply)

* the same with no input
setplot ac1
alterparam amplitude = 0
reset
tran $&t_max $&t_stop 0 $&t_max
wrdata comparator_quiet.dat v(decision) v(supply)
.endc
.end
