* tulvga chain drive: supplies, bias, source on node d and code pins
.include "$ROOT/benches/cells.spice"
.include "$ROOT/benches/bias_source.spice"

* supply and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.7
xbias ib_fixed ib_vga ib_dac vdd 0 bias_source

* differential source on node d, 200 ohm a side
vcmi cmi 0 0.7
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 200
rsn sn inn 200

* gain code gain_code (15 unless set), DAC at mid-scale
.param gain_code=15
vg0 g0 0 {vdd*(gain_code - 2*floor(gain_code/2))}
vg1 g1 0 {vdd*(floor(gain_code/2) - 2*floor(gain_code/4))}
vg2 g2 0 {vdd*(floor(gain_code/4) - 2*floor(gain_code/8))}
vg3 g3 0 {vdd*floor(gain_code/8)}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
vhalf half 0 0
