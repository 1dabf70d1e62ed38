* tulvga ac: gain and bandwidth at maximum gain code
.include "$ROOT/benches/chain_fixture.spice"

vd d 0 dc 0 ac 1

* comparator off
vclk clk 0 {vdd}
ven en 0 0

.control
op
let out_cm_mv = 1000*(v(outp)+v(outn))/2
let mid_cm_mv = 1000*(v(xdut.midp)+v(xdut.midn))/2
let cmctrl_fixed_v = v(xdut.cmc1)
let cmctrl_vga_v = v(xdut.cmc2)
print out_cm_mv mid_cm_mv cmctrl_fixed_v cmctrl_vga_v

* room the bias pins leave the chip's PMOS sources
let room = vector(3)
let room[0] = v(vdd) - v(ib_fixed)
let room[1] = v(vdd) - v(ib_vga)
let room[2] = v(vdd) - v(ib_dac)
let bias_room_v = minimum(room)
print bias_room_v
ac dec 50 1e5 2e9
let chain = mag(v(outp)-v(outn))
let first = mag(v(xdut.midp)-v(xdut.midn))
let second = chain/first
meas ac gain_lin find chain at=1e6
meas ac stage1_lin find first at=1e6
meas ac stage2_lin find second at=1e6
let corner_gain = gain_lin/sqrt(2)
meas ac bw when chain=corner_gain fall=1
let gain_db = db(gain_lin)
let stage1_db = db(stage1_lin)
let stage2_db = db(stage2_lin)
let bw_mhz = bw/1e6
meas ac chain_max max chain
let peaking_db = db(chain_max/gain_lin)
print gain_db bw_mhz stage1_db stage2_db peaking_db
wrdata response_code15.txt chain

* codes 7 and 0, for the datasheet's curves
alter vg3 dc = 0
ac dec 50 1e5 2e9
let chain = mag(v(outp)-v(outn))
meas ac code7_lin find chain at=1e6
let gain_code7_db = db(code7_lin)
print gain_code7_db
wrdata response_code7.txt chain
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
ac dec 50 1e5 2e9
let chain = mag(v(outp)-v(outn))
meas ac code0_lin find chain at=1e6
let gain_code0_db = db(code0_lin)
print gain_code0_db
wrdata response_code0.txt chain
.endc
.end
