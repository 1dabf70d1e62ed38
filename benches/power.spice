* tulvga power: supply power at maximum gain, clock running, comparator off
.include "$ROOT/benches/chain_fixture.spice"

vd d 0 dc 0
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
ven en 0 0

.control
* averaged over two clock periods, two after the start from the op
save vdd vdd#branch
tran 0.5n 200n 0 1n
let supply = -v(vdd)*i(vdd)
meas tran supply_avg avg supply from=100n to=200n
let power_mw = supply_avg*1000
print power_mw
.endc
.end
