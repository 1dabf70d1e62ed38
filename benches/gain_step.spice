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
dc vd -20m 20m 0.1m
let out = v(outp) - v(outn)
meas dc null_input when out=0
alter vd dc = $&null_input

* 0.2 ns edges on the gain pins at 300 ns (15 to 0) and 700 ns (0 to 15)
alter @vg0[pwl] = [ 0 $high 300e-9 $high 300.2e-9 0 700e-9 0 700.2e-9 $high ]
alter @vg1[pwl] = [ 0 $high 300e-9 $high 300.2e-9 0 700e-9 0 700.2e-9 $high ]
alter @vg2[pwl] = [ 0 $high 300e-9 $high 300.2e-9 0 700e-9 0 700.2e-9 $high ]
alter @vg3[pwl] = [ 0 $high 300e-9 $high 300.2e-9 0 700e-9 0 700.2e-9 $high ]
tran 0.1n 1100n
let out = v(outp) - v(outn)
wrdata gain_step.txt out
.endc
.end
