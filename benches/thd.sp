calmbandpass output distortion
.param vdd=1.8
.param n_code=15 q_code=2
.param i0={n_code*0.625n}
.param f_signal=9k t_signal=1m
* out_level holds `out` at that many volts, out_headroom at that many volts below vdd;
* at 0 the comparator input stays where the fixture's diode puts it
.param out_level=0 out_headroom=0
.csparam t_signal={t_signal}
.csparam out_level={out_level}
.csparam out_headroom={out_headroom}
.csparam supply_level={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/calmbandpass.spice
.include fixture.spice

xcode n0 n1 n2 n3 q0 q1 supply code_word n_code={n_code} q_code={q_code}
isignal vmid signal dc 0 ac 1 sin(0 {0.5*i0} {f_signal} {t_signal})
.option noinit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* move the diode's return until out sits at the requested level
let target = 0
if out_level > 0
  let target = out_level
end
if out_headroom > 0
  let target = supply_level - out_headroom
end
let shift = 0
if target > 0
  let step = 0
  while step < 3
    op
    let shift = const.shift + const.target - v(out)
    alter vload_return dc = $&shift
    destroy all
    let step = step + 1
  end
end
echo "target = $&target" > stimulus.txt

* find f0 on the sweep's grid, then on a fine grid around it
ac dec 200 100 100k
meas ac f_grid max_at vm(iout)
wrdata ac.dat v(iout)
let f_low = 0.99*f_grid
let f_high = 1.01*f_grid
ac lin 401 $&f_low $&f_high
meas ac f0_hz max_at vm(iout)

* retune the sine and let it settle for 12 periods
alterparam f_signal = $&f0_hz
reset
alter vload_return dc = $&const.shift
let t_start = t_signal + 12/f0_hz
let t_stop = t_start + 11/f0_hz
let t_max = 1/(f0_hz*500)
echo "frequency = $&f0_hz" >> stimulus.txt
echo "start = $&t_start" >> stimulus.txt
echo "periods = 10" >> stimulus.txt
save v(iout) v(out)
tran $&t_max $&t_stop 0 $&t_max
wrdata thd.dat v(iout) v(out)
.endc
.end
