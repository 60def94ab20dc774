* calmbandpass bench fixture

.param t_ramp=50u

* bench supply and device supply sense
vsupply supply 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vdd_sense supply vdd_dut 0

* reference current
iref_source supply iref dc 10n pwl(0 0 {t_ramp} 10n)

* mid-rail level
rmid_top supply vmid 4meg
rmid_bottom vmid 0 4meg
cmid vmid 0 100p

* sensor
rsensor in vmid 10g
csensor in vmid 1p
vsignal_sense signal in 0

* device under test
xdut vdd_dut 0 iref in out n0 n1 n2 n3 q0 q1 calmbandpass

* comparator input: diode-connected nfet fed by a mirrored pfet source
vout_sense out load 0
hout iout 0 vout_sense 1
iload_ref pbias 0 dc 40n pwl(0 0 {t_ramp} 40n)
xpdiode pbias pbias supply supply sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpsource load pbias supply supply sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xndiode load load load_return load_return sky130_fd_pr__nfet_01v8 w=0.5 l=5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* The diode's source returns through a source of its own, so a testbench can move the input
* level that `out` sees across its range.
vload_return load_return 0 0

* code pins: logic levels riding the bench supply, 2 us edges, 10 kOhm drive
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

.subckt code_pin pin supply first=0 second=0 third=0 t_second=1 t_third=2
vlevel level 0 pwl(0 {first} {t_second} {first} {t_second+2u} {second} {t_third} {second} {t_third+2u} {third})
bdrive drive 0 v = v(supply) * v(level)
rdrive drive pin 10k
.ends code_pin

.subckt code_sequence n0 n1 n2 n3 q0 q1 supply n_first=15 q_first=2
+ t_second=1 n_second=15 q_second=2 t_third=2 n_third=15 q_third=2
xn0 n0 supply code_pin first={bit(n_first, 1)} second={bit(n_second, 1)} third={bit(n_third, 1)}
+ t_second={t_second} t_third={t_third}
xn1 n1 supply code_pin first={bit(n_first, 2)} second={bit(n_second, 2)} third={bit(n_third, 2)}
+ t_second={t_second} t_third={t_third}
xn2 n2 supply code_pin first={bit(n_first, 4)} second={bit(n_second, 4)} third={bit(n_third, 4)}
+ t_second={t_second} t_third={t_third}
xn3 n3 supply code_pin first={bit(n_first, 8)} second={bit(n_second, 8)} third={bit(n_third, 8)}
+ t_second={t_second} t_third={t_third}
xq0 q0 supply code_pin first={bit(q_first, 1)} second={bit(q_second, 1)} third={bit(q_third, 1)}
+ t_second={t_second} t_third={t_third}
xq1 q1 supply code_pin first={bit(q_first, 2)} second={bit(q_second, 2)} third={bit(q_third, 2)}
+ t_second={t_second} t_third={t_third}
.ends code_sequence

.subckt code_word n0 n1 n2 n3 q0 q1 supply n_code=15 q_code=2
xword n0 n1 n2 n3 q0 q1 supply code_sequence n_first={n_code} q_first={q_code}
+ n_second={n_code} q_second={q_code} n_third={n_code} q_third={q_code}
.ends code_word
