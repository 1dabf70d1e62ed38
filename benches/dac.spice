* tulvga dac: input-referred null of the offset DAC at codes 0 and 63
.include "$ROOT/benches/chain_fixture.spice"

vd d 0 dc 0
vclk clk 0 {vdd}
ven en 0 0

.control
op
let supply = v(vdd)
set high = $&supply
alter vd5 dc = 0
dc vd -60m 60m 0.5m
wrdata null_code0.txt v(outp)-v(outn)
alter vd0 dc = $high
alter vd1 dc = $high
alter vd2 dc = $high
alter vd3 dc = $high
alter vd4 dc = $high
alter vd5 dc = $high
dc vd -60m 60m 0.5m
wrdata null_code63.txt v(outp)-v(outn)
.endc
.end
