* tulvga cal: offset search from power-up at gain code 0, then the trim at codes 15, 0 and 7
.include "$ROOT/benches/cal_fixture.spice"
.param ramp=200n

* inputs at their common mode, with a 1 mV step for the gain
vd d 0 pwl(0 0 4000n 0 4001n 1m)

* Reset is released 0.4 ns after a rising clock edge, the worst phase for the
* search time, because the synchroniser then waits almost a whole period.
vrst rst_n 0 pwl(0 0 300.4n 0 300.6n {vdd})

* The user's gain code is 0 during the search, then 7, then 15.
vgi0 gi0 0 pwl(0 0 2700n 0 2700.2n {vdd})
vgi1 gi1 0 pwl(0 0 2700n 0 2700.2n {vdd})
vgi2 gi2 0 pwl(0 0 2700n 0 2700.2n {vdd})
vgi3 gi3 0 pwl(0 0 3200n 0 3200.2n {vdd})

.control
tran 0.2n 4300n
let out = v(outp) - v(outn)
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5))/(v(vdd) + 1e-9)
meas tran t_done when v(done)=0.6 rise=1
let search_ns = (t_done - 300.6e-9)*1e9
meas tran trim_code find code at=2600n

* output offset before the trim (mid-scale code, gain 15, settled from power-up) and after it
meas tran before find out at=1750n
meas tran off0 avg out from=2400n to=2650n
meas tran off7 avg out from=2950n to=3150n
meas tran off15 avg out from=3700n to=3990n
meas tran stepped avg out from=4150n to=4290n
let gain15 = (stepped - off15)/1m
let residual_uv = 1e6*abs(off15)/gain15
let offset_before_uv = 1e6*before/gain15
let offset_code0_mv = 1000*abs(off0)
let offset_code7_mv = 1000*abs(off7)
let gain15_db = db(gain15)
print search_ns trim_code residual_uv offset_before_uv offset_code0_mv offset_code7_mv gain15_db
.endc
.end
