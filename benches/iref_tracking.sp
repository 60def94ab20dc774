calmbandpass centre frequency against the reference current
.param vdd=1.8
.param n_code=15 q_code=2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/calmbandpass.spice
.include fixture.spice

xcode n0 n1 n2 n3 q0 q1 supply code_word n_code={n_code} q_code={q_code}
isignal vmid signal dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iout)

* sweep at 5, 10 and 15 nA of iref
alter iref_source dc = 5n
ac dec 200 100 100k
wrdata ac_iref_5.dat v(iout)

alter iref_source dc = 10n
ac dec 200 100 100k
wrdata ac_iref_10.dat v(iout)

alter iref_source dc = 15n
ac dec 200 100 100k
wrdata ac_iref_15.dat v(iout)
.endc
.end
