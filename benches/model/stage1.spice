* tulvga model parameters: fixed-gain stage into the VGA's input
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/bias_source.spice"

* supply and bias
vdd vdd 0 {vdd}
xbias ib_fixed ib_vga ib_dac vdd 0 bias_source
rdac ib_dac 0 10k

* differential source, 200 ohm a side
vcmi cmi 0 0.7
vd d 0 dc 0 ac 1
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 200
rsn sn inn 200

* stage under test
xstage1 inp inn midp midn cms1 cmr1 cmc1 cmb1 ib_fixed vdd 0 fixed_gain_stage
xcmfb1 cms1 cmr1 cmc1 cmb1 vdd 0 cmfb_amp

* its load: the VGA at code 15
xvga midp midn outp outn cms2 cmr2 cmc2 cmb2 vdd vdd vdd vdd ib_vga vdd 0 vga_stage
xcmfb2 cms2 cmr2 cmc2 cmb2 vdd 0 cmfb_amp

.control
op
let mid_cm_v = (v(midp)+v(midn))/2
print mid_cm_v
ac dec 40 1e5 2e9
let response = (v(midp)-v(midn))
wrdata stage1_ac.txt response
.endc
.end
