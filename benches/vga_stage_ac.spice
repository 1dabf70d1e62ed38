* tulvga VGA ac: the stage at code 15, driven by stage 1 and loaded as in the chain
.include "$ROOT/benches/cells.spice"
.include "$ROOT/benches/bias_source.spice"

* supply and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.7
xbias ib_fixed ib_vga ib_dac vdd 0 bias_source

* differential source, 200 ohm a side
vd d 0 dc 0 ac 1
vcmi cmi 0 0.7
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 200
rsn sn inn 200

* stage 1 and its common-mode loop
xstage1 inp inn midp midn cms1 cmr1 cmc1 cmb1 ib_fixed vdd 0 fixed_gain_stage
xcmfb1 cms1 cmr1 cmc1 cmb1 vdd 0 cmfb_amp

* stage under test at code 15 and its common-mode loop
xdut midp midn outp outn cms2 cmr2 cmc2 cmb2 vdd vdd vdd vdd ib_vga vdd 0 vga_stage
xcmfb2 cms2 cmr2 cmc2 cmb2 vdd 0 cmfb_amp

* chain load: offset DAC at mid-scale, comparator held off, ADC input
vclk clk 0 {vdd}
ven en 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
vhalf half 0 0
xdac outp outn d0 d1 d2 d3 d4 d5 half vdd vdd vdd vdd vcm ib_dac vdd 0 offset_dac
xcomp outp outn clk en dec vdd 0 strongarm_comparator
cop outp 0 200f
con outn 0 200f

.control
set num_threads=1
op
let out_cm_mv = 1000*(v(outp)+v(outn))/2
print out_cm_mv
ac dec 50 1e5 5e9
let first = mag(v(midp)-v(midn))
let stage = mag(v(outp)-v(outn))/first
meas ac gain_lin find stage at=1e6
let corner_gain = gain_lin/sqrt(2)
meas ac bw when stage=corner_gain fall=1
let gain_db = db(gain_lin)
let bw_mhz = bw/1e6
print gain_db bw_mhz

* both stages together, for comparison with the chain bench
let chain = mag(v(outp)-v(outn))
meas ac chain_lin find chain at=1e6
let chain_corner = chain_lin/sqrt(2)
meas ac chain_bw when chain=chain_corner fall=1
let chain_bw_mhz = chain_bw/1e6
print chain_bw_mhz
.endc
.end
