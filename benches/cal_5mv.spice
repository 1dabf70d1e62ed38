* tulvga cal_5mv: a 5 mV input offset trimmed from power-up and again after a gain change
.include "$ROOT/benches/cal_fixture.spice"

* rst_n is released {release} after the supply is valid, as in the cal bench
.param ramp=200n
.param release_at={ramp + release}
.param clock_start={release_at - 200n}

* Each search ends 650 ns after its release; {after} follows the first one.
.param after={release_at + 700n}
.param stop={after + 1700n}
.csparam release_at={release_at}
.csparam after={after}
.csparam stop={stop}

* 5 mV input offset, with a 1 mV step at the end for the gain
vd d 0 pwl(0 5m {after + 1500n} 5m {after + 1500.2n} 6m)

* rst_n is pulsed again once the user's code has been 0 for 200 ns, so the
* second search starts right after a gain change from 0 to 15.
vrst rst_n 0 pwl(0 0 {release_at} 0 {release_at + 0.2n} {vdd}
+ {after + 550n} {vdd} {after + 550.2n} 0 {after + 650n} 0 {after + 650.2n} {vdd})

* user's gain code: 0 in the first search, 15, 0 before the second search, 15
vgi0 gi0 0 pwl(0 0 {after} 0 {after + 0.2n} {vdd} {after + 350n} {vdd} {after + 350.2n} 0
+ {after + 850n} 0 {after + 850.2n} {vdd})
vgi1 gi1 0 pwl(0 0 {after} 0 {after + 0.2n} {vdd} {after + 350n} {vdd} {after + 350.2n} 0
+ {after + 850n} 0 {after + 850.2n} {vdd})
vgi2 gi2 0 pwl(0 0 {after} 0 {after + 0.2n} {vdd} {after + 350n} {vdd} {after + 350.2n} 0
+ {after + 850n} 0 {after + 850.2n} {vdd})
vgi3 gi3 0 pwl(0 0 {after} 0 {after + 0.2n} {vdd} {after + 350n} {vdd} {after + 350.2n} 0
+ {after + 850n} 0 {after + 850.2n} {vdd})

.control
save outp outn done
tran 0.5n $&stop 0 2n
let out = v(outp) - v(outn)
meas tran t_first when v(done)=0.6 rise=1
meas tran t_second when v(done)=0.6 rise=2
let first_search_ns = (t_first - release_at - 0.2e-9)*1e9
let second_release = after + 650.2e-9
let second_search_ns = (t_second - second_release)*1e9

* The gain change before the first window rings for about 200 ns.
let window_start = after + 250e-9
let window_end = after + 350e-9
meas tran first avg out from=$&window_start to=$&window_end
let window_start = after + 1400e-9
let window_end = after + 1500e-9
meas tran second avg out from=$&window_start to=$&window_end
let window_start = after + 1600e-9
meas tran stepped avg out from=$&window_start to=$&stop
let gain15 = (stepped - second)/1m
let powerup_residual_uv = 1e6*abs(first)/gain15
let regain_residual_uv = 1e6*abs(second)/gain15
print first_search_ns second_search_ns
* A search that ends after its window leaves the residuals unprinted.
if t_first < after - 25e-9 and t_second < after + 1325e-9
  print powerup_residual_uv regain_residual_uv
end
.endc
.end
