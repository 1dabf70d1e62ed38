* tulvga cal_5mv: a 5 mV input offset trimmed from power-up and again after a gain change
.include "$ROOT/benches/cal_fixture.spice"
.param ramp=200n

* 5 mV input offset, with a 1 mV step at the end for the gain
vd d 0 pwl(0 5m 5500n 5m 5501n 6m)

* Reset is released after the ramp, and pulsed again at 3.1 us once the
* user's code has been 0 for 0.5 us, so the search starts right after a
* gain change from 0 to 15.
vrst rst_n 0 pwl(0 0 300n 0 300.2n {vdd} 3100n {vdd} 3100.2n 0 3200n 0 3200.2n {vdd})

* user's gain code: 0 in the first search, 15, 0 before the second search, 15
vgi0 gi0 0 pwl(0 0 2200n 0 2200.2n {vdd} 2600n {vdd} 2600.2n 0 4000n 0 4000.2n {vdd})
vgi1 gi1 0 pwl(0 0 2200n 0 2200.2n {vdd} 2600n {vdd} 2600.2n 0 4000n 0 4000.2n {vdd})
vgi2 gi2 0 pwl(0 0 2200n 0 2200.2n {vdd} 2600n {vdd} 2600.2n 0 4000n 0 4000.2n {vdd})
vgi3 gi3 0 pwl(0 0 2200n 0 2200.2n {vdd} 2600n {vdd} 2600.2n 0 4000n 0 4000.2n {vdd})

.control
tran 0.2n 5800n
let out = v(outp) - v(outn)
meas tran t_first when v(done)=0.6 rise=1
meas tran t_second when v(done)=0.6 rise=2
let first_search_ns = (t_first - 300.2e-9)*1e9
let second_search_ns = (t_second - 3200.2e-9)*1e9
meas tran first avg out from=2400n to=2590n
meas tran second avg out from=5200n to=5490n
meas tran stepped avg out from=5650n to=5790n
let gain15 = (stepped - second)/1m
let powerup_residual_uv = 1e6*abs(first)/gain15
let regain_residual_uv = 1e6*abs(second)/gain15
print first_search_ns second_search_ns powerup_residual_uv regain_residual_uv
.endc
.end
