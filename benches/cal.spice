* tulvga cal: power-up trim, the trimmed offset at gain codes 0, 7 and 15, and THD after the trim
.include "$ROOT/benches/cal_fixture.spice"

* rst_n is released {release} after the supply is valid, the least time the
* trim needs (the datasheet's start-up sequence)
.param ramp=200n
.param release_at={ramp + release}

* The clock starts four periods before release. In reset the comparator is
* off, so the chain does not see it, and its edges would only slow the run.
.param clock_start={release_at - 200n}

* The search ends 650 ns after release, so the user's code moves from {after} on.
.param after={release_at + 700n}
.param stop={after + 1700n}
.csparam release_at={release_at}
.csparam after={after}
.csparam stop={stop}

vrst rst_n 0 dc 0 pwl(0 0 {release_at} 0 {release_at + 0.2n} {vdd})

* user's gain code: 0 during the search, 7 at after+300n, 15 at after+650n
vgi0 gi0 0 dc 0 pwl(0 0 {after + 300n} 0 {after + 300.2n} {vdd})
vgi1 gi1 0 dc 0 pwl(0 0 {after + 300n} 0 {after + 300.2n} {vdd})
vgi2 gi2 0 dc 0 pwl(0 0 {after + 300n} 0 {after + 300.2n} {vdd})
vgi3 gi3 0 dc 0 pwl(0 0 {after + 650n} 0 {after + 650.2n} {vdd})

* inputs at their common mode, a 1 mV step for the gain, then the 5 MHz tone
.param amplitude=1m
vd d tone dc 0 pwl(0 0 {after + 1000n} 0 {after + 1000.2n} 1m
+ {after + 1200n} 1m {after + 1200.2n} 0)
vtone tone 0 dc 0 ac 1 sin(0 {amplitude} 5e6 {after + 1200n})

.control
* input amplitude for 400 mVppd at the output, from this sample's gain at
* 5 MHz with the logic in reset (gain code 15, DAC at mid-scale)
op
ac lin 1 5e6 5e6
let gain_5mhz = mag(v(outp) - v(outn))
let amplitude_in = 0.2/gain_5mhz
set amplitude_in = $&amplitude_in
let tone_at = after + 1200e-9
alter @vtone[sin] = [ 0 $amplitude_in 5e6 $&tone_at ]

save outp outn done d0 d1 d2 d3 d4 d5 vdd
tran 0.5n $&stop 0 2n
let out = v(outp) - v(outn)
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5))/(v(vdd) + 1e-9)
meas tran t_done when v(done)=0.6 rise=1
let search_ns = (t_done - release_at - 0.2e-9)*1e9
* offset before the trim, just before a rising edge in the settle wait, where
* the comparator's last kick has decayed
let before_at = release_at + 299.5e-9
meas tran trim_code find code at=$&after
meas tran before find out at=$&before_at

* A gain change with large DAC currents rings for about 200 ns, so each
* offset window starts 250 ns after its change.
let window_start = after + 200e-9
let window_end = after + 300e-9
meas tran off0 avg out from=$&window_start to=$&window_end
let window_start = after + 550e-9
let window_end = after + 650e-9
meas tran off7 avg out from=$&window_start to=$&window_end
let window_start = after + 900e-9
let window_end = after + 1000e-9
meas tran off15 avg out from=$&window_start to=$&window_end
let window_start = after + 1100e-9
let window_end = after + 1200e-9
meas tran stepped avg out from=$&window_start to=$&window_end
let window_start = after + 1300e-9
meas tran out_max max out from=$&window_start to=$&stop
meas tran out_min min out from=$&window_start to=$&stop

let gain15 = (stepped - off15)/1m
let residual_uv = 1e6*abs(off15)/gain15
let offset_before_uv = 1e6*before/gain15
let offset_code0_mv = 1000*abs(off0)
let offset_code7_mv = 1000*abs(off7)
let gain15_db = db(gain15)
let tone_in_mv = 1000*$amplitude_in
let out_vppd_mv = 1000*(out_max - out_min)
print search_ns
* A search that ends after the first window leaves every later figure unprinted.
if t_done < after - 25e-9
  print trim_code residual_uv offset_before_uv offset_code0_mv offset_code7_mv gain15_db
  print tone_in_mv out_vppd_mv
  wrdata cal_tone.txt out
end
.endc
.end
