calmbandpass noise budget
.param vdd=1.8
.param n_code=15 q_code=2
.param i0={n_code*0.625n}
.csparam n_code={n_code} q_code={q_code}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/calmbandpass.spice
.include fixture.spice

xcode n0 n1 n2 n3 q0 q1 supply code_word n_code={n_code} q_code={q_code}
isignal vmid signal dc 0 ac 1
.option noinit

* Keep the sparse solver, because .noise does not run under KLU.
.option sparse

.control
set num_threads=1
set filetype=ascii

* The summary argument of 1 keeps each device's output noise density, and each part of it, in noise1.
noise v(iout) isignal dec 100 100 100k 1

* write every density, read through 1 V/A, and the codes
setplot noise1
write noise_budget.raw
echo "n_code = $&n_code" > codes.txt
echo "q_code = $&q_code" >> codes.txt
.endc
.end
