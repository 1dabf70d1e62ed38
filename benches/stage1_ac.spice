* tulvga stage 1 ac: gain and bandwidth of the fixed-gain stage into the VGA input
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

* stage under test and its common-mode loop
xdut inp inn midp midn cms1 cmr1 cmc1 cmb1 ib_fixed vdd 0 fixed_gain_stage
xcmfb1 cms1 cmr1 cmc1 cmb1 vdd 0 cmfb_amp

* load: the VGA at code 15 with its own common-mode loop
xvga midp midn outp outn cms2 cmr2 cmc2 cmb2 vdd vdd vdd vdd ib_vga vdd 0 vga_stage
xcmfb2 cms2 cmr2 cmc2 cmb2 vdd 0 cmfb_amp
cop outp 0 200f
con outn 0 200f

.control
set num_threads=1
op
let mid_cm_mv = 1000*(v(midp)+v(midn))/2
print mid_cm_mv
ac dec 50 1e5 5e9
let stage = mag(v(midp)-v(midn))
meas ac gain_lin find stage at=1e6
let corner_gain = gain_lin/sqrt(2)
meas ac bw when stage=corner_gain fall=1
let gain_db = db(gain_lin)
let bw_mhz = bw/1e6
print gain_db bw_mhz
.endc
.end
