* tulvga gain_step: gain code 15 to 0 and back with the trim at code 47 nulled against an input offset
.include "$ROOT/benches/chain_fixture.spice"

vd d 0 dc 0
vclk clk 0 {vdd}
ven en 0 0

.control
op
let supply = v(vdd)
set high = $&supply

* trim code 47, then the input that nulls it at gain code 15
alter vd0 dc = $high
alter vd1 dc = $high
alter vd2 dc = $high
alter vd3 dc = $high
alter vd4 dc = 0
alter vd5 dc = $high
dc vd -20m 20m 1m
let out = v(outp) - v(outn)
meas dc null_input when out=0
alter vd dc = $&null_input

* 0.2 ns edges on the gain pins at 50 ns (15 to 0) and 350 ns (0 to 15).
* The output rings for about 250 ns, and the last 40 ns before each next
* edge give the final value.
alter @vg0[pwl] = [ 0 $high 50e-9 $high 50.2e-9 0 350e-9 0 350.2e-9 $high ]
alter @vg1[pwl] = [ 0 $high 50e-9 $high 50.2e-9 0 350e-9 0 350.2e-9 $high ]
alter @vg2[pwl] = [ 0 $high 50e-9 $high 50.2e-9 0 350e-9 0 350.2e-9 $high ]
alter @vg3[pwl] = [ 0 $high 50e-9 $high 50.2e-9 0 350e-9 0 350.2e-9 $high ]
save outp outn
tran 0.25n 650n 0 0.25n
let out = v(outp) - v(outn)
wrdata gain_step.txt out
.endc
.end
