* tulvga function: power-up, calibration and a 5 MHz tone at maximum gain
.include "$ROOT/ip/fixed_gain_stage.spice"
.include "$ROOT/ip/vga_stage.spice"
.include "$ROOT/ip/cmfb_amp.spice"
.include "$ROOT/ip/offset_dac.spice"
.include "$ROOT/ip/strongarm_comparator.spice"
.include "$ROOT/ip/tulvga.spice"
.include "$ROOT/benches/offset_search_cosim.spice"

* supply ramp over 1 us, bias and vcm following it
vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm 0 pwl(0 0 1u 0.7)
ibf vdd ib_fixed pwl(0 0 1u 10u)
ibv vdd ib_vga pwl(0 0 1u 10u)
ibd vdd ib_dac pwl(0 0 1u 10u)

* 1 mV peak differential tone once the trim is done, through 200 ohm a side
vcmi cmi 0 pwl(0 0 1u 0.7)
vd d 0 sin(0 1m 5e6 3.4u)
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 200
rsn sn inn 200

vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 1.2u 0 1.2002u {vdd})
vgi0 gi0 0 {vdd}
vgi1 gi1 0 {vdd}
vgi2 gi2 0 {vdd}
vgi3 gi3 0 {vdd}

xlogic clk rst_n dec gi0 gi1 gi2 gi3 d0 d1 d2 d3 d4 d5 half busy done g0 g1 g2 g3
+ offset_search_ds

xdut inp inn outp outn vcm ib_fixed ib_vga ib_dac g0 g1 g2 g3 clk busy dec
+ d0 d1 d2 d3 d4 d5 half vdd 0 tulvga

* ADC input, 200 fF a side
cop outp 0 200f
con outn 0 200f

.control
tran 0.2n 4.4u
let out = v(outp) - v(outn)
meas tran t_done when v(done)=0.6 rise=1
meas tran done_end find v(done) at=4.39u
meas tran out_max max out from=4.0u to=4.4u
meas tran out_min min out from=4.0u to=4.4u
meas tran outp_dc avg v(outp) from=4.0u to=4.4u
meas tran outn_dc avg v(outn) from=4.0u to=4.4u
let tone_gain_db = db((out_max - out_min)/2/1m)
let outp_error_mv = 1000*(outp_dc - 0.7)
let outn_error_mv = 1000*(outn_dc - 0.7)
let works = 0
if done_end > 0.5*v(vdd)[length(v(vdd))-1]
  if tone_gain_db >= 34.5 and tone_gain_db <= 37.5
    if abs(outp_error_mv) <= 50 and abs(outn_error_mv) <= 50
      let works = 1
    end
  end
end
print tone_gain_db outp_error_mv outn_error_mv works
.endc
.end
