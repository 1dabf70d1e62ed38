* tulvga model comparison: the transistor chain at code 15
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/ip/tulvga.spice"
.include "@ROOT@/benches/bias_source.spice"

* supply and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.7
xbias ib_fixed ib_vga ib_dac vdd 0 bias_source

* differential source, 200 ohm a side
vcmi cmi 0 0.7
vd d 0 dc 0 ac 1
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 200
rsn sn inn 200

* code 15, DAC at mid-scale, comparator idle
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
vhalf half 0 0
vclk clk 0 {vdd}
ven en 0 0

xdut inp inn outp outn vcm ib_fixed ib_vga ib_dac vdd vdd vdd vdd clk en dec
+ d0 d1 d2 d3 d4 d5 half vdd 0 tulvga
cop outp 0 200f
con outn 0 200f

.control
ac lin 1 @TONE_HZ@ @TONE_HZ@
let chain_gain_db = db(mag(v(outp)-v(outn)))
print chain_gain_db
.endc
.end
