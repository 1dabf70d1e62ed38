* tulvga startup: time from a valid supply until the chain in reset is settled for the trim
.include "$ROOT/benches/cal_fixture.spice"

* rst_n held low, so the gain is 15 and the DAC at mid-scale
.param ramp=200n
.param release_at=10u
.param clock_start=0
.param stop=4u
.csparam ramp={ramp}
.csparam stop={stop}
vrst rst_n 0 0
vd d 0 0
vgi0 gi0 0 0
vgi1 gi1 0 0
vgi2 gi2 0 0
vgi3 gi3 0 0

.control
save outp outn vdd
tran 0.5n $&stop 0 1n
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
let final_from = stop - 300e-9
meas tran out_final avg out from=$&final_from to=$&stop
meas tran common_final avg common from=$&final_from to=$&stop
let out_error = abs(out - out_final)
let common_error = abs(common - common_final)

* last time each leaves its tolerance, from the end of the ramp
meas tran out_last when out_error=100e-6 fall=last
meas tran common_last when common_error=10e-3 fall=last
let out_settle_ns = (out_last - ramp)*1e9
let common_settle_ns = (common_last - ramp)*1e9
let out_final_mv = 1000*out_final
let common_final_mv = 1000*common_final
let settle = vector(2)
let settle[0] = out_settle_ns
let settle[1] = common_settle_ns
let settle_ns = maximum(settle)
print out_final_mv common_final_mv out_settle_ns common_settle_ns settle_ns
.endc
.end
