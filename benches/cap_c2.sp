cap_c2 capacitance at 10 kHz
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cap_c2.spice

* top driven, bottom on ground through an ammeter
vsupply vdd 0 {vdd}
vtop top 0 dc 0.5 ac 1
xdut top bottom cap_c2
vbottom bottom 0 0

.control
set num_threads=1
ac lin 1 10k 10k
let c_pf = 1e12*imag(i(vbottom))/(2*pi*10e3)
print c_pf
.endc
.end
