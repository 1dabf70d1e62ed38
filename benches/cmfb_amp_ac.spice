* tulvga CMFB amplifier ac: open-loop gain and unity-gain frequency into the VGA's translator
.include "$ROOT/benches/cells.spice"
.include "$ROOT/benches/bias_source.spice"

* supply and bias
vdd vdd 0 {vdd}
xbias ib_fixed ib_vga ib_dac vdd 0 bias_source

* inputs
* Both inputs sit 0.52 V below vdd, the middle of the VGA's cmref range,
* because the VGA's translator is the load here and its loop balances there.
vref vdd ref 0.52
vsense sense ref dc 0 ac 1

* amplifier, open loop
xdut sense ref ctrl ib_vga vdd 0 cmfb_amp

* load: a copy of the VGA's translator and its diode
xrct vdd ct 0 rppd w=0.5u l=9.5u
xmct cd ctrl ct vdd sg13_lv_pmos w=24u l=1u ng=1
xmcd cd cd 0 0 sg13_lv_nmos w=4u l=2u ng=1

.control
set num_threads=1
op
let ctrl_v = v(ctrl)
let ref_v = v(ref)
print ctrl_v ref_v
ac dec 50 1e2 1e9
let gain = mag(v(ctrl))/mag(v(sense)-v(ref))
meas ac gain_lin find gain at=1e3
let dc_gain_db = db(gain_lin)
meas ac ugf when gain=1 fall=1
let ugf_mhz = ugf/1e6
let phase = cph(v(ctrl)/(v(sense)-v(ref)))
meas ac phase_ugf find phase at=ugf
let phase_ugf_deg = phase_ugf*180/pi
print dc_gain_db ugf_mhz phase_ugf_deg
.endc
.end
