* tulvga noise: input-referred density at 10 MHz with the 200 ohm sources
.include "$ROOT/benches/chain_fixture.spice"

vd d 0 dc 0 ac 1

* comparator off
vclk clk 0 {vdd}
ven en 0 0

.control
op
noise v(outp,outn) vd lin 1 10e6 10e6
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv
.endc
.end
