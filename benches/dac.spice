* tulvga dac: input-referred null of the offset DAC at codes 0 and 63, mid-scale step and bias pin
.include "$ROOT/benches/chain_fixture.spice"

vd d 0 dc 0
vclk clk 0 {vdd}
ven en 0 0

.control
* DAC at mid-scale (code 32)
op
let supply = v(vdd)
set high = $&supply
let ib_headroom_v = v(vdd) - v(ib_dac)
print ib_headroom_v
let out = v(outp) - v(outn)
set out32 = $&out

* mid-scale step at gain code 15, positive when code 32 pulls outp lower
alter vd0 dc = $high
alter vd1 dc = $high
alter vd2 dc = $high
alter vd3 dc = $high
alter vd4 dc = $high
alter vd5 dc = 0
op
let mid_step_mv = 1000*((v(outp) - v(outn)) - $out32)
print mid_step_mv

* null sweeps
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
dc vd -60m 60m 1m
wrdata null_code0.txt v(outp)-v(outn)
alter vd0 dc = $high
alter vd1 dc = $high
alter vd2 dc = $high
alter vd3 dc = $high
alter vd4 dc = $high
alter vd5 dc = $high
dc vd -60m 60m 1m
wrdata null_code63.txt v(outp)-v(outn)
.endc
.end
