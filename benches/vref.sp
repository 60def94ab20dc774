internal level, buffer offset and impedance
.param vdd=1.8
.param n_code=15
.param f_probe={9k*n_code/15}
.csparam f_probe={f_probe}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/idac.spice
.include ../cells/bias.spice
.include ../cells/vref.spice
.include ../cells/cccii_q.spice

* supply, reference and codes, Q code 3
vsupply vdd 0 {vdd}
iref_source vdd iref 10n
vn0 n0 0 {vdd*(n_code-2*floor(n_code/2))}
vn1 n1 0 {vdd*(floor(n_code/2)-2*floor(n_code/4))}
vn2 n2 0 {vdd*(floor(n_code/4)-2*floor(n_code/8))}
vn3 n3 0 {vdd*floor(n_code/8)}
vq0 q0 0 {vdd}
vq1 q1 0 {vdd}

* bias chain, vqx loaded by conveyor Q as in the filter
xdac iref n0 n1 n2 n3 bp vdd 0 idac
xbias bp cp vdd 0 bias
xref vq vqx bp cp vdd 0 vref
eycopy ycopy 0 vq 0 1
xload ycopy vqx ycopy q0 q1 bp cp vdd 0 cccii_q
iprobe 0 vqx dc 0 ac 1

* a second conveyor Q driven from an ideal copy of vq gives RxQ
vdrive ycopy xdrive dc 0 ac 1
xref_q ycopy xdrive ycopy q0 q1 bp cp vdd 0 cccii_q

.control
set num_threads=1

* DC offset of the buffer
op
let offset_mv = 1000*(v(vqx)-v(vq))
print offset_mv

* impedance at the nominal f0, against RxQ, one source at a time
* The frequency comes through .csparam, because braces are not evaluated in .control.
alter vdrive acmag=0
ac lin 1 $&f_probe $&f_probe
let f_run = real(frequency)
if f_run < 1
  echo "vref: AC ran at 0 Hz"
  quit 1
end
let z_vqx = mag(v(vqx))
alter vdrive acmag=1
alter iprobe acmag=0
ac lin 1 $&f_probe $&f_probe
let rxq = mag(1/i(vdrive))
let z_kohm = ac1.z_vqx/1000
let theta_pct = 100*ac1.z_vqx/rxq
print z_kohm theta_pct
.endc
.end
