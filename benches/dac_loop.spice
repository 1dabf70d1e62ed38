* tulvga dac_loop: loop gain of the DAC's drain equaliser at gain codes 0 and 15
.include "$ROOT/benches/chain_fixture.spice"

vd d 0 0
vclk clk 0 {vdd}
ven en 0 0

* The equaliser's output sees only gate capacitance and its own high output
* resistance, so a voltage source alone would misread the loop. We inject a
* voltage (through the cell's zero-volt source) and a current in turn and
* combine the two by Middlebrook's double injection.
iinj 0 xdut.xdac.ota_out dc 0 ac 0

.control
let k = 0
while k < 2
  if k = 1
    alter vg0 dc = 0
    alter vg1 dc = 0
    alter vg2 dc = 0
    alter vg3 dc = 0
  end
  op
  alter v.xdut.xdac.vloop acmag = 1
  alter iinj acmag = 0
  ac dec 40 1e2 1e9
  let voltage_loop = -v(xdut.xdac.ota_out)/v(xdut.xdac.line)
  alter v.xdut.xdac.vloop acmag = 0
  alter iinj acmag = 1
  ac dec 40 1e2 1e9
  let into_load = -i(v.xdut.xdac.vloop)
  let current_loop = (1 - into_load)/into_load
  if k = 0
    wrdata loop_code15.txt ac1.voltage_loop current_loop
  else
    wrdata loop_code0.txt ac3.voltage_loop current_loop
  end
  let k = k + 1
end
.endc
.end
