* tulvga cal: offset search from power-up at gain code 0, then the trim at codes 15, 0 and 7
.include "$ROOT/ip/fixed_gain_stage.spice"
.include "$ROOT/ip/vga_stage.spice"
.include "$ROOT/ip/cmfb_amp.spice"
.include "$ROOT/ip/offset_dac.spice"
.include "$ROOT/ip/strongarm_comparator.spice"
.include "$ROOT/ip/tulvga.spice"
.include "$ROOT/benches/offset_search_cosim.spice"

* supply, bias and vcm ramp up together
vdd vdd 0 pwl(0 0 200n {vdd})
vcm vcm 0 pwl(0 0 200n 0.7)
ibf vdd ib_fixed pwl(0 0 200n 10u)
ibv vdd ib_vga pwl(0 0 200n 10u)
ibd vdd ib_dac pwl(0 0 200n 10u)

* inputs at their common mode through 200 ohm, with a 1 mV step for the gain
vcmi cmi 0 pwl(0 0 200n 0.7)
vd d 0 pwl(0 0 4000n 0 4001n 1m)
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 200
rsn sn inn 200

* 20 MHz clock, reset released once supply and bias are up
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 300n 0 300.2n {vdd})

* The user's gain code is 0 during the search, then 7, then 15.
vgi0 gi0 0 pwl(0 0 2700n 0 2700.2n {vdd})
vgi1 gi1 0 pwl(0 0 2700n 0 2700.2n {vdd})
vgi2 gi2 0 pwl(0 0 2700n 0 2700.2n {vdd})
vgi3 gi3 0 pwl(0 0 3200n 0 3200.2n {vdd})

xlogic clk rst_n dec gi0 gi1 gi2 gi3 d0 d1 d2 d3 d4 d5 half busy done g0 g1 g2 g3
+ offset_search_ds

xdut inp inn outp outn vcm ib_fixed ib_vga ib_dac g0 g1 g2 g3 clk busy dec
+ d0 d1 d2 d3 d4 d5 half vdd 0 tulvga

* ADC input, 200 fF a side
cop outp 0 200f
con outn 0 200f

.control
tran 0.2n 4300n
let out = v(outp) - v(outn)
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5))/v(vdd)
meas tran t_done when v(done)=0.6 rise=1
let search_ns = (t_done - 300.2e-9)*1e9
meas tran trim_code find code at=2600n

* output offset before the trim (mid-scale code, gain 15) and after it
meas tran before find out at=1000n
meas tran off0 avg out from=2400n to=2650n
meas tran off7 avg out from=2950n to=3150n
meas tran off15 avg out from=3700n to=3990n
meas tran stepped avg out from=4150n to=4290n
let gain15 = (stepped - off15)/1m
let residual_uv = 1e6*abs(off15)/gain15
let offset_before_uv = 1e6*before/gain15
let offset_code0_mv = 1000*abs(off0)
let offset_code7_mv = 1000*abs(off7)
let gain15_db = db(gain15)
print search_ns trim_code residual_uv offset_before_uv offset_code0_mv offset_code7_mv gain15_db
.endc
.end
